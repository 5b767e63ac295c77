"""Post of bench retention: checks the drv_mv that benches/retention.sp printed.

The deck finds the lowest bistable vdd from the N-curve (a falling zero of the current that holds
Q) and writes the butterflies at that vdd and 10 mV below. Here those two steps are judged by the
definition itself, the largest square in each lobe (snm_calc.retention_check, both
calculations, which must agree on which lobes are open): both lobes open at drv_mv, at least one
closed 10 mV below. A contradiction, or a curve that can't be judged (missing, garbled, or rising
by more than numerical ripple, snm_calc.ripple_v), exits non-zero, which voids the run and its
figure.
"""
import os
import sys

# One thread, like the ngspice runs: numpy's BLAS would start a thread per core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from snm_calc import CurveError, read_retention, retention_check  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pairs = read_retention(os.path.join(run, "retention_q.dat"), os.path.join(run, "retention_qb.dat"))
        judged = retention_check(pairs)
    except CurveError as exc:
        print(f"retention_post: {exc}", file=sys.stderr)
        return 1
    for vdd, lobes in judged:
        print(f"step {vdd * 1000:.0f} mV: Q low {lobes.q0 * 1e3:.3f} mV, Q high {lobes.q1 * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
