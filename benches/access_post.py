"""Post of bench access: read_ns and energy_pj of mb_rf16x16 from the waveform that benches/access.sp writes.

Runs in the project's root after each run of the deck; the waveform, access.dat, is in $SIGNOFF_DIR (the
run folder). The deck's sequence (architecture, section 2, read access and read energy):

    edge 1 (2 ns)   write WORD to row A                         (REN low)
    edge 2 (12 ns)  write ~WORD to row B, read row A            (RD leaves its power-up content: not measured)
    edge 3 (22 ns)  read row B: ~WORD after a read of WORD      measured, high phase 22 to 32 ns
    edge 4 (37 ns)  idle (REN low): RD holds ~WORD              energy of an idle cycle, 35 to 50 ns
    edge 5 (52 ns)  read row A: WORD, first read after idle     measured, high phase 52 to 62 ns;
                                                                energy of a read cycle, 50 to 65 ns

Read access of a measured edge: from CLK rising through vdd/2 to the last RD bit's last crossing of vdd/2
in the high phase. Every bit must change (RD shows the word read before just before the edge) and end the
high phase on the read value; where one does not, the figure is the high phase's length (a lower bound,
which fails the read_access row) and the reason is printed: a wrong or stuck read never gives a good
figure, and never a void run (architecture, section 2; design review, L3 and R2). read_ns is the larger of
the two reads.

Read energy: the charge that the VDD source delivers over the read cycle, less that over the idle cycle,
times vdd. The two windows are equally long and hold the same input moves but REN's (architecture,
section 2: REN low discharges no RBL), so what differs is the read itself.

A waveform file that is missing, garbled, too short, or whose CLK is not the deck's, fails the run (exit 1),
as does a read cycle that takes no more charge than the idle one.
"""
import os
import sys
from pathlib import Path

# One thread, like the ngspice runs: numpy's BLAS would start a thread per core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "char"))
from read_column_calc import crossing, level_at  # noqa: E402
from wrdata import CurveError, blocks  # noqa: E402

WAVEFORM = "access.dat"
EDGES_NS = (2.0, 12.0, 22.0, 37.0, 52.0)       # CLK rising through vdd/2
FALLS_NS = (7.0, 17.0, 32.0, 47.0, 62.0)       # CLK falling through vdd/2
EDGE_SLACK_NS = 0.5                            # a CLK crossing must lie this close to its nominal time
WORD = 0xA5C3                                  # row A's word; row B holds its inverse
NOTW = WORD ^ 0xFFFF
BITS = 16
# measured reads: name, edge index (0-based), the word read, the word RD shows before it
READS = (("read_after_read_ns", 2, NOTW, WORD), ("read_after_idle_ns", 4, WORD, NOTW))
# energy windows (ns): each from 2 ns before its edge, so both hold their edge's set-up and hold moves
# and the move towards the next edge's value; 15 ns each
IDLE_WINDOW = (35.0, 50.0)
READ_WINDOW = (50.0, 65.0)
COLUMNS = ["time", "v(vdd)", "v(clk)"] + [f"v(rd{j})" for j in range(BITS)] + ["i(vdd)"]


def read_waves(path):
    """{name: array} of the deck's waveform file (time in ns; names without v(...); the supply current as
    'i_vdd', in A, as ngspice gives it: negative while the source delivers). The file must hold one block
    with COLUMNS, time rising, reaching the end of the read window."""
    (data,) = blocks(path, [COLUMNS], min_points=50)
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) <= 0):
        raise CurveError(f"{path}: time does not rise from row to row")
    if t[0] > 0 or t[-1] < READ_WINDOW[1]:
        raise CurveError(f"{path}: covers {t[0]:.3f} to {t[-1]:.3f} ns, not 0 to {READ_WINDOW[1]:g} ns")
    waves = {"time": t, "vdd": data[:, 1], "clk": data[:, 2], "i_vdd": data[:, -1]}
    for j in range(BITS):
        waves[f"rd{j}"] = data[:, 3 + j]
    return waves


def supply(waves):
    """The supply level: v(vdd), which must be steady (within 1 mV) and positive."""
    v = waves["vdd"]
    if v.min() <= 0 or v.max() - v.min() > 1e-3:
        raise CurveError(f"v(vdd) is not a steady supply: {v.min():.4f} to {v.max():.4f} V")
    return float(v.mean())


