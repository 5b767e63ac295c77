"""Hand sum of the standby leakage of mb_rf16x16, to compare once with benches/leakage.sp (issue:
array leakage compared once with a hand sum of the off currents of the devices that leak).

The state is the bench's at the end of its settle: CLK = CLKD = 0, PHL = 1, PHLB = 0; WEN_q = 0,
WA_q = 15, WD_q = 0x5555 (the last word written); REN_l = 0, RA_l = 0; RE = 0, REB = 1; every RBL
precharged high, SB = 0; RD = 0xAAAA (row 0, read at the last edge); cell (r, c) stores
Q = (r + c) mod 2. OFF below lists, cell by cell, each device that is off with the full vdd
across it in that state (its gate at its source's rail, drain at the other rail), and each stack
of two or three off devices in series between the rails. The current of each kind of device
comes from one small ngspice run at the corner: one device (or stack) alone, gate and body at the
source, the drain at vdd from the source (the same W and L as in the cell). The sum over OFF is
the hand sum; doc/leakage.md has the table and the comparison.

    python3 benches/leakage_hand.py [--corner tt --temp 27 --vdd 1.8] [--bench-ua X]

prints the table and hand_ua; with --bench-ua, also the ratio, and exits 1 unless the bench's
figure lies within the stated band of the hand sum (AGREE). Ideal sources: a bench of its own.
"""
import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import run_deck  # noqa: E402

# Device kinds: (fet, w um, l um, arrangement). "single": one off device, drain at the far rail.
# "stack2", "stack3": that many off devices in series. "pass": one off device whose drain reaches the
# far rail through a device of its own type that is on but passes the wrong level (a pfet passing
# 0, an nfet passing vdd), so that it sees vdd less a threshold: its drain current falls by DIBL
# (pfet 1.0/0.15 at tt: 136 pA at 1.43 V against 318 pA at 1.8 V).
N042, N055, N065 = ("nfet", 0.42, 0.15, "single"), ("nfet", 0.55, 0.15, "single"), ("nfet", 0.65, 0.15, "single")
N065_L05, N065_L08 = ("nfet", 0.65, 0.5, "single"), ("nfet", 0.65, 0.8, "single")
P042, P084, P100 = ("pfet", 0.42, 0.15, "single"), ("pfet", 0.84, 0.15, "single"), ("pfet", 1.0, 0.15, "single")
P100_L05, P100_L08 = ("pfet", 1.0, 0.5, "single"), ("pfet", 1.0, 0.8, "single")
N042_S2, N042_S3 = ("nfet", 0.42, 0.15, "stack2"), ("nfet", 0.42, 0.15, "stack3")
N065_S2, P100_S2 = ("nfet", 0.65, 0.15, "stack2"), ("pfet", 1.0, 0.15, "stack2")
N042_PASS, N065_PASS, P100_PASS = (("nfet", 0.42, 0.15, "pass"), ("nfet", 0.65, 0.15, "pass"),
                                   ("pfet", 1.0, 0.15, "pass"))
ARRANGEMENTS = {"single": 1, "stack2": 2, "stack3": 3, "pass": 2}

