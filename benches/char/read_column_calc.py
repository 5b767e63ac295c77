"""Figures of the read column bench (benches/char/read_column.sp) from the waveforms that it writes.

Own characterisation (issue 9), not a signoff bench. The deck reads column 0 of mb_array16x16 at four
rising edges of CLK (EDGES_NS, crossing vdd/2): edge 1 reads row B, edge 2 row A (its high phase is
10 ns long, the measured read), edge 3 is idle (REN low), edge 4 reads row B again (the first read after
an idle cycle). Case 0 stores 0 in row A and 1 in every other row of the column; case 1 the inverse.
So edge 2 reads a 0 (case 0) or a 1 (case 1), each after a cycle that read the opposite value, and
edge 4 reads the opposite of edge 2 after the idle cycle (architecture, section 2, read access).

Crossings are through vdd/2 with linear interpolation between the written points. RWL, RBL, SB and RE
take their first crossing after CLK rises; RD its last one in the high phase, since RD may move before
it settles (architecture, section 3), and RD must end the high phase on the read value. Where RD never
crosses in the high phase, the read figure is the high phase's length, flagged as not crossed (a lower
bound, never a void figure: architecture, section 2).

A waveform file that is missing, garbled, too short, or lacks a CLK edge raises CurveError.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from wrdata import CurveError, blocks  # noqa: E402

ROW_A, ROW_B = 5, 10                       # every address bit differs between the two read rows
EDGES_NS = (2.0, 12.0, 27.0, 37.0)         # CLK rising through vdd/2
FALLS_NS = (7.0, 22.0, 32.0, 42.0)         # CLK falling through vdd/2
EDGE_SLACK_NS = 0.5                        # a CLK crossing must lie this close to its nominal time
ROWS = 16
COLUMNS = (["time", "v(clk)", "v(ren_l)", "v(re)", "v(phlb)", "v(rbl0)", "v(sb0)", "v(rd0)"]
           + [f"v(rwl{r})" for r in range(ROWS)])
SHORT_EDGES = 2                            # the length sweep stops after edge 2's high phase


def read_waves(path, edges=len(EDGES_NS)):
    """{name: array} of the deck's waveform file (names without v(...)); time in ns. The file must hold
    one block with COLUMNS, time rising, and reach the end of edge EDGES's high phase."""
    (data,) = blocks(path, [COLUMNS], min_points=50)
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) <= 0):
        raise CurveError(f"{path}: time does not rise from row to row")
    if t[-1] < FALLS_NS[edges - 1] + EDGE_SLACK_NS:
        raise CurveError(f"{path}: ends at {t[-1]:.3f} ns, before the high phase of edge {edges} ends")
    waves = {"time": t}
    for k, name in enumerate(COLUMNS[1:], 1):
        waves[name[2:-1]] = data[:, k]
    return waves


def crossing(t, v, level, sense, start, stop, which="first"):
    """Time at which v crosses LEVEL going SENSE ('rise' or 'fall') inside [start, stop], by linear
    interpolation; the first or the last such crossing; None if there is none. A point exactly on
    the level counts as crossed from the side it came from."""
    if sense not in ("rise", "fall"):
        raise ValueError(f"sense {sense!r}")
    inside = np.where((t >= start) & (t <= stop))[0]
    if len(inside) < 2:
        return None
    i = inside[:-1]
    a, b = v[i], v[i + 1]
    hits = i[(a < level) & (b >= level)] if sense == "rise" else i[(a > level) & (b <= level)]
    if not len(hits):
        return None
    k = hits[0] if which == "first" else hits[-1]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def extreme(t, v, start, stop, kind):
    """min or max of v inside [start, stop]."""
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise CurveError(f"no point between {start:.3f} and {stop:.3f} ns")
    return float(v[inside].min() if kind == "min" else v[inside].max())


def level_at(t, v, when):
    return float(np.interp(when, t, v))


