"""Read column bench of mb_rf16x16's read port (issue 9): own characterisation, not a signoff bench.

Runs benches/char/read_column.sp at every corner of signoff/rf16x16.limits.toml on the extracted
netlists that signoff's pex left (build/signoff/rf16x16/netlists/CELL.spice; --netlists DIR for
another folder, --schematic for build/spice/), four runs a corner: the transient of case 0 (a read of
0) and of case 1 (a read of 1), the operating point of the long high phase (CLK held high, a 1 read
while the 15 other rows store 0), and the same operating point without the keeper (mb_rbl's keeper
shorted off in a copy of the netlist: read_column_calc.without_keeper). Figures come from the written
waveforms (read_column_calc.py) and are checked against the deck's own meas lines. It prints each
corner's figures as name = number, then the worst of each with its corner and run folder, and the CPU
time; it exits 1 when a figure is missing or garbled, a check fails (RD wrong, a second word line, RD
not held through the idle cycle, RD not 1 at the operating point, read_ns over the read_access limit),
or a run fails.

    python3 benches/char/read_column.py [-j 2] [--corner NAME ...] [--netlists DIR | --schematic]
    python3 benches/char/read_column.py --sweep L [L ...]   (long_read_stack: read of 0, QB device of
                                                             cell (5, 0) at each length L um)
    python3 benches/char/read_column.py --hand CORNER       (the second simulation, read_rbl_hand.sp)
"""
import argparse
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import read_column_calc as rc  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402
from wrdata import CurveError  # noqa: E402

DECK = HERE / "read_column.sp"
HAND_DECK = HERE / "read_rbl_hand.sp"
LIMITS = ROOT / "signoff" / "rf16x16.limits.toml"
EXTRACTED = ROOT / "build" / "signoff" / "rf16x16" / "netlists"
SCHEMATIC = ROOT / "build" / "spice"
OUT = ROOT / "build" / "char" / "read_column"
CELLS = ["mb_clkd", "mb_latch", "mb_dec4x16", "mb_wldrv2", "mb_rdctl", "mb_array16x16", "mb_rbl", "mb_rdlat"]
HAND_CELLS = ["mb_array16x16", "mb_rbl", "mb_rdlat"]
TIMEOUT_S = 1800
SHORT_STOP = "23n"          # the sweep's deck stops after edge 2's high phase
HAND_TOLERANCE = 0.15       # rbl_ns against the stepped discharge: catches a factor of 2 or a swapped edge
HAND_LEVEL_V = 0.005        # levels where i_rbl = 0 against the transient's and the operating point's


