"""The guard ring check (motif_bank/checks/rings.py) on mb_guardring, on damaged copies of it made
with gdstk, and on rings that the generator (motif_bank/primitives/guard_ring.py) draws at other sizes;
and the planted fault deleted_ring_segment (architecture, section 7)."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from conftest import garbled_gds
from motif_bank.checks import rings

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PATCH = ROOT / "tests" / "faults" / "deleted_ring_segment.patch"
CHECK = [sys.executable, "-m", "motif_bank.checks.rings"]
CELL = "mb_guardring"
TAP, MET1, LICON, MCON = (65, 44), (68, 20), (66, 44), (67, 44)
NWELL, NSDM, PSDM = (64, 20), (93, 44), (94, 20)
GRID = 0.005


def build(out, cwd=ROOT):
    done = subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), CELL],
                          cwd=cwd, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return out / "gds" / f"{CELL}.gds", out / "checks" / f"{CELL}.json"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return build(tmp_path_factory.mktemp("build"))


def run(gds, declaration):
    done = subprocess.run(CHECK + [str(gds), str(declaration)], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout


def problems(gds, declaration):
    """[problem lines] of every ring; rings.check raises Unreadable where the CLI exits 2."""
    _, found = rings.check(gds, declaration)
    return [line for lines in found.values() for line in lines]


def boxes(declaration):
    return {ring["name"]: ring["around"] for ring in json.loads(Path(declaration).read_text())["rings"]}


def sides_of(cell, layer, box):
    """{side: polygon} of the ring nearest BOX on LAYER: the generator draws each layer of a ring as
    four side rectangles, bottom and top across the corners."""
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        across = x0 <= box[0] and x1 >= box[2]
        along = y0 <= box[1] and y1 >= box[3]
        for side, beside, distance in (("bottom", across and y1 <= box[1], box[1] - y1),
                                       ("top", across and y0 >= box[3], y0 - box[3]),
                                       ("left", along and x1 <= box[0], box[0] - x1),
                                       ("right", along and x0 >= box[2], x0 - box[2])):
            if beside and (side not in found or distance < found[side][0]):
                found[side] = (distance, polygon)
    assert len(found) == 4, f"ring sides on {layer} around {box}: {sorted(found)}"
    return {side: polygon for side, (_, polygon) in found.items()}


def damaged(src, dst, change):
    """Copy the GDS SRC to DST, with CHANGE(cell) applied to mb_guardring."""
    library = gdstk.read_gds(str(src))
    cell = [c for c in library.cells if c.name == CELL][0]
    change(cell)
    library.write_gds(str(dst))
    return dst


def redeclared(src, dst, change):
    data = json.loads(Path(src).read_text())
    change(data)
    Path(dst).write_text(json.dumps(data, indent=1))
    return dst


def delete_side(ring, layer, side, declaration):
    def change(cell):
        cell.remove(sides_of(cell, layer, boxes(declaration)[ring])[side])
    return change


def split_side(ring, layer, side, gap, declaration):
    """Cut one side across its middle into two pieces GAP apart (negative: overlapping)."""
    def change(cell):
        polygon = sides_of(cell, layer, boxes(declaration)[ring])[side]
        (x0, y0), (x1, y1) = polygon.bounding_box()
        cell.remove(polygon)
        if side in ("bottom", "top"):
            cut = round(round((x0 + x1) / 2 / GRID) * GRID, 3)
            pieces = [((x0, y0), (cut, y1)), ((round(cut + gap, 3), y0), (x1, y1))]
        else:
            cut = round(round((y0 + y1) / 2 / GRID) * GRID, 3)
            pieces = [((x0, y0), (x1, cut)), ((x0, round(cut + gap, 3)), (x1, y1))]
        for a, b in pieces:
            cell.add(gdstk.rectangle(a, b, layer=layer[0], datatype=layer[1]))
    return change


def open_lines(found, ring, layer_name):
    return [line for line in found if "ring open" in line and f"ring {ring} " in line and layer_name in line]


LAYER_NAME = {TAP: "tap (65/44)", MET1: "met1 (68/20)"}
RINGS = ("p_ring", "n_ring")
SIDES = ("bottom", "top", "left", "right")


def test_clean_build_passes(built):
    code, out = run(*built)
    assert code == 0, out
    assert out.count("closed in tap and met1") == 2
    assert set(boxes(built[1])) == set(RINGS)


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("layer", (TAP, MET1))
@pytest.mark.parametrize("side", SIDES)
def test_missing_segment_opens_the_ring(built, tmp_path, ring, layer, side):
    gds = damaged(built[0], tmp_path / "t.gds", delete_side(ring, layer, side, built[1]))
    found = problems(gds, built[1])
    assert open_lines(found, ring, LAYER_NAME[layer]), found
    other = RINGS[1 - RINGS.index(ring)]
    assert not [line for line in found if f"ring {other} " in line], found


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("layer", (TAP, MET1))
@pytest.mark.parametrize("side", ("bottom", "right"))
def test_one_grid_step_gap_opens_and_abutting_pieces_close(built, tmp_path, ring, layer, side):
    # the limit: pieces that abut (gap 0) or overlap by a step are closed; a 5 nm gap is open
    for gap, closed in ((GRID, False), (0.0, True), (-GRID, True)):
        gds = damaged(built[0], tmp_path / f"gap{gap}.gds", split_side(ring, layer, side, gap, built[1]))
        found = problems(gds, built[1])
        if closed:
            assert found == [], (gap, found)
        else:
            assert open_lines(found, ring, LAYER_NAME[layer]), (gap, found)


@pytest.mark.parametrize("opened", (None,) + RINGS)
def test_both_declaration_orders(built, tmp_path, opened):
    gds = built[0]
    if opened:
        gds = damaged(built[0], tmp_path / "t.gds", delete_side(opened, TAP, "left", built[1]))
    for order in ("p then n", "n then p"):
        declaration = redeclared(built[1], tmp_path / "d.json",
                                 lambda data: data["rings"].reverse() if order == "n then p" else None)
        assert [r["name"] for r in json.loads(declaration.read_text())["rings"]] == (
            list(RINGS) if order == "p then n" else list(reversed(RINGS)))
        code, out = run(gds, declaration)
        if opened is None:
            assert code == 0, (order, out)
        else:
            assert code == 1, (order, out)
            assert [line for line in out.splitlines() if "ring open" in line and f"ring {opened} " in line], out
            closed = RINGS[1 - RINGS.index(opened)]
            assert f"ring {closed}: closed in tap and met1" in out, (order, out)


@pytest.mark.parametrize("relabel, wrong", [({"VSS": "VDD"}, {"p_ring"}), ({"VSS": "X"}, {"p_ring"}),
                                            ({"VDD": "X"}, {"n_ring"}), ({"VSS": "VDD", "VDD": "VSS"}, set(RINGS))])
def test_ring_on_the_wrong_net_label(built, tmp_path, relabel, wrong):
    def change(cell):
        for label in cell.labels:
            label.text = relabel.get(label.text, label.text)
    gds = damaged(built[0], tmp_path / "t.gds", change)
    _, found = rings.check(gds, built[1])
    assert {name for name, lines in found.items() if any("does not reach a met1 label" in l for l in lines)} == wrong


def test_ring_declared_on_another_net(built, tmp_path):
    declaration = redeclared(built[1], tmp_path / "d.json", lambda data: data["rings"][0].update(net="VDD"))
    found = problems(built[0], declaration)
    assert any("does not reach a met1 label VDD (reaches VSS)" in line for line in found), found


def test_met1_joined_to_another_net_fails(built, tmp_path):
    # a met1 bar from the p ring's right side to the n ring's: one net reaches both labels
    def change(cell):
        b = boxes(built[1])
        p, n = sides_of(cell, MET1, b["p_ring"])["right"], sides_of(cell, MET1, b["n_ring"])["right"]
        y = round((b["p_ring"][1] + b["p_ring"][3]) / 2, 3)
        cell.add(gdstk.rectangle((p.bounding_box()[0][0], y), (n.bounding_box()[1][0], y + 0.3), layer=68, datatype=20))
    found = problems(damaged(built[0], tmp_path / "t.gds", change), built[1])
    assert any("reaches a met1 label of another net" in line for line in found), found


def grown(name, right, declaration):
    def change(data):
        for ring in data["rings"]:
            if ring["name"] == name:
                ring["around"][2] = round(ring["around"][2] + right, 3)
    return change


@pytest.mark.parametrize("ring", RINGS)
def test_ring_that_does_not_enclose_the_declared_box(built, tmp_path, ring):
    # the generator keeps the tap's inner edge this far outside the box (p: n/psdm.1 + n/psdm.5b;
    # n: nwell.2a and the tap centred in the 0.84 um n-well ring)
    to_tap = {"p_ring": 0.505, "n_ring": 1.485}[ring]
    cases = {"box up to the tap's inner edge": (to_tap, True),
             "box one grid step into the tap": (round(to_tap + GRID, 3), False),
             "box across the whole ring": (round(to_tap + 3.0, 3), False)}
    for what, (right, encloses) in cases.items():
        declaration = redeclared(built[1], tmp_path / "d.json", grown(ring, right, built[1]))
        _, found = rings.check(built[0], declaration)
        if encloses:
            assert found[ring] == [], (what, found)
        else:
            assert found[ring], what
            assert any("does not enclose" in line or "ring open" in line for line in found[ring]), (what, found)


def test_ring_declared_away_from_it(built, tmp_path):
    def change(data):
        data["rings"][0]["around"] = [30.0, 30.0, 31.0, 31.0]
    found = problems(built[0], redeclared(built[1], tmp_path / "d.json", change))
    assert open_lines(found, "p_ring", "tap (65/44)"), found


def cuts_beside(cell, layer, ring_side, keep):
    """Remove the cuts on LAYER that lie in the ring side RING_SIDE, but for KEEP of them."""
    (x0, y0), (x1, y1) = ring_side.bounding_box()
    inside = [p for p in cell.polygons if (p.layer, p.datatype) == layer
              and x0 <= p.bounding_box()[0][0] and p.bounding_box()[1][0] <= x1
              and y0 <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= y1]
    assert len(inside) > keep
    # keep the middle ones: those that face the box
    inside.sort(key=lambda p: tuple(p.bounding_box()[0]))
    start = (len(inside) - keep) // 2
    for polygon in inside[:start] + inside[start + keep:]:
        cell.remove(polygon)


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("cut, carrier, word", [(LICON, TAP, "no licon"), (MCON, MET1, "no mcon")])
def test_side_without_contacts_fails_and_one_contact_passes(built, tmp_path, ring, cut, carrier, word):
    box = boxes(built[1])[ring]
    for keep, passes in ((0, False), (1, True)):
        def change(cell):
            cuts_beside(cell, cut, sides_of(cell, carrier, box)["top"], keep)
        found = problems(damaged(built[0], tmp_path / "t.gds", change), built[1])
        if passes:
            assert found == [], found
        else:
            assert [line for line in found if word in line and "top edge" in line and f"ring {ring} " in line], found


@pytest.mark.parametrize("ring, layer, add, word", [
    ("p_ring", NWELL, True, "overlaps an n-well"),
    ("p_ring", PSDM, False, "not inside p+ implant"),
    ("n_ring", NWELL, False, "not inside n-well"),
    ("n_ring", NSDM, False, "not inside n+ implant")])
def test_well_and_implant(built, tmp_path, ring, layer, add, word):
    box = boxes(built[1])[ring]

    def change(cell):
        tap_side = sides_of(cell, TAP, box)["right"]
        if add:  # an n-well over the p ring's right side
            (x0, y0), (x1, y1) = tap_side.bounding_box()
            cell.add(gdstk.rectangle((x0 - 0.2, y0), (x1 + 0.2, y1), layer=layer[0], datatype=layer[1]))
        else:
            cell.remove(sides_of(cell, layer, box)["right"])
    found = problems(damaged(built[0], tmp_path / "t.gds", change), built[1])
    assert [line for line in found if word in line and f"ring {ring} " in line], found


def extra_p_ring(cell, margin, open_side=None):
    """A closed p+ tap ring (with psdm) MARGIN outside the cell's extent; OPEN_SIDE left out."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    x0, y0, x1, y1 = x0 - margin, y0 - margin, x1 + margin, y1 + margin
    w = 0.41
    frame = {"bottom": ((x0 - w, y0 - w), (x1 + w, y0)), "top": ((x0 - w, y1), (x1 + w, y1 + w)),
             "left": ((x0 - w, y0 - w), (x0, y1 + w)), "right": ((x1, y0 - w), (x1 + w, y1 + w))}
    for side, (a, b) in frame.items():
        if side != open_side:
            cell.add(gdstk.rectangle(a, b, layer=TAP[0], datatype=TAP[1]))
            cell.add(gdstk.rectangle((a[0] - 0.125, a[1] - 0.125), (b[0] + 0.125, b[1] + 0.125),
                                     layer=PSDM[0], datatype=PSDM[1]))


