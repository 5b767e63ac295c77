"""Post of bench cycle: errors, rd_latch_to_rbl_ns, wwl_fall_to_wbl_ns and rd_hold_ns of mb_rf16x16 from the
two files that benches/cycle.sp writes in $SIGNOFF_DIR (architecture, section 2: cycle errors). The plan of
the deck and the words it must give come from benches/cycle_gen.py.

A file that is missing or garbled, a CLK that is not the deck's or does not cross vdd/2 at the pin on the
plan's edges (so that the inputs are not at their set-up and hold), a long high phase that did not start
from the .ic state or had not settled, or a margin with no crossing to measure fails the run (exit 1):
an undecided figure is never a pass.
"""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "char"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cycle_gen as plan  # noqa: E402
from read_column_calc import crossing, level_at  # noqa: E402
from wrdata import CurveError, blocks  # noqa: E402

WAVEFORM = "cycle.dat"
LONG_FILE = "cycle_long.dat"
SETTLED_V = 1e-3             # RBL's largest move over the long high phase's last tenth
EDGE_SLACK_NS = 0.5          # a CLK crossing must lie this close to its nominal time
PIN_SLACK_NS = 0.02          # and a rising one at the pin this close to its edge, the inputs' time base: the
                             # deck sets edge 0, and the buffer's delay moves with the macro's state by up
                             # to 12 ps from edge to edge (sf_1v98_m20)
RISE_SEARCH_NS = 2.0         # where a rising CLK's 10 and 90 % points are looked for, about its vdd/2 crossing
EARLY_SAMPLE_NS = 3.0        # the two sample points of a read (architecture, section 2)
LATE_SAMPLE_NS = 0.1
SEARCH_NS = (-0.5, 3.0)      # where a margin's crossings are looked for, about its CLK edge
BITS = plan.BITS


def name(vec):
    """v(xdut.wbl3) -> wbl3, v(rd0) -> rd0."""
    inner = vec[2:-1]
    return inner.split(".", 1)[1] if "." in inner else inner


def read_waves(path):
    """{net: array} of the transient (time in ns), with every vector of the deck's wrdata line."""
    columns = ["time"] + plan.tran_vectors()
    (data,) = blocks(path, [columns], min_points=50)
    t = data[:, 0] * 1e9
    if np.any(np.diff(t) <= 0):
        raise CurveError(f"{path}: time does not rise from row to row")
    if t[0] > 0 or t[-1] < plan.STOP - 1e-3:
        raise CurveError(f"{path}: covers {t[0]:.3f} to {t[-1]:.3f} ns, not 0 to {plan.STOP:g} ns")
    waves = {"time": t}
    for k, vec in enumerate(columns[1:], 1):
        waves[name(vec)] = data[:, k]
    return waves


def read_long(path):
    """{net: array} of the long high phase (time in s), with every vector of the deck's wrdata line."""
    columns = ["time"] + plan.long_vectors()
    (data,) = blocks(path, [columns], min_points=20)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise CurveError(f"{path}: time does not rise from row to row")
    if t[0] > 0 or t[-1] < plan.LONG_S * (1 - 1e-6):
        raise CurveError(f"{path}: covers {t[0]:g} to {t[-1]:g} s, not 0 to {plan.LONG_S:g} s")
    long = {"time": t}
    for k, vec in enumerate(columns[1:], 1):
        long[name(vec)] = data[:, k]
    return long


def supply(waves):
    v = waves["vdd"]
    if v.min() <= 0 or v.max() - v.min() > 1e-3:
        raise CurveError(f"v(vdd) is not a steady supply: {v.min():.4f} to {v.max():.4f} V")
    return float(v.mean())


def clock(waves, vdd):
    """([rise], [fall]) of CLK through vdd/2, each within EDGE_SLACK_NS of the plan's."""
    found = {}
    for sense, nominal in (("rise", plan.EDGES), ("fall", plan.FALLS)):
        found[sense] = []
        for at in nominal:
            if at > plan.STOP:
                continue
            hit = crossing(waves["time"], waves["clk"], vdd / 2, sense, at - EDGE_SLACK_NS, at + EDGE_SLACK_NS)
            if hit is None:
                raise CurveError(f"CLK does not {sense} through vdd/2 near {at:g} ns")
            found[sense].append(hit)
    for k, (hit, at) in enumerate(zip(found["rise"], plan.EDGES)):
        if abs(hit - at) > PIN_SLACK_NS:
            raise CurveError(f"CLK rises through vdd/2 at the pin {hit - at:+.4f} ns from edge {k}: the inputs are "
                             f"not at their set-up and hold")
    return found["rise"], found["fall"]


def clk_offset(rises):
    """The greatest distance of CLK's rising vdd/2 crossing at the pin from its edge (ns): how far set-up and
    hold at the pin stand from the plan's."""
    return max(abs(hit - at) for hit, at in zip(rises, plan.EDGES))


