"""Hold SNM: benches/snm_calc.py, benches/snm_post.py and the bench benches/snm.sp.

Synthetic butterflies are in tests/cases (tests/cases/butterfly_cases.py and snm_end_gap_cases.py
write them); tests/cases/snm_seed1222_* are three samples of a mismatch draw, each with a line on
where it came from. The slow tests (about 10 s; their names end in _on_the_schematic, so
-k 'not on_the_schematic' leaves them out) run the bench on the schematic with the kit's models:
at tt they compare the rotated-axes square with the direct square search, and at ff_1v98_m20 (the
largest current the force gives, of the 21 corners) they check the premise of the end-gap bound.
"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import butterfly_cases  # noqa: E402
import run_deck  # noqa: E402
import snm_end_gap_cases  # noqa: E402
import snm_calc  # noqa: E402
from wrdata import CurveError  # noqa: E402
from bench_post import build_cells, figures, run_post  # noqa: E402

LIMIT_V = 0.200  # row hold_snm of signoff/rf16x16.limits.toml
CALCS = [snm_calc.rotated_snm, snm_calc.square_snm]
AGREE_V = 1e-3  # benches/snm_post.py: the two calculations agree within this, or the run gives no figure


def butterfly(name, prefix="butterfly_"):
    return snm_calc.read_butterfly(CASES / f"{prefix}{name}_q.dat", CASES / f"{prefix}{name}_qb.dat")


@pytest.fixture(scope="module")
def bit8t_build(tmp_path_factory):
    """mb_bit8t alone, built into this module's own folder."""
    return build_cells(tmp_path_factory.mktemp("build"), "mb_bit8t")


def post(folder):
    return run_post("snm_post.py", folder)



def test_cases_are_what_their_generator_writes(tmp_path):
    for path in butterfly_cases.write(tmp_path) + snm_end_gap_cases.write(tmp_path):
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


def test_end_gap_bound_is_the_forces_error_and_the_solvers():
    # 1 mA into the 1 kS force, plus ngspice's vntol: 2 uV a node; sqrt(2) of it on the rotated axis
    assert snm_calc.NODE_V == pytest.approx(2e-6, rel=1e-12)
    assert snm_calc.END_GAP_V == pytest.approx(2.8284271e-6, rel=1e-6)


def test_force_conductance_is_the_decks():
    # the Norton force of benches/snm.sp and the select resistor of benches/retention.sp
    snm = (ROOT / "benches" / "snm.sp").read_text()
    force = r"^bforce_(q|qb) 0 \1 i = v\(sel_\1\)\*(\S+)\*\(v\(force\)-v\(\1\)\)$"
    gains = [g for _, g in re.findall(force, snm, re.M)]
    assert len(gains) == 2 and all(float(g) == snm_calc.FORCE_S for g in gains)
    retention = (ROOT / "benches" / "retention.sp").read_text()
    selects = re.findall(r"^rsel_(?:q|qb) \S+ 0 (\S+)$", retention, re.M)
    assert sorted(float(r) for r in selects) == [1e-3, 1e18]
    assert 1 / 1e-3 == pytest.approx(snm_calc.FORCE_S, rel=1e-12)
    assert "alter rsel_q = 1e-3" in retention and "alter rsel_qb = 1e-3" in retention


ORDERS = list(snm_end_gap_cases.LOBES)


@pytest.mark.parametrize("calc", CALCS, ids=["rotated", "square"])
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("kind", ["low", "high"])
@pytest.mark.parametrize("end", ["q0end", "q1end"])
def test_gap_at_an_end_just_under_the_bound_closes_the_lobe(calc, end, kind, order):
    # the equilibrium 1.9 uV beyond the sweep: a lobe, as the three samples of seed 1222
    cq, cqb = butterfly(f"snm_endgap_{end}_{kind}_19_{order}", prefix="")
    gap = snm_calc.rotated_gap(cq, cqb)[0 if end == "q0end" else -1]
    assert snm_calc.ZERO_V < abs(gap) < snm_calc.END_GAP_V
    lobes = calc(cq, cqb)
    q0, q1 = snm_end_gap_cases.LOBES[order]
    assert (lobes.q0, lobes.q1) == (pytest.approx(q0, abs=1e-6), pytest.approx(q1, abs=1e-6))


@pytest.mark.parametrize("calc", CALCS, ids=["rotated", "square"])
@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("kind", ["low", "high"])
@pytest.mark.parametrize("end", ["q0end", "q1end"])
def test_gap_at_an_end_just_over_the_bound_leaves_the_lobe_open(calc, end, kind, order):
    # 2.1 uV beyond the sweep: more than the bench's accuracy, an open end; the other lobe stands
    cq, cqb = butterfly(f"snm_endgap_{end}_{kind}_21_{order}", prefix="")
    gap = snm_calc.rotated_gap(cq, cqb)[0 if end == "q0end" else -1]
    assert snm_calc.END_GAP_V < abs(gap) < 1.1 * snm_calc.END_GAP_V
    lobes = calc(cq, cqb)
    q0, q1 = snm_end_gap_cases.LOBES[order]
    if end == "q0end":
        assert (lobes.q0, lobes.q1) == (0.0, pytest.approx(q1, abs=1e-6))
    else:
        assert (lobes.q0, lobes.q1) == (pytest.approx(q0, abs=1e-6), 0.0)
    assert lobes.snm == 0.0


