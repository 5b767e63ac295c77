"""The write bench (benches/char/write.sp) at every corner of signoff/rf16x16.limits.toml.

Own characterisation of the write port and the array (issue 4), not a spec row. Each corner runs in
a folder of its own through benches/run_deck.py (the kit's models, one ngspice thread), -j N at a
time. The deck prints, for each of its four writes k, wwl_rise<k>_ns, write<k>_ns, left<k>_ns,
wwl_fall<k>_ns and wwl_fall_to_wbl<k>_ns, and once wwl_new_row_mv. Per corner this prints
    write_ns            the largest write<k>_ns (WWL rising to the row's last flip)
    left_ns             the least left<k>_ns (that flip to the next CLK rising: the low phase left)
    wwl_rise_ns         the largest CLK falling to WWL rising
    wwl_fall_ns         the largest CLK rising to WWL falling
    wwl_fall_to_wbl_ns  the least WWL-through-10 % to the first bit line moving 10 % (design review, R5)
    wwl_new_row_mv      the peak of the newly addressed row's WWL in the high phase after the address changes
then the worst write_ns, the least left_ns and the least wwl_fall_to_wbl_ns with their corners.

A run fails (exit 1) when a netlist is missing or lacks its cell, ngspice fails, a figure is missing,
printed twice or not a finite number, a write time is not above 0 (a flip before WWL rose), or the
write or the R5 margin leaves no time (left_ns or wwl_fall_to_wbl_ns not above 0).

Netlists: the extracted ones by default, build/signoff/CONFIG/netlists/CELL.spice for CONFIG rf16x16
(--config), or given paths (--netlist, repeated, one file a cell), or the schematics (--schematic,
build/spice/CELL.spice).

    python3 benches/char/write_corners.py [-j 3] [--corner tt ...] [--config NAME | --netlist F ... | --schematic]
"""
import argparse
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

