"""Post of bench pattern: errors, the RD bits that differ from the word written to the row read, each read
compared 3 ns after its edge and 0.1 ns before the next (architecture, section 2), from the file that
benches/pattern.sp writes in $SIGNOFF_DIR. The plan comes from benches/pattern_gen.py; benches/march_post.py
counts the March's errors by the same functions with benches/march_gen.py's plan.

A file that is missing or garbled, or a CLK that is not the deck's, fails the run (exit 1).
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "char"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pattern_gen as plan  # noqa: E402
from cycle_post import supply, word  # noqa: E402
from read_column_calc import crossing, level_at  # noqa: E402
from wrdata import CurveError, blocks  # noqa: E402

WAVEFORM = "pattern.dat"
EDGE_SLACK_NS = 0.5
EARLY_SAMPLE_NS = 3.0
LATE_SAMPLE_NS = 0.1
BITS = plan.BITS


def read_waves(path, bench=plan):
    """{net: array} (time in ns) of every vector of the deck's wrdata line."""
    columns = ["time"] + bench.vectors()
    (data,) = blocks(path, [columns], min_points=50)
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) <= 0):
        raise CurveError(f"{path}: time does not rise from row to row")
    if t[0] > 0 or t[-1] < bench.STOP - 1e-3:
        raise CurveError(f"{path}: covers {t[0]:.3f} to {t[-1]:.3f} ns, not 0 to {bench.STOP:g} ns")
    waves = {"time": t}
    for k, vec in enumerate(columns[1:], 1):
        waves[vec[2:-1]] = data[:, k]
    return waves


def rises(waves, vdd, bench=plan):
    """CLK through vdd/2 rising at each edge of the plan, each within EDGE_SLACK_NS of its nominal time."""
    found = []
    for at in bench.EDGES:
        hit = crossing(waves["time"], waves["clk"], vdd / 2, "rise", at - EDGE_SLACK_NS, at + EDGE_SLACK_NS)
        if hit is None:
            raise CurveError(f"CLK does not rise through vdd/2 near {at:g} ns")
        found.append(hit)
    return found


def word_at(waves, at, vdd):
    """RD at time `at`, by the cycle bench's rule."""
    return word([level_at(waves["time"], waves[f"rd{j}"], at) for j in range(BITS)], vdd)


def errors(waves, bench=plan):
    """(wrong bits, wrong reads, notes) over both sample points of every read."""
    vdd = supply(waves)
    edge = rises(waves, vdd, bench)
    last = bench.EDGES[-1] + bench.PERIOD
    rows = bench.plan()
    wrong, reads, notes = 0, 0, []
    for k, expected in bench.reads():
        nxt = edge[k + 1] if k + 1 < len(edge) else last
        for label, at in (("+3 ns", edge[k] + EARLY_SAMPLE_NS), ("next -0.1 ns", nxt - LATE_SAMPLE_NS)):
            got = word_at(waves, at, vdd)
            bad = bin(got ^ expected).count("1")
            if bad:
                notes.append(f"edge {k} {label}: RD = {got:04X}, not {expected:04X} (row {rows[k][4]})")
                reads += 1
            wrong += bad
    return wrong, reads, notes


def main(bench=plan, waveform=WAVEFORM, tag="pattern_post"):
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wrong, reads, notes = errors(read_waves(os.path.join(run, waveform), bench), bench)
    except CurveError as exc:
        print(f"{tag}: {exc}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"{tag}: {line}")
    print(f"wrong_reads = {reads:d}")
    print(f"errors = {wrong:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