def clk_edges(waves, vdd, edges):
    """[(rise, fall)] of CLK through vdd/2 for the first EDGES edges; each within EDGE_SLACK_NS of its
    nominal time, else CurveError (a deck whose CLK is not the bench's)."""
    t, clk = waves["time"], waves["clk"]
    found = []
    for k in range(edges):
        pair = []
        for nominal, sense in ((EDGES_NS[k], "rise"), (FALLS_NS[k], "fall")):
            at = crossing(t, clk, vdd / 2, sense, nominal - EDGE_SLACK_NS, nominal + EDGE_SLACK_NS)
            if at is None:
                raise CurveError(f"CLK does not {sense} through vdd/2 near {nominal} ns")
            pair.append(at)
        found.append(tuple(pair))
    return found


def read_figures(waves, case, vdd, edges=len(EDGES_NS)):
    """(figures, problems) of one case's transient. figures: {name: value} in ns and V; problems: a list
    of what is wrong (a crossing missing, RD on the wrong level, a word line that rises when it must not).
    EDGES = 2 computes edge 2's figures only (the length sweep's short deck)."""
    if case not in (0, 1):
        raise ValueError(f"case {case!r}")
    t = waves["time"]
    half = vdd / 2
    clk = clk_edges(waves, vdd, edges)
    (r1, f1), (r2, f2) = clk[0], clk[1]
    fig, problems = {}, []
    expect = {1: 1 - case, 2: case, 4: 1 - case}   # RD after edges 1, 2, 4 (row B holds 1 - case)

    def must(name, value):
        if value is None:
            problems.append(f"{name}: no crossing")
        return value

    # edge 1 read row B: RD holds its value at edge 2
    before = level_at(t, waves["rd0"], r2 - 0.1)
    if abs(before - expect[1] * vdd) > half:
        problems.append(f"RD is {before:.3f} V before edge 2, the first read of {expect[1]} wrong")
    # edge 2: the measured read
    sense_rd = "fall" if case == 0 else "rise"
    t_rd = crossing(t, waves["rd0"], half, sense_rd, r2, f2, which="last")
    end = level_at(t, waves["rd0"], f2)
    crossed = t_rd is not None and abs(end - expect[2] * vdd) < half
    if t_rd is None:
        problems.append(f"RD does not {sense_rd} through vdd/2 in the high phase of edge 2")
    elif not crossed:
        problems.append(f"RD ends the high phase of edge 2 at {end:.3f} V, not on {expect[2]}")
    read = (t_rd if crossed else f2) - r2
    fig[f"read{case}_ns"] = read
    fig[f"rd_crossed{case}"] = 1.0 if crossed else 0.0
    others = [r for r in range(ROWS) if r != ROW_A]
    fig["rwl_other_max_v"] = max(extreme(t, waves[f"rwl{r}"], r2, f2, "max") for r in others)
    if fig["rwl_other_max_v"] > 0.1 * vdd:
        problems.append(f"a second read word line reaches {fig['rwl_other_max_v']:.3f} V in edge 2's high phase")
    t_rwl = must("RWL", crossing(t, waves[f"rwl{ROW_A}"], half, "rise", r2 - EDGE_SLACK_NS, f2))
    if case == 0:
        t_rbl = must("RBL", crossing(t, waves["rbl0"], half, "fall", r2, f2))
        t_sb = must("SB", crossing(t, waves["sb0"], half, "rise", r2, f2))
        fig["rbl_min_v"] = extreme(t, waves["rbl0"], r2, f2, "min")
        if None not in (t_rwl, t_rbl, t_sb) and crossed:
            fig.update(rwl_ns=t_rwl - r2, rbl_ns=t_rbl - t_rwl, sense_ns=t_sb - t_rbl, out0_ns=t_rd - t_sb,
                       rbl_half_ns=t_rbl - r2)
    else:
        t_re = must("RE", crossing(t, waves["re"], half, "rise", r2 - EDGE_SLACK_NS, f2))
        fig["rbl1_min_v"] = extreme(t, waves["rbl0"], r2, f2, "min")
        fig["sb1_max_v"] = extreme(t, waves["sb0"], r2, f2, "max")
        if fig["sb1_max_v"] > half:
            problems.append(f"SB reaches {fig['sb1_max_v']:.3f} V while a 1 is read")
        if t_re is not None and crossed:
            fig.update(re_ns=t_re - r2, out1_ns=t_rd - t_re)
        if t_rwl is not None:
            fig["rwl1_ns"] = t_rwl - r2
    if edges == SHORT_EDGES:
        return fig, problems
    (r3, f3), (r4, f4) = clk[2], clk[3]
    # edge 3, idle: no word line rises and RD keeps edge 2's value until edge 4
    fig["rwl_idle_max_v"] = max(extreme(t, waves[f"rwl{r}"], r3, r4, "max") for r in range(ROWS))
    if fig["rwl_idle_max_v"] > 0.1 * vdd:
        problems.append(f"a read word line reaches {fig['rwl_idle_max_v']:.3f} V in the idle cycle")
    rd = waves["rd0"]
    moved = (extreme(t, rd, f2, r4, "max") if case == 0 else vdd - extreme(t, rd, f2, r4, "min"))
    fig["rd_hold_v"] = moved
    if moved >= half:
        problems.append(f"RD moves {moved:.3f} V from edge 2's value before edge 4 (the idle cycle)")
    # edge 4: first read after the idle cycle, of the opposite value
    sense4 = "rise" if case == 0 else "fall"
    t_rd4 = crossing(t, rd, half, sense4, r4, f4, which="last")
    end4 = level_at(t, rd, f4)
    crossed4 = t_rd4 is not None and abs(end4 - expect[4] * vdd) < half
    if not crossed4:
        problems.append(f"RD does not {sense4} to {expect[4]} in the high phase of edge 4 (ends at {end4:.3f} V)")
    fig[f"read{1 - case}_idle_ns"] = (t_rd4 if crossed4 else f4) - r4
    fig[f"rd_crossed{1 - case}_idle"] = 1.0 if crossed4 else 0.0
    return fig, problems


