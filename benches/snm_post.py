"""Post of bench snm: prints hold_mv from the butterfly that benches/snm.sp wrote.

Runs in the project's root after each run of the deck; the curves are in $SIGNOFF_DIR (the run
folder). The figure is Seevinck's rotated-axes square (benches/snm_calc.py); the direct square
search is run beside it, and a disagreement of more than 1 mV stops the run rather than print
a figure that one of the two calculations contradicts.
"""
import os
import sys

# One thread, like the ngspice runs: numpy's BLAS would start a thread per core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from snm_calc import CurveError, read_butterfly, rotated_snm, square_snm  # noqa: E402

AGREE_V = 1e-3


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        cq, cqb = read_butterfly(os.path.join(run, "snm_q.dat"), os.path.join(run, "snm_qb.dat"))
        lobes = rotated_snm(cq, cqb)
        check = square_snm(cq, cqb)
    except CurveError as exc:
        print(f"snm_post: {exc}", file=sys.stderr)
        return 1
    if abs(lobes.q0 - check.q0) > AGREE_V or abs(lobes.q1 - check.q1) > AGREE_V:
        print(f"snm_post: rotated squares q0 {lobes.q0 * 1e3:.1f} mV, q1 {lobes.q1 * 1e3:.1f} mV disagree with "
              f"the direct search q0 {check.q0 * 1e3:.1f} mV, q1 {check.q1 * 1e3:.1f} mV", file=sys.stderr)
        return 1
    print(f"lobes at vdd {cq.vdd:g} V: Q low {lobes.q0 * 1e3:.1f} mV, Q high {lobes.q1 * 1e3:.1f} mV")
    print(f"hold_mv = {lobes.snm * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
