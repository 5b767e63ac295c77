"""The tap strap check (motif_bank/checks/straps.py) on the built mb_bit8t_4x4, and on damaged copies of it
made with gdstk (a strap's instance, taps, licons or vias removed; labels swapped; boxes moved)."""
import json
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from conftest import garbled_gds
from motif_bank.checks import straps

CHECK = [sys.executable, "-m", "motif_bank.checks.straps"]
CASES = Path(__file__).parent / "cases"
CELL = "mb_bit8t_4x4"
TAP, LICON, VIA, NSDM = (65, 44), (66, 44), (68, 44), (93, 44)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), CELL, "mb_tapstrap"],
                   check=True, capture_output=True)
    return out


def run(gds, declaration):
    return subprocess.run(CHECK + [str(gds), str(declaration)], capture_output=True, text=True)


def boxes(built):
    return {s["name"]: s["box"] for s in json.loads((built / "checks" / f"{CELL}.json").read_text())["straps"]}


def inside(polygon, box):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0 >= box[0] - 1e-6 and y0 >= box[1] - 1e-6 and x1 <= box[2] + 1e-6 and y1 <= box[3] + 1e-6


def damaged(built, dst, drop=None, drop_ref=None, relabel=None):
    """A copy of mb_bit8t_4x4's GDS: flattened when DROP(polygon) removes shapes, else with the references
    that DROP_REF(reference) selects removed; labels of the top cell renamed by RELABEL."""
    library = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"))
    top = [c for c in library.cells if c.name == CELL][0]
    if drop_ref:
        gone = [ref for ref in top.references if drop_ref(ref)]
        assert gone, "the damage must remove something"
        top.remove(*gone)
    if drop:
        # flattening brings the instances' labels up into the top cell; keep only its own (its ports)
        own = [gdstk.Label(l.text, l.origin, layer=l.layer, texttype=l.texttype) for l in top.labels]
        top.flatten()
        top.remove(*top.labels)
        top.add(*own)
        gone = [p for p in top.polygons if drop(p)]
        assert gone, "the damage must remove something"
        top.remove(*gone)
    if relabel:
        for label in top.labels:
            label.text = relabel.get(label.text, label.text)
    library.write_gds(str(dst))
    return dst


def on(layer, box):
    return lambda p: (p.layer, p.datatype) == layer and inside(p, box)


def test_built_array_passes(built):
    done = run(built / "gds" / f"{CELL}.gds", built / "checks" / f"{CELL}.json")
    assert done.returncode == 0, done.stdout
    assert "every strap drawn and tied" in done.stdout
    assert len(boxes(built)) == 12


def test_strap_instance_removed_fails(built, tmp_path):
    box = boxes(built)["strap1_row2"]
    gds = damaged(built, tmp_path / "a.gds",
                  # row 2 is not mirrored: its origin is the box's corner (row 1's, mirrored, is there too)
                  drop_ref=lambda ref: ref.cell.name == "mb_tapstrap" and not ref.x_reflection
                  and abs(ref.origin[0] - box[0]) < 1e-6 and abs(ref.origin[1] - box[1]) < 1e-6)
    done = run(gds, built / "checks" / f"{CELL}.json")
    assert done.returncode == 1
    lines = [line for line in done.stdout.splitlines() if "strap missing" in line]
    assert len(lines) == 2 and all("strap1_row2" in line for line in lines), done.stdout


def test_strap_taps_removed_fails(built, tmp_path):
    gds = damaged(built, tmp_path / "a.gds", drop=on(TAP, boxes(built)["strap0_row1"]))
    problems = straps.check(gds, built / "checks" / f"{CELL}.json")
    assert len(problems) == 2
    assert all(p.startswith("strap missing: strap0_row1:") for p in problems)
    assert {"n+" in p for p in problems} == {True, False}


def test_strap_licons_removed_fails(built, tmp_path):
    gds = damaged(built, tmp_path / "a.gds", drop=on(LICON, boxes(built)["strap2_row3"]))
    problems = straps.check(gds, built / "checks" / f"{CELL}.json")
    assert len(problems) == 2, problems
    assert all(p.startswith("strap not contacted: strap2_row3:") and p.endswith("no licon") for p in problems)


@pytest.mark.parametrize("kind, half", [("n+", "upper"), ("p+", "lower")])
def test_one_licon_removed_fails_that_tap_alone(built, tmp_path, kind, half):
    x0, y0, x1, y1 = boxes(built)["strap1_row0"]  # row 0 is not mirrored: n+ tap in the upper half
    mid = (y0 + y1) / 2
    box = [x0, mid, x1, y1] if half == "upper" else [x0, y0, x1, mid]
    gds = damaged(built, tmp_path / "a.gds", drop=on(LICON, box))
    problems = straps.check(gds, built / "checks" / f"{CELL}.json")
    assert len(problems) == 1 and problems[0].startswith(f"strap not contacted: strap1_row0: {kind} tap"), problems


