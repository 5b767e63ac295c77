"""Hold SNM: benches/snm_calc.py, benches/snm_post.py and the bench benches/snm.sp.

Synthetic butterflies are in tests/cases (tests/cases/butterfly_cases.py writes them). The slow
test (about 10 s; its name ends in _on_the_schematic, so -k 'not on_the_schematic' leaves it out)
runs the bench on the schematic with the kit's tt models and compares the rotated-axes square
with the direct square search.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import butterfly_cases  # noqa: E402
import run_deck  # noqa: E402
import snm_calc  # noqa: E402
from wrdata import CurveError  # noqa: E402
from bench_post import figures, run_post  # noqa: E402

LIMIT_V = 0.200  # row hold_snm of signoff/rf16x16.limits.toml
CALCS = [snm_calc.rotated_snm, snm_calc.square_snm]


def butterfly(name):
    return snm_calc.read_butterfly(CASES / f"butterfly_{name}_q.dat", CASES / f"butterfly_{name}_qb.dat")


def post(folder):
    return run_post("snm_post.py", folder)



def test_cases_are_what_their_generator_writes(tmp_path):
    for path in butterfly_cases.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


@pytest.mark.parametrize("calc", CALCS, ids=["rotated", "square"])
@pytest.mark.parametrize("name, snm_v", [
    ("snm199_q1small", 0.199), ("snm199_q0small", 0.199),
    ("snm201_q1small", 0.201), ("snm201_q0small", 0.201),
])
def test_square_just_past_the_limit(calc, name, snm_v):
    lobes = calc(*butterfly(name))
    assert lobes.snm == pytest.approx(snm_v, abs=2e-6)
    assert (lobes.snm >= LIMIT_V) == (snm_v > LIMIT_V)
    # the other lobe is a 900 mV square
    assert max(lobes.q0, lobes.q1) == pytest.approx(0.900, abs=2e-6)


@pytest.mark.parametrize("calc", CALCS, ids=["rotated", "square"])
@pytest.mark.parametrize("family", ["snm199", "snm201", "logistic"])
def test_smaller_lobe_left_or_right_gives_the_same_snm(calc, family):
    right = calc(*butterfly(f"{family}_q1small"))
    left = calc(*butterfly(f"{family}_q0small"))
    assert right.q1 < right.q0 and left.q0 < left.q1
    assert left.q0 == pytest.approx(right.q1, abs=2e-6)
    assert left.q1 == pytest.approx(right.q0, abs=2e-6)
    assert left.snm == pytest.approx(right.snm, abs=2e-6)


@pytest.mark.parametrize("name", ["logistic_q1small", "logistic_q0small"])
def test_rotated_and_direct_squares_agree_on_smooth_lobes(name):
    cq, cqb = butterfly(name)
    rotated, direct = snm_calc.rotated_snm(cq, cqb), snm_calc.square_snm(cq, cqb)
    assert abs(rotated.q0 - rotated.q1) > 0.05  # unequal lobes
    assert direct.q0 == pytest.approx(rotated.q0, abs=1e-4)
    assert direct.q1 == pytest.approx(rotated.q1, abs=1e-4)


def test_monostable_butterfly_has_no_lobe():
    # the lower step of retention_open_closed: gain 0.5 inverters cross once
    pairs = snm_calc.read_retention(CASES / "retention_open_closed_q.dat", CASES / "retention_open_closed_qb.dat")
    (cq, cqb), = [p for p in pairs if round(p[0].vdd * 1000) == 290]
    for calc in CALCS:
        assert calc(cq, cqb).snm == 0.0


@pytest.mark.parametrize("name, says", [
    ("garbled", "not a number"),
    ("swapped", "columns v-sweep v(qb) v(q)"),
    ("short", "12 points"),
    ("rising", "not an inverter's curve"),
])
def test_bad_curve_files_fail(name, says):
    with pytest.raises(CurveError, match=says.replace("(", r"\(").replace(")", r"\)")):
        butterfly(name)


@pytest.mark.parametrize("vdd, swing, ripple_v", [
    (1.8, 1.75, 0.036),          # a full swing: 2 % of vdd, as the snm bench has always had
    (0.16, 0.020, 0.002),        # a shallow curve near the retention voltage: 10 % of its swing
    (0.16, 0.0005, 0.000161),    # flatter than the solver resolves: its tolerance at vdd
])
def test_ripple_limit_is_the_lesser_share_but_at_least_the_solvers(vdd, swing, ripple_v):
    assert snm_calc.ripple_v(vdd, swing) == pytest.approx(ripple_v, rel=1e-9)
    assert snm_calc.ripple_v(vdd, swing) <= snm_calc.RIPPLE * vdd


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(CurveError, match="can't read"):
        snm_calc.read_butterfly(tmp_path / "snm_q.dat", CASES / "butterfly_snm199_q1small_qb.dat")


def test_curves_of_different_vdd_fail(tmp_path):
    pairs = snm_calc.read_retention(CASES / "retention_open_closed_q.dat", CASES / "retention_open_closed_qb.dat")
    with pytest.raises(CurveError, match="differ"):
        snm_calc.pair(pairs[0][0], pairs[1][1])


def test_post_prints_hold_mv_once(tmp_path):
    for suffix in ("q", "qb"):
        (tmp_path / f"snm_{suffix}.dat").write_text((CASES / f"butterfly_snm199_q0small_{suffix}.dat").read_text())
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "hold_mv") == ["hold_mv = 199.0"]


@pytest.mark.parametrize("case", [None, "garbled", "swapped"])
def test_post_without_good_curves_fails_and_prints_no_figure(tmp_path, case):
    if case:
        for suffix in ("q", "qb"):
            (tmp_path / f"snm_{suffix}.dat").write_text((CASES / f"butterfly_{case}_{suffix}.dat").read_text())
    done = post(tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout, "hold_mv") == []
    assert "snm_post:" in done.stderr


def test_bench_squares_agree_on_the_schematic(tmp_path, built):
    """The bench at tt on the schematic: rotated axes against the direct search, within 2 %."""
    run_deck.run(ROOT / "benches" / "snm.sp", tmp_path, corner="tt", temp=27, vdd=1.8,
                 cell=built / "spice" / "mb_bit8t.spice")
    cq, cqb = snm_calc.read_butterfly(tmp_path / "snm_q.dat", tmp_path / "snm_qb.dat")
    assert cq.vdd == pytest.approx(1.8)
    rotated, direct = snm_calc.rotated_snm(cq, cqb), snm_calc.square_snm(cq, cqb)
    assert rotated.snm > 0.1
    for lobe in ("q0", "q1"):
        assert getattr(direct, lobe) == pytest.approx(getattr(rotated, lobe), rel=0.02)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "hold_mv") == [f"hold_mv = {rotated.snm * 1e3:.1f}"]