# (cell and state, instances, devices, kind, count an instance): fingers for a single or pass kind
# (one finger is one device of the kind's W), stacks for a stack kind.
OFF = [
    ("mb_bit8t, Q = 1", 128, "PD1", N055, 1),
    ("mb_bit8t, Q = 1", 128, "PU2", P042, 1),
    ("mb_bit8t, Q = 0", 128, "PD2", N055, 1),
    ("mb_bit8t, Q = 0", 128, "PU1", P042, 1),
    ("mb_bit8t, Q != WBL", 128, "PG1, PG2", N042, 2),
    ("mb_bit8t, Q = 0", 128, "RD2 (RBL high, RWL low)", N042, 1),
    ("mb_bit8t, Q = 1", 128, "RD2-RD1", N042_S2, 1),
    ("mb_dff, D = Q = 1", 12, "CK1N, QN x3", N065, 4),
    ("mb_dff, D = Q = 1", 12, "CK2P, M1P", P100, 2),
    ("mb_dff, D = Q = 1", 12, "FB2P1 (through FB2P2 to s = 0)", P100_PASS, 1),
    ("mb_dff, D = Q = 1", 12, "FB1N2-FB1N1", N065_S2, 1),
    ("mb_dff, D = Q = 0", 9, "CK1N, M1N", N065, 2),
    ("mb_dff, D = Q = 0", 9, "FB2N1 (through FB2N2 to s = 1)", N065_PASS, 1),
    ("mb_dff, D = Q = 0", 9, "CK2P, QP x3", P100, 4),
    ("mb_dff, D = Q = 0", 9, "FB1P1-FB1P2", P100_S2, 1),
    ("mb_wrdrv, D = 1", 8, "H2N", N065_L08, 1),
    ("mb_wrdrv, D = 1", 8, "H1P", P100_L08, 1),
    ("mb_wrdrv, D = 1", 8, "BLN x2", N065, 2),
    ("mb_wrdrv, D = 1", 8, "INP, BBP x2", P100, 3),
    ("mb_wrdrv, D = 0", 8, "H1N", N065_L08, 1),
    ("mb_wrdrv, D = 0", 8, "H2P", P100_L08, 1),
    ("mb_wrdrv, D = 0", 8, "INN, BBN x2", N065, 3),
    ("mb_wrdrv, D = 0", 8, "BLP x2", P100, 2),
    ("mb_dec4x16, A = 15 (write)", 1, "P03N1-2, P13N1-2, O15N, G12N1-G14N1", N065, 8),
    ("mb_dec4x16, A = 15 (write)", 1, "G3N2, G7N2, G11N2 (through N1 to decb = 1)", N065_PASS, 3),
    ("mb_dec4x16, A = 15 (write)", 1, "IA0P-IA3P, P02P2, P12P2, G15P1-2, O0P-O14P", P100, 23),
    ("mb_dec4x16, A = 15 (write)", 1, "P01P1, P11P1 (through P2 to p = 0)", P100_PASS, 2),
    ("mb_dec4x16, A = 15 (write)", 1, "NAND of the 9 unselected words", N065_S2, 9),
    ("mb_dec4x16, A = 15 (write)", 1, "P00P1-2, P10P1-2", P100_S2, 2),
    ("mb_dec4x16, A = 0 (read)", 1, "IA0N-IA3N, P00N1-2, P10N1-2, O0N, G1N1-G3N1", N065, 12),
    ("mb_dec4x16, A = 0 (read)", 1, "G4N2, G8N2, G12N2 (through N1 to decb = 1)", N065_PASS, 3),
    ("mb_dec4x16, A = 0 (read)", 1, "P01P2, P11P2, G0P1-2, O1P-O15P", P100, 19),
    ("mb_dec4x16, A = 0 (read)", 1, "P02P1, P12P1 (through P2 to p = 0)", P100_PASS, 2),
    ("mb_dec4x16, A = 0 (read)", 1, "NAND of the 9 unselected words", N065_S2, 9),
    ("mb_dec4x16, A = 0 (read)", 1, "P03P1-2, P13P1-2", P100_S2, 2),
    ("mb_wwldrv2 (EN1 = WEN_q = 0, EN2 = PHL = 1)", 8, "DR0P x3, DR1P x3", P042, 6),
    ("mb_wwldrv2, driver of row 15", 1, "NA1N2 (through NA1N3 to wlb = 1)", N042_PASS, 1),
    ("mb_wwldrv2, other 15 drivers", 15, "NAN2-NAN1", N042_S2, 1),
    ("mb_wldrv2 (EN1 = REN_l = 0, EN2 = CLK = 0)", 8, "DR0P x3, DR1P x3", P042, 6),
    ("mb_wldrv2, driver of row 0", 1, "NA0N3-NA0N2", N042_S2, 1),
    ("mb_wldrv2, other 15 drivers", 15, "NAN3-NAN2-NAN1", N042_S3, 1),
    ("mb_latch, D = 0, CLK = CLKD = 0", 5, "NRN1, NRN2", N065, 2),
    ("mb_latch, D = 0, CLK = CLKD = 0", 5, "IN1 x2 (through IN2 to m = 1)", N065_PASS, 2),
    ("mb_latch, D = 0, CLK = CLKD = 0", 5, "PBP, QP x2", P100, 3),
    ("mb_latch, D = 0, CLK = CLKD = 0", 5, "FN2-FN1", N065_S2, 1),
    ("mb_clkd, CLK = 0", 1, "D1N, D3N", N065_L05, 2),
    ("mb_clkd, CLK = 0", 1, "D2P, D4P", P100_L05, 2),
    ("mb_clkd, CLK = 0", 1, "NRN1, NRN2, B2N x3", N065, 5),
    ("mb_clkd, CLK = 0", 1, "B1P", P100, 1),
    ("mb_rdctl, CLK = REN_L = 0", 1, "NRN1, NRN2, RBN x4", N065, 6),
    ("mb_rdctl, CLK = REN_L = 0", 1, "PBP x4, REP x4", P100, 8),
    ("mb_rdctl, CLK = REN_L = 0", 1, "NAN1-NAN2", N065_S2, 1),
    ("mb_rbl, RBL = 1, SB = 0", 16, "SNP", P084, 1),
    ("mb_rdlat, RD = 0", 8, "TGN", N065, 1),
    ("mb_rdlat, RD = 0", 8, "FBN1 (through FBN2 to m = 1)", N065_PASS, 1),
    ("mb_rdlat, RD = 0", 8, "TGP, DRP x2", P100, 3),
    ("mb_rdlat, RD = 1", 8, "DRN x2", N065, 2),
    ("mb_rdlat, RD = 1", 8, "FBP1 (through FBP2 to m = 0)", P100_PASS, 1),
]

