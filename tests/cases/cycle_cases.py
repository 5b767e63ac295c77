"""Synthetic waveforms of the cycle bench (benches/cycle.sp, benches/cycle_post.py) in the deck's wrdata
format, written at test time. Every wave is piecewise linear and written at the union of its breakpoints,
so each crossing is known by hand. With no change:

- RD shows 0xFFFF from the start and each read's word from 1.0 ns after its edge (0.2 ns ramps centred there).
- RE rises 0.3 ns after each read edge and falls from 0.2 ns after its CLK fall (10 % at +0.38 ns); REB
  rises from 0.3 ns after it (90 % at +0.48 ns); PHLB falls from 0.8 ns after every CLK fall (90 % at
  +0.82 ns): rd_latch_to_rbl_ns = 0.34 at every read.
- The written row's WWL rises 1.0 ns after CLK falls and falls from 0.3 ns after the next edge (10 % at
  +0.48 ns); WBL and WBLB of a bit whose WD changes move from 0.9 ns after the edge (10 % of their swing at
  +0.92 ns): wwl_fall_to_wbl_ns = 0.44 at every write.
- RD leaves each read's word 1.0 ns after the next edge that reads another word: rd_hold_ns = 1.0, the
  least at edge 2, the first of equal ones.
- All 16 rows store the plan's final words (cycle_gen.final_storage) from the start; the long high phase
  reads FFFF from row OP_ROW.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import cycle_gen as plan  # noqa: E402

VDD = 1.8
RAMP = 0.2
BITS = plan.BITS


def _moves(start, moves):
    """PWL points of a level `start` (0 or 1) that moves to each new level at each (t_begin, new) by a RAMP."""
    pts, cur = [(0.0, start * VDD)], start
    for at, new in sorted(moves):
        if new != cur:
            pts += [(at, cur * VDD), (at + RAMP, new * VDD)]
            cur = new
    return pts + [(plan.STOP, cur * VDD)]


def _merge(pts, extra):
    """PWL points with `extra` (time, volts) points put in; the points of pts inside extra's span go."""
    if not extra:
        return pts
    lo, hi = extra[0][0], extra[-1][0]
    return sorted([p for p in pts if not lo <= p[0] <= hi] + list(extra))


