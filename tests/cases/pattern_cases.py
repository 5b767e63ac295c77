"""Synthetic waveforms of the pattern bench (benches/pattern.sp, benches/pattern_post.py) in the deck's
wrdata format, written at test time; with bench = march_gen, those of the march bench. RD starts at 0000 and shows each read's word from 0.9 ns after its
edge (0.2 ns ramps); CLK crosses vdd/2 at the plan's edges. Every wave is piecewise linear and written at
the union of its breakpoints and a 0.05 ns grid, so each level at a sample point is known by hand.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import pattern_gen as plan  # noqa: E402

VDD = 1.8
RAMP = 0.2
BITS = plan.BITS


def _moves(start, moves, stop):
    pts, cur = [(0.0, start * VDD)], start
    for at, new in sorted(moves):
        if new != cur:
            pts += [(at, cur * VDD), (at + RAMP, new * VDD)]
            cur = new
    return pts + [(stop, cur * VDD)]


def waves(shown=None, clk_shift=None, rd_extra=None, bench=plan):
    """{column: PWL points}. shown {edge: word} replaces the word RD shows after that read edge; clk_shift
    {edge: ns} moves a rising edge; rd_extra {bit: [(t, v)]} puts points into one RD bit."""
    shown, clk_shift, rd_extra = shown or {}, clk_shift or {}, rd_extra or {}
    cols = {"v(vdd)": [(0.0, VDD), (bench.STOP, VDD)]}
    clk = [(0.0, 0.0)]
    for k, (e, f) in enumerate(zip(bench.EDGES, bench.FALLS)):
        e += clk_shift.get(k, 0.0)
        clk += [(e - 0.125, 0.0), (e + 0.125, VDD), (f - 0.125, VDD), (f + 0.125, 0.0)]
    cols["v(clk)"] = clk + [(bench.STOP, 0.0)]
    for j in range(BITS):
        moves = [(bench.EDGES[k] + 0.9, (shown.get(k, w) >> j) & 1) for k, w in bench.reads()]
        pts = _moves(0, moves, bench.STOP)
        extra = rd_extra.get(j)
        if extra:
            lo, hi = extra[0][0], extra[-1][0]
            pts = sorted([p for p in pts if not lo <= p[0] <= hi] + list(extra))
        cols[f"v(rd{j})"] = pts
    return cols


def text(cols, bench=plan):
    """The wrdata file of the case: time in seconds, then every column of the deck's wrdata line."""
    names = bench.vectors()
    grid = {round(0.05 * i, 6) for i in range(int(bench.STOP / 0.05) + 1)}
    t = sorted({round(p[0], 6) for n in names for p in cols[n]} | grid)
    data = [np.array(t) * 1e-9] + [np.interp(t, *zip(*cols[n])) for n in names]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in np.array(data).T]
    return "\n".join(lines) + "\n"