# The bench's figure must lie within this factor of the hand sum, either way: tight enough that a
# figure off by 2 (a state, a sense or a unit wrong) fails, loose enough for what the sum leaves
# out, the junctions of devices with both ends at one rail (doc/leakage.md).
AGREE = 1.1


class HandError(Exception):
    """A run or its output that can't be judged: no current is made up."""


def key(kind):
    fet, w, l, arrangement = kind
    if arrangement not in ARRANGEMENTS:
        raise HandError(f"unknown arrangement {arrangement!r}")
    return f"{fet[0]}{w:g}_{l:g}_{arrangement}".replace(".", "p")


def kinds(table=OFF):
    """Every device kind of the table, once, in the order met."""
    seen = []
    for row in table:
        if row[3] not in seen:
            seen.append(row[3])
    return seen


def deck(table=OFF):
    """(deck, cell netlist): each kind alone between its own drain source and the rails. nfet: source,
    gate, body at 0, drain at vdd; pfet: source, gate, body at vdd, drain at 0. Stacks: the same
    device repeated in series, every gate off. Pass: the off device at the rail, then a device of the
    same size with its gate at the far rail, to the drain source."""
    cell = ["* leakage_hand: one off device (or stack) of each kind, written by benches/leakage_hand.py",
            ".subckt leakage_hand_devices VDD VSS " + " ".join(f"D_{key(k)}" for k in kinds(table))]
    src = []
    for kind in kinds(table):
        fet, w, l, arrangement = kind
        name = key(kind)
        rail, far = ("VSS", "VDD") if fet == "nfet" else ("VDD", "VSS")
        depth = ARRANGEMENTS[arrangement]
        nodes = [f"D_{name}"] + [f"m{i}_{name}" for i in range(1, depth)] + [rail]
        # gates from the drain side: all at the rail (off), but the pass device's at the far rail
        gates = [far if arrangement == "pass" else rail] + [rail] * (depth - 1)
        for i in range(depth):
            cell.append(f"X{name}_{i} {nodes[i]} {gates[i]} {nodes[i + 1]} {rail} "
                        f"sky130_fd_pr__{fet}_01v8 w={w:g} l={l:g}")
        # the drain sits at the other rail; the source's current into the drain is measured
        src.append(f"vd_{name} d_{name} 0 {'{vdd}' if fet == 'nfet' else '0'}")
    cell.append(".ends leakage_hand_devices")
    ports = " ".join(f"d_{key(k)}" for k in kinds(table))
    lines = ["* leakage_hand: off current of single devices and stacks (benches/leakage_hand.py)",
             ".param vdd=1.8",
             "* as the bench: a small gmin, so that no junction is shunted by 1 pS",
             ".options gmin=1e-16 abstol=1e-18",
             "vdd vdd 0 {vdd}", *src,
             f"xdev vdd 0 {ports} leakage_hand_devices",
             ".control", "op"]
    for kind in kinds(table):
        name = key(kind)
        # the current that leaves VDD through the device: into an nfet's drain from its source at vdd,
        # out of a pfet's drain into its source at 0
        sign = "-" if kind[0] == "nfet" else ""
        lines.append(f"let ioff_{name} = {sign}i(vd_{name})")
        lines.append(f'echo "ioff_{name} = $&ioff_{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", "\n".join(cell) + "\n"


def parse(output, table=OFF):
    """{kind: amps} from the run's output; a kind missing, printed twice, not a number or not
    positive is an error."""
    found = {}
    for kind in kinds(table):
        name = key(kind)
        hits = re.findall(rf"^ioff_{name} = (\S+)\s*$", output, flags=re.M)
        if len(hits) != 1:
            raise HandError(f"ioff_{name}: {len(hits)} lines in the run's output, not 1")
        try:
            value = float(hits[0])
        except ValueError:
            raise HandError(f"ioff_{name}: '{hits[0]}' is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise HandError(f"ioff_{name}: {value} A is not a positive leakage")
        found[kind] = value
    return found


def measure(corner="tt", temp=27, vdd=1.8, folder=None):
    """Run the devices' deck at the corner; {kind: amps}."""
    text, cell = deck()
    folder = Path(folder or tempfile.mkdtemp(prefix="leakage_hand_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "leakage_hand.sp").write_text(text)
    (folder / "leakage_hand_devices.spice").write_text(cell)
    output = run_deck.run(folder / "leakage_hand.sp", folder / "run", corner=corner, temp=temp, vdd=vdd,
                          cell=folder / "leakage_hand_devices.spice", timeout=120)
    return parse(output)


def hand_sum(currents, table=OFF):
    """(total amps, rows): each row (cell, instances, devices, kind, fingers, amps of the row); a kind
    without a current is an error."""
    rows, total = [], 0.0
    for cell, count, devices, kind, fingers in table:
        if kind not in currents:
            raise HandError(f"no off current for {key(kind)} ({cell}: {devices})")
        amps = count * fingers * currents[kind]
        rows.append((cell, count, devices, kind, fingers, amps))
        total += amps
    return total, rows


def agrees(bench_ua, hand_ua, band=AGREE):
    """True when the bench's figure is within a factor `band` of the hand sum, either way; both
    must be positive, finite numbers."""
    for name, value in (("bench", bench_ua), ("hand sum", hand_ua)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise HandError(f"{name}: {value!r} uA is not a positive current")
    ratio = bench_ua / hand_ua
    return 1 / band <= ratio <= band


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--bench-ua", type=float, help="the bench's array_ua at the same corner")
    ap.add_argument("--folder", help="run folder (default: a new temporary one)")
    args = ap.parse_args(argv)
    try:
        currents = measure(args.corner, args.temp, args.vdd, args.folder)
        total, rows = hand_sum(currents)
    except (HandError, RuntimeError) as exc:
        print(f"leakage_hand: {exc}", file=sys.stderr)
        return 1
    print(f"# {args.corner}, {args.vdd:g} V, {args.temp:g} C: off current of one device (or stack)")
    print("| kind | W um | L um | arrangement | pA | pA/um |")
    print("|---|---|---|---|---|---|")
    for kind in kinds():
        fet, w, l, arrangement = kind
        print(f"| {fet}_01v8 | {w:g} | {l:g} | {arrangement} | {currents[kind] * 1e12:.3f} | "
              f"{currents[kind] * 1e12 / w:.3f} |")
    print()
    print("| cell, state | instances | devices | kind | fingers each | nA |")
    print("|---|---|---|---|---|---|")
    for cell, count, devices, kind, fingers, amps in rows:
        print(f"| {cell} | {count} | {devices} | {key(kind)} | {fingers} | {amps * 1e9:.3f} |")
    for arrangement in ARRANGEMENTS:
        part = sum(r[5] for r in rows if r[3][3] == arrangement)
        print(f"{arrangement}_ua = {part * 1e6:.6g}")
    print(f"hand_ua = {total * 1e6:.6g}")
    if args.bench_ua is not None:
        try:
            ok = agrees(args.bench_ua, total * 1e6)
        except HandError as exc:
            print(f"leakage_hand: {exc}", file=sys.stderr)
            return 1
        print(f"bench_over_hand = {args.bench_ua / (total * 1e6):.4g}")
        if not ok:
            print(f"leakage_hand: the bench's {args.bench_ua:g} uA is not within a factor {AGREE} of the hand sum",
                  file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