def corners(path=LIMITS):
    """[(name, kit corner, vdd, temp)] of the limits file, in its order."""
    with open(path, "rb") as fh:
        table = tomllib.load(fh)
    found = [(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found


def read_limit(path=LIMITS):
    """max of the spec row read_access (access.read_ns), in ns."""
    with open(path, "rb") as fh:
        rows = [s for s in tomllib.load(fh).get("spec", []) if s.get("name") == "read_access"]
    if len(rows) != 1 or "max" not in rows[0] or rows[0].get("unit") != "ns":
        raise ValueError(f"{path}: no single read_access row with a max in ns")
    return float(rows[0]["max"])


def keeper_l():
    from motif_bank.cells import read_bitline
    return float(read_bitline.SIZES["keeper_l"])


def netlist_text(folder, cells):
    parts = []
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing (signoff's pex, or `python -m motif_bank build {cell}`)")
        parts.append(path.read_text())
    return "\n".join(parts) + "\n"


def simulate(deck, folder, corner, vdd, temp, netlist, params, timeout=TIMEOUT_S):
    """Run DECK in FOLDER through benches/run_deck.py with the netlist file and .param values. Returns
    (output, cpu seconds); raises RuntimeError on a non-zero exit, a time-out or an ngspice error other
    than a failed meas (read_column_calc compares those with the waveform's figures)."""
    return run_deck.run_timed(deck, folder, corner, f"{temp:g}", vdd, netlist, timeout, params,
                              tolerated=rc.MEAS_FAILED.match)


def prepare(out, source, cells, schematic):
    """Write OUT/netlists.spice (the cells, copied now: signoff may rewrite its folder) and
    OUT/netlists_nokeeper.spice; returns both paths."""
    out.mkdir(parents=True, exist_ok=True)
    text = netlist_text(source, cells)
    plain, bare = out / "netlists.spice", out / "netlists_nokeeper.spice"
    plain.write_text(text)
    bare.write_text(rc.without_keeper(text, keeper_l()))
    return plain, bare


def run_corner_job(job):
    """One run: job = (kind, corner tuple, folder, netlist, params). Returns (kind, name, result)."""
    kind, (name, process, vdd, temp), folder, netlist, params = job
    try:
        output, cpu = simulate(DECK, folder, process, vdd, temp, netlist, params)
        return kind, name, {"output": output, "cpu": cpu, "folder": str(folder)}
    except (RuntimeError, OSError) as exc:
        return kind, name, {"error": str(exc), "cpu": 0.0, "folder": str(folder)}


def merge(figs, source, new, kind):
    """Add NEW's figures from run KIND; a figure both cases give keeps the worse value (rc.WORST)."""
    for key, value in new.items():
        if key in figs and key in rc.WORST:
            worse = max if rc.WORST[key][0] == "max" else min
            if worse(figs[key], value) == figs[key]:
                continue
        figs[key] = value
        source[key] = kind


def collect(name, vdd, runs, limit):
    """(figures, the run kind that gave each, problems, CPU seconds) of one corner from its runs."""
    figs, source, problems, cpu = {}, {}, [], 0.0
    for kind, result in runs.items():
        cpu += result["cpu"]
        if "error" in result:
            problems.append(f"{kind}: {result['error']}")
            continue
        try:
            if kind in ("case0", "case1"):
                case = int(kind[-1])
                waves = rc.read_waves(Path(result["folder"]) / f"read_column_case{case}.dat")
                f, p = rc.read_figures(waves, case, vdd)
                merge(figs, source, f, kind)
                problems += [f"{kind}: {x}" for x in p]
                problems += [f"{kind}: deck and waveform disagree: {x}"
                             for x in rc.compare_with_deck(waves, result["output"], vdd)]
            else:
                f, p = rc.op_figures(result["output"], vdd, "" if kind == "op" else "_nokeeper")
                merge(figs, source, f, kind)
                problems += [f"{kind}: {x}" for x in p]
        except (CurveError, KeyError, ValueError) as exc:
            problems.append(f"{kind}: {exc}")
    if all(k in figs for k in rc.READS) and "rd_op_v" in figs:
        slowest = rc.slowest_read(figs)
        figs["read_ns"], source["read_ns"] = figs[slowest], source[slowest]
        problems += rc.corner_problems(figs, vdd, limit)
    elif "case1" in runs:
        problems.append("read_ns or rd_op_v: a figure is missing")
    return figs, source, problems, cpu


def format_value(name, value):
    return f"{value:.4f}" if name.endswith("_v") else f"{value:.3f}"


def main_corners(args, chosen, limit):
    source = args.netlists or (SCHEMATIC if args.schematic else EXTRACTED)
    plain, bare = prepare(args.out, source, CELLS, args.schematic)
    jobs = []
    for corner in chosen:
        base = args.out / corner[0]
        jobs += [("case0", corner, base / "case0", plain, {"rd_case": 0, "run_tran": 1, "run_op": 0}),
                 ("case1", corner, base / "case1", plain, {"rd_case": 1, "run_tran": 1, "run_op": 0}),
                 ("op", corner, base / "op", plain, {"rd_case": 1, "run_tran": 0, "run_op": 1}),
                 ("op_nokeeper", corner, base / "op_nokeeper", bare, {"rd_case": 1, "run_tran": 0, "run_op": 1})]
    wall = time.monotonic()
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(run_corner_job, jobs))
    wall = time.monotonic() - wall
    by_corner = {c[0]: {} for c in chosen}
    for kind, name, result in done:
        by_corner[name][kind] = result
    per_corner, failed, total_cpu, folders = {}, False, 0.0, {}
    print(f"netlists: {source} (copied to {plain}); keeper shorted off in {bare}")
    for name, process, vdd, temp in chosen:
        figs, source, problems, cpu = collect(name, vdd, by_corner[name], limit)
        total_cpu += cpu
        per_corner[name] = figs
        folders[name] = {key: by_corner[name][kind]["folder"] for key, kind in source.items()}
        print(f"corner {name} ({process}, {vdd:g} V, {temp:g} C), CPU {cpu:.0f} s")
        for key in sorted(figs):
            print(f"  {key} = {format_value(key, figs[key])}")
        for p in problems:
            print(f"  FAIL {p}")
        failed |= bool(problems)
    print("worst of each figure over the corners run:")
    for key, (kind, unit) in rc.WORST.items():
        have = {c: f for c, f in per_corner.items() if key in f}
        if len(have) != len(per_corner):
            print(f"  {key}: missing at {', '.join(sorted(set(per_corner) - set(have)))}")
            failed = True
            if not have:
                continue
        corner, value = rc.worst(have, key)
        run = folders[corner][key]
        print(f"{key} = {format_value(key, value)}  (worst, {kind}; {corner}; {run})")
    print(f"CPU time: {total_cpu:.0f} s for {len(jobs)} runs at {len(chosen)} corners ({args.jobs} workers, "
          f"{wall:.0f} s wall)")
    (args.out / "figures.json").write_text(json.dumps({"corners": per_corner, "runs": folders,
                                                       "cpu_s": total_cpu}, indent=1) + "\n")
    print("READ COLUMN " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def sweep_verdict(table, limit):
    """table: {length: {corner: (read0_ns, crossed)}}. Returns (first length at which some corner reads
    over LIMIT with RD crossing, first length at which some corner reads over LIMIT at all), each None
    when no length does; lengths in rising order."""
    over_crossed = over_any = None
    for length in sorted(table):
        rows = table[length].values()
        if over_any is None and any(read > limit for read, _ in rows):
            over_any = length
        if over_crossed is None and any(read > limit and crossed for read, crossed in rows):
            over_crossed = length
    return over_crossed, over_any


def main_sweep(args, chosen, limit):
    source = args.netlists or (SCHEMATIC if args.schematic else EXTRACTED)
    text = netlist_text(source, CELLS)
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = []
    for length in args.sweep:
        path = args.out / f"netlists_rd1_{length:g}um.spice"
        path.write_text(rc.lengthen_read_stack(text, rc.ROW_A, 0, length))
        for corner in chosen:
            jobs.append((f"L{length:g}", corner, args.out / f"L{length:g}" / corner[0], path,
                         {"rd_case": 0, "run_tran": 1, "run_op": 0, "tstop": SHORT_STOP}))
    with ThreadPoolExecutor(args.jobs) as pool:
        done = list(pool.map(run_corner_job, jobs))
    table, failed, cpu = {}, False, 0.0
    vdds = {c[0]: c[2] for c in chosen}
    for (kind, name, result), job in zip(done, jobs):
        length = float(kind[1:])
        cpu += result["cpu"]
        if "error" in result:
            print(f"L = {length:g} um, {name}: FAIL {result['error']}")
            failed = True
            continue
        try:
            waves = rc.read_waves(Path(result["folder"]) / "read_column_case0.dat", edges=rc.SHORT_EDGES)
            figs, _ = rc.read_figures(waves, 0, vdds[name], edges=rc.SHORT_EDGES)
        except (CurveError, ValueError) as exc:
            print(f"L = {length:g} um, {name}: FAIL {exc}")
            failed = True
            continue
        table.setdefault(length, {})[name] = (figs["read0_ns"], bool(figs["rd_crossed0"]))
    for length in sorted(table):
        rows = table[length]
        corner = max(rows, key=lambda c: rows[c][0])
        read, crossed = rows[corner]
        print(f"L = {length:g} um: read0_ns = {read:.3f} (worst, {corner}; RD {'crossed' if crossed else 'never crossed'})"
              + "".join(f"\n  {c}: read0_ns = {r:.3f}{'' if x else ' (RD never crossed)'}" for c, (r, x) in rows.items()))
    over_crossed, over_any = sweep_verdict(table, limit)
    print(f"long_read_stack_l_um = {over_crossed if over_crossed is not None else 'none'}  "
          f"(first length with read0_ns over {limit:g} ns at some corner, RD crossing)")
    print(f"first length with read0_ns over {limit:g} ns at any corner: {over_any if over_any is not None else 'none'}")
    print(f"CPU time: {cpu:.0f} s for {len(jobs)} runs")
    return 1 if failed else 0


def main_hand(args, chosen, limit):
    """The second simulation at each chosen corner: read_rbl_hand.sp against the bench's figures."""
    source = args.netlists or (SCHEMATIC if args.schematic else EXTRACTED)
    plain, bare = prepare(args.out, source, CELLS, args.schematic)
    hand_text = netlist_text(source, HAND_CELLS)
    hand_plain, hand_bare = args.out / "hand.spice", args.out / "hand_nokeeper.spice"
    hand_plain.write_text(hand_text)
    hand_bare.write_text(rc.without_keeper(hand_text, keeper_l()))
    failed = False
    for corner in chosen:
        name, process, vdd, temp = corner
        base = args.out / name
        bench = [("case0", corner, base / "case0", plain, {"rd_case": 0, "run_tran": 1, "run_op": 0}),
                 ("op", corner, base / "op", plain, {"rd_case": 1, "run_tran": 0, "run_op": 1}),
                 ("op_nokeeper", corner, base / "op_nokeeper", bare, {"rd_case": 1, "run_tran": 0, "run_op": 1})]
        hand = [("hand0", base / "hand0", hand_plain, 0), ("hand1", base / "hand1", hand_plain, 1),
                ("hand1_nokeeper", base / "hand1_nokeeper", hand_bare, 1)]

        def run_hand(item):
            kind, folder, netlist, case = item
            try:
                output, cpu = simulate(HAND_DECK, folder, process, vdd, temp, netlist, {"rd_case": case})
                return kind, {"output": output, "cpu": cpu, "folder": str(folder), "case": case}
            except (RuntimeError, OSError) as exc:
                return kind, {"error": str(exc)}

        with ThreadPoolExecutor(args.jobs) as pool:
            bench_done = list(pool.map(run_corner_job, bench))
            hand_done = dict(pool.map(run_hand, hand))
        runs = {kind: result for kind, _, result in bench_done}
        figs, _, problems, _ = collect(name, vdd, runs, limit)
        for kind, result in hand_done.items():
            if "error" in result:
                problems.append(f"{kind}: {result['error']}")
        if not problems:
            try:
                waves = rc.read_waves(Path(runs["case0"]["folder"]) / "read_column_case0.dat")
                report = rc.hand_compare(figs, waves, hand_done, vdd, HAND_TOLERANCE, HAND_LEVEL_V)
            except (CurveError, ValueError, KeyError) as exc:
                report, problems = [], [f"hand: {exc}"]
            for line, ok in report:
                print(f"{name}: {line}{'' if ok else '  FAIL'}")
                failed |= not ok
        for p in problems:
            print(f"{name}: FAIL {p}")
        failed |= bool(problems)
    print("HAND COMPARISON " + ("FAIL" if failed else "PASS"))
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs (one thread each)")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: all 21)")
    parser.add_argument("--netlists", type=Path, help="folder of CELL.spice files (default: signoff's pex)")
    parser.add_argument("--schematic", action="store_true",
                        help="build/spice/ instead of the extraction (not for --sweep: it edits the extracted array)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--sweep", type=float, nargs="+", metavar="L_UM")
    parser.add_argument("--hand", action="store_true", help="the second simulation at the chosen corners")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be 1 or more")
    table = corners(args.limits)
    names = [c[0] for c in table]
    for name in args.corner or []:
        if name not in names:
            parser.error(f"corner {name} is not in {args.limits}")
    chosen = [c for c in table if not args.corner or c[0] in args.corner]
    limit = read_limit(args.limits)
    args.out = args.out.resolve()
    if args.sweep:
        return main_sweep(args, chosen, limit)
    if args.hand:
        return main_hand(args, chosen, limit)
    return main_corners(args, chosen, limit)


if __name__ == "__main__":
    sys.exit(main())
