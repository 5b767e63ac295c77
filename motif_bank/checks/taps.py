"""Tap tie check: every well tap of a cell is contacted and reaches the supply rail it must tie to.

n+ tap: inside the n-well and n+ implant, its licon, li1, mcon and met1 reach a met1 label VDD;
p+ tap: outside the n-well, inside p+ implant, reaching a met1 label VSS.
Metal is followed as connected (motif_bank/checks/gdsnet.py): each layer's shapes merged, so that the
abutting rail pieces of a flattened array are one rail, and vias to met2 and met3 followed, so that a
tap on a rail without a label reaches the labelled rail through a strap. Only the cell's own labels
count (its ports). It stands in for the tap cell's LVS, which signoff does not judge for a cell
without devices. Reads the GDS with gdstk; shares no code with motif_bank's generators.

    python -m motif_bank.checks.taps GDS CELL     prints each problem; exit 1 on any, 2 if unreadable
"""
import sys

from motif_bank.checks import gdsnet
from motif_bank.checks.gdsnet import NSDM, NWELL, PSDM, TAP, Unreadable  # noqa: F401 (Unreadable: the API)

SUPPLY = {"n": "VDD", "p": "VSS"}


def check(gds, cell):
    """A list of problems (empty when every tap is tied); raises Unreadable if the GDS can't be read."""
    flat = gdsnet.Flat(gds, cell)
    taps = flat.merged(TAP)
    if not taps:
        return [f"{cell}: no tap at all"]
    problems = []
    for tap, box in taps:
        where = f"tap at ({box[0]:.3f}, {box[1]:.3f})"
        in_well = flat.inside(tap, NWELL)
        if not in_well and flat.meets(tap, NWELL):
            problems.append(f"{where} straddles the n-well edge")
            continue
        kind = "n" if in_well else "p"
        if not flat.inside(tap, NSDM if kind == "n" else PSDM):
            problems.append(f"{where}: {kind}+ tap not inside its implant")
        names, broken = gdsnet.tie(flat, tap)
        if broken == "no licon":
            problems.append(f"{where}: no licon")
        elif SUPPLY[kind] not in names:
            problems.append(f"{where}: {kind}+ tap does not reach a met1 label {SUPPLY[kind]} "
                            f"({broken or 'reaches ' + (', '.join(sorted(names)) or 'no label')})")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return gdsnet.cli("taps", check, argv, __doc__.strip().splitlines()[-1].strip(), "every tap tied")


if __name__ == "__main__":
    sys.exit(main())
