"""Retention voltage: the deck's N-curve search (benches/retention.sp) and its check against the
butterfly lobes (snm_calc.retention_check, benches/retention_post.py).

Synthetic retention pairs are in tests/cases (tests/cases/butterfly_cases.py writes them). The
slow tests (about 10 s each; their names end in _on_the_schematic, so -k 'not on_the_schematic'
leaves them out) run the bench on the schematic with the kit's tt models, at 27 C and 1.8 V and
at -20 C and 1.62 V, where the cell's currents near the retention voltage are a few fA.
"""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import run_deck  # noqa: E402
import snm_calc  # noqa: E402
from wrdata import CurveError  # noqa: E402
from bench_post import build_cells, run_post  # noqa: E402


def pairs(name):
    return snm_calc.read_retention(CASES / f"retention_{name}_q.dat", CASES / f"retention_{name}_qb.dat")


@pytest.fixture(scope="module")
def bit8t_build(tmp_path_factory):
    """mb_bit8t alone, built into this module's own folder."""
    return build_cells(tmp_path_factory.mktemp("build"), "mb_bit8t")


def post(folder):
    return run_post("retention_post.py", folder)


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


@pytest.mark.parametrize("order", [1, -1], ids=["upper_first", "lower_first"])
def test_shallow_butterfly_with_ripple_is_judged_open_above_closed_below(order):
    # curves of a 20 mV swing at 160 mV with a 20 uV ripple: accepted, and the lobes still found
    judged = snm_calc.retention_check(pairs("shallow_ripple")[::order])
    assert [round(v * 1000) for v, _ in judged] == [160, 150]
    assert judged[0][1].q0 > 1e-3 and judged[0][1].q1 > 1e-3
    assert judged[1][1].snm == 0.0


def test_rise_just_under_the_ripple_limit_passes():
    # 1.9 mV on a 20 mV swing, under its 10 %
    judged = snm_calc.retention_check(pairs("shallow_rise19"))
    assert judged[0][1].snm > 1e-3 and judged[1][1].snm == 0.0


def test_rise_just_past_the_ripple_limit_fails():
    # 2.1 mV on a 20 mV swing: past its 10 %, though under 2 % of vdd (3.2 mV)
    with pytest.raises(CurveError, match=r"sweep 1: v\(qb\) rises by 2\.100 mV .* not an inverter's curve"):
        pairs("shallow_rise21")


@pytest.mark.parametrize("rotated, direct", [((5e-4, 5e-4), (0.0, 5e-4)), ((0.0, 5e-4), (5e-4, 5e-4))],
                         ids=["direct_closes", "rotated_closes"])
def test_square_calculations_disagreeing_on_an_open_lobe_fail(monkeypatch, rotated, direct):
    # within agree_v (1 mV) of each other, but one calculation finds a lobe closed
    monkeypatch.setattr(snm_calc, "rotated_snm", lambda cq, cqb: snm_calc.Lobes(*rotated))
    monkeypatch.setattr(snm_calc, "square_snm", lambda cq, cqb: snm_calc.Lobes(*direct))
    with pytest.raises(CurveError, match="disagree on whether both lobes are open"):
        snm_calc.retention_check(pairs("open_closed"))


def test_post_passes_a_good_pair_and_fails_without_one(tmp_path):
    good, shallow = tmp_path / "good", tmp_path / "shallow"
    bad, rise, empty = tmp_path / "bad", tmp_path / "rise", tmp_path / "empty"
    for folder, name in ((good, "open_closed"), (shallow, "shallow_ripple"), (bad, "both_open"),
                         (rise, "shallow_rise21")):
        folder.mkdir()
        for suffix in ("q", "qb"):
            (folder / f"retention_{suffix}.dat").write_text((CASES / f"retention_{name}_{suffix}.dat").read_text())
    empty.mkdir()
    for folder in (good, shallow):
        done = post(folder)
        assert done.returncode == 0, done.stderr
        assert "drv_mv" not in done.stdout  # the deck prints the figure, the post only checks it
    for folder in (bad, rise, empty):
        done = post(folder)
        assert done.returncode != 0 and "retention_post:" in done.stderr


@pytest.mark.parametrize("temp, vdd", [(27, 1.8), (-20, 1.62)], ids=["27C_1v8", "m20C_1v62"])
def test_bench_drv_agrees_with_the_butterflies_on_the_schematic(tmp_path, bit8t_build, temp, vdd):
    output = run_deck.run(ROOT / "benches" / "retention.sp", tmp_path, corner="tt", temp=temp, vdd=vdd,
                          cell=bit8t_build / "spice" / "mb_bit8t.spice")
    # every operating point converges without ngspice's last resort, a transient from 0 V
    assert "Transient op" not in output
    printed = re.findall(r"^drv_mv = (\S+)$", output, re.M)
    assert len(printed) == 1
    drv_mv = float(printed[0])
    assert 0 < drv_mv < 1800 and drv_mv % 10 == 0
    judged = snm_calc.retention_check(snm_calc.read_retention(tmp_path / "retention_q.dat",
                                                              tmp_path / "retention_qb.dat"))
    assert round(judged[0][0] * 1000) == drv_mv
    assert post(tmp_path).returncode == 0
