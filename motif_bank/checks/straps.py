"""Tap strap check: every tap strap that a cell declares is drawn and tied.

For each strap of the declaration (build/checks/CELL.json, written by `python -m motif_bank build`:
{"cell", "straps": [{"name", "box": [x0, y0, x1, y1]}]}, um) it looks in the GDS for an n+ tap inside the
n-well and n+ implant and a p+ tap outside the n-well inside p+ implant, each wholly within the strap's
box ("strap missing" otherwise), and follows each through licon, li1, mcon and met1, then through
connected metal (each layer merged, vias to met2 and met3) to a met1 label of the cell: VDD for the
n+ tap, VSS for the p+ tap ("strap not contacted" otherwise). Reads the GDS with gdstk and shares no
code with motif_bank's generators.

    python -m motif_bank.checks.straps GDS JSON   prints each problem; exit 0 clean, 1 problems, 2 can't check
"""
import numbers
import sys

from motif_bank.checks import gdsnet
from motif_bank.checks.gdsnet import NSDM, NWELL, PSDM, TAP, Unreadable

SUPPLY = {"n": "VDD", "p": "VSS"}
WHERE = {"n": "inside the n-well and n+ implant", "p": "outside the n-well inside p+ implant"}


def declared(path):
    """(cell, [(name, box)]) of the declaration file PATH; Unreadable if it is missing, garbled or empty."""
    data = gdsnet.read_json(path, ("cell", "straps"))
    straps = data["straps"]
    if not isinstance(data["cell"], str) or not data["cell"]:
        raise Unreadable(f"{path}: 'cell' is not a cell name")
    if not isinstance(straps, list) or not straps:
        raise Unreadable(f"{path}: 'straps' declares no strap: nothing to check")
    found = []
    for index, strap in enumerate(straps):
        if not isinstance(strap, dict) or "name" not in strap or "box" not in strap:
            raise Unreadable(f"{path}: strap {index} lacks 'name' or 'box'")
        box = strap["box"]
        if not (isinstance(box, list) and len(box) == 4
                and all(isinstance(v, numbers.Real) and not isinstance(v, bool) for v in box)
                and box[0] < box[2] and box[1] < box[3]):
            raise Unreadable(f"{path}: strap {strap['name']!r} has no box [x0, y0, x1, y1] with x0 < x1, y0 < y1")
        found.append((str(strap["name"]), tuple(float(v) for v in box)))
    return data["cell"], found


def check(gds, declaration):
    """A list of problems (empty when every declared strap is drawn and tied); Unreadable if it can't check."""
    cell, straps = declared(declaration)
    flat = gdsnet.Flat(gds, cell)
    problems = []
    for name, box in straps:
        taps = [p for p, pbox in flat.merged(TAP) if gdsnet.box_inside(pbox, box)]
        kinds = {"n": [t for t in taps if flat.inside(t, NWELL) and flat.inside(t, NSDM)],
                 "p": [t for t in taps if not flat.meets(t, NWELL) and flat.inside(t, PSDM)]}
        for kind, found in kinds.items():
            if not found:
                problems.append(f"strap missing: {name}: no {kind}+ tap {WHERE[kind]} within its box {list(box)}")
                continue
            ties = [gdsnet.tie(flat, tap) for tap in found]
            if any(SUPPLY[kind] in names for names, _ in ties):
                continue
            names, broken = ties[0]
            why = broken or (f"does not reach a met1 label {SUPPLY[kind]} "
                             f"(reaches {', '.join(sorted(names)) or 'no label'})")
            x0, y0 = gdsnet.bbox(found[0])[:2]
            problems.append(f"strap not contacted: {name}: {kind}+ tap at ({x0:.3f}, {y0:.3f}): {why}")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return gdsnet.cli("straps", check, argv, __doc__.strip().splitlines()[-1].strip(), "every strap drawn and tied")


if __name__ == "__main__":
    sys.exit(main())
