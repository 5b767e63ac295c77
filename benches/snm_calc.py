"""Hold SNM of a bitcell butterfly, and the check of the retention search (architecture, section 2).

The decks write each transfer curve with ngspice's wrdata (wr_vecnames, wr_singlescale): a header
line of vector names, then one row per sweep point. Curve "q" forces Q and records QB; curve "qb"
forces QB and records Q. With the butterfly drawn as x = Q, y = QB, the lobe at top left holds
Q = 0 ("q0") and the lobe at bottom right holds Q = 1 ("q1").

Two independent calculations of the largest square in each lobe:
- rotated_snm: Seevinck's construction. Both curves are turned by 45 degrees (u along the falling
  diagonal, v along the rising one); the square's diagonal is the largest v gap at equal u, and
  its side is that gap / sqrt(2). This is the figure the benches print.
- square_snm: a direct search over axis-aligned squares in x, y: each point of a lobe's lower-left
  boundary is a candidate lower-left corner, and the side is grown by bisection until the
  upper-right corner leaves the lobe. It shares no geometry with rotated_snm; the tests compare
  the two (tests/test_snm.py).
Both close a lobe where the curves cross, or at an end of the overlap where they come within the
benches' error in a node (NODE_V, END_GAP_V): at normal vdd the equilibria sit at the rail
corners, and one may lie a few uV beyond the end of a sweep.
Any file that is missing, garbled or not a falling transfer curve raises CurveError (wrdata.py).
"""
import math
from dataclasses import dataclass

import numpy as np

from wrdata import CurveError, blocks

SQRT2 = math.sqrt(2.0)
MIN_POINTS = 20
# A gap between the curves at or below this is a crossing (a numerical zero), in V.
ZERO_V = 1e-6
# Largest rise of a transfer curve accepted as numerical ripple (ripple_v): the lesser of 2 % of
# vdd and 10 % of the curve's own swing (near the retention voltage a curve may swing a few tens
# of mV only, and there a rise of 2 % of vdd is real), but never less than what ngspice resolves
# of a node at vdd (its default reltol, 1e-3 of the voltage, plus vntol, 1 uV).
RIPPLE = 0.02
RIPPLE_SWING = 0.10
SOLVER_RELTOL = 1e-3
SOLVER_VNTOL = 1e-6
# How far beyond the end of a sweep an equilibrium at a rail corner may lie, in V: the benches'
# error in the two nodes there. The force holds the swept node within I / G of the sweep, with
# G = FORCE_S (the Norton force of benches/snm.sp, 1 kS; the 1 mohm select of benches/retention.sp
# is the same) and I, the current the cell gives the node, under CELL_MAX_A (at most 0.30 mA of
# the 21 corners on the schematic, at ff_1v98_m20): 1 uV. ngspice resolves the free node to its
# vntol, 1 uV (sample 12220006 of seed 1222: Q at -0.84 uV where QB is forced to vdd).
FORCE_S = 1e3
CELL_MAX_A = 1e-3
NODE_V = CELL_MAX_A / FORCE_S + SOLVER_VNTOL
# At a rail corner each curve runs flat along its own sweep, the two square to each other, so an
# equilibrium NODE_V beyond the end of a sweep leaves a gap of sqrt(2) * NODE_V at the end of the
# overlap on the rotated axis (v = (x + y) / sqrt(2)): a gap up to this closes a lobe there.
END_GAP_V = SQRT2 * NODE_V


@dataclass
class Curve:
    forced: np.ndarray    # the swept storage node (Q for curve "q")
    recorded: np.ndarray  # the other storage node, as the cell drives it
    vdd: float
    path: str


@dataclass
class Lobes:
    q0: float  # side of the largest square in the lobe that holds Q = 0, in V
    q1: float  # the same for Q = 1

    @property
    def snm(self):
        return min(self.q0, self.q1)