def test_n_implant_removed_reads_as_missing(built, tmp_path):
    gds = damaged(built, tmp_path / "a.gds", drop=on(NSDM, boxes(built)["strap0_row0"]))
    problems = straps.check(gds, built / "checks" / f"{CELL}.json")
    assert problems == [p for p in problems if p.startswith("strap missing: strap0_row0: no n+ tap")]
    assert len(problems) == 1


def test_straps_reach_the_labels_through_their_vias(built, tmp_path):
    # rows 1 and 2 tie their p+ taps to the VSS rail between them, which carries no label: only the strap
    # columns' vias and met2 join it to row 0's labelled VSS rail. Without the vias on that rail both fail.
    b = boxes(built)
    edge = b["strap0_row2"][1]

    def strap_via_at_the_edge(p):
        (_, y0), (_, y1) = p.bounding_box()
        return (p.layer, p.datatype) == VIA and abs((y0 + y1) / 2 - edge) < 0.4 and any(inside(p, box) for box in b.values())

    gds = damaged(built, tmp_path / "a.gds", drop=strap_via_at_the_edge)
    problems = straps.check(gds, built / "checks" / f"{CELL}.json")
    expected = {f"strap{k}_row{row}" for k in range(3) for row in (1, 2)}
    assert {p.split(":")[1].strip() for p in problems} == expected, problems
    assert all(p.startswith("strap not contacted") and "p+ tap" in p and "does not reach a met1 label VSS" in p
               for p in problems)


def test_swapped_supply_labels_fail_every_tap(built, tmp_path):
    gds = damaged(built, tmp_path / "a.gds", relabel={"VDD": "VSS", "VSS": "VDD"})
    problems = straps.check(gds, built / "checks" / f"{CELL}.json")
    assert len(problems) == 24 and all(p.startswith("strap not contacted") for p in problems)


@pytest.mark.parametrize("side", [0, 1, 2, 3])
def test_box_just_past_the_taps(built, tmp_path, side):
    """A box that holds the strap's taps exactly passes; one 5 nm short on any side misses a tap."""
    library = gdstk.read_gds(str(built / "gds" / "mb_tapstrap.gds"))
    cell = [c for c in library.cells if c.name == "mb_tapstrap"][0]
    taps = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == TAP]
    x0, y0, x1, y1 = boxes(built)["strap0_row0"]  # row 0, column 0: the cell's own coordinates plus (x0, y0)
    exact = [x0 + min(t[0][0] for t in taps), y0 + min(t[0][1] for t in taps),
             x0 + max(t[1][0] for t in taps), y0 + max(t[1][1] for t in taps)]
    declaration = tmp_path / "exact.json"
    declaration.write_text(json.dumps({"cell": CELL, "rings": [], "straps": [{"name": "s", "box": exact}]}))
    assert straps.check(built / "gds" / f"{CELL}.gds", declaration) == []
    short = list(exact)
    short[side] += 0.005 if side < 2 else -0.005
    declaration.write_text(json.dumps({"cell": CELL, "rings": [], "straps": [{"name": "s", "box": short}]}))
    problems = straps.check(built / "gds" / f"{CELL}.gds", declaration)
    assert len(problems) == 1 and problems[0].startswith("strap missing: s:"), problems


def test_missing_and_garbled_gds_cannot_pass(built, tmp_path):
    declaration = built / "checks" / f"{CELL}.json"
    for gds in (tmp_path / "none.gds", garbled_gds(tmp_path / "garbled.gds")):
        done = run(gds, declaration)
        assert done.returncode == 2 and "cannot check" in done.stdout, done.stdout


@pytest.mark.parametrize("case", ["straps_garbled.json", "straps_no_straps_key.json", "straps_no_cell_key.json",
                                  "straps_empty.json", "straps_bad_box.json", "straps_no_box.json",
                                  "straps_nocell.json", "none.json"])
def test_missing_and_garbled_declaration_cannot_pass(built, case):
    done = run(built / "gds" / f"{CELL}.gds", CASES / case)
    assert done.returncode == 2 and "cannot check" in done.stdout, (case, done.stdout)


def test_wrong_argument_count_cannot_pass(built):
    done = subprocess.run(CHECK + [str(built / "gds" / f"{CELL}.gds")], capture_output=True, text=True)
    assert done.returncode == 2


# --- the default instance mb_tapstrap, which declares itself

