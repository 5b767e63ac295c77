"""Helpers for the deck tests of the macro benches: the piecewise-linear sources of a committed deck and
where they cross vdd/2 (the Liberty convention of set-up and hold: architecture, section 3)."""
import re

import numpy as np


def source_points(lines, source):
    """[(t ns, level in vdd)] of the deck's source SOURCE; time must rise."""
    line = next(l for l in lines if l.split()[:1] == [source])
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    pts = [(float(t.rstrip("n")), 1.0 if v == "{vdd}" else float(v)) for t, v in zip(body[::2], body[1::2])]
    if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise ValueError(f"{source}: time does not rise")
    return pts


def level(pts, t):
    return float(np.interp(t, *zip(*pts)))


def half_crossings(pts):
    """[(t, rising)] where the source passes half of vdd, by linear interpolation."""
    found = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            found.append((t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0), v1 > v0))
    return found


def window_errors(pts, edges, setup, hold, stop):
    """Where an input is not valid exactly from SETUP before to HOLD after each edge: at each edge it must
    pass vdd/2 into its value at e - setup and out of it at e + hold (unless past STOP), and nowhere between."""
    errors = []
    cross = half_crossings(pts)
    for e in edges:
        inside = level(pts, e)
        if inside not in (0.0, 1.0):
            errors.append(f"{e:g} ns: level {inside} at the edge")
            continue
        near = [(round(t - e, 9), up) for t, up in cross if e - setup - 0.5 < t < e + hold + 0.5]
        want = [(-setup, bool(inside))] + ([(hold, not inside)] if e + hold < stop else [])
        if near != want:
            errors.append(f"{e:g} ns: crossings {near}, not {want}")
    return errors
