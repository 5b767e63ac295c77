"""Stand-ins of mb_rf16x16 for the tests of benches/leakage.sp: the 46 ports of the macro, a
current source from VDD to VSS whose value at 5 us and 10 us is known, each storage net of the array
(xarr.q<r>_<c>, xarr.qb<r>_<c>) and each RD port held by a source at a known fraction of vdd. Ideal
elements: for the bench's tests only.

    python3 tests/cases/leakage_stand_in.py   rewrites tests/cases/leakage_*.spice
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
PORTS = ("VDD VSS CLK WEN WA3 WA2 WA1 WA0 " + " ".join(f"WD{i}" for i in range(15, -1, -1))
         + " REN RA3 RA2 RA1 RA0 " + " ".join(f"RD{i}" for i in range(15, -1, -1)))
LATE = 50e-9  # A at 10 us, the current the good stand-ins draw

# name: (current at 5 us, current at 10 us, {(r, c): (q, qb) fractions of vdd}, {bit: RD fraction})
CASES = {
    "good": (LATE, LATE, {}, {}),
    # settle: within 1 % of the later current passes, past it fails; rising and falling
    "rise_0v99": (LATE * (1 - 0.0099), LATE, {}, {}),
    "rise_1v01": (LATE * (1 - 0.0101), LATE, {}, {}),
    "fall_0v99": (LATE * (1 + 0.0099), LATE, {}, {}),
    "fall_1v01": (LATE * (1 + 0.0101), LATE, {}, {}),
    # sign: 1 pA out of VDD passes, 1 pA into it fails
    "plus_1pa": (1e-12, 1e-12, {}, {}),
    "minus_1pa": (-1e-12, -1e-12, {}, {}),
    # storage: (3, 4) holds a 1, (3, 5) a 0; within 10 % of vdd of the rail passes, past it fails;
    # (5, 9) holds a 0, and the flipped case stores a 1 there
    "q1_in": (LATE, LATE, {(3, 4): (0.905, 0.0)}, {}),
    "q1_out": (LATE, LATE, {(3, 4): (0.895, 0.0)}, {}),
    "q0_in": (LATE, LATE, {(3, 5): (0.095, 1.0)}, {}),
    "q0_out": (LATE, LATE, {(3, 5): (0.105, 1.0)}, {}),
    "qb1_out": (LATE, LATE, {(3, 5): (0.0, 0.895)}, {}),
    "qb0_out": (LATE, LATE, {(3, 4): (1.0, 0.105)}, {}),
    "flipped": (LATE, LATE, {(5, 9): (1.0, 0.0)}, {}),
    # RD: row 0 read, RD<c> = c mod 2
    "rd1_out": (LATE, LATE, {}, {3: 0.895}),
    "rd0_out": (LATE, LATE, {}, {6: 0.105}),
}


def text(name, early, late, cells, rd):
    lines = [
        f"* leakage_{name}: stand-in of mb_rf16x16 drawing {early:.6g} A at 5 us and {late:.6g} A at 10 us,",
        "* written by tests/cases/leakage_stand_in.py; ideal sources, for bench tests only.",
        f".subckt mb_rf16x16 {PORTS}",
        f"ileak VDD VSS pwl(0 {early:.6g} 5u {early:.6g} 10u {late:.6g})",
        "xarr VDD VSS mb_rf16x16_stand_in_array",
    ]
    for c in range(16):
        lines.append(f"erd{c} RD{c} VSS VDD VSS {rd.get(c, float(c % 2)):g}")
    lines += [".ends mb_rf16x16", "", ".subckt mb_rf16x16_stand_in_array VDD VSS"]
    for r in range(16):
        for c in range(16):
            want = (r + c) % 2
            q, qb = cells.get((r, c), (float(want), float(1 - want)))
            lines.append(f"eq{r}_{c} q{r}_{c} VSS VDD VSS {q:g}")
            lines.append(f"eqb{r}_{c} qb{r}_{c} VSS VDD VSS {qb:g}")
    lines.append(".ends mb_rf16x16_stand_in_array")
    return "\n".join(lines) + "\n"


def without_array():
    """The good stand-in with no array: the deck's storage nets are missing."""
    lines = text("noarray", LATE, LATE, {}, {}).split(".ends mb_rf16x16\n")[0].splitlines()
    return "\n".join(line for line in lines if not line.startswith("xarr")) + "\n.ends mb_rf16x16\n"


def garbled():
    """The good stand-in cut off in the middle of a line of the array."""
    whole = text("garbled", LATE, LATE, {}, {})
    return whole[:whole.index("eqb7_7") + 9] + "\n"


def write(folder=HERE):
    paths = []
    for name, (early, late, cells, rd) in CASES.items():
        path = Path(folder) / f"leakage_{name}.spice"
        path.write_text(text(name, early, late, cells, rd))
        paths.append(path)
    for name, body in (("noarray", without_array()), ("garbled", garbled())):
        path = Path(folder) / f"leakage_{name}.spice"
        path.write_text(body)
        paths.append(path)
    return paths


if __name__ == "__main__":
    for p in write():
        print(p)