def clk_edges(waves, vdd):
    """[(rise, fall)] of CLK through vdd/2 at each edge, each within EDGE_SLACK_NS of its nominal time, else
    CurveError (a waveform that is not the deck's)."""
    t, clk = waves["time"], waves["clk"]
    found = []
    for rise, fall in zip(EDGES_NS, FALLS_NS):
        pair = []
        for nominal, sense in ((rise, "rise"), (fall, "fall")):
            at = crossing(t, clk, vdd / 2, sense, nominal - EDGE_SLACK_NS, nominal + EDGE_SLACK_NS)
            if at is None:
                raise CurveError(f"CLK does not {sense} through vdd/2 near {nominal:g} ns")
            pair.append(at)
        found.append(tuple(pair))
    return found


def rd_word(waves, when, vdd):
    """The word on RD at time WHEN (ns): each bit 1 above vdd/2, 0 at or below."""
    return sum((1 << j) for j in range(BITS) if level_at(waves["time"], waves[f"rd{j}"], when) > vdd / 2)


def read_access(waves, rise, fall, word, before, vdd):
    """(ns, slowest bit or None, problems) of the read at the edge rising at RISE, its high phase ending at
    FALL (ns): CLK to the last RD bit's last crossing of vdd/2 in the high phase. RD must show BEFORE just
    before the edge (so every bit changes) and every bit must cross towards WORD and end the high phase on
    it; else the high phase's length, with the problems found."""
    t, half = waves["time"], vdd / 2
    problems = []
    shown = rd_word(waves, rise - 0.1, vdd)
    if shown != before:
        problems.append(f"RD is {shown:04X} before the edge at {rise:.3f} ns, not {before:04X}: not every bit changes")
    last, slowest = None, None
    for j in range(BITS):
        bit = (word >> j) & 1
        sense = "rise" if bit else "fall"
        at = crossing(t, waves[f"rd{j}"], half, sense, rise, fall, which="last")
        end = level_at(t, waves[f"rd{j}"], fall)
        if at is None:
            problems.append(f"RD{j} does not {sense} through vdd/2 in the high phase {rise:.3f} to {fall:.3f} ns")
        elif (end > half) != bool(bit):
            problems.append(f"RD{j} ends the high phase at {end:.3f} V, not on {bit}")
        elif last is None or at > last:
            last, slowest = at, j
    if problems:
        return fall - rise, None, problems
    return last - rise, slowest, problems


def charge(waves, start, stop):
    """Charge (C) that the VDD source delivers between START and STOP (ns): the integral of -i(vdd), by the
    trapezoid rule on the written points, the window's ends interpolated."""
    t, i = waves["time"], -waves["i_vdd"]
    if start < t[0] or stop > t[-1] or stop <= start:
        raise CurveError(f"window {start:g} to {stop:g} ns is not inside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)) * 1e-9)


def figures(waves):
    """(figures, problems): {name: value} of the two reads, read_ns, the two charges (pC) and energy_pj;
    problems, a list of what made a read figure the high phase's length. CurveError when the waveform can't
    give the figures, ValueError when the read cycle takes no more charge than the idle one."""
    vdd = supply(waves)
    edges = clk_edges(waves, vdd)
    fig, problems = {}, []
    for name, k, word, before in READS:
        rise, fall = edges[k]
        value, slowest, found = read_access(waves, rise, fall, word, before, vdd)
        fig[name] = value
        fig[name.replace("_ns", "_bit")] = -1 if slowest is None else slowest
        problems += [f"{name}: {p}" for p in found]
    fig["read_ns"] = max(fig[name] for name, *_ in READS)
    q_idle = charge(waves, *IDLE_WINDOW)
    q_read = charge(waves, *READ_WINDOW)
    if q_read <= q_idle:
        raise ValueError(f"the read cycle takes {q_read * 1e12:.4f} pC, no more than the idle cycle's "
                         f"{q_idle * 1e12:.4f} pC: not a read")
    fig.update(q_idle_pc=q_idle * 1e12, q_read_pc=q_read * 1e12, energy_pj=vdd * (q_read - q_idle) * 1e12)
    return fig, problems


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig, problems = figures(read_waves(os.path.join(run, WAVEFORM)))
    except (CurveError, ValueError) as exc:
        print(f"access_post: {exc}", file=sys.stderr)
        return 1
    for line in problems:
        print(f"access_post: {line}")
    for name, *_ in READS:
        bit = int(fig[name.replace("_ns", "_bit")])
        print(f"{name[:-3]}: " + (f"last bit RD{bit}" if bit >= 0 else "the high phase's length"))
        print(f"{name} = {fig[name]:.4f}")
    print(f"read_ns = {fig['read_ns']:.4f}")
    print(f"q_idle_pc = {fig['q_idle_pc']:.4f}")
    print(f"q_read_pc = {fig['q_read_pc']:.4f}")
    print(f"energy_pj = {fig['energy_pj']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
