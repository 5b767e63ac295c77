"""Generator of benches/cycle.sp, the cycle bench of mb_rf16x16 (architecture, section 2: cycle errors).
The plan below is also what benches/cycle_post.py expects.

    python3 benches/cycle_gen.py benches/cycle.sp
"""
import sys
from pathlib import Path

from stimulus import bit, clk, macro_ports, pwl

PERIOD = 10.0
EDGES = [2.0 + PERIOD * k for k in range(9)]   # CLK through vdd/2 at the macro's pin
FALLS = [e + PERIOD / 2 for e in EDGES]
STOP = 85.0
A, B, C, D, E, G = 0xA5C3, 0xACD2, 0x5B3D, 0x132F, 0x6996, 0x0FF0
# each read after the first differs from the word RD showed before it in 14 bits or more; the first, from
# the .ic state's FFFF, in 8
PLAN = [
    # wen wa  wd           ren ra
    (1, 5, A, 0, 10),                  # read port idle
    (1, 6, A ^ 0xFFFF, 1, 5),          # the complement to the next row; read A
    (1, 10, B, 1, 6),                  # read ~A
    (1, 5, C, 1, 5),                   # same-address read-during-write: the old word A
    (1, 9, D, 1, 5),                   # the new word C
    (1, 3, E, 0, 10),                  # idle: RD holds C
    (0, 5, C ^ 0xFFFF, 1, 10),         # no write (row 5 keeps C); first read after idle: B
    (1, 15, G, 1, 9),                  # read D
    (0, 0, G ^ 0xFFFF, 0, 10),         # WWL of row 15 falls; its bit lines' hold margin
    (0, 0, G ^ 0xFFFF, 0, 10),         # an edge that never comes
]
# long high phase: row OP_ROW stores ones, the 15 others zeros; RA's value at t = 0 is the inverse of edge
# 0's, OP_ROW, so that the sequence's own start agrees with the .ic lines
OP_ROW = 5
LONG_S = 1.0                   # the long high phase's length, s
SETTLED_FROM_S = 0.9           # RBL must be still from here to the end
BITS = 16
# CLK reaches the pin through the kit's strongest clock buffer. Its input ramp is written CLK_LEAD early and
# delayed by the source's td, first CLK_LEAD - CLK_GUESS: a first pass up to CAL_STOP finds the buffer's
# delay d at edge 0 at the run's corner and sample, and td = CLK_LEAD - d puts the pin's crossing on edge 0,
# the time base of every input. The guess keeps the first pass's inputs about where the second's are,
# since the moves of 26 inputs near an edge change the buffer's delay there by up to 9 ps (ff_1v98_m20).
CLK_BUFFER = "sky130_fd_sc_hd__clkbuf_16"
CLK_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CLK_LEAD = 1.0
CLK_GUESS = 0.25
CAL_STOP = EDGES[0] + 0.6

def column(field):
    return [row[field] for row in PLAN]


def model():
    """(reads, stored): reads[k], the word RD must show from 3 ns after edge k until just before edge
    k + 1, or None before the first read; stored, {row: word} after the last edge."""
    mem, reads, shown = {}, [], None
    for k in range(len(EDGES) - 1):
        wen, wa, wd, ren, ra = PLAN[k]
        if ren:
            if ra not in mem:
                raise ValueError(f"edge {k} reads row {ra}, never written")
            shown = mem[ra]
        reads.append(shown)
        if wen:
            mem[wa] = wd
    wen, wa, wd = PLAN[len(EDGES) - 1][:3]
    if wen:
        mem[wa] = wd
    return reads, mem


def initial_word(row):
    """The word that the .ic lines store in a row: ones in OP_ROW, zeros elsewhere."""
    return 0xFFFF if row == OP_ROW else 0


def final_storage():
    """{row: word} of all 16 rows after the last edge: the last word written, or the .ic state."""
    _, mem = model()
    return {r: mem.get(r, initial_word(r)) for r in range(16)}