@pytest.mark.parametrize("declared", ("p ring alone", "both rings"))
@pytest.mark.parametrize("inner_open, outer_open", [(False, False), (True, False), (False, True)])
def test_the_nearest_ring_is_judged(built, tmp_path, declared, inner_open, outer_open):
    # a second p+ ring outside the whole cell must neither close the declared one nor open it
    def change(cell):
        if inner_open:
            delete_side("p_ring", TAP, "right", built[1])(cell)
        extra_p_ring(cell, 1.0, "left" if outer_open else None)
    gds = damaged(built[0], tmp_path / "t.gds", change)
    declaration = built[1]
    if declared == "p ring alone":
        declaration = redeclared(built[1], tmp_path / "d.json", lambda data: data["rings"].pop(1))
    _, found = rings.check(gds, declaration)
    if inner_open:
        assert open_lines(found["p_ring"], "p_ring", "tap (65/44)"), found
    else:
        assert found["p_ring"] == [], found


def test_a_ring_around_a_larger_declared_box_is_not_this_ring(built, tmp_path):
    # p_ring's tap wholly gone; a closed p+ ring outside n_ring (around n_ring's larger box) stays
    def change(cell):
        for side in SIDES:
            delete_side("p_ring", TAP, side, built[1])(cell)
        extra_p_ring(cell, 1.0)
    _, found = rings.check(damaged(built[0], tmp_path / "t.gds", change), built[1])
    assert open_lines(found["p_ring"], "p_ring", "tap (65/44)"), found
    assert found["n_ring"] == [], found


