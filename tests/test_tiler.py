"""The tiler (motif_bank/primitives/tiler.py): pitch, mirroring, strap columns, port labels and the straps it
declares, on a small made-up cell with hand-worked positions, and on the built mb_bit8t_4x4."""
import json
import subprocess
import sys

import gdstk
import pytest

from motif_bank.draw import Drawing
from motif_bank.primitives import tiler

CELL = "mb_bit8t_4x4"
POLY, TAP = (66, 20), (65, 44)


def dummy_cell():
    """1.0 x 2.0 um: rails, a row port A (met1 across), a column port B (met2 down), internal pins Q (li1)
    and C (met1, not across), and an asymmetric poly marker at the lower left that shows each mirror."""
    d = Drawing("dummy")
    d.pin("VSS", "met1", d.rect("met1", 0, -0.1, 1.0, 0.1))
    d.pin("VDD", "met1", d.rect("met1", 0, 1.9, 1.0, 2.1))
    d.pin("A", "met1", d.rect("met1", 0, 0.8, 1.0, 1.0))
    d.pin("C", "met1", d.rect("met1", 0.1, 1.3, 0.5, 1.5))
    d.pin("B", "met2", d.rect("met2", 0.2, 0, 0.4, 2.0))
    d.pin("Q", "li1", d.rect("li1", 0.5, 0.5, 0.7, 0.7))
    d.rect("poly", 0.05, 0.05, 0.15, 0.25)
    d.boundary(1.0, 2.0)
    return d


def dummy_strap(height=2.0):
    d = Drawing("dummy_strap")
    d.rect("tap", 0.1, 0.1, 0.2, 0.3)
    d.boundary(0.5, height)
    return d


# 3 rows x 5 columns, a strap every 2 columns: straps before columns 0, 2, 4 and after the last (hand-worked)
CELL_X = [0.5, 1.5, 3.0, 4.0, 5.5]  # strap 0.5 | c0 c1 | strap | c2 c3 | strap | c4 | strap
STRAP_X = [0.0, 2.5, 5.0, 6.5]
WIDTH, HEIGHT = 7.0, 6.0


@pytest.fixture(scope="module")
def tiled(tmp_path_factory):
    d = tiler.tile("tiled", dummy_cell(), 3, 5, strap=dummy_strap(), every=2)
    gds = tmp_path_factory.mktemp("tiler") / "tiled.gds"
    d.write(gds)
    library = gdstk.read_gds(str(gds))
    return d, [c for c in library.cells if c.name == "tiled"][0]


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return tuple(round(v, 4) for v in (x0, y0, x1, y1))


def test_strap_slots():
    assert tiler.strap_slots(4, 2) == [0, 2, 4]
    assert tiler.strap_slots(5, 2) == [0, 2, 4, 5]
    assert tiler.strap_slots(16, 4) == [0, 4, 8, 12, 16]
    assert tiler.strap_slots(1, 3) == [0, 1]
    with pytest.raises(ValueError):
        tiler.strap_slots(4, 0)


def test_pitch_and_mirroring_of_the_instances(tiled):
    d, top = tiled
    assert (d.width, d.height) == (WIDTH, HEIGHT)
    # GDS transforms: odd columns mirrored in X (x_reflection and 180 degrees, origin at the right edge),
    # odd rows in Y (x_reflection, origin at the top edge), both: 180 degrees
    expected = []
    for row in range(3):
        for col, x in enumerate(CELL_X):
            fx, fy = col % 2 == 1, row % 2 == 1
            expected.append(("dummy", round(x + (1.0 if fx else 0), 4), round(2.0 * row + (2.0 if fy else 0), 4),
                             180 if fx else 0, fx != fy))
        for x in STRAP_X:
            expected.append(("dummy_strap", x, round(2.0 * row + (2.0 if row % 2 else 0), 4), 0, row % 2 == 1))
    found = [(ref.cell.name, round(ref.origin[0], 4), round(ref.origin[1], 4),
              round(ref.rotation * 180 / 3.141592653589793) % 360, bool(ref.x_reflection)) for ref in top.references]
    assert len(found) == 3 * 5 + 3 * 4
    assert sorted(found) == sorted(expected)


def test_mirrors_land_the_marker_where_worked_out(tiled):
    _, top = tiled
    flat = top.copy("flat").flatten()
    markers = {box_of(p) for p in flat.polygons if (p.layer, p.datatype) == POLY}
    expected = set()
    for row in range(3):
        y0 = 2.0 * row
        ys = (y0 + 2.0 - 0.25, y0 + 2.0 - 0.05) if row % 2 else (y0 + 0.05, y0 + 0.25)
        for col, x0 in enumerate(CELL_X):
            xs = (x0 + 1.0 - 0.15, x0 + 1.0 - 0.05) if col % 2 else (x0 + 0.05, x0 + 0.15)
            expected.add(tuple(round(v, 4) for v in (xs[0], ys[0], xs[1], ys[1])))
    assert markers == expected
    straps = {box_of(p) for p in flat.polygons if (p.layer, p.datatype) == TAP}
    assert straps == {tuple(round(v, 4) for v in (x + 0.1, (2.0 * row + 2.0 - 0.3) if row % 2 else 2.0 * row + 0.1,
                                                    x + 0.2, (2.0 * row + 2.0 - 0.1) if row % 2 else 2.0 * row + 0.3))
                      for x in STRAP_X for row in range(3)}


