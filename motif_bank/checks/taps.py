"""Tap tie check: every well tap of a cell is contacted and reaches the supply rail it must tie to.

n+ tap: inside the n-well and n+ implant, its licon, li1, mcon and met1 reach a met1 label VDD;
p+ tap: outside the n-well, inside p+ implant, reaching a met1 label VSS.
It stands in for the tap cell's LVS, which signoff does not judge for a cell without devices.
Reads the GDS with gdstk; shares no code with motif_bank's generators.

    python -m motif_bank.checks.taps GDS CELL     prints each problem; exit 1 on any, 2 if unreadable
"""
import sys
from pathlib import Path

import gdstk

# sky130 GDS (layer, datatype); written here again on purpose, apart from motif_bank.tech
NWELL, TAP, NSDM, PSDM = (64, 20), (65, 44), (93, 44), (94, 20)
LICON, LI1, MCON, MET1, MET1_LABEL = (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)
SUPPLY = {"n": "VDD", "p": "VSS"}


class Unreadable(Exception):
    pass


def _load(gds, cell):
    path = Path(gds)
    if not path.is_file():
        raise Unreadable(f"{gds}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises RuntimeError or others on a broken stream
        raise Unreadable(f"{gds}: not a readable GDS ({error})")
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise Unreadable(f"{gds}: no cell {cell}")
    top = found[0].copy(cell + "_flat").flatten()
    layers = {}
    for polygon in top.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    labels = [(label.text, label.origin) for label in top.labels if (label.layer, label.texttype) == MET1_LABEL]
    return layers, labels


def _area(polygons):
    return sum(p.area() for p in polygons)


def _touching(polygon, others):
    return [o for o in others if gdstk.boolean(polygon, o, "and")]


def _within(polygon, region):
    return region and not gdstk.boolean(polygon, region, "not")


def check(gds, cell):
    """A list of problems (empty when every tap is tied); raises Unreadable if the GDS can't be read."""
    layers, labels = _load(gds, cell)
    get = lambda key: layers.get(key, [])
    taps = get(TAP)
    if not taps:
        return [f"{cell}: no tap at all"]
    problems = []
    for tap in taps:
        where = f"tap at ({tap.bounding_box()[0][0]:.3f}, {tap.bounding_box()[0][1]:.3f})"
        in_well = _within(tap, get(NWELL))
        if not in_well and gdstk.boolean(tap, get(NWELL), "and"):
            problems.append(f"{where} straddles the n-well edge")
            continue
        kind = "n" if in_well else "p"
        if not _within(tap, get(NSDM if kind == "n" else PSDM)):
            problems.append(f"{where}: {kind}+ tap not inside its implant")
        contacts = [c for c in get(LICON) if _within(c, [tap])]
        if not contacts:
            problems.append(f"{where}: no licon")
            continue
        li = [p for c in contacts for p in _touching(c, get(LI1))]
        cuts = [m for p in li for m in _touching(p, get(MCON))]
        metal = [m for c in cuts for m in _touching(c, get(MET1))]
        names = {text for text, origin in labels if any(m.contain(origin) for m in metal)}
        if SUPPLY[kind] not in names:
            problems.append(f"{where}: {kind}+ tap does not reach a met1 label {SUPPLY[kind]} "
                            f"(reaches {', '.join(sorted(names)) or 'no label'})")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        problems = check(*argv)
    except Unreadable as error:
        print(f"taps: cannot check: {error}")
        return 2
    for problem in problems:
        print(f"taps: {problem}")
    print(f"taps: {argv[1]}: {'every tap tied' if not problems else f'{len(problems)} problems'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