@pytest.mark.parametrize("calc", CALCS, ids=["rotated", "square"])
@pytest.mark.parametrize("end", ["q0end", "q1end"])
def test_sliver_beyond_a_crossing_near_an_end_is_no_lobe(calc, end):
    # monostable: the curves part again beyond their one crossing, by less than the bound, at the end
    cq, cqb = butterfly(f"snm_sliver_{end}", prefix="")
    gap = snm_calc.rotated_gap(cq, cqb)[0 if end == "q0end" else -1]
    assert snm_calc.ZERO_V < abs(gap) <= snm_calc.END_GAP_V
    assert calc(cq, cqb) == snm_calc.Lobes(0.0, 0.0)


BOUND = snm_calc.END_GAP_V


@pytest.mark.parametrize("at_start", [True, False], ids=["start", "end"])
@pytest.mark.parametrize("end_gap, widest, closed", [
    (0.99 * BOUND, 1.0, True),              # a lobe whose equilibrium lies just within reach beyond the end
    (1.01 * BOUND, 1.0, False),             # just out of reach: the open end of a sweep
    (0.5 * BOUND, 1.01 * BOUND, True),      # a lobe just wider than the bound, closed at the end
    (0.5 * BOUND, 0.99 * BOUND, False),     # a sliver no wider than the bound
], ids=["within_reach", "out_of_reach", "wider_than_the_bound", "sliver"])
def test_lobe_runs_at_an_end(at_start, end_gap, widest, closed):
    gap = np.array([end_gap, widest, 0.5 * BOUND, 0.0, -0.1, 0.0, 0.2, 0.0])
    if not at_start:
        gap = gap[::-1].copy()
    runs = snm_calc._lobe_runs(gap, BOUND)
    run_at_end = (0, 3) if at_start else (5, 8)
    middle = (6, 7) if at_start else (1, 2)
    assert (run_at_end in runs) == closed
    assert middle in runs  # a run closed by crossings on both sides stands either way


SEED1222 = {  # sample: (q0, q1) in mV from the full 1001-point curves of the run (direct search)
    12220006: (718.9, 675.9),
    12220164: (702.2, 712.1),
    12220191: (721.4, 718.3),
}


@pytest.mark.parametrize("sample", SEED1222)
def test_seed1222_samples_close_the_q0_lobe_at_the_rail_corner(sample):
    cq, cqb = butterfly(f"{sample}", prefix="snm_seed1222_")
    # the cause: the gap at the q0 end of the overlap is over the crossing tolerance
    # (the old reading: an open end) and within the bench's accuracy
    d = snm_calc.rotated_gap(cq, cqb)
    assert snm_calc.ZERO_V < d[0] < snm_calc.END_GAP_V
    rotated, direct = snm_calc.rotated_snm(cq, cqb), snm_calc.square_snm(cq, cqb)
    for lobe, full_mv in zip(("q0", "q1"), SEED1222[sample]):
        # every 4th point of the run's curves: within 0.2 mV of the full curves' figure
        assert getattr(rotated, lobe) * 1e3 == pytest.approx(full_mv, abs=0.2)
        assert getattr(direct, lobe) == pytest.approx(getattr(rotated, lobe), abs=AGREE_V / 10)


@pytest.mark.parametrize("sample", SEED1222)
def test_post_gives_the_seed1222_samples_a_figure(tmp_path, sample):
    for suffix in ("q", "qb"):
        (tmp_path / f"snm_{suffix}.dat").write_text((CASES / f"snm_seed1222_{sample}_{suffix}.dat").read_text())
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    cq, cqb = butterfly(f"{sample}", prefix="snm_seed1222_")
    assert figures(done.stdout, "hold_mv") == [f"hold_mv = {snm_calc.rotated_snm(cq, cqb).snm * 1e3:.1f}"]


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


def test_bench_squares_agree_on_the_schematic(tmp_path, bit8t_build):
    """The bench at tt on the schematic: rotated axes against the direct search, within 2 %."""
    run_deck.run(ROOT / "benches" / "snm.sp", tmp_path, corner="tt", temp=27, vdd=1.8,
                 cell=bit8t_build / "spice" / "mb_bit8t.spice")
    cq, cqb = snm_calc.read_butterfly(tmp_path / "snm_q.dat", tmp_path / "snm_qb.dat")
    assert cq.vdd == pytest.approx(1.8)
    rotated, direct = snm_calc.rotated_snm(cq, cqb), snm_calc.square_snm(cq, cqb)
    assert rotated.snm > 0.1
    for lobe in ("q0", "q1"):
        assert getattr(direct, lobe) == pytest.approx(getattr(rotated, lobe), rel=0.02)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "hold_mv") == [f"hold_mv = {rotated.snm * 1e3:.1f}"]


def test_force_current_stays_under_the_bound_on_the_schematic(tmp_path, bit8t_build):
    """The end-gap bound takes the force's error as CELL_MAX_A / FORCE_S: at ff, 1.98 V, -20 C the
    force gives the node at most 0.30 mA, the most of the 21 corners, under CELL_MAX_A."""
    run_deck.run(ROOT / "benches" / "snm.sp", tmp_path, corner="ff", temp=-20, vdd=1.98,
                 cell=bit8t_build / "spice" / "mb_bit8t.spice")
    for name in ("snm_q.dat", "snm_qb.dat"):
        data = np.loadtxt(tmp_path / name, skiprows=1)
        current_a = snm_calc.FORCE_S * np.max(np.abs(data[:, 1] - data[:, 0]))
        assert 0.2e-3 < current_a < 0.5 * snm_calc.CELL_MAX_A
