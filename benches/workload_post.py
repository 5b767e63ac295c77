"""Post of bench workload: errors, the words that differed from rf_model, from the harness's outputs at
the end of benches/workload.sp's transient (workload.dat in $SIGNOFF_DIR). A harness that did not finish,
a default pattern whose words are not pairwise distinct, an output left between the rails, or a missing
or garbled file fails the run (exit 1)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import workload_gen as plan  # noqa: E402
from wrdata import CurveError, blocks  # noqa: E402

WAVEFORM = "workload.dat"
SETTLED = 0.1                 # an output at the end lies within this fraction of vdd of a rail


def final_levels(path):
    """{net: volts} at the last point of the transient; the file must reach the deck's stop time."""
    columns = ["time"] + plan.vectors()
    (data,) = blocks(path, [columns], min_points=50)
    if data[-1, 0] * 1e9 < plan.STOP - 1e-3:
        raise CurveError(f"{path}: ends at {data[-1, 0] * 1e9:.3f} ns, before {plan.STOP:g} ns")
    return {vec[2:-1]: float(v) for vec, v in zip(columns[1:], data[-1, 1:])}


def bit(levels, net, vdd):
    v = levels[net]
    if SETTLED * vdd < v < (1 - SETTLED) * vdd:
        raise CurveError(f"{net} ends at {v:.3f} V, between the rails")
    return int(v > vdd / 2)


def figures(levels):
    """{errors, done, bad_pattern}; CurveError where the harness did not finish or the pattern is bad."""
    vdd = levels["vdd"]
    if vdd <= 0:
        raise CurveError(f"v(vdd) is {vdd:.3f} V")
    errors = sum(bit(levels, f"err{b}", vdd) << b for b in range(8))
    if not bit(levels, "done", vdd):
        raise CurveError(f"the harness did not finish by {plan.STOP:g} ns (errors so far {errors})")
    if bit(levels, "bad_pattern", vdd):
        raise CurveError("the default pattern's 16 words are not pairwise distinct")
    return {"errors": errors}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = figures(final_levels(os.path.join(run, WAVEFORM)))
    except CurveError as exc:
        print(f"workload_post: {exc}", file=sys.stderr)
        return 1
    print(f"errors = {fig['errors']:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
