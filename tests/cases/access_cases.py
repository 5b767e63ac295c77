"""Synthetic waveforms of the access bench (benches/access.sp, benches/access_post.py), in the deck's
wrdata format: time, v(vdd), v(clk), v(rd0..15), i(vdd). Every wave is piecewise linear and written at
the union of its breakpoints, so each crossing and each charge is known by hand:

- CLK crosses vdd/2 at the deck's edges (access_post.EDGES_NS, FALLS_NS), 0.25 ns ramps.
- RD: 0xFFFF from the start; WORD after edge 2 (every bit through vdd/2 at 12.5 ns), ~WORD after edge 3
  and WORD after edge 5, bit j through vdd/2 at the edge plus delay[j] (a 0.2 ns ramp centred there).
- i(vdd): -100 uA throughout, a -2 mA pulse of 0.2 ns after every rising edge (the same in both energy
  windows), and in the read window 53.0 to 53.5 ns an extra -1 mA: 0.5 pC more, 0.9 pJ at 1.8 V.

    python3 tests/cases/access_cases.py tests/cases     (writes the stored access_*.dat files)
"""
import sys
from pathlib import Path

import numpy as np

VDD = 1.8
EDGES = (2.0, 12.0, 22.0, 37.0, 52.0)
FALLS = (7.0, 17.0, 32.0, 47.0, 62.0)
WORD = 0xA5C3
NOTW = WORD ^ 0xFFFF
STOP = 66.0
RAMP = 0.25
BIT_RAMP = 0.2
BASE_A = -100e-6
EDGE_PULSE_A, EDGE_PULSE_NS = -2e-3, 0.2
READ_PULSE = (53.0, 53.5, -1e-3)             # start, stop (ns), extra current (A)
HEADER = ["time", "v(vdd)", "v(clk)"] + [f"v(rd{j})" for j in range(16)] + ["i(vdd)"]

# nominal crossings after the edge (ns): edge 3 (after a read) slowest at RD7 (0.9), edge 5 (after the
# idle cycle) slowest at RD12 (0.7)
DELAY3 = [0.5 + 0.02 * j for j in range(16)]
DELAY3[7] = 0.9
DELAY5 = [0.4 + 0.01 * j for j in range(16)]
DELAY5[12] = 0.7


def clk_points(edges=EDGES, falls=FALLS):
    pts = [(0.0, 0.0)]
    for e, f in zip(edges, falls):
        pts += [(e - RAMP / 2, 0.0), (e + RAMP / 2, VDD), (f - RAMP / 2, VDD), (f + RAMP / 2, 0.0)]
    return pts + [(STOP, 0.0)]


def rd_points(j, delay3, delay5, extra=()):
    """Bit j of RD: 1 until edge 2, then WORD, ~WORD after edge 3, WORD after edge 5; extra: more
    (time, level) points, merged in time order (a glitch, a bit that returns)."""
    w = (WORD >> j) & 1
    pts = [(0.0, VDD)]
    level = VDD

    def move(at, new):
        nonlocal level
        if new != level:
            pts.extend([(at - BIT_RAMP / 2, level), (at + BIT_RAMP / 2, new)])
            level = new

    move(12.5, w * VDD)
    if delay3 is not None:
        move(EDGES[2] + delay3, (1 - w) * VDD)
    if delay5 is not None:
        move(EDGES[4] + delay5, w * VDD)
    pts.append((STOP, level))
    if extra:
        keep = [p for p in pts if not any(abs(p[0] - e[0]) < 1e-9 for e in extra)]
        pts = sorted(keep + list(extra))
    return pts


def i_points(read_pulse=READ_PULSE):
    pts = [(0.0, BASE_A)]
    for e in EDGES:
        pts += [(e, BASE_A), (e + 0.01, BASE_A + EDGE_PULSE_A), (e + EDGE_PULSE_NS, BASE_A + EDGE_PULSE_A),
                (e + EDGE_PULSE_NS + 0.01, BASE_A)]
    if read_pulse is not None:
        a, b, extra = read_pulse
        pts += [(a, BASE_A), (a + 0.01, BASE_A + extra), (b, BASE_A + extra), (b + 0.01, BASE_A)]
    pts.append((STOP, BASE_A))
    return sorted(pts)


def waves(delay3=None, delay5=None, extra=None, clk=None, read_pulse=READ_PULSE, stop=STOP):
    """{column: [(t ns, value)]} of one case. delay3/delay5: {bit: delay} changes to the nominal delays
    (None as a delay: the bit never moves at that edge); extra: {bit: [(t, v)]}; clk: (edges, falls)."""
    d3, d5 = list(DELAY3), list(DELAY5)
    for j, d in (delay3 or {}).items():
        d3[j] = d
    for j, d in (delay5 or {}).items():
        d5[j] = d
    cols = {"v(vdd)": [(0.0, VDD), (STOP, VDD)], "v(clk)": clk_points(*(clk or (EDGES, FALLS)))}
    for j in range(16):
        cols[f"v(rd{j})"] = rd_points(j, d3[j], d5[j], (extra or {}).get(j, ()))
    cols["i(vdd)"] = i_points(read_pulse)
    return {"stop": stop, "cols": cols}


def table(case):
    """(header, rows) sampled at the union of the breakpoints up to the case's stop."""
    grid = sorted({round(t, 9) for pts in case["cols"].values() for t, _ in pts if t <= case["stop"]})
    grid = np.array(grid + ([case["stop"]] if grid[-1] < case["stop"] else []))
    rows = [grid * 1e-9]
    for name in HEADER[1:]:
        t, v = zip(*case["cols"][name])
        rows.append(np.interp(grid, t, v))
    return HEADER, np.column_stack(rows)


def text(case, header=None):
    head, data = table(case)
    lines = ["# synthetic access bench waveform, tests/cases/access_cases.py", " ".join(header or head)]
    lines += [" ".join(f"{x:.12e}" for x in row) for row in data]
    return "\n".join(lines) + "\n"


# the stored cases: name: (case, header)
STORED = {
    "nominal": waves(),
    # the read after the idle cycle is the slower one: RD3 at 1.1 ns
    "idle_slower": waves(delay5={3: 1.1}),
    # RD9 (0 in WORD) stays at ~WORD's 1 through edge 5's high phase: it never falls
    "stuck": waves(delay5={9: None}),
    # RD4 crosses at edge 3, then returns before CLK falls: it ends the high phase on the wrong level
    "returns": waves(extra={4: [(23.0, (1 - ((WORD >> 4) & 1)) * VDD), (23.2, ((WORD >> 4) & 1) * VDD)]}),
    # the run stopped at 60 ns, before the read window ends
    "short": waves(stop=60.0),
}


def write(folder):
    folder = Path(folder)
    paths = []
    for name, case in STORED.items():
        path = folder / f"access_{name}.dat"
        path.write_text(text(case))
        paths.append(path)
    # garbled: a number replaced by text on one line
    lines = text(STORED["nominal"]).splitlines()
    fields = lines[40].split()
    fields[5] = "nan?"
    lines[40] = " ".join(fields)
    path = folder / "access_garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    paths.append(path)
    # two RD columns swapped in the header
    head = list(HEADER)
    head[3], head[4] = head[4], head[3]
    path = folder / "access_swapped.dat"
    path.write_text(text(STORED["nominal"], header=head))
    paths.append(path)
    return paths


if __name__ == "__main__":
    for p in write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent):
        print(p)
