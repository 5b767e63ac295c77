"""mb_mirror (motif_bank/primitives/mirror.py) and its bench benches/mirror.sp.

The bench is checked on stand-ins whose error is known (tests/cases/mirror_error_stand_in.py):
an output of 1.031 and of 0.969 times the input, just past the 3 % of row mirror_error on both
sides of 1, and 1.029 just inside it; a missing netlist and a netlist without mb_mirror must fail.
"""
import sys
from pathlib import Path

import pytest

import primitive_views as views
from motif_bank.primitives import mirror

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "mirror.sp"
LIMIT_PCT = 3.0  # row mirror_error of signoff/primitives.limits.toml
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import mirror_error_stand_in  # noqa: E402
import run_deck  # noqa: E402


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return views.build(tmp_path_factory.mktemp("build"), "mb_mirror")


def error_pct(output):
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == "error_pct"]
    assert len(lines) == 1, lines
    return float(lines[0].split("=")[1])


def test_schematic_ports_and_devices(built):
    ports, found = views.devices((built / "spice" / "mb_mirror.spice").read_text(), "mb_mirror")
    assert ports == "IN OUT VSS".split()
    units = mirror.DEFAULT["units"]
    terminals = sorted((d, g, s, b) for _, d, g, s, b, _, _ in found)
    assert terminals == sorted([("IN", "IN", "VSS", "VSS")] * 2 * units + [("OUT", "IN", "VSS", "VSS")] * 2 * units
                               + [("VSS", "VSS", "VSS", "VSS")] * 2 * mirror.DEFAULT["dummies"])
    assert {(w, l) for *_, w, l in found} == {(mirror.DEFAULT["w"], mirror.DEFAULT["l"])}


def test_layout_has_a_gate_for_every_device_and_labels_on_metal(built):
    gds = built / "gds" / "mb_mirror.gds"
    _, found = views.devices((built / "spice" / "mb_mirror.spice").read_text(), "mb_mirror")
    assert views.gates(gds, "mb_mirror") == sorted((w, l) for *_, w, l in found)
    assert views.metal_labels(gds, "mb_mirror") == {"IN": ["met2"], "OUT": ["met2"], "VSS": ["met1"]}


@pytest.mark.parametrize("units, ratio, seq", [
    (2, 1, "ABBA"), (4, 1, "ABABBABA"), (1, 2, "BAB"), (2, 2, "BABBAB"), (3, 2, "BABBABBAB"),
])
def test_centroid_patterns(units, ratio, seq):
    got = mirror.order(units, ratio, "centroid")
    assert got == seq and got == got[::-1]


@pytest.mark.parametrize("units, ratio, pattern", [(1, 1, "centroid"), (1, 3, "centroid"), (2, 1, "ABBB"),
                                                   (1, 1.5, "AB"), (0, 1, "centroid")])
def test_bad_patterns_are_refused(units, ratio, pattern):
    with pytest.raises(ValueError):
        mirror.order(units, ratio, pattern)


def test_a_one_to_two_mirror_draws_what_its_schematic_holds(tmp_path):
    params = {"name": "mb_mirror_1to2", "w": 1.0, "l": 2.0, "units": 1, "ratio": 2, "dummies": 2}
    mirror.mirror(**params).write(tmp_path / "m.gds")
    _, found = views.devices(mirror.mirror_schematic(**params), "mb_mirror_1to2")
    assert sum(1 for f in found if f[1] == "OUT") == 2 * sum(1 for f in found if f[1] == "IN")
    assert views.gates(tmp_path / "m.gds", "mb_mirror_1to2") == sorted((w, l) for *_, w, l in found)


def test_stand_ins_are_what_their_generator_writes(tmp_path):
    for path in mirror_error_stand_in.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


@pytest.mark.parametrize("case, expected_pct", [
    ("mirror_error_high3v1", 3.1), ("mirror_error_low3v1", 3.1), ("mirror_error_high2v9", 2.9),
])
def test_bench_prints_a_known_error(tmp_path, case, expected_pct):
    got = error_pct(run_deck.run(DECK, tmp_path, cell=CASES / f"{case}.spice"))
    assert got == pytest.approx(expected_pct, abs=1e-4)
    assert (got <= LIMIT_PCT) == (expected_pct < LIMIT_PCT)


def test_bench_on_the_schematic_at_tt(tmp_path, built):
    got = error_pct(run_deck.run(DECK, tmp_path, cell=built / "spice" / "mb_mirror.spice"))
    assert 0 < got < 1.0


@pytest.mark.parametrize("cell", ["none.spice", "pair_offset_p5v1.spice"],
                         ids=["missing_netlist", "netlist_without_mb_mirror"])
def test_bench_without_an_answer_fails(tmp_path, cell):
    with pytest.raises(RuntimeError):
        run_deck.run(DECK, tmp_path, cell=CASES / cell)
