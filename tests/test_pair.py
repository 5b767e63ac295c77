"""mb_pair (motif_bank/primitives/pair.py) and its bench benches/pair.sp.

The bench is checked on stand-ins whose offset is known (tests/cases/pair_offset_stand_in.py):
the kit's fingers without mismatch and an ideal source in series with GB, in both signs just
past the 5 mV of row pair_offset_sigma; one far outside the sweep, a missing netlist and a
netlist without mb_pair must fail.
"""
import sys
from pathlib import Path

import pytest

import primitive_views as views
from motif_bank.draw import Drawing
from motif_bank.primitives import fingers, pair

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "pair.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import pair_offset_stand_in  # noqa: E402
import run_deck  # noqa: E402


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return views.build(tmp_path_factory.mktemp("build"), "mb_pair")


def offset_mv(output):
    lines = [line for line in output.splitlines() if line.split("=")[0].strip() == "offset_mv"]
    assert len(lines) == 1, lines
    return float(lines[0].split("=")[1])


def test_schematic_ports_and_devices(built):
    ports, found = views.devices((built / "spice" / "mb_pair.spice").read_text(), "mb_pair")
    assert ports == "DA DB GA GB S VSS".split()
    units = pair.DEFAULT["units"]
    terminals = sorted((d, g, s, b) for _, d, g, s, b, _, _ in found)
    assert terminals == sorted([("DA", "GA", "S", "VSS")] * 2 * units + [("DB", "GB", "S", "VSS")] * 2 * units
                               + [("S", "VSS", "S", "VSS")] * 2 * pair.DEFAULT["dummies"])
    assert {(w, l) for *_, w, l in found} == {(pair.DEFAULT["w"], pair.DEFAULT["l"])}


def test_layout_has_a_gate_for_every_device_and_labels_on_metal(built):
    gds = built / "gds" / "mb_pair.gds"
    _, found = views.devices((built / "spice" / "mb_pair.spice").read_text(), "mb_pair")
    assert views.gates(gds, "mb_pair") == sorted((w, l) for *_, w, l in found)
    labels = views.metal_labels(gds, "mb_pair")
    assert labels == {"DA": ["met2"], "DB": ["met2"], "GA": ["met1"], "GB": ["met1"], "S": ["met2"], "VSS": ["met1"]}


@pytest.mark.parametrize("units, pattern, seq", [
    (2, "centroid", "ABBA"), (4, "centroid", "ABBAABBA"), (2, "interdigitated", "ABAB"), (1, "BA", "BA"),
])
def test_patterns(units, pattern, seq):
    assert pair.order(units, pattern) == seq


@pytest.mark.parametrize("units, pattern", [(3, "centroid"), (2, "ABBB"), (2, "ABCA"), (0, "interdigitated")])
def test_bad_patterns_are_refused(units, pattern):
    with pytest.raises(ValueError):
        pair.order(units, pattern)


def test_other_instances_draw_what_their_schematic_holds(tmp_path):
    params = {"name": "mb_pair_alt", "w": 1.5, "l": 0.5, "units": 3, "pattern": "interdigitated", "dummies": 2}
    d = pair.pair(**params)
    d.write(tmp_path / "alt.gds")
    _, found = views.devices(pair.pair_schematic(**params), "mb_pair_alt")
    assert len(found) == 2 * 3 * 2 + 2 * 2
    assert views.gates(tmp_path / "alt.gds", "mb_pair_alt") == sorted((w, l) for *_, w, l in found)


def test_a_row_too_narrow_for_its_buses_and_a_pfet_row_are_refused():
    with pytest.raises(ValueError, match="widen W"):
        pair.pair(w=0.6)
    with pytest.raises(ValueError, match="nfet only"):
        fingers.row(Drawing("x"), "pfet", 2.0, 1.0, "AB", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "S", "VDD")


def test_stand_ins_are_what_their_generator_writes(tmp_path):
    for path in pair_offset_stand_in.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


@pytest.mark.parametrize("case, expected_mv", [("pair_offset_p5v1", 5.1), ("pair_offset_m5v1", -5.1)])
def test_bench_prints_a_known_offset_with_its_sign(tmp_path, case, expected_mv):
    output = run_deck.run(DECK, tmp_path, cell=CASES / f"{case}.spice")
    assert offset_mv(output) == pytest.approx(expected_mv, abs=0.005)


def test_bench_on_the_schematic_without_mismatch_has_no_offset(tmp_path, built):
    output = run_deck.run(DECK, tmp_path, cell=built / "spice" / "mb_pair.spice")
    assert abs(offset_mv(output)) < 0.005


@pytest.mark.parametrize("cell", ["pair_offset_p80.spice", "none.spice", "mirror_error_high3v1.spice"],
                         ids=["offset_outside_the_sweep", "missing_netlist", "netlist_without_mb_pair"])
def test_bench_without_an_answer_fails(tmp_path, cell):
    with pytest.raises(RuntimeError):
        run_deck.run(DECK, tmp_path, cell=CASES / cell)