# --- the deck's own measurements, compared with the figures above

MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
MEAS_FAILED = re.compile(r"^Error: measure\s+(\w+)\s", re.M)


def printed(output):
    """{name: value} of every 'name = number' line of ngspice's output (the last one of each name)."""
    return {name: float(value) for name, value in MEAS.findall(output)}


def meas_failures(output):
    return sorted(set(MEAS_FAILED.findall(output)))


# The deck's meas lines in edge 2's high phase: name: (waveform, sense, which, from, to); times in ns,
# the printed values in s. "cross" takes either sense, as ngspice's cross=LAST does.
DECK_CROSSINGS = {
    "clk2_s": ("clk", "rise", "first", 11.5, 12.5),
    "rwl2_s": (f"rwl{ROW_A}", "rise", "first", 11.5, 22.0),
    "re2_s": ("re", "rise", "first", 11.5, 22.0),
    "rbl2_s": ("rbl0", "fall", "first", 12.0, 22.0),
    "sb2_s": ("sb0", "rise", "first", 12.0, 22.0),
    "rd2_s": ("rd0", "cross", "last", 12.0, 22.0),
}
DECK_MIN = {"rbl2_min_v": ("rbl0", 12.0, 22.0)}
AGREE_NS = 0.002
AGREE_V = 0.002


def any_crossing(t, v, level, sense, start, stop, which):
    if sense != "cross":
        return crossing(t, v, level, sense, start, stop, which)
    both = [c for c in (crossing(t, v, level, s, start, stop, which) for s in ("rise", "fall")) if c is not None]
    if not both:
        return None
    return min(both) if which == "first" else max(both)