def read_curves(path, forced, recorded):
    """Every block of a curve file that forces node `forced` and records node `recorded`.

    A block may add a column v(vdd) (retention steps); otherwise vdd is the end of the sweep.
    """
    want = ["v-sweep", f"v({forced})", f"v({recorded})"]
    found = blocks(path, [want, want + ["v(vdd)"]], MIN_POINTS)
    curves = []
    for index, data in enumerate(found, 1):
        where = f"{path}, sweep {index}"
        sweep, x, y = data[:, 0], data[:, 1], data[:, 2]
        if np.any(np.diff(sweep) <= 0):
            raise CurveError(f"{where}: the sweep does not rise at every point")
        step = float(np.max(np.diff(sweep)))
        vdd = float(data[0, 3]) if data.shape[1] == 4 else float(sweep[-1])
        if data.shape[1] == 4 and np.ptp(data[:, 3]) > 1e-6:
            raise CurveError(f"{where}: v(vdd) changes within the sweep")
        if vdd <= 0:
            raise CurveError(f"{where}: vdd {vdd} V is not positive")
        if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - vdd) > 1.01 * step:
            raise CurveError(f"{where}: the sweep runs {sweep[0]:g} to {sweep[-1]:g} V, not 0 to vdd = {vdd:g} V")
        if np.max(np.abs(x - sweep)) > 1e-3:
            raise CurveError(f"{where}: v({forced}) strays more than 1 mV from the sweep: the force did not hold")
        if np.min(y) < -0.05 * vdd or np.max(y) > 1.05 * vdd:
            raise CurveError(f"{where}: v({recorded}) leaves the rails")
        # An inverter's curve falls; numerical ripple is tolerated (ripple_v).
        rise = float(np.max(y - np.minimum.accumulate(y)))
        allowed = ripple_v(vdd, float(np.ptp(y)))
        if y[0] <= y[-1] or rise > allowed:
            raise CurveError(f"{where}: v({recorded}) rises by {rise * 1e3:.3f} mV along the sweep (ripple up to "
                             f"{allowed * 1e3:.3f} mV accepted): not an inverter's curve")
        # Seevinck's rotation needs x - y rising along the sweep, so that v is a function of u.
        if np.any(np.diff(x - y) <= 0):
            raise CurveError(f"{where}: v({forced}) - v({recorded}) does not rise at every point")
        curves.append(Curve(forced=x, recorded=y, vdd=vdd, path=str(path)))
    return curves


def ripple_v(vdd, swing):
    """Largest rise along a transfer curve of swing `swing` (max - min) at `vdd` that is taken as the
    solver's ripple, in V: min(RIPPLE * vdd, RIPPLE_SWING * swing), at least SOLVER_RELTOL * vdd +
    SOLVER_VNTOL. Never more than RIPPLE * vdd."""
    return max(SOLVER_RELTOL * vdd + SOLVER_VNTOL, min(RIPPLE * vdd, RIPPLE_SWING * swing))


def read_butterfly(path_q, path_qb):
    """The two curves of one butterfly: one block in each file, at the same vdd."""
    cq = read_curves(path_q, "q", "qb")
    cqb = read_curves(path_qb, "qb", "q")
    if len(cq) != 1 or len(cqb) != 1:
        raise CurveError(f"{path_q}, {path_qb}: {len(cq)} and {len(cqb)} sweeps, one each expected")
    return pair(cq[0], cqb[0])


def pair(cq, cqb):
    if abs(cq.vdd - cqb.vdd) > 1e-6:
        raise CurveError(f"{cq.path}, {cqb.path}: vdd {cq.vdd:g} V and {cqb.vdd:g} V differ")
    return cq, cqb


def rotated_gap(cq, cqb):
    """d = v(curve q) - v(curve qb) at equal u over the overlap of the two curves, u rising (from
    the Q = 0 corner to the Q = vdd corner); d > 0 in the q0 lobe, d < 0 in the q1 lobe."""
    # Curve q: (x, y) = (Q, QB) = (forced, recorded); curve qb: (x, y) = (recorded, forced).
    ua, va = (cq.forced - cq.recorded) / SQRT2, (cq.forced + cq.recorded) / SQRT2
    # Along its sweep curve qb runs right to left (u falls); reverse it so that u rises.
    ub = ((cqb.recorded - cqb.forced) / SQRT2)[::-1]
    vb = ((cqb.recorded + cqb.forced) / SQRT2)[::-1]
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        raise CurveError(f"{cq.path}, {cqb.path}: the curves do not overlap on the rotated axis")
    u = np.union1d(ua, ub)
    u = np.union1d(u[(u > lo) & (u < hi)], [lo, hi])
    # Linear in x, y is linear in u, v: interpolation at the union of both curves' points is exact.
    return np.interp(u, ua, va) - np.interp(u, ub, vb)