def clk_rise(waves, rises, vdd):
    """The greatest 10 to 90 % rise time of CLK at the pin over the sequence's edges (ns)."""
    worst = 0.0
    for at in rises:
        lo = crossing(waves["time"], waves["clk"], 0.1 * vdd, "rise", at - RISE_SEARCH_NS, at + RISE_SEARCH_NS)
        hi = crossing(waves["time"], waves["clk"], 0.9 * vdd, "rise", at - RISE_SEARCH_NS, at + RISE_SEARCH_NS)
        if lo is None or hi is None:
            raise CurveError(f"CLK does not rise from 10 to 90 % of vdd within {RISE_SEARCH_NS} ns of {at:.3f} ns")
        worst = max(worst, hi - lo)
    return worst


def word(levels, vdd):
    """Bits above vdd/2 are 1; at or below, 0."""
    return sum(1 << j for j, v in enumerate(levels) if v > vdd / 2)


def rd_errors(waves, rises, vdd):
    """(wrong bits, notes): each read compared 3 ns after its edge and 0.1 ns before the next."""
    reads, _ = plan.model()
    wrong, notes = 0, []
    for k, expected in enumerate(reads):
        if expected is None:
            continue
        for label, at in (("+3 ns", rises[k] + EARLY_SAMPLE_NS), ("next -0.1 ns", rises[k + 1] - LATE_SAMPLE_NS)):
            got = word([level_at(waves["time"], waves[f"rd{j}"], at) for j in range(BITS)], vdd)
            bad = bin(got ^ expected).count("1")
            if bad:
                notes.append(f"edge {k} {label}: RD = {got:04X}, not {expected:04X}")
            wrong += bad
    return wrong, notes


def stored_errors(waves, vdd):
    """(wrong bits, notes): all 256 cells at the end of the transient, Q and QB both on the side of the word
    last written to the row, or of its .ic state where nothing was written."""
    wrong, notes = 0, []
    for row, expected in sorted(plan.final_storage().items()):
        q = [waves[f"xarr_q{row}_{j}"][-1] for j in range(BITS)]
        qb = [waves[f"xarr_qb{row}_{j}"][-1] for j in range(BITS)]
        bad = sum(1 for j in range(BITS)
                  if (q[j] > vdd / 2) != bool((expected >> j) & 1) or (qb[j] > vdd / 2) == bool((expected >> j) & 1))
        if bad:
            notes.append(f"row {row}: stores Q = {word(q, vdd):04X}, QB = {word(qb, vdd):04X}, not {expected:04X}")
        wrong += bad
    return wrong, notes


def long_errors(long, vdd):
    """(wrong bits, least RBL at the end) of the long high phase: RD bits that are not 1 at its end, and
    stored bits that left the .ic state; CurveError where it did not start from that state or RBL still
    moves in its last tenth (not yet the limit of an infinitely long high phase)."""
    set_state = {r: plan.initial_word(r) for r in range(16)}
    for r, expected in set_state.items():
        q = word([long[f"xarr_q{r}_{j}"][0] for j in range(BITS)], vdd)
        if q != expected:
            raise CurveError(f"the long high phase starts with {q:04X} in row {r}, not the .ic state: undecided")
    t = long["time"]
    late = t >= plan.SETTLED_FROM_S
    for j in range(BITS):
        rbl = long[f"rbl{j}"][late]
        if rbl.max() - rbl.min() > SETTLED_V:
            raise CurveError(f"RBL{j} moves {1e3 * (rbl.max() - rbl.min()):.2f} mV after {plan.SETTLED_FROM_S:g} s: "
                             "not settled")
    wrong = bin(word([long[f"rd{j}"][-1] for j in range(BITS)], vdd) ^ 0xFFFF).count("1")
    for r, expected in set_state.items():
        wrong += bin(word([long[f"xarr_q{r}_{j}"][-1] for j in range(BITS)], vdd) ^ expected).count("1")
    return wrong, min(long[f"rbl{j}"][-1] for j in range(BITS))


def first(waves, net, level, sense, at):
    hit = crossing(waves["time"], waves[net], level, sense, at + SEARCH_NS[0], at + SEARCH_NS[1])
    if hit is None:
        raise CurveError(f"{net} does not {sense} through {level:.3f} V within {SEARCH_NS} ns of {at:.3f} ns")
    return hit


def latch_margins(waves, falls, vdd):
    """[(edge, ns)]: at the fall of each read cycle, PHLB through 90 % of vdd (precharge starts) less the
    later of RE through 10 % and REB through 90 % (the RD latch's transmission gate off)."""
    found = []
    for k in plan.read_cycles():
        closed = max(first(waves, "re", 0.1 * vdd, "fall", falls[k]), first(waves, "reb", 0.9 * vdd, "rise", falls[k]))
        found.append((k, first(waves, "phlb", 0.9 * vdd, "fall", falls[k]) - closed))
    return found


