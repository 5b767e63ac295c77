"""Write trip: benches/wtrip_calc.py, benches/wtrip_post.py and the bench benches/wtrip.sp.

Synthetic WBL sweeps are in tests/cases (tests/cases/butterfly_cases.py writes them). The slow
test (about 20 s; its name ends in _on_the_schematic, so -k 'not on_the_schematic' leaves it out)
runs the DC bench and the slow transient ramp benches/wtrip_ramp.sp on the schematic with the
kit's tt models and compares the two trips.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import run_deck  # noqa: E402
import wtrip_calc  # noqa: E402
from wrdata import CurveError  # noqa: E402
from bench_post import build_cells, figures, run_post  # noqa: E402

LIMIT_V = 0.250  # row write_trip of signoff/rf16x16.limits.toml


@pytest.fixture(scope="module")
def bit8t_build(tmp_path_factory):
    """mb_bit8t alone, built into this module's own folder."""
    return build_cells(tmp_path_factory.mktemp("build"), "mb_bit8t")


def post(folder):
    return run_post("wtrip_post.py", folder)



@pytest.mark.parametrize("name, trip_v", [
    ("trip249_dc", 0.249), ("trip251_dc", 0.251), ("trip251_ramp", 0.251),
])
def test_trip_just_past_the_limit(name, trip_v):
    trip = wtrip_calc.trip_from_file(CASES / f"wtrip_{name}.dat")
    assert trip == pytest.approx(trip_v, abs=1e-6)
    assert (trip >= LIMIT_V) == (trip_v > LIMIT_V)


def test_first_fall_counts_not_a_later_one():
    # Q falls through QB at 0.6 V, comes back, and falls again at 0.3 V: the trip is 0.6 V
    wbl = [1.0, 0.8, 0.6, 0.4, 0.3, 0.2, 0.0]
    gap = [1.0, 0.5, 0.0, 0.5, 0.0, -0.5, -1.0]
    q = [0.5 + g / 2 for g in gap]
    qb = [0.5 - g / 2 for g in gap]
    assert wtrip_calc.trip_v(wbl, q, qb) == pytest.approx(0.6)


@pytest.mark.parametrize("name, says", [
    ("garbled", "not a number"),
    ("q0start", "does not hold 1"),
    ("nowrite", "never falls"),
    ("rising", "rises"),
])
def test_bad_sweeps_fail(name, says):
    with pytest.raises(CurveError, match=says):
        wtrip_calc.trip_from_file(CASES / f"wtrip_{name}.dat")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(CurveError, match="can't read"):
        wtrip_calc.trip_from_file(tmp_path / "wtrip_dc.dat")


def test_butterfly_file_is_not_a_sweep_of_wbl():
    with pytest.raises(CurveError, match="columns"):
        wtrip_calc.trip_from_file(CASES / "butterfly_snm199_q1small_q.dat")


def test_post_prints_trip_mv_once(tmp_path):
    (tmp_path / "wtrip_dc.dat").write_text((CASES / "wtrip_trip249_dc.dat").read_text())
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "trip_mv") == ["trip_mv = 249.0"]


@pytest.mark.parametrize("case", [None, "garbled", "nowrite"])
def test_post_without_a_good_sweep_fails_and_prints_no_figure(tmp_path, case):
    if case:
        (tmp_path / "wtrip_dc.dat").write_text((CASES / f"wtrip_{case}.dat").read_text())
    done = post(tmp_path)
    assert done.returncode != 0
    assert figures(done.stdout, "trip_mv") == []
    assert "wtrip_post:" in done.stderr


def test_dc_sweep_trip_matches_slow_ramp_on_the_schematic(tmp_path, bit8t_build):
    """DC sweep against a 100 us transient ramp of WBL at tt, within 10 mV."""
    cell = bit8t_build / "spice" / "mb_bit8t.spice"
    run_deck.run(ROOT / "benches" / "wtrip.sp", tmp_path / "dc", corner="tt", temp=27, vdd=1.8, cell=cell)
    run_deck.run(ROOT / "benches" / "wtrip_ramp.sp", tmp_path / "ramp", corner="tt", temp=27, vdd=1.8, cell=cell)
    dc = wtrip_calc.trip_from_file(tmp_path / "dc" / "wtrip_dc.dat")
    ramp = wtrip_calc.trip_from_file(tmp_path / "ramp" / "wtrip_ramp.dat")
    assert 0.0 < dc < 1.8
    assert ramp == pytest.approx(dc, abs=0.010)
    done = post(tmp_path / "dc")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout, "trip_mv") == [f"trip_mv = {dc * 1e3:.1f}"]
