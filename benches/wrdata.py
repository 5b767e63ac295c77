"""Reader of the curve files that the bitcell decks write with ngspice's wrdata.

The decks set wr_vecnames and wr_singlescale: each block is a header line of vector names (the
scale first: v-sweep or time) and one row of numbers per point; appendwrite adds further blocks.
Lines starting with '#' are comments (the synthetic cases in tests/cases name their generator).
A file that is missing, empty or garbled raises CurveError, naming the file and line.
"""
import math

import numpy as np


class CurveError(ValueError):
    """A curve file that can't give a figure: missing, garbled, or not the curve expected."""


def blocks(path, headers, min_points=20):
    """Each block of the file as an array; every block's header must be the same one of `headers`
    (lists of vector names)."""
    try:
        with open(path) as fh:
            lines = fh.readlines()
    except OSError as exc:
        raise CurveError(f"{path}: can't read the curve file ({exc.strerror})") from exc
    found, header, rows, start = [], None, [], 0

    def close():
        if len(rows) < min_points:
            raise CurveError(f"{path}:{start}: {len(rows)} points, at least {min_points} needed")
        found.append(np.array(rows))

    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if fields[0] in ("v-sweep", "time"):
            if header is not None:
                close()
            if fields not in [list(h) for h in headers] or (header is not None and fields != header):
                expected = " or ".join(" ".join(h) for h in headers)
                raise CurveError(f"{path}:{number}: columns {' '.join(fields)}, expected {expected}")
            header, rows, start = fields, [], number
            continue
        if header is None:
            raise CurveError(f"{path}:{number}: data before the header line of vector names")
        if len(fields) != len(header):
            raise CurveError(f"{path}:{number}: {len(fields)} columns, the header names {len(header)}")
        try:
            values = [float(f) for f in fields]
        except ValueError as exc:
            raise CurveError(f"{path}:{number}: not a number: {text!r}") from exc
        if not all(math.isfinite(v) for v in values):
            raise CurveError(f"{path}:{number}: a value is not finite: {text!r}")
        rows.append(values)
    if header is None:
        raise CurveError(f"{path}: no header line of vector names (empty, or not a wrdata file)")
    close()
    return found