@pytest.mark.parametrize("case", [
    {"p": (10.0013, 10.0, 10.005, 10.005)},                 # off the grid and smaller than a contact
    {"p": (0.0, 0.0, 50.0, 0.3)},                            # long and thin
    {"n": (0.0, 0.0, 3.0, 7.0)},                             # an n ring alone
    {"p": (-5.0, 2.0, -1.0, 9.5), "nest": "npn"},            # rings nested around rings
    {"n": (1.0, 1.0, 1.2, 1.2), "nest": "pnp"}])
def test_generator_serves_any_box(tmp_path, case):
    from motif_bank.draw import Drawing
    from motif_bank.primitives.guard_ring import guard_ring
    d = Drawing("mb_ringtest")
    kind = "p" if "p" in case else "n"
    around = case[kind]
    outer = guard_ring(d, kind, around, {"p": "VSS", "n": "VDD"}[kind])
    for extra in case.get("nest", "")[1:]:
        outer = guard_ring(d, extra, outer, {"p": "VSS", "n": "VDD"}[extra])
    box = d.cell.dbbox()
    assert outer[0] <= box.left and outer[1] <= box.bottom and box.right <= outer[2] and box.top <= outer[3]
    first = d.declared["rings"][0]["around"]
    assert first[0] <= around[0] and first[1] <= around[1] and first[2] >= around[2] and first[3] >= around[3]
    gds, declaration = tmp_path / "t.gds", tmp_path / "t.json"
    d.write(gds)
    declaration.write_text(json.dumps({"cell": "mb_ringtest", **d.declared}))
    code, out = run(gds, declaration)
    assert code == 0, out