def rotated_snm(cq, cqb):
    """Seevinck's rotated axes: the largest square in each lobe, in V."""
    d = rotated_gap(cq, cqb)
    return Lobes(q0=_closed_lobe(d) / SQRT2, q1=_closed_lobe(-d) / SQRT2)


def _closed_lobe(d):
    """Largest d over the runs of d > ZERO_V that the curves close on both sides (_lobe_runs).

    Curve q bounds the q0 lobe from above (d > 0) and the q1 lobe from below (d < 0).
    """
    return max((float(np.max(d[a:b])) for a, b in _lobe_runs(d, END_GAP_V)), default=0.0)


def _lobe_runs(gap, end_gap):
    """(start, stop) of each run of gap > ZERO_V that the curves close on both sides.

    A run is closed inside the overlap where it meets a crossing (gap <= ZERO_V, or a change of
    sign). At an end of the overlap it is closed when the gap there is at most end_gap (the
    equilibrium lies beyond the sweep's end by no more than the bench knows a node, NODE_V: at a
    rail corner), and the run opens wider than end_gap somewhere; a run no wider is only the
    sliver beyond a crossing near the end. A run that reaches an end with the curves further
    apart is the open end of a sweep (a monostable cell at low vdd), not a lobe.
    """
    inside = gap > ZERO_V
    edges = np.flatnonzero(np.diff(np.concatenate(([0], inside.astype(int), [0]))))
    runs = []
    for a, b in zip(edges[::2], edges[1::2]):
        wide = float(np.max(gap[a:b])) > end_gap
        if a == 0 and not (wide and gap[0] <= end_gap):
            continue
        if b == len(gap) and not (wide and gap[-1] <= end_gap):
            continue
        runs.append((int(a), int(b)))
    return runs


def _largest_side(fits, corners_x, corners_y, vdd):
    """Bisect each corner's side s while fits(upper-right corner) holds; the largest side."""
    s_lo = np.zeros_like(corners_x)
    s_hi = np.full_like(corners_x, vdd)
    inside = fits(corners_x, corners_y)
    for _ in range(60):
        mid = 0.5 * (s_lo + s_hi)
        ok = fits(corners_x + mid, corners_y + mid)
        s_lo = np.where(ok, mid, s_lo)
        s_hi = np.where(ok, s_hi, mid)
    return float(np.max(np.where(inside, s_lo, 0.0), initial=0.0))


def square_snm(cq, cqb, points=20001):
    """Direct search of axis-aligned squares in x = Q, y = QB: the second calculation.

    The cell's equilibria are where the points of curve qb cross curve q; each lobe is closed by
    two of them, or by one and an end of the overlap (_lobe_runs), and lies within the box they
    span. In the q0 lobe curve qb is the lower-left boundary, in the q1 lobe curve q is; a
    square's lower-left corner slides onto that boundary without loss, and its side grows until
    the upper-right corner crosses the other curve or leaves the box.
    """
    vdd = cq.vdd
    f = lambda x: np.interp(x, cq.forced, cq.recorded)    # QB as inverter 2 drives it
    g = lambda y: np.interp(y, cqb.forced, cqb.recorded)  # Q as inverter 1 drives it
    # a fine grid, and the curves' own points, where a corner of the largest square may sit
    y = np.union1d(np.linspace(0.0, vdd, points), cqb.forced)
    x = g(y)
    # f holds curve q's end values beyond its sweep, trusted there only as far as the bench knows
    # a node (NODE_V): the points of curve qb further out lie beyond the overlap.
    near = np.flatnonzero((x >= cq.forced[0] - NODE_V) & (x <= cq.forced[-1] + NODE_V))
    if near.size < 2:
        raise CurveError(f"{cq.path}, {cqb.path}: the curves do not overlap")
    y, x = y[near[0]:near[-1] + 1], x[near[0]:near[-1] + 1]
    h = f(x) - y  # > 0: this point of curve qb lies below curve q (q0 side); < 0: above it (q1)
    last = len(h) - 1
    lobes = []
    for side in (+1, -1):
        best = 0.0
        # a gap of NODE_V in y at an end of curve qb is an equilibrium NODE_V beyond the sweep
        for start, stop in _lobe_runs(side * h, NODE_V):
            # the crossings lie between the run's ends and their outer neighbours, or at an end
            # of the overlap that closes the run
            x_lo, x_hi, y_hi = x[min(stop, last)], x[max(start - 1, 0)], y[min(stop, last)]
            box = lambda X, Y: (X <= x_hi) & (Y <= y_hi)
            if side > 0:   # q0: corners on curve qb, upper-right corner under curve q
                fits = lambda X, Y: box(X, Y) & (Y <= f(X))
                cx, cy = x[start:stop], y[start:stop]
            else:          # q1: corners on curve q, upper-right corner left of curve qb
                fits = lambda X, Y: box(X, Y) & (X <= g(Y))
                cx = np.linspace(x_lo, x_hi, points)
                cx = np.union1d(cx, cq.forced[(cq.forced >= x_lo) & (cq.forced <= x_hi)])
                cy = f(cx)
            best = max(best, _largest_side(fits, cx, cy, vdd))
        lobes.append(best)
    return Lobes(q0=lobes[0], q1=lobes[1])