def hold_reads():
    """[(k, word)]: each read at edge k whose next edge k + 1 lies in the transient, with the word that RD
    must keep until rd_hold after edge k + 1."""
    reads, _ = model()
    return [(k, reads[k]) for k in range(len(EDGES) - 1) if PLAN[k][3] and EDGES[k + 1] < STOP]


def written_rows():
    return sorted({row[1] for row in PLAN[:len(EDGES)] if row[0]})


def write_events():
    """[(edge, row, old, new)]: at each edge after a write cycle, the written row's WWL falls while the
    write flip-flops take the new WD; the bit lines of the bits that differ move."""
    return [(k + 1, PLAN[k][1], PLAN[k][2], PLAN[k + 1][2]) for k in range(len(EDGES) - 1)
            if PLAN[k][0] and PLAN[k][2] != PLAN[k + 1][2]]


def read_cycles():
    """Edges whose read ends in the transient: the RD latch closes and precharge starts after CLK falls."""
    return [k for k in range(len(EDGES)) if PLAN[k][3] and FALLS[k] + 3.0 <= STOP]


def tran_vectors():
    vecs = ["v(vdd)", "v(clk)"] + [f"v(rd{j})" for j in range(BITS)]
    vecs += ["v(xdut.re)", "v(xdut.reb)", "v(xdut.phlb)"]
    vecs += [f"v(xdut.wwl{r})" for r in written_rows()]
    vecs += [f"v(xdut.{n}{j})" for j in range(BITS) for n in ("wbl", "wblb")]
    vecs += [f"v(xdut.xarr_{n}{r}_{j})" for r in range(16) for j in range(BITS) for n in ("q", "qb")]
    return vecs


def long_vectors():
    vecs = ["v(vdd)"] + [f"v(rd{j})" for j in range(BITS)] + [f"v(xdut.rbl{j})" for j in range(BITS)]
    return vecs + [f"v(xdut.xarr_q{r}_{j})" for r in range(16) for j in range(BITS)]


def initial():
    """.ic lines: the long high phase's state, which the sequence's start agrees with (CLK low there).
    One node of each bistable loop: the first solution puts its other side, and the operating point's
    time grows with the number of .ic nodes (doc/verification.md)."""
    v = lambda b: "{vdd}" if b else "0"
    lines = []
    for r in range(16):
        one = bool(initial_word(r))
        lines.append(".ic " + " ".join(f"v(xdut.xarr_q{r}_{j})={v(one)}" for j in range(BITS)))
    lines.append(".ic " + " ".join(f"v(xdut.rbl{j})={{vdd}}" for j in range(BITS)))
    lines.append(".ic " + " ".join(f"v(xdut.xrdlat{j}_m)=0" for j in range(BITS)))
    # the input latches' node m is the inverse of their input
    lines.append(".ic " + " ".join(f"v(xdut.xlra{i}_m)={v(not bit(OP_ROW, i))}" for i in range(4)))
    lines.append(".ic v(xdut.xlren_m)=0")
    # CLK is low at t = 0, so the write port is open: WEN's flip-flop must hold no write, or the
    # operating point's WEN, WA and WD write some row before edge 0
    lines.append(".ic v(xdut.wen_q)=0 v(xdut.xdwen_s)={vdd}")
    return lines


def held_sources():
    """alter lines for the long high phase: CLK, REN and RA held at OP_ROW's read, WEN low."""
    held = [("vclkin", 1), ("vren", 1), ("vwen", 0)] + [(f"vra{i}", bit(OP_ROW, i)) for i in range(4)]
    return [f"alter @{src}[pwl] = [ 0 {'$vtop' if b else '0'} 1 {'$vtop' if b else '0'} ]" for src, b in held]