def hold_margins(waves, rises, vdd):
    """([(edge, ns)], notes): at each edge after a write, the first bit line moving 10 % of vdd less the
    written row's WWL falling through 10 %; bit lines of the bits that change move, the others stay."""
    found, notes = [], []
    for k, row, old, new in plan.write_events():
        fall = first(waves, f"wwl{row}", 0.1 * vdd, "fall", rises[k])
        moves = []
        for j in range(BITS):
            if not (old ^ new) >> j & 1:
                continue
            for net, up in ((f"wbl{j}", (new >> j) & 1), (f"wblb{j}", not (new >> j) & 1)):
                level, sense = (0.1 * vdd, "rise") if up else (0.9 * vdd, "fall")
                hit = crossing(waves["time"], waves[net], level, sense, rises[k] + SEARCH_NS[0], rises[k] + SEARCH_NS[1])
                if hit is None:
                    notes.append(f"edge {k}: {net} does not {sense} through {level:.3f} V")
                else:
                    moves.append(hit)
        if not moves:
            raise CurveError(f"edge {k}: no bit line moves, though WD changes")
        found.append((k, min(moves) - fall))
    return found, notes


def rd_holds(waves, rises, vdd):
    """[(edge, ns)]: for each read at edge k, from edge k + 1 to the first RD bit leaving the word read, that
    is crossing vdd/2 away from it after the early sample point of edge k. Where no bit leaves before the
    deck's STOP, STOP less edge k + 1: a lower bound."""
    t = waves["time"]
    found = []
    for k, expected in plan.hold_reads():
        left = plan.STOP
        for j in range(BITS):
            sense = "fall" if (expected >> j) & 1 else "rise"
            hit = crossing(t, waves[f"rd{j}"], vdd / 2, sense, rises[k] + EARLY_SAMPLE_NS, plan.STOP)
            if hit is not None:
                left = min(left, hit)
        found.append((k + 1, left - rises[k + 1]))
    return found


def least(pairs):
    """The (edge, value) with the least value; of equal ones, the one of the lower edge."""
    if not pairs:
        raise CurveError("no margin to measure")
    return min(pairs, key=lambda p: (p[1], p[0]))


def error_figures(waves, long):
    """({name: value}, notes, (rises, falls, vdd)): the wrong bits of the transient and of the long high phase."""
    vdd = supply(waves)
    rises, falls = clock(waves, vdd)
    rd, notes = rd_errors(waves, rises, vdd)
    st, more = stored_errors(waves, vdd)
    notes += more
    lw, rbl_min = long_errors(long, vdd)
    if lw:
        notes.append(f"long high phase: RD = {word([long[f'rd{j}'][-1] for j in range(BITS)], vdd):04X} at its end, "
                     f"{lw} wrong bits with the storage")
    fig = {"rd_errors": rd, "stored_errors": st, "long_errors": lw, "errors": rd + st + lw, "rbl_long_min_v": rbl_min,
           "clk_rise_ns": clk_rise(waves, rises, vdd), "clk_offset_ns": clk_offset(rises)}
    return fig, notes, (rises, falls, vdd)


def margin_figures(waves, rises, falls, vdd):
    """({name: value}, notes) of the three margins, each the least over the sequence, with its edge."""
    latch = least(latch_margins(waves, falls, vdd))
    holds, notes = hold_margins(waves, rises, vdd)
    hold = least(holds)
    rd_hold = least(rd_holds(waves, rises, vdd))
    return {"rd_latch_to_rbl_ns": latch[1], "rd_latch_edge": latch[0],
            "wwl_fall_to_wbl_ns": hold[1], "wwl_fall_edge": hold[0],
            "rd_hold_ns": rd_hold[1], "rd_hold_edge": rd_hold[0]}, notes


def figures(waves, long):
    """({name: value}, notes) of both kinds."""
    fig, notes, clock_vdd = error_figures(waves, long)
    more, more_notes = margin_figures(waves, *clock_vdd)
    fig.update(more)
    return fig, notes + more_notes


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_waves(os.path.join(run, WAVEFORM))
        fig, notes, clock_vdd = error_figures(waves, read_long(os.path.join(run, LONG_FILE)))
    except CurveError as exc:
        print(f"cycle_post: {exc}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"cycle_post: {line}")
    for key in ("rd_errors", "stored_errors", "long_errors", "errors"):
        print(f"{key} = {fig[key]:d}")
    print(f"rbl_long_min_v = {fig['rbl_long_min_v']:.4f}")
    print(f"clk_rise_ns = {fig['clk_rise_ns']:.4f}")
    print(f"clk_offset_ns = {fig['clk_offset_ns']:.4f}")
    # errors stand printed even where a margin can't be measured (a write to another row leaves no WWL to time)
    try:
        fig, notes = margin_figures(waves, *clock_vdd)
    except CurveError as exc:
        print(f"cycle_post: {exc}", file=sys.stderr)
        return 1
    for line in notes:
        print(f"cycle_post: {line}")
    print(f"rd_latch_edge = {fig['rd_latch_edge']:d}")
    print(f"wwl_fall_edge = {fig['wwl_fall_edge']:d}")
    print(f"rd_hold_edge = {fig['rd_hold_edge']:d}")
    print(f"rd_latch_to_rbl_ns = {fig['rd_latch_to_rbl_ns']:.4f}")
    print(f"wwl_fall_to_wbl_ns = {fig['wwl_fall_to_wbl_ns']:.4f}")
    print(f"rd_hold_ns = {fig['rd_hold_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