def waves(clk_shift=None, clk_ramp=None, clk_top=None, re_start=None, reb_start=None, phlb_start=None, bl_start=None, rd_extra=None,
          q_end=None, wwl_never_falls=None, line_start=None, shown=None, stored=None):
    """{column: PWL points}. Each change is {edge: value} (clk_shift: ns added to that rising edge; clk_ramp:
    that rising edge's ramp in ns, 0 to 100 %, in place of 0.25; clk_top: the fraction of vdd at which that
    edge's ramp stops, CLK holding it until its fall; re_start,
    reb_start, phlb_start: ns after the fall where the ramp begins; bl_start: ns after the edge where the
    moving bit lines begin), line_start {(edge, net): ns} for one bit line, rd_extra {bit: [(t, v)]}, q_end
    {(row, bit): (q, qb)}, wwl_never_falls: a row; shown {edge: word} replaces the word RD shows after that
    read edge, stored {row: word} the word a row ends with."""
    re_start, reb_start, phlb_start = re_start or {}, reb_start or {}, phlb_start or {}
    bl_start, rd_extra, q_end, line_start = bl_start or {}, rd_extra or {}, q_end or {}, line_start or {}
    shown, stored = shown or {}, stored or {}
    edges = [e + (clk_shift or {}).get(k, 0.0) for k, e in enumerate(plan.EDGES)]
    cols = {"v(vdd)": [(0.0, VDD), (plan.STOP, VDD)]}
    clk = [(0.0, 0.0)]
    for k, (e, f) in enumerate(zip(edges, plan.FALLS)):
        half = (clk_ramp or {}).get(k, 0.25) / 2
        top = (clk_top or {}).get(k, 1.0)
        # points along the ramp every 0.05 ns, as a simulator writes them, so that a crossing search over a
        # window narrower than the ramp still finds the points it needs
        steps = max(1, int(round(2 * half * top / 0.05)))
        clk += [(e - half + 2 * half * top * n / steps, top * VDD * n / steps) for n in range(steps + 1)]
        if f + 0.125 <= plan.STOP:
            clk += [(f - 0.125, top * VDD), (f + 0.125, 0.0)]
    cols["v(clk)"] = clk + [(plan.STOP, clk[-1][1])]
    reads, _ = plan.model()
    for j in range(BITS):
        moves = [(plan.EDGES[k] + 0.9, (shown.get(k, w) >> j) & 1) for k, w in enumerate(reads)
                 if w is not None and plan.PLAN[k][3]]
        cols[f"v(rd{j})"] = _merge(_moves(1, moves), rd_extra.get(j))
    re, reb, phlb = [], [], []
    for k, f in enumerate(plan.FALLS):
        e = plan.EDGES[k]
        phlb += [(e + 0.2, 1), (f + phlb_start.get(k, 0.8), 0)]
        if plan.PLAN[k][3]:
            re += [(e + 0.3, 1), (f + re_start.get(k, 0.2), 0)]
            reb += [(e + 0.4, 0), (f + reb_start.get(k, 0.3), 1)]
    cols["v(xdut.re)"], cols["v(xdut.reb)"], cols["v(xdut.phlb)"] = _moves(0, re), _moves(1, reb), _moves(0, phlb)
    for row in plan.written_rows():
        moves = []
        for k in range(len(plan.EDGES) - 1):
            if plan.PLAN[k][0] and plan.PLAN[k][1] == row:
                moves.append((plan.FALLS[k] + 1.0, 1))
                if row != wwl_never_falls:
                    moves.append((plan.EDGES[k + 1] + 0.3, 0))
        cols[f"v(xdut.wwl{row})"] = _moves(0, moves)
    wd = [plan.PLAN[0][2] ^ 0xFFFF] + [row[2] for row in plan.PLAN[:len(plan.EDGES)]]
    for j in range(BITS):
        for net, sense in ((f"wbl{j}", 0), (f"wblb{j}", 1)):
            moves = [(plan.EDGES[k] + line_start.get((k, net), bl_start.get(k, 0.9)), sense ^ ((wd[k + 1] >> j) & 1))
                     for k in range(len(plan.EDGES))]
            cols[f"v(xdut.{net})"] = _moves(sense ^ ((wd[0] >> j) & 1), moves)
    for row, w in plan.final_storage().items():
        w = stored.get(row, w)
        for j in range(BITS):
            b = (w >> j) & 1
            q, qb = q_end.get((row, j), (b * VDD, (1 - b) * VDD))
            cols[f"v(xdut.xarr_q{row}_{j})"] = [(0.0, q), (plan.STOP, q)]
            cols[f"v(xdut.xarr_qb{row}_{j})"] = [(0.0, qb), (plan.STOP, qb)]
    return cols


def text(cols):
    """The wrdata file of the case: time in seconds, then every column of the deck's wrdata line."""
    names = plan.tran_vectors()
    t = sorted({round(p[0], 6) for n in names for p in cols[n]})
    data = [np.array(t) * 1e-9] + [np.interp(t, *zip(*cols[n])) for n in names]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in np.array(data).T]
    return "\n".join(lines) + "\n"


def long_text(end=None, start=None, rbl_drift=None, points=31):
    """The long high phase's wrdata file: 0 to 1 s, RD and RBL at vdd, row OP_ROW storing ones, the others
    zeros. end, start: {net: volts} at the last or the first point; rbl_drift {bit: volts} moves that RBL
    linearly by so much from 0.9 s to the end."""
    vecs = plan.long_vectors()
    nets = [v[2:-1].split(".")[-1] for v in vecs]
    times = [plan.LONG_S * k / (points - 1) for k in range(points)]
    rows = []
    for k, t in enumerate(times):
        vals = []
        for net in nets:
            if net.startswith("xarr_q"):
                v = VDD if int(net[6:].split("_")[0]) == plan.OP_ROW else 0.0
            else:
                v = VDD
            if net.startswith("rbl") and rbl_drift and int(net[3:]) in rbl_drift and t > plan.SETTLED_FROM_S:
                v -= rbl_drift[int(net[3:])] * (t - plan.SETTLED_FROM_S) / (plan.LONG_S - plan.SETTLED_FROM_S)
            if k == points - 1 and end and net in end:
                v = end[net]
            if k == 0 and start and net in start:
                v = start[net]
            vals.append(v)
        rows.append(" ".join(f"{x:.9e}" for x in [t] + vals))
    return " ".join(["time"] + vecs) + "\n" + "\n".join(rows) + "\n"