def calibration():
    """Control lines that find the buffer's delay in a first pass to just past edge 0 and set the source's td
    so that CLK crosses vdd/2 at the pin on EDGES. A CLK that never crosses ends the run with an error."""
    return f"""* the clock buffer's delay: a first pass to just past edge 0, then the pin's crossing moved onto it
tran 10p {CAL_STOP:g}n 0 100p
let half = v(vdd)[0] / 2
let k = 1
while k lt length(v(clk))
  if v(clk)[k] ge half
    break
  end
  let k = k + 1
end
let pin = time[k - 1] + (half - v(clk)[k - 1]) * (time[k] - time[k - 1]) / (v(clk)[k] - v(clk)[k - 1])
let clk_td = {CLK_LEAD - CLK_GUESS:g}n - (pin - {EDGES[0]:g}n)
alter @vclkin[td] = clk_td"""


HEAD = """* cycle: both ports of mb_rf16x16 at a 10 ns cycle, the long high phase and two timing margins
* Generated by `python3 benches/cycle_gen.py benches/cycle.sp`; edit the generator.
.param vdd=1.8
.option klu"""

TAIL = """.control
set wr_vecnames
set wr_singlescale
save @SAVE@
@CALIBRATE@
* the sequence, from the .ic state
tran 10p @STOP@ 0 100p
wrdata cycle.dat @TRAN@
let vtop = v(vdd)[0]
set vtop = "$&vtop"
* long high phase: CLK and REN held high from the .ic state for 1 s; steps of up to 10 ms, nothing
* switches; Gear, since trapezoidal steps that long ring on a settled RBL (doc/read_column.md)
@HELD@
option method=gear
tran 1u @LONG@ 0 10m
wrdata cycle_long.dat @LONGV@
.endc
.end"""


def main(path):
    L = [HEAD, "vdd vdd 0 {vdd}"]
    a = L.append
    a("* CLK rises through vdd/2 at its pin at " + ", ".join(f"{e:g}" for e in EDGES) + " ns, 50 % duty at the")
    a(f"* buffer's input, whose ramp td moves (the control block)")
    a(f".include {CLK_LIBRARY}")
    a("vclkin clkin 0 " + clk([e - CLK_LEAD for e in EDGES], [f - CLK_LEAD for f in FALLS]) + f" td={CLK_LEAD - CLK_GUESS:g}n")
    a(f"xclkbuf clkin 0 0 vdd vdd clk {CLK_BUFFER}")
    a("vwen wen 0 " + pwl(column(0), EDGES, STOP, PERIOD))
    for i in (3, 2, 1, 0):
        a(f"vwa{i} wa{i} 0 " + pwl([bit(w, i) for w in column(1)], EDGES, STOP, PERIOD))
    for j in range(BITS - 1, -1, -1):
        a(f"vwd{j} wd{j} 0 " + pwl([bit(w, j) for w in column(2)], EDGES, STOP, PERIOD))
    a("vren ren 0 " + pwl(column(3), EDGES, STOP, PERIOD))
    for i in (3, 2, 1, 0):
        a(f"vra{i} ra{i} 0 " + pwl([bit(w, i) for w in column(4)], EDGES, STOP, PERIOD))
    a("")
    a("xdut " + " ".join(macro_ports()) + " mb_rf16x16")
    a("* the interface's load on each RD bit")
    for j in range(BITS):
        a(f"crd{j} rd{j} 0 20f")
    a("")
    a(f"* the long high phase's state: row {OP_ROW} stores ones, the other rows zeros; RBL precharged, the read")
    a("* latches hold the row, WEN's flip-flop no write; the sequence starts from this state too")
    L += initial()
    a("")
    tran, long = tran_vectors(), long_vectors()
    save = tran + [v for v in long if v not in tran]
    a(TAIL.replace("@SAVE@", " ".join(save)).replace("@LONGV@", " ".join(long)).replace("@TRAN@", " ".join(tran))
        .replace("@STOP@", f"{STOP:g}n")
        .replace("@CALIBRATE@", calibration()).replace("@HELD@", "\n".join(held_sources())).replace("@LONG@", f"{LONG_S:g}"))
    Path(path).write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 benches/cycle_gen.py DECK")
    main(sys.argv[1])