DECK = ROOT / "benches" / "char" / "write.sp"
LIMITS = ROOT / "signoff" / "rf16x16.limits.toml"
CELLS = ["mb_array16x16", "mb_dff", "mb_clkd", "mb_dec4x16", "mb_wldrv", "mb_wrdrv"]
WRITES = 4
PER_WRITE = ["wwl_rise", "write", "left", "wwl_fall", "wwl_fall_to_wbl"]
FIGURES = [f"{name}{k}_ns" for k in range(1, WRITES + 1) for name in PER_WRITE] + ["wwl_new_row_mv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def corners(path=LIMITS):
    """The [[corner]] tables of the locked limits file, in its order."""
    found = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not found:
        raise ValueError(f"{path}: no [[corner]] table")
    return found


def parse(output):
    """Each figure of FIGURES from ngspice's output: exactly one 'name = number' line each, finite."""
    values = {}
    for name in FIGURES:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", output, re.M)
        if len(lines) != 1:
            raise ValueError(f"expected one line '{name} = number', found {len(lines)}")
        text = lines[0].strip()
        if not re.fullmatch(NUMBER, text):
            raise ValueError(f"{name}: '{text}' is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise ValueError(f"{name}: {text} is not finite")
        values[name] = value
    return values


def summary(values):
    """The corner's figures from the four writes' (see the module's docstring)."""
    def each(name):
        return [values[f"{name}{k}_ns"] for k in range(1, WRITES + 1)]
    return {"write_ns": max(each("write")), "left_ns": min(each("left")),
            "wwl_rise_ns": max(each("wwl_rise")), "wwl_fall_ns": max(each("wwl_fall")),
            "wwl_fall_to_wbl_ns": min(each("wwl_fall_to_wbl")), "wwl_new_row_mv": values["wwl_new_row_mv"]}


def problems(values):
    """What makes a corner's figures a failure: a write time not above 0, no time left, no R5 margin."""
    found = []
    for k in range(1, WRITES + 1):
        for name, what in (("write", "the row flipped before its WWL rose"),
                           ("left", "the write did not end in its low phase"),
                           ("wwl_fall_to_wbl", "a bit line moved before WWL fell")):
            key = f"{name}{k}_ns"
            if not values[key] > 0:
                found.append(f"{key} = {values[key]:.4g}: {what}")
    return found


def worst(results):
    """(value, corner) of the largest write_ns, the least left_ns and the least wwl_fall_to_wbl_ns;
    a tie goes to the corner that comes first."""
    if not results:
        raise ValueError("no corner has figures")
    picks = {}
    for key, pick in (("write_ns", max), ("left_ns", min), ("wwl_fall_to_wbl_ns", min)):
        value = pick(figures[key] for figures in results.values())
        corner = next(name for name, figures in results.items() if figures[key] == value)
        picks[key] = (value, corner)
    return picks


def netlists(args):
    if args.netlist:
        return [Path(p).resolve() for p in args.netlist]
    if args.schematic:
        return [ROOT / "build" / "spice" / f"{cell}.spice" for cell in CELLS]
    return [ROOT / "build" / "signoff" / args.config / "netlists" / f"{cell}.spice" for cell in CELLS]


def bundle(paths, out):
    """One file holding every netlist, each cell defined once, for run_deck's single include."""
    text = []
    for path in paths:
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        text.append(f"* from {path}\n" + path.read_text())
    joined = "\n".join(text)
    for cell in CELLS:
        count = len(re.findall(rf"^\.subckt\s+{cell}\s", joined, re.M | re.I))
        if count != 1:
            raise ValueError(f"{cell} is defined {count} times in {', '.join(map(str, paths))}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "netlists.spice").write_text(joined)
    return out / "netlists.spice"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=1, help="workers, one ngspice thread each")
    parser.add_argument("--corner", action="append", help="a corner's name (default: all)")
    parser.add_argument("--config", default="rf16x16", help="take build/signoff/CONFIG/netlists/")
    parser.add_argument("--netlist", action="append", help="a netlist to include (repeat for each cell)")
    parser.add_argument("--schematic", action="store_true", help="take build/spice/CELL.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "char" / "write")
    args = parser.parse_args(argv)
    chosen = [c for c in corners() if not args.corner or c["name"] in args.corner]
    unknown = set(args.corner or []) - {c["name"] for c in chosen}
    if unknown or not chosen:
        print(f"FAIL: no such corner: {', '.join(sorted(unknown)) or 'none chosen'}")
        return 1
    try:
        cell = bundle(netlists(args), args.out)
    except ValueError as error:
        print(f"FAIL: {error}")
        return 1
    print(f"netlists: {', '.join(str(p) for p in netlists(args))}")

    def one(corner):
        start = time.time()
        try:
            output, cpu = run_deck.run_timed(DECK, args.out / corner["name"], corner["process"], corner["temp"],
                                             corner["vdd"], cell, timeout=1800)
            return corner["name"], parse(output), None, time.time() - start, cpu
        except (RuntimeError, ValueError, OSError) as error:
            return corner["name"], None, str(error), time.time() - start, 0.0

    results, failed, cpu = {}, [], 0.0
    with ThreadPoolExecutor(max(1, args.j)) as pool:
        for name, values, error, seconds, run_cpu in pool.map(one, chosen):
            cpu += run_cpu
            if error:
                failed.append(f"{name}: {error}")
                print(f"{name}: FAIL {error}", flush=True)
                continue
            results[name] = summary(values)
            failed += [f"{name}: {p}" for p in problems(values)]
            print(f"{name}: " + ", ".join(f"{k} = {v:.4g}" for k, v in results[name].items())
                  + f" ({seconds:.0f} s wall)", flush=True)
    print(f"ngspice CPU time, all runs: {cpu / 60:.1f} min")
    if results:
        for key, (value, name) in worst(results).items():
            print(f"{'worst' if key == 'write_ns' else 'least'} {key} = {value:.4g} at {name}")
    for line in failed:
        print(f"FAIL {line}")
    return 1 if failed or len(results) != len(chosen) else 0


if __name__ == "__main__":
    sys.exit(main())
