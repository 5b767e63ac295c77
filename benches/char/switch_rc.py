"""Ron of mb_switch two ways: the signoff bench (benches/switch.sp, an operating point) against the
charge of a capacitor through the switch (benches/char/switch_rc.sp, a transient).

Own characterisation, not a signoff bench. Both decks run through benches/run_deck.py on the same
cell netlist (the extraction that signoff's pex wrote, or the schematic) at the corners below; the
two figures must agree within TOLERANCE, or the run fails (exit 1). The transient's ron includes the
cell's own capacitance at B (well under 1 % of the 100 pF load) and sits on a 1 mV step, the
bench's on a 4 mV chord (benches/switch.sp says how much that moves it).

    python3 benches/char/switch_rc.py NETLIST [--corner NAME ...] [--out build/char/switch_rc]
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

TOLERANCE = 0.05
# (name, kit corner, vdd in V, temperature in C): the typical corner and the worst of the 21
CORNERS = [("tt", "tt", 1.8, 27), ("ss_1v62_m20", "ss", 1.62, -20)]


def printed(output, name):
    """The one value that ngspice printed as NAME = number; none or two is an error."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise RuntimeError(f"expected one line '{name} = number', found {len(found)}")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", action="append", choices=[c[0] for c in CORNERS],
                        help="one of the corners below (default: all)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char" / "switch_rc")
    args = parser.parse_args(argv)
    cell = args.netlist.resolve()
    worst = 0.0
    for name, corner, vdd, temp in CORNERS:
        if args.corner and name not in args.corner:
            continue
        bench = run_deck.run(ROOT / "benches" / "switch.sp", args.out / name / "bench", corner, temp, vdd, cell)
        rc = run_deck.run(ROOT / "benches" / "char" / "switch_rc.sp", args.out / name / "rc", corner, temp, vdd, cell)
        ron, ron_rc = printed(bench, "ron_ohm"), printed(rc, "ron_rc_ohm")
        worst = max(worst, abs(ron_rc / ron - 1))
        print(f"{name}: ron_ohm = {ron:.4g} (operating point), ron_rc_ohm = {ron_rc:.4g} (transient), "
              f"ratio {ron_rc / ron:.4f}")
    print(f"largest difference {100 * worst:.2f} % (tolerance {100 * TOLERANCE:.0f} %)")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main())
