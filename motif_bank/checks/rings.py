"""Guard ring check: each declared guard ring is drawn, closed and contacted around its box.

For each ring of the declaration (build/checks/CELL.json, written by `python -m motif_bank build`),
it judges what signoff does not (architecture, section 7):
- the ring is present around the declared box and closed, in tap (65/44) and in its met1 (68/20):
  the nearest tap of the ring's kind beside each of the box's four edges is one and the same shape,
  the region outside it that holds the box does not reach the outside, and its tap does not reach
  into the box (its met1 may, to join rails inside);
- it is contacted along every side: licons in the tap beside each edge of the box, and mcons
  between its li1 and its met1 beside each edge;
- a p ring lies outside every n-well and inside p+ implant; an n ring inside n-well and n+ implant;
- its met1 reaches a met1 label of its net, and no label of another net.
The ring's met1 is the met1 reached from its tap through licon, li1 and mcon. A tap shape counts for a
p ring unless it lies wholly in n-well without p+ implant, and for an n ring if it touches n-well or
n+ implant; taps wholly inside the box, and rings around a larger declared box, are not this ring's.
Reads the GDS with gdstk; shares no code with motif_bank's generators.

    python -m motif_bank.checks.rings GDS JSON    prints each problem; exit 1 on any, 2 if it cannot check
"""
import math
import sys

import gdstk
import numpy

from motif_bank.checks.gdsnet import Unreadable, read_cell, read_json

# sky130 GDS (layer, datatype); written here again on purpose, apart from motif_bank.tech
NWELL, TAP, NSDM, PSDM = (64, 20), (65, 44), (93, 44), (94, 20)
LICON, LI1, MCON, MET1, MET1_LABEL = (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)
LAYER_NAME = {TAP: "tap (65/44)", MET1: "met1 (68/20)"}
FIELDS = ("name", "kind", "net", "around")
SIDES = ("bottom", "top", "left", "right")
EPS = 1e-6  # um2: an overlap smaller than this (a shared edge) is no overlap


def load_declaration(path):
    """(cell, rings) from the declaration JSON; anything missing or malformed is Unreadable."""
    data = read_json(path, ())
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise Unreadable(f"{path}: no \"cell\"")
    rings = data.get("rings")
    if not isinstance(rings, list) or not rings:
        raise Unreadable(f"{path}: no \"rings\" list, or an empty one: nothing to check")
    names = set()
    for index, ring in enumerate(rings):
        where = f"{path}: ring {index}"
        if not isinstance(ring, dict):
            raise Unreadable(f"{where}: not an object")
        missing = [field for field in FIELDS if field not in ring]
        if missing:
            raise Unreadable(f"{where}: missing {', '.join(missing)}")
        if not isinstance(ring["name"], str) or not ring["name"]:
            raise Unreadable(f"{where}: name must be a non-empty string")
        if ring["name"] in names:
            raise Unreadable(f"{where}: name {ring['name']} is declared twice")
        names.add(ring["name"])
        if ring["kind"] not in ("p", "n"):
            raise Unreadable(f"{where}: kind {ring['kind']!r} is neither 'p' nor 'n'")
        if not isinstance(ring["net"], str) or not ring["net"]:
            raise Unreadable(f"{where}: net must be a non-empty string")
        box = ring["around"]
        if (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in box)
                or not (box[0] < box[2] and box[1] < box[3])):
            raise Unreadable(f"{where}: around must be [x0, y0, x1, y1] with x0 < x1 and y0 < y1, not {box!r}")
    return cell, rings


def load_layout(gds, cell):
    """({(layer, datatype): [polygons]}, [(text, (x, y))] of met1 labels) of CELL, flattened."""
    top = read_cell(gds, cell).copy(cell + "_flat").flatten()
    layers = {}
    for polygon in top.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    labels = [(label.text, tuple(label.origin)) for label in top.labels
              if (label.layer, label.texttype) == MET1_LABEL]
    return layers, labels


# --- geometry on gdstk polygons ---------------------------------------------------------------

def _area(polygons):
    return sum(p.area() for p in polygons)


def _box_of(polygons):
    boxes = [p.bounding_box() for p in polygons]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def _boxes_meet(a, b):
    (ax0, ay0), (ax1, ay1) = a.bounding_box()
    (bx0, by0), (bx1, by1) = b.bounding_box()
    return ax0 < bx1 and bx0 < ax1 and ay0 < by1 and by0 < ay1


def _overlap(a, b):
    """Area shared by polygons a and b (0 when they only touch along an edge)."""
    if not _boxes_meet(a, b):
        return 0.0
    return _area(gdstk.boolean(a, b, "and"))


def _bounds(polygons):
    return numpy.array([numpy.ravel(p.bounding_box()) for p in polygons]).reshape(-1, 4)