def strap_copy(built, dst, drop=None, relabel=None):
    library = gdstk.read_gds(str(built / "gds" / "mb_tapstrap.gds"))
    cell = [c for c in library.cells if c.name == "mb_tapstrap"][0]
    if drop:
        gone = [p for p in cell.polygons if drop(p)]
        assert gone, "the damage must remove something"
        cell.remove(*gone)
    for label in cell.labels:
        label.text = (relabel or {}).get(label.text, label.text)
    library.write_gds(str(dst))
    return dst


def upper(layer):
    """LAYER's shapes in the strap's upper half (the n+ tap's side, up to the VDD rail)."""
    return lambda p: (p.layer, p.datatype) == layer and p.bounding_box()[0][1] > 1.2


def test_tap_strap_declares_itself_and_passes(built):
    declaration = json.loads((built / "checks" / "mb_tapstrap.json").read_text())
    assert declaration["straps"] == [{"name": "mb_tapstrap", "box": [0, 0, 0.85, 2.455]}]
    assert straps.check(built / "gds" / "mb_tapstrap.gds", built / "checks" / "mb_tapstrap.json") == []


@pytest.mark.parametrize("layer, why", [((66, 44), "no licon"), ((67, 20), "no li1 on its licon"),
                                        ((67, 44), "no mcon on its li1"), ((68, 20), "no met1 on its mcon")])
def test_each_break_of_the_n_tap_tie_is_named(built, tmp_path, layer, why):
    gds = strap_copy(built, tmp_path / "s.gds", drop=upper(layer))
    problems = straps.check(gds, built / "checks" / "mb_tapstrap.json")
    assert problems == [f"strap not contacted: mb_tapstrap: n+ tap at (0.180, 1.800): {why}"]


@pytest.mark.parametrize("swap, count", [({"VDD": "VSS", "VSS": "VDD"}, 2), ({"VDD": "X"}, 1), ({"VSS": "X"}, 1)])
def test_tap_strap_on_the_wrong_labels_fails(built, tmp_path, swap, count):
    gds = strap_copy(built, tmp_path / "s.gds", relabel=swap)
    problems = straps.check(gds, built / "checks" / "mb_tapstrap.json")
    assert len(problems) == count and all("does not reach a met1 label" in p for p in problems), problems


def test_a_strap_of_another_height_passes(tmp_path):
    """tap_strap() for a general row: 3.0 um tall, n-well from 1.8 um, implants meeting at 1.5 um."""
    from motif_bank.primitives import tap_strap
    d = tap_strap.tap_strap("strap_3u", 3.0, 1.8, 1.5, feedthroughs=[(1.0, 1.2)])
    d.declare_strap("strap_3u", (0, 0, d.width, d.height))
    d.write(tmp_path / "s.gds")
    (tmp_path / "s.json").write_text(json.dumps({"cell": "strap_3u", "rings": [], **d.declared}))
    assert (d.width, d.height) == (0.85, 3.0)
    assert run(tmp_path / "s.gds", tmp_path / "s.json").returncode == 0


def test_strap_widths_by_hand():
    """Two met2 straps of via1 + 2 x m2.4 = 0.15 + 0.11 = 0.26 um, m2.2 = 0.14 um apart and 0.07 um from each
    edge: 0.80 um; a lone strap's n-well must be nwell.1 = 0.84 um wide: 0.85 um on the 0.05 um site."""
    from motif_bank.primitives import tap_strap
    assert tap_strap.min_width() == 0.85
    assert tap_strap.min_width(met2=False) == 0.85  # licon 0.17 + 2 x 0.135 = 0.44 < 0.84
    assert tap_strap.min_width(met2=False, nwell_over=0.18) == 0.5  # mb_tap: 0.84 - 2 x 0.18 = 0.48 -> 0.5
    with pytest.raises(ValueError):
        tap_strap.tap_strap("narrow", 2.455, 1.615, 1.295, width=0.8)


@pytest.mark.parametrize("broken", ["strap0_row0", "strap0_row1"])
def test_a_box_of_two_straps_needs_one_tied_tap_of_each_kind(built, tmp_path, broken):
    """Both orders: whichever of the two straps in the box loses its licons, the other's taps tie it."""
    b = boxes(built)
    both = [b["strap0_row0"][0], b["strap0_row0"][1], b["strap0_row1"][2], b["strap0_row1"][3]]
    declaration = tmp_path / "two.json"
    declaration.write_text(json.dumps({"cell": CELL, "rings": [], "straps": [{"name": "two", "box": both}]}))
    gds = damaged(built, tmp_path / "a.gds", drop=on(LICON, b[broken]))
    assert straps.check(gds, declaration) == []
    gds = damaged(built, tmp_path / "b.gds", drop=lambda p: (p.layer, p.datatype) == LICON and
                  (inside(p, b["strap0_row0"]) or inside(p, b["strap0_row1"])))
    problems = straps.check(gds, declaration)
    assert len(problems) == 2 and all(p.startswith("strap not contacted: two:") for p in problems)
