"""Retention voltage: the deck's N-curve search (benches/retention.sp) and its check against the
butterfly lobes (snm_calc.retention_check, benches/retention_post.py).

Synthetic retention pairs are in tests/cases (tests/cases/butterfly_cases.py writes them). The
slow test (about 10 s; its name ends in _on_the_schematic, so -k 'not on_the_schematic' leaves it
out) runs the bench on the schematic with the kit's tt models.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import run_deck  # noqa: E402
import snm_calc  # noqa: E402
from wrdata import CurveError  # noqa: E402


def pairs(name):
    return snm_calc.read_retention(CASES / f"retention_{name}_q.dat", CASES / f"retention_{name}_qb.dat")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/retention_post.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("order", [1, -1], ids=["upper_first", "lower_first"])
def test_open_above_closed_below_passes_in_either_order(order):
    judged = snm_calc.retention_check(pairs("open_closed")[::order])
    assert [round(v * 1000) for v, _ in judged] == [300, 290]
    assert judged[0][1].snm > 0.1 and judged[1][1].snm == 0.0


def test_both_open_contradicts_the_search():
    with pytest.raises(CurveError, match="both lobes open"):
        snm_calc.retention_check(pairs("both_open"))


def test_steps_not_10_mv_apart_fail():
    with pytest.raises(CurveError, match="not 10 mV apart"):
        snm_calc.retention_check(pairs("gap20"))


def test_one_step_only_fails():
    with pytest.raises(CurveError, match="2 expected"):
        snm_calc.retention_check(pairs("open_closed")[:1])


def test_post_passes_a_good_pair_and_fails_without_one(tmp_path):
    good, bad, empty = tmp_path / "good", tmp_path / "bad", tmp_path / "empty"
    for folder, name in ((good, "open_closed"), (bad, "both_open")):
        folder.mkdir()
        for suffix in ("q", "qb"):
            (folder / f"retention_{suffix}.dat").write_text((CASES / f"retention_{name}_{suffix}.dat").read_text())
    empty.mkdir()
    done = post(good)
    assert done.returncode == 0, done.stderr
    assert "drv_mv" not in done.stdout  # the deck prints the figure, the post only checks it
    for folder in (bad, empty):
        done = post(folder)
        assert done.returncode != 0 and "retention_post:" in done.stderr


def test_bench_drv_agrees_with_the_butterflies_on_the_schematic(tmp_path, built):
    output = run_deck.run(ROOT / "benches" / "retention.sp", tmp_path, corner="tt", temp=27, vdd=1.8,
                          cell=built / "spice" / "mb_bit8t.spice")
    printed = re.findall(r"^drv_mv = (\S+)$", output, re.M)
    assert len(printed) == 1
    drv_mv = float(printed[0])
    assert 0 < drv_mv < 1800 and drv_mv % 10 == 0
    judged = snm_calc.retention_check(snm_calc.read_retention(tmp_path / "retention_q.dat",
                                                              tmp_path / "retention_qb.dat"))
    assert round(judged[0][0] * 1000) == drv_mv
    assert post(tmp_path).returncode == 0
