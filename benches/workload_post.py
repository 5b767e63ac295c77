"""Post of bench workload: errors, the words that differed from rf_model, from the harness's outputs at
the end of benches/workload.sp's transient (workload.dat in $SIGNOFF_DIR). RD is taken through bridges at
vdd/2, so at every edge at which the harness takes RD each bit must lie within 10 % of vdd of a rail.
A harness that did not finish, a default pattern whose words are not pairwise distinct, an output left
between the rails, an RD bit between the rails where it is taken, a CLK that is not the deck's, or a
missing or garbled file fails the run (exit 1)."""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent / "char"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import workload_gen as plan  # noqa: E402
from cycle_post import supply  # noqa: E402
from pattern_post import read_waves  # noqa: E402
from read_column_calc import crossing, level_at  # noqa: E402
from wrdata import CurveError  # noqa: E402

WAVEFORM = "workload.dat"
SETTLED = 0.1                 # a logic level lies within this fraction of vdd of a rail
EDGE_SLACK_NS = 0.5


def bit(net, v, vdd, where="at the end"):
    if SETTLED * vdd < v < (1 - SETTLED) * vdd:
        raise CurveError(f"{net} is {v:.3f} V {where}, between the rails")
    return int(v > vdd / 2)


def rd_checks(waves, vdd):
    """Edges at which the harness takes RD, each with every RD bit within SETTLED of a rail; CurveError
    names the first bit that is not, or a CLK edge missing."""
    t, taken = waves["time"], 0
    for k, nominal in enumerate(plan.edges()):
        at = crossing(t, waves["clk"], vdd / 2, "rise", nominal - EDGE_SLACK_NS, nominal + EDGE_SLACK_NS)
        if at is None:
            raise CurveError(f"CLK does not rise through vdd/2 near {nominal:g} ns")
        where = f"at edge {k} ({at:.3f} ns)"
        if not bit(plan.TAKE, level_at(t, waves[plan.TAKE], at), vdd, where):
            continue
        for net in plan.RD:
            bit(net, level_at(t, waves[net], at), vdd, where + ", where RD is taken")
        taken += 1
    return taken


def figures(waves):
    """{errors, rd_checks}; CurveError where the harness did not finish, the pattern is bad or RD is
    taken between the rails."""
    vdd = supply(waves)
    end = {net: float(waves[net][-1]) for net in plan.FLAGS}
    errors = sum(bit(f"err{b}", end[f"err{b}"], vdd) << b for b in range(8))
    if not bit("done", end["done"], vdd):
        raise CurveError(f"the harness did not finish by {plan.STOP:g} ns (errors so far {errors})")
    if bit("bad_pattern", end["bad_pattern"], vdd):
        raise CurveError("the default pattern's 16 words are not pairwise distinct")
    return {"errors": errors, "rd_checks": rd_checks(waves, vdd)}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        fig = figures(read_waves(os.path.join(run, WAVEFORM), bench=plan))
    except CurveError as exc:
        print(f"workload_post: {exc}", file=sys.stderr)
        return 1
    print(f"errors = {fig['errors']:d}")
    print(f"rd_checks = {fig['rd_checks']:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