def _touching(polygons, others):
    """Those of OTHERS that overlap any of POLYGONS (bounding boxes first: a macro has thousands)."""
    if not polygons or not others:
        return []
    a, b = _bounds(polygons), _bounds(others)
    found = []
    for j, other in enumerate(others):
        near = numpy.nonzero((a[:, 0] < b[j, 2]) & (b[j, 0] < a[:, 2]) & (a[:, 1] < b[j, 3]) & (b[j, 1] < a[:, 3]))[0]
        if any(_area(gdstk.boolean(polygons[i], other, "and")) > EPS for i in near):
            found.append(other)
    return found


def _rect(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


def _merge(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def _encircles(shape, box, frame):
    """True if SHAPE separates BOX from the outside of FRAME: the region of FRAME outside SHAPE that
    holds the box's centre does not hold a point in FRAME's margin."""
    free = gdstk.boolean(_rect(*frame), shape, "not")
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    outside = (frame[0] + 0.5, frame[1] + 0.5)
    for region in free:
        if gdstk.inside([centre], region)[0]:
            return not gdstk.inside([outside], region)[0]
    return False  # the centre lies on SHAPE: the box is not around anything


def _strips(box, frame):
    """The part of FRAME beside each edge of BOX, across the box's span."""
    x0, y0, x1, y1 = box
    return {"bottom": (x0, frame[1], x1, y0), "top": (x0, y1, x1, frame[3]),
            "left": (frame[0], y0, x0, y1), "right": (x1, y0, frame[2], y1)}


def _distance(side, shape, box):
    """How far SHAPE (a part inside the side's strip) lies from BOX's edge on SIDE."""
    (sx0, sy0), (sx1, sy1) = shape.bounding_box()
    return {"bottom": box[1] - sy1, "top": sy0 - box[3], "left": box[0] - sx1, "right": sx0 - box[2]}[side]


def _nearest(pieces, box, frame):
    """{side: (index of the piece nearest the box's edge on SIDE, its part in the strip) or None}."""
    nearest = {}
    for side, strip in _strips(box, frame).items():
        strip = _rect(*strip)
        best = None
        for index, piece in enumerate(pieces):
            if not _boxes_meet(piece, strip):
                continue
            part = [p for p in gdstk.boolean(piece, strip, "and") if p.area() > EPS]
            if not part:
                continue
            distance = min(_distance(side, p, box) for p in part)
            if best is None or distance < best[0]:
                best = (distance, index, part)
        nearest[side] = None if best is None else (best[1], best[2])
    return nearest


def _closure(pieces, box, frame):
    """(closed, nearest, reason) for the shapes PIECES (already outside the box) on one layer."""
    nearest = _nearest(pieces, box, frame)
    absent = [side for side in SIDES if nearest[side] is None]
    if len(absent) == 4:
        return False, nearest, "nothing around the declared box"
    if absent:
        return False, nearest, f"nothing beside the box's {', '.join(absent)} edge"
    indices = {nearest[side][0] for side in SIDES}
    if len(indices) > 1:
        return False, nearest, "the shapes nearest the box's four edges are not one shape"
    if not _encircles(pieces[indices.pop()], box, frame):
        return False, nearest, "the shape beside the box's four edges does not close around it"
    return True, nearest, ""


def _outside_box(polygons, box):
    """The parts of POLYGONS outside BOX (the ring must lie around the box, not in it), each with
    the index in POLYGONS of the polygon it is part of."""
    pieces, parents = [], []
    for index, polygon in enumerate(polygons):
        for part in gdstk.boolean(polygon, _rect(*box), "not"):
            if part.area() > EPS:
                pieces.append(part)
                parents.append(index)
    return pieces, parents


def _contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


# --- the check ---------------------------------------------------------------------------------

def check_ring(ring, declared, layers, labels, frame):
    """Problems of one declared RING (a dict of the declaration); DECLARED: all rings declared."""
    get = lambda key: layers.get(key, [])
    name, kind, net, box = ring["name"], ring["kind"], ring["net"], tuple(ring["around"])
    label = f"ring {name} ({kind}+ to {net})"
    problems = []
    nwell, own_imp = _merge(get(NWELL)), _merge(get(PSDM if kind == "p" else NSDM))
    # rings declared around a larger box enclose this one: their taps are not this ring's
    larger = [tuple(other["around"]) for other in declared
              if other is not ring and _contains(tuple(other["around"]), box) and tuple(other["around"]) != box]
    taps = []
    for shape in _merge(get(TAP)):
        in_well = _area(gdstk.boolean(shape, nwell, "and")) if nwell else 0.0
        in_imp = _area(gdstk.boolean(shape, own_imp, "and")) if own_imp else 0.0
        if kind == "p" and in_well > shape.area() - EPS and in_imp <= EPS:
            continue  # wholly in n-well without p+ implant: an n tap
        if kind == "n" and in_well <= EPS and in_imp <= EPS:
            continue  # neither in n-well nor in n+ implant: a p tap
        if any(_overlap(shape, _rect(*big)) <= EPS for big in larger):
            continue
        taps.append(shape)
    tap_pieces, parents = _outside_box(taps, box)
    closed, near_tap, reason = _closure(tap_pieces, box, frame)
    if not closed:
        problems.append(f"{label}: ring open in {LAYER_NAME[TAP]}: {reason}")
    nearest = sorted({near[0] for near in near_tap.values() if near})
    if not nearest:
        problems.append(f"{label}: met1 (68/20), contacts, well and implant not judged: no tap of the ring found")
        return problems
    ring_tap = [tap_pieces[i] for i in nearest]
    if any(_overlap(taps[parents[i]], _rect(*box)) > EPS for i in nearest):
        problems.append(f"{label}: its tap (65/44) reaches into the declared box: the ring does not enclose it")
    # well and implant of the ring's tap
    outside_well = gdstk.boolean(ring_tap, nwell, "not") if nwell else ring_tap
    if kind == "p" and _area(outside_well) < _area(ring_tap) - EPS:
        problems.append(f"{label}: the p+ tap ring overlaps an n-well (64/20)")
    if kind == "n" and _area(outside_well) > EPS:
        problems.append(f"{label}: the n+ tap ring is not inside n-well (64/20)")
    if _area(gdstk.boolean(ring_tap, own_imp, "not") if own_imp else ring_tap) > EPS:
        implant = "p+ implant (psdm 94/20)" if kind == "p" else "n+ implant (nsdm 93/44)"
        problems.append(f"{label}: the tap ring is not inside {implant}")
    # contacts: licons in the tap beside each edge, li1 over them, mcons to met1
    licons = _touching(ring_tap, get(LICON))
    for side in SIDES:
        if near_tap[side] and not _touching(near_tap[side][1], licons):
            problems.append(f"{label}: no licon in the tap ring beside the box's {side} edge")
    li = _touching(licons, _merge(get(LI1)))
    mcons = _touching(li, get(MCON))
    metal = _touching(mcons, _merge(get(MET1)))
    if not metal:
        problems.append(f"{label}: ring open in {LAYER_NAME[MET1]}: no met1 reached from the tap ring "
                        f"through licon, li1 and mcon")
        return problems
    metal_pieces, _ = _outside_box(metal, box)  # met1 may join the ring to rails inside the box
    closed, near_metal, reason = _closure(metal_pieces, box, frame)
    if not closed:
        problems.append(f"{label}: ring open in {LAYER_NAME[MET1]}: {reason}")
    for side in SIDES:
        if near_metal[side] and not _touching(near_metal[side][1], mcons):
            problems.append(f"{label}: no mcon between its li1 and met1 beside the box's {side} edge")
    reached = {text for text, origin in labels if any(gdstk.inside([origin], m)[0] for m in metal)}
    if net not in reached:
        problems.append(f"{label}: its met1 does not reach a met1 label {net} "
                        f"(reaches {', '.join(sorted(reached)) or 'no label'})")
    if reached - {net}:
        problems.append(f"{label}: its met1 also reaches a met1 label of another net: {', '.join(sorted(reached - {net}))}")
    return problems


def check(gds, declaration):
    """{ring name: [problems]} of every declared ring; raises Unreadable if an input can't be read."""
    cell, rings = load_declaration(declaration)
    layers, labels = load_layout(gds, cell)
    shapes = [p for polygons in layers.values() for p in polygons]
    boxes = [ring["around"] for ring in rings]
    extent = _box_of(shapes) if shapes else boxes[0]
    frame = (min([extent[0]] + [b[0] for b in boxes]) - 1.0, min([extent[1]] + [b[1] for b in boxes]) - 1.0,
             max([extent[2]] + [b[2] for b in boxes]) + 1.0, max([extent[3]] + [b[3] for b in boxes]) + 1.0)
    return cell, {ring["name"]: check_ring(ring, rings, layers, labels, frame) for ring in rings}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        cell, found = check(*argv)
    except Unreadable as error:
        print(f"rings: cannot check: {error}")
        return 2
    except Exception as error:  # a crash is never a pass
        print(f"rings: cannot check: the check failed: {type(error).__name__}: {error}")
        return 2
    count = 0
    for name, problems in found.items():
        for problem in problems:
            print(f"rings: {problem}")
        if not problems:
            print(f"rings: ring {name}: closed in tap and met1, contacted beside every edge, tied")
        count += len(problems)
    print(f"rings: {cell}: {len(found)} rings, {'no problem' if not count else f'{count} problem' + 's' * (count > 1)}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