def test_no_mirrors_when_asked(tmp_path):
    d = tiler.tile("plain", dummy_cell(), 2, 3, mirror_x=False, mirror_y=False)
    d.write(tmp_path / "p.gds")
    top = [c for c in gdstk.read_gds(str(tmp_path / "p.gds")).cells if c.name == "plain"][0]
    assert {(round(r.origin[0], 4), round(r.origin[1], 4), r.rotation, r.x_reflection) for r in top.references} == \
        {(x, y, 0, False) for x in (0.0, 1.0, 2.0) for y in (0.0, 2.0)}
    assert d.declared["straps"] == []


def test_every_port_labelled_on_its_metal(tiled):
    d, top = tiled
    labels = {label.text: (label.layer, label.texttype, tuple(round(v, 4) for v in label.origin)) for label in top.labels}
    assert sorted(labels) == sorted(["A0", "A1", "A2", "B0", "B1", "B2", "B3", "B4", "VDD", "VSS"])
    assert list(d.pins) == tiler.ports(3, 5, ["A"], ["B"])
    # A<row> on the row's A band: rows 1 mirrored, so 2 + (2 - 1.0) .. 2 + (2 - 0.8)
    for row, (y0, y1) in enumerate([(0.8, 1.0), (3.0, 3.2), (4.8, 5.0)]):
        layer, kind, (x, y) = labels[f"A{row}"]
        assert (layer, kind) == (68, 5) and y0 <= y <= y1 and CELL_X[0] <= x <= CELL_X[0] + 1.0
    # B<col> on the column's met2: odd columns mirrored, so x0 + 1 - 0.4 .. x0 + 1 - 0.2
    for col, (x0, x1) in enumerate([(0.7, 0.9), (2.1, 2.3), (3.2, 3.4), (4.6, 4.8), (5.7, 5.9)]):
        layer, kind, (x, y) = labels[f"B{col}"]
        assert (layer, kind) == (69, 5) and x0 <= x <= x1 and 0 <= y <= 2.0
    assert labels["VSS"][2][1] == 0.0 and labels["VDD"][2][1] == 2.0


def test_straps_declared_where_placed(tiled):
    d, _ = tiled
    declared = {s["name"]: tuple(s["box"]) for s in d.declared["straps"]}
    assert declared == {f"strap{k}_row{row}": (x, 2.0 * row, x + 0.5, 2.0 * row + 2.0)
                        for k, x in enumerate(STRAP_X) for row in range(3)}


def test_bad_straps_and_cells_are_refused():
    with pytest.raises(ValueError):
        tiler.tile("t", dummy_cell(), 2, 2, strap=dummy_strap(height=2.5), every=2)
    with pytest.raises(ValueError):
        tiler.tile("t", dummy_cell(), 2, 2, strap=dummy_strap(), every=0)
    with pytest.raises(ValueError):
        tiler.tile("t", dummy_cell(), 2, 2, strap=dummy_strap())
    with pytest.raises(ValueError):
        tiler.tile("t", Drawing("no_boundary"), 2, 2)
    with pytest.raises(ValueError):
        tiler.tile("t", dummy_cell(), 2, 2, row_ports=["X"])


# --- the built sample mb_bit8t_4x4

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), CELL],
                   check=True, capture_output=True)
    library = gdstk.read_gds(str(out / "gds" / f"{CELL}.gds"))
    return out, [c for c in library.cells if c.name == CELL][0]


def merged(flat, layer):
    shapes = [p for p in flat.polygons if (p.layer, p.datatype) == layer]
    return gdstk.boolean(shapes, [], "or")


def test_array_ports_on_metal_and_word_lines_run_through(built):
    out, top = built
    ports = ("WWL0 RWL0 WWL1 RWL1 WWL2 RWL2 WWL3 RWL3 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 WBL2 WBLB2 RBL2 "
             "WBL3 WBLB3 RBL3 VDD VSS").split()
    assert sorted(label.text for label in top.labels) == sorted(ports)
    flat = top.copy("flat").flatten()
    met1, met2 = merged(flat, (68, 20)), merged(flat, (69, 20))
    # strap 0.85 | 4.25 4.25 | 0.85 | 4.25 4.25 | 0.85 (hand sum: 3 x 0.85 + 4 x 4.25 = 19.55)
    width = 19.55
    for label in top.labels:
        metal = met1 if label.layer == 68 else met2
        hit = [p for p in metal if gdstk.inside([label.origin], [p])[0]]
        assert len(hit) == 1, label.text
        (x0, y0), (x1, y1) = hit[0].bounding_box()
        if label.text[:3] in ("WWL", "RWL"):
            # the word line is one met1 shape across the whole array: the strap columns feed it through
            assert round(x0, 4) == 0 and round(x1, 4) == width, label.text
        if label.text.startswith(("WBL", "RBL")):
            assert round(y0, 4) == 0 and round(y1, 4) == round(4 * 2.455, 4), label.text


def test_array_straps_declared_where_placed(built):
    out, top = built
    declared = json.loads((out / "checks" / f"{CELL}.json").read_text())
    assert declared["cell"] == CELL
    boxes = sorted(tuple(s["box"]) for s in declared["straps"])
    placed = []
    for ref in top.references:
        if ref.cell.name != "mb_tapstrap":
            continue
        x, y = ref.origin
        y0 = y - 2.455 if ref.x_reflection else y  # rows mirrored in Y have their origin at the top edge
        placed.append(tuple(round(v, 4) for v in (x, y0, x + 0.85, y0 + 2.455)))
    assert boxes == sorted(placed) and len(boxes) == 12
    assert sorted({b[0] for b in boxes}) == [0.0, 9.35, 18.7]  # hand: 0, 0.85 + 2 x 4.25, 9.35 + 0.85 + 2 x 4.25
