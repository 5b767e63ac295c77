"""Post of bench wtrip: prints trip_mv from the WBL sweep that benches/wtrip.sp wrote."""
import os
import sys

# One thread, like the ngspice runs: numpy's BLAS would start a thread per core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from wrdata import CurveError  # noqa: E402
from wtrip_calc import trip_from_file  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        trip = trip_from_file(os.path.join(run, "wtrip_dc.dat"))
    except CurveError as exc:
        print(f"wtrip_post: {exc}", file=sys.stderr)
        return 1
    print(f"trip_mv = {trip * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