@pytest.mark.parametrize("gds, declaration", [
    ("none.gds", "built"), ("garbled.gds", "built"),
    ("built", "none.json"), ("built", CASES / "rings_garbled.json"),
    ("built", CASES / "rings_without_rings.json"), ("built", CASES / "rings_empty_list.json"),
    ("built", CASES / "rings_missing_name.json"), ("built", CASES / "rings_missing_kind.json"),
    ("built", CASES / "rings_missing_net.json"), ("built", CASES / "rings_missing_around.json"),
    ("built", CASES / "rings_bad_kind.json"), ("built", CASES / "rings_bad_around.json"),
    ("built", CASES / "rings_short_around.json"), ("built", CASES / "rings_twice.json"),
    ("built", CASES / "rings_nocell.json")])
def test_inputs_that_cannot_be_checked(built, tmp_path, gds, declaration):
    gds = built[0] if gds == "built" else tmp_path / gds if isinstance(gds, str) else gds
    if gds.name == "garbled.gds":
        garbled_gds(gds)
    declaration = built[1] if declaration == "built" else (
        tmp_path / declaration if isinstance(declaration, str) else declaration)
    code, out = run(gds, declaration)
    assert code == 2 and "cannot check" in out, out


def test_wrong_arguments_and_a_crash_cannot_pass(built, monkeypatch, capsys):
    assert rings.main([str(built[0])]) == 2

    def crash(*args):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(rings, "check_ring", crash)
    assert rings.main([str(built[0]), str(built[1])]) == 2
    assert "cannot check" in capsys.readouterr().out


def test_fault_patch_applies_and_is_caught(tmp_path):
    lines = PATCH.read_text().splitlines()
    assert "Deliberate test bug" in lines[0] and "deleted_ring_segment" in lines[0]
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(PATCH)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    # on a copy of the library: the patched generator's build fails the check with "ring open"
    shutil.copytree(ROOT / "motif_bank", tmp_path / "motif_bank", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    gds, declaration = build(tmp_path / "build", cwd=tmp_path)
    code, out = run(gds, declaration)
    assert code == 1 and "ring open" in out, out
    assert [line for line in out.splitlines() if "ring open" in line and "p_ring" in line and "tap (65/44)" in line]
