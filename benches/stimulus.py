"""Piecewise-linear sources of the interface of mb_rf16x16 (architecture, section 3), for the decks that
benches/access_gen.py, cycle_gen.py, pattern_gen.py and march_gen.py write."""

RAMP = 0.25                      # 0-100 % of a linear ramp: 0.2 ns from 10 to 90 %
SETUP, HOLD, MID = 1.0, 0.3, 2.5


def fmt(t):
    return f"{t:.10g}n"


def level(bit):
    return "{vdd}" if bit else "0"


def pwl(vals, edges, stop, after):
    """One input bit: vals[k] from SETUP before edges[k] to HOLD after it and its inverse outside, each
    limit a vdd/2 crossing (the Liberty convention: architecture, section 3); after the hold it moves to
    !vals[k], MID before the next edge to !vals[k+1], at the set-up to vals[k+1]. Every move is a RAMP
    long and centred on its crossing. vals has one more entry than edges, for an edge AFTER ns past the
    last that never comes (it sets the last middle move); points past STOP are dropped."""
    if len(vals) != len(edges) + 1:
        raise ValueError(f"{len(vals)} values for {len(edges)} edges; one more is needed")
    pts = [(0.0, 1 - vals[0])]
    cur = 1 - vals[0]

    def move(t_cross, new):
        nonlocal cur
        if new != cur:
            pts.append((t_cross - RAMP / 2, cur))
            pts.append((t_cross + RAMP / 2, new))
            cur = new

    for k, e in enumerate(edges):
        move(e - SETUP, vals[k])
        move(e + HOLD, 1 - vals[k])
        nxt = edges[k + 1] if k + 1 < len(edges) else edges[-1] + after
        move(nxt - MID, 1 - vals[k + 1])
    pts = [(t, v) for t, v in pts if t <= stop]
    return "pwl(" + " ".join(f"{fmt(t)} {level(v)}" for t, v in pts) + ")"


def clk(edges, falls):
    """CLK through vdd/2 at each rising edge and each fall, RAMP-long ramps centred there."""
    pts = [(0.0, 0)]
    for e, f in zip(edges, falls):
        pts += [(e - RAMP / 2, 0), (e + RAMP / 2, 1), (f - RAMP / 2, 1), (f + RAMP / 2, 0)]
    return "pwl(" + " ".join(f"{fmt(t)} {level(v)}" for t, v in pts) + ")"


def bit(word, i):
    return (word >> i) & 1


def macro_ports():
    """mb_rf16x16's nets in the deck, in the port order of architecture section 3."""
    ports = ["vdd", "0", "clk", "wen"] + [f"wa{i}" for i in (3, 2, 1, 0)]
    ports += [f"wd{j}" for j in range(15, -1, -1)] + ["ren"] + [f"ra{i}" for i in (3, 2, 1, 0)]
    return ports + [f"rd{j}" for j in range(15, -1, -1)]


def port_sources(rows, edges, falls, stop, after):
    """The deck lines of CLK and every input of mb_rf16x16 from a plan ROWS of (wen, wa, wd, ren, ra) at
    each edge and one more for an edge AFTER ns past the last that never comes."""
    col = lambda f: [row[f] for row in rows]
    lines = ["vclk clk 0 " + clk(edges, falls), "vwen wen 0 " + pwl(col(0), edges, stop, after)]
    lines += [f"vwa{i} wa{i} 0 " + pwl([bit(w, i) for w in col(1)], edges, stop, after) for i in (3, 2, 1, 0)]
    lines += [f"vwd{j} wd{j} 0 " + pwl([bit(w, j) for w in col(2)], edges, stop, after) for j in range(15, -1, -1)]
    lines.append("vren ren 0 " + pwl(col(3), edges, stop, after))
    lines += [f"vra{i} ra{i} 0 " + pwl([bit(w, i) for w in col(4)], edges, stop, after) for i in (3, 2, 1, 0)]
    return lines
