"""Write trip of a bitcell from a WBL sweep (architecture, section 2, Write trip).

Q holds 1, WWL = WBLB = vdd, and WBL falls from vdd; the trip is the WBL voltage at which Q falls
through QB. The same detection reads a DC sweep (benches/wtrip.sp, scale v-sweep) and a slow
transient ramp (benches/wtrip_ramp.sp, scale time): columns scale, v(wbl), v(q), v(qb).
A file that is missing or garbled, a WBL that does not fall, a Q that does not start at 1 or never
falls through QB raises CurveError: no figure.
"""
import numpy as np

from wrdata import CurveError, blocks

NAMES = ["v(wbl)", "v(q)", "v(qb)"]


def read_trip_curve(path):
    """(wbl, q, qb) of the one sweep or ramp in the file."""
    found = blocks(path, [["v-sweep"] + NAMES, ["time"] + NAMES])
    if len(found) != 1:
        raise CurveError(f"{path}: {len(found)} sweeps, one expected")
    data = found[0]
    return data[:, 1], data[:, 2], data[:, 3]


def trip_v(wbl, q, qb, where="curve"):
    """WBL (V) where Q - QB first falls through 0, interpolated between the points around it."""
    wbl, q, qb = (np.asarray(a, dtype=float) for a in (wbl, q, qb))
    if np.any(np.diff(wbl) > 1e-9):
        raise CurveError(f"{where}: WBL rises somewhere; the write trip needs it falling from vdd")
    vdd = wbl[0]
    if vdd <= 0 or wbl[-1] > 0.05 * vdd:
        raise CurveError(f"{where}: WBL runs {wbl[0]:g} to {wbl[-1]:g} V, not vdd down to 0")
    gap = q - qb
    if gap[0] < 0.5 * vdd:
        raise CurveError(f"{where}: Q - QB is {gap[0]:g} V at the start: Q does not hold 1")
    fallen = np.flatnonzero(gap <= 0)
    if fallen.size == 0:
        raise CurveError(f"{where}: Q never falls through QB down to WBL = {wbl[-1]:g} V: the cell does not write")
    i = int(fallen[0])
    # gap[i - 1] > 0 >= gap[i]
    t = gap[i - 1] / (gap[i - 1] - gap[i])
    return float(wbl[i - 1] + t * (wbl[i] - wbl[i - 1]))


def trip_from_file(path):
    wbl, q, qb = read_trip_curve(path)
    return trip_v(wbl, q, qb, where=str(path))