def compare_with_deck(waves, output, vdd):
    """Each figure that the deck's meas lines printed against the same figure found here from the
    waveform; a meas that failed (no crossing) is accepted only where none is found here either.
    Returns the list of disagreements (empty when all agree)."""
    t = waves["time"]
    found = printed(output)
    failed = set(meas_failures(output))
    bad = []
    for name, (wave, sense, which, lo, hi) in DECK_CROSSINGS.items():
        mine = any_crossing(t, waves[wave], vdd / 2, sense, lo, hi, which)
        if name in found:
            if mine is None or abs(found[name] * 1e9 - mine) > AGREE_NS:
                shown = "none" if mine is None else f"{mine:.4f} ns"
                bad.append(f"{name}: deck {found[name] * 1e9:.4f} ns, waveform {shown}")
        elif name in failed:
            if mine is not None:
                bad.append(f"{name}: the deck's meas failed, the waveform crosses at {mine:.4f} ns")
        else:
            bad.append(f"{name}: not printed by the deck")
    for name, (wave, lo, hi) in DECK_MIN.items():
        low = extreme(t, waves[wave], lo, hi, "min")
        if name not in found or abs(found[name] - low) > AGREE_V:
            bad.append(f"{name}: deck {found.get(name)}, waveform {low:.4f} V")
    for name in sorted(failed - set(DECK_CROSSINGS)):
        bad.append(f"meas {name} failed")
    return bad


# --- the operating point and the per-corner checks

OP_NAMES = ("rbl_op_v", "sb_op_v", "ren_l_op_v", "rwl_op_v", "re_op_v", "phlb_op_v", "rd_op_v", "rbl_late_v")
SETTLED_V = 0.001
READS = ("read0_ns", "read1_ns", "read0_idle_ns", "read1_idle_ns")


def op_figures(output, vdd, suffix=""):
    """(figures, problems) of a long-high-phase run's printed lines. It must be the long high phase
    (REN_l, RWL of row A, RE and PHLB all above 90 % of vdd) and RBL must have settled (within SETTLED_V
    of its level 0.1 s before the end), else a problem."""
    found = printed(output)
    missing = [n for n in OP_NAMES if n not in found]
    if missing:
        raise CurveError(f"the operating point printed no {', '.join(missing)}")
    problems = [f"{n} = {found[n]:.3f} V: not the long high phase" for n in
                ("ren_l_op_v", "rwl_op_v", "re_op_v", "phlb_op_v") if found[n] < 0.9 * vdd]
    if abs(found["rbl_op_v"] - found["rbl_late_v"]) > SETTLED_V:
        problems.append(f"RBL still moves: {found['rbl_late_v']:.4f} V at 0.9 s, {found['rbl_op_v']:.4f} V at 1 s")
    return {f"rbl_op{suffix}_v": found["rbl_op_v"], f"rd_op{suffix}_v": found["rd_op_v"]}, problems


def slowest_read(figs):
    """The name of the largest of the four reads (architecture, section 2: read_ns is the larger of
    the read after a read and the first read after an idle cycle); KeyError if one is missing."""
    return max(READS, key=lambda k: figs[k])


def corner_problems(figs, vdd, limit):
    """read_ns over the read_access limit; RD not 1 at the operating point with the keeper."""
    problems = []
    if figs["read_ns"] > limit:
        problems.append(f"read_ns = {figs['read_ns']:.3f} over the read_access limit {limit:g} ns")
    if figs["rd_op_v"] <= vdd / 2:
        problems.append(f"rd_op_v = {figs['rd_op_v']:.3f} V: RD is not 1 in the long high phase")
    return problems


# --- worst of each figure over the corners