def read_retention(path_q, path_qb):
    """The butterflies of a retention search, one block per vdd step in each file, by vdd."""
    cq = read_curves(path_q, "q", "qb")
    cqb = read_curves(path_qb, "qb", "q")
    if len(cq) != len(cqb):
        raise CurveError(f"{path_q}, {path_qb}: {len(cq)} and {len(cqb)} sweeps")
    return [pair(a, b) for a, b in zip(cq, cqb)]


def retention_check(pairs, agree_v=1e-3):
    """Judge the two butterflies that benches/retention.sp wrote, by the definition itself.

    The deck's N-curve search says the cell is bistable at the upper step (drv_mv) and not 10 mV
    below. Here both lobes must be open at the upper step and at least one closed at the lower,
    by both square calculations, which must agree within agree_v and on which lobes are open.
    Returns [(vdd, Lobes)], upper first; a contradiction raises CurveError.
    """
    if len(pairs) != 2:
        raise CurveError(f"{len(pairs)} butterflies written, 2 expected (drv_mv and 10 mV below)")
    pairs = sorted(pairs, key=lambda p: -p[0].vdd)
    if round((pairs[0][0].vdd - pairs[1][0].vdd) * 1000) != 10:
        raise CurveError(f"steps at {pairs[0][0].vdd:g} V and {pairs[1][0].vdd:g} V are not 10 mV apart")
    judged = []
    for (cq, cqb), want_open in zip(pairs, (True, False)):
        lobes, direct = rotated_snm(cq, cqb), square_snm(cq, cqb)
        if abs(lobes.q0 - direct.q0) > agree_v or abs(lobes.q1 - direct.q1) > agree_v:
            raise CurveError(f"at {cq.vdd:g} V the rotated squares ({lobes.q0 * 1e3:.3f}, {lobes.q1 * 1e3:.3f} mV) "
                             f"disagree with the direct search ({direct.q0 * 1e3:.3f}, {direct.q1 * 1e3:.3f} mV)")
        is_open = lobes.q0 > 0 and lobes.q1 > 0
        if is_open != (direct.q0 > 0 and direct.q1 > 0):
            raise CurveError(f"at {cq.vdd:g} V the rotated squares ({lobes.q0 * 1e3:.3f}, {lobes.q1 * 1e3:.3f} mV) "
                             f"and the direct search ({direct.q0 * 1e3:.3f}, {direct.q1 * 1e3:.3f} mV) "
                             f"disagree on whether both lobes are open")
        if is_open != want_open:
            raise CurveError(f"at {cq.vdd:g} V the butterfly has {'both lobes open' if is_open else 'a closed lobe'}, "
                             f"but the N-curve search says {'bistable' if want_open else 'not bistable'}")
        judged.append((cq.vdd, lobes))
    return judged
