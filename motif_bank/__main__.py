"""python -m motif_bank build [CELL ...]: write build/gds/CELL.gds and build/spice/CELL.spice."""
import argparse
import sys
from pathlib import Path

from motif_bank import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m motif_bank")
    sub = parser.add_subparsers(dest="command", required=True)
    build = sub.add_parser("build", help="write the GDS and SPICE views of every cell (or of those named)")
    build.add_argument("cells", nargs="*", help="cell names; default: all")
    build.add_argument("--out", default="build", help="output folder (default: build)")
    args = parser.parse_args(argv)
    names = args.cells or list(cells.REGISTRY)
    unknown = [name for name in names if name not in cells.REGISTRY]
    if unknown:
        parser.error(f"unknown cell: {', '.join(unknown)}; known: {', '.join(cells.REGISTRY)}")
    out = Path(args.out)
    for name in names:
        gds, spice = cells.write(name, out)
        print(f"{name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