# figure: (worse is 'max' or 'min', unit)
WORST = {
    "read_ns": ("max", "ns"), "read0_ns": ("max", "ns"), "read1_ns": ("max", "ns"),
    "read0_idle_ns": ("max", "ns"), "read1_idle_ns": ("max", "ns"),
    "rwl_ns": ("max", "ns"), "rbl_ns": ("max", "ns"), "sense_ns": ("max", "ns"), "out0_ns": ("max", "ns"),
    "re_ns": ("max", "ns"), "out1_ns": ("max", "ns"), "rwl1_ns": ("max", "ns"),
    "rbl_min_v": ("max", "V"), "rbl_half_ns": ("max", "ns"), "rbl1_min_v": ("min", "V"), "sb1_max_v": ("max", "V"),
    "rwl_other_max_v": ("max", "V"), "rwl_idle_max_v": ("max", "V"), "rd_hold_v": ("max", "V"),
    "rbl_op_v": ("min", "V"), "rd_op_v": ("min", "V"),
    "rbl_op_nokeeper_v": ("min", "V"), "rd_op_nokeeper_v": ("min", "V"),
}


def worst(per_corner, name):
    """(corner, value) of the worst value of figure NAME over {corner: {name: value}}; the first corner
    in order wins a tie. A corner without the figure is an error (KeyError)."""
    kind = WORST[name][0]
    best = None
    for corner, figs in per_corner.items():
        value = figs[name]
        if not math.isfinite(value):
            raise ValueError(f"{corner}: {name} = {value}")
        if best is None or (value > best[1] if kind == "max" else value < best[1]):
            best = (corner, value)
    if best is None:
        raise ValueError(f"no corner has {name}")
    return best


# --- netlist variants (text edits of a copy; the product netlists are never changed)

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\b(.*)$", re.I)


def _subckt_lines(text, cell):
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)]
    if len(start) != 1:
        raise ValueError(f"{len(start)} subcircuits named {cell}")
    end = next((i for i in range(start[0], len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"{cell}: no .ends")
    return lines, start[0], end


def _length(rest):
    found = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", rest)
    if not found:
        raise ValueError(f"no l= in {rest!r}")
    return float(found.group(1))


def without_keeper(text, keeper_l):
    """The netlist TEXT with mb_rbl's keeper shorted off: the one pfet of length KEEPER_L with gate SB and
    a source/drain on RBL gets that terminal on VDD instead, so its channel joins VDD to VDD and carries
    nothing, while its gate still loads SB (a model-free edit; no model or size changes)."""
    lines, start, end = _subckt_lines(text, "mb_rbl")
    hits = []
    for i in range(start + 1, end):
        m = DEVICE.match(lines[i])
        if (m and m.group(6).lower().endswith("pfet_01v8") and m.group(3).upper() == "SB"
                and "RBL" in (m.group(2).upper(), m.group(4).upper())
                and abs(_length(m.group(7)) - keeper_l) < 1e-6):
            hits.append(i)
    if len(hits) != 1:
        raise ValueError(f"mb_rbl: {len(hits)} keeper devices (pfet, gate SB, on RBL, l = {keeper_l}); one expected")
    m = DEVICE.match(lines[hits[0]])
    d, g, s, b = (("VDD" if n.upper() == "RBL" else n) for n in m.group(2, 3, 4, 5))
    lines[hits[0]] = f"{m.group(1)} {d} {g} {s} {b} {m.group(6)}{m.group(7)}"
    return "\n".join(lines) + "\n"


def lengthen_read_stack(text, row, column, length):
    """The array netlist TEXT with the read-stack device whose gate is QB of cell (ROW, COLUMN) (XRD1 of
    mb_bit8t, between the stack's middle node and VSS) at channel length LENGTH um."""
    lines, start, end = _subckt_lines(text, "mb_array16x16")
    gate = f"qb{row}_{column}"
    hits = []
    for i in range(start + 1, end):
        m = DEVICE.match(lines[i])
        if (m and m.group(6).lower().endswith("nfet_01v8") and m.group(3).lower() == gate
                and "VSS" in (m.group(2).upper(), m.group(4).upper())
                and any(n.lower() == f"x{row}_{column}_rx" for n in (m.group(2), m.group(4)))):
            hits.append(i)
    if len(hits) != 1:
        raise ValueError(f"mb_array16x16: {len(hits)} read-stack devices on {gate}; one expected")
    i = hits[0]
    lines[i], n = re.subn(r"\bl\s*=\s*[0-9.eE+-]+", f"l={length:g}", lines[i])
    if n != 1:
        raise ValueError(f"mb_array16x16: no single l= on {lines[i]!r}")
    return "\n".join(lines) + "\n"


# --- the second simulation (read_rbl_hand.sp): RBL's current and capacitance against the bench

HAND_COLUMNS = ["v-sweep", "i_rbl", "v(sb0)", "v(xarr.qb5_0)", "v(xarr.qb6_0)", "v(rwl5)"]
HAND_C = re.compile(r"^hand_c\s+(\S+)\s+(\S+)\s*$", re.M)
HAND_C_LEVELS = 13


def hand_iv(path, case, vdd):
    """(rwl levels, v, i) of the dc sweep: i[k, j] the current drawn out of RBL at RWL = levels[k] and
    RBL = v[j], both rising. The sweep holds one RWL level or several, each over the same RBL points.
    The storage nets written with it must hold their data (row A = 5 stores case, row 6 the inverse)
    at every point, else CurveError."""
    (data,) = blocks(path, [HAND_COLUMNS], min_points=50)
    qb5, qb6 = data[:, 3], data[:, 4]
    if np.abs(qb5 - (1 - case) * vdd).max() > 0.1 * vdd or np.abs(qb6 - case * vdd).max() > 0.1 * vdd:
        raise CurveError(f"{path}: the stored data did not hold through the sweep")
    levels = np.unique(np.round(data[:, 5], 9))
    rows = len(data) // len(levels)
    if rows * len(levels) != len(data):
        raise CurveError(f"{path}: {len(data)} points are not {len(levels)} sweeps of one length")
    table = data.reshape(len(levels), rows, data.shape[1])
    v = table[0, :, 0]
    if np.any(np.abs(table[:, :, 0] - v) > 1e-9) or np.any(np.abs(table[:, :, 5] - table[:, :1, 5]) > 1e-6):
        raise CurveError(f"{path}: the sweeps are not over the same RBL points at one RWL level each")
    order = np.argsort(v)
    by_level = np.argsort(table[:, 0, 5])
    return table[by_level, 0, 5], v[order], table[by_level][:, order, 1]


def current_at(levels, v, i, rwl, rbl):
    """i_rbl at (RWL, RBL) by linear interpolation in both (each clamped to the swept range)."""
    across = np.array([np.interp(rbl, v, row) for row in i])
    return float(np.interp(rwl, levels, across))


def hand_capacitance(output):
    """(levels, C in F) printed by the deck's ac loop; HAND_C_LEVELS of them, each C positive."""
    pairs = [(float(v), float(c)) for v, c in HAND_C.findall(output)]
    if len(pairs) != HAND_C_LEVELS or any(c <= 0 or not math.isfinite(c) for _, c in pairs):
        raise CurveError(f"expected {HAND_C_LEVELS} positive 'hand_c level C' lines, found {pairs}")
    pairs.sort()
    return np.array([v for v, _ in pairs]), np.array([c for _, c in pairs])


def discharge_ns(v, i, cv, cc, vdd, points=400):
    """t = integral from vdd/2 to vdd of C(V) / i(V) dV, in ns: RBL's fall from vdd to vdd/2 with the
    stack fully on. i must be positive over the range."""
    grid = np.linspace(vdd / 2, vdd, points)
    current = np.interp(grid, v, i)
    if np.any(current <= 0):
        raise ValueError("the column draws no current out of RBL somewhere between vdd/2 and vdd")
    cap = np.interp(grid, cv, cc)
    f = cap / current
    return float(np.sum((f[1:] + f[:-1]) / 2 * np.diff(grid)) * 1e9)


def discharge_along(levels, v, i, cv, cc, t, rwl, rbl, vdd, start, stop, step=0.0005):
    """Time (ns) at which RBL reaches vdd/2 by C(V) dV/dt = -i(RWL(t), V), stepped forward (Euler, STEP
    ns) from START with RBL's level then, RWL(t) the waveform given; None if not by STOP."""
    now, level = start, float(np.interp(start, t, rbl))
    while now < stop:
        if level <= vdd / 2:
            return now
        drawn = current_at(levels, v, i, float(np.interp(now, t, rwl)), min(level, vdd))
        level -= drawn / float(np.interp(level, cv, cc)) * step * 1e-9
        now += step
    return None


def zero_level(v, i):
    """The highest level below which RBL's net current turns from drawn (i > 0) to fed (i <= 0): where a
    line held high by nothing else settles. v rising. ValueError when i never changes sign."""
    for k in range(len(v) - 1, 0, -1):
        if i[k] > 0 >= i[k - 1]:
            return float(v[k - 1] + (0 - i[k - 1]) * (v[k] - v[k - 1]) / (i[k] - i[k - 1]))
    raise ValueError("the current out of RBL never changes sign in the sweep")


def hand_compare(figs, waves, hand, vdd, tolerance, level_tolerance):
    """[(line, ok)]: rbl_ns against the stepped discharge (with the bench's RWL waveform), the plain
    integral shown beside it; and three levels against the sweeps' zero levels. waves: the bench's case 0
    waveforms; hand: {kind: {"folder", "output"}} of the runs hand0, hand1, hand1_nokeeper."""
    rows = []
    levels, v0, i0 = hand_iv(Path(hand["hand0"]["folder"]) / "read_rbl_hand_iv0.dat", 0, vdd)
    cv, cc = hand_capacitance(hand["hand0"]["output"])
    t = waves["time"]
    r2, f2 = EDGES_NS[1], FALLS_NS[1]
    rwl = waves[f"rwl{ROW_A}"]
    t_rwl = crossing(t, rwl, vdd / 2, "rise", r2 - EDGE_SLACK_NS, f2)
    start = crossing(t, rwl, 0.1 * vdd, "rise", r2 - EDGE_SLACK_NS, f2)
    if t_rwl is None or start is None:
        raise CurveError("RWL of row A does not rise at edge 2")
    reached = discharge_along(levels, v0, i0, cv, cc, t, rwl, waves["rbl0"], vdd, start, f2)
    if reached is None:
        raise ValueError("the stepped discharge does not reach vdd/2 in the high phase")
    t_step = reached - t_rwl
    t_plain = discharge_ns(v0, i0[-1], cv, cc, vdd)
    ratio = figs["rbl_ns"] / t_step
    rows.append((f"rbl_ns = {figs['rbl_ns']:.3f} (bench, RWL to RBL through vdd/2); C dV/dt = -i(RWL(t), V) "
                 f"stepped from RWL's 10 %: {t_step:.3f} ns; ratio {ratio:.3f} (C {cc.min() * 1e15:.1f} to "
                 f"{cc.max() * 1e15:.1f} fF; i at RWL = vdd {np.interp(vdd, v0, i0[-1]) * 1e6:.1f} uA at vdd, "
                 f"{np.interp(vdd / 2, v0, i0[-1]) * 1e6:.1f} uA at vdd/2; with RWL high from the start the "
                 f"integral of C dV / i is {t_plain:.3f} ns)", abs(ratio - 1) <= tolerance))
    for label, kind, fig in (("read of 0, lowest RBL", "hand0", "rbl_min_v"),
                             ("operating point, keeper", "hand1", "rbl_op_v"),
                             ("operating point, no keeper", "hand1_nokeeper", "rbl_op_nokeeper_v")):
        if kind == "hand0":
            v, i = v0, i0[-1]
        else:
            _, v, i = hand_iv(Path(hand[kind]["folder"]) / "read_rbl_hand_iv1.dat", 1, vdd)
            i = i[-1]
        level = zero_level(v, i)
        rows.append((f"{label}: {fig} = {figs[fig]:.4f} V (bench); the sweep's zero level {level:.4f} V",
                     abs(figs[fig] - level) <= level_tolerance))
    return rows
