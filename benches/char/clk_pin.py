"""The capacitance that mb_rf16x16's CLK pin shows a driver, on signoff's own access run at one corner (own
characterisation, not a signoff bench; doc/rf16x16.md, ports and timing).

    python3 benches/char/clk_pin.py RUN OUT

RUN is the folder of one access run that signoff leaves (run.sp and cells.spice: its models, corner and
extracted netlist). Its deck is re-run in OUT with every input held at 0 (no write, no read) and CLK an
ideal RAMP_NS ramp rising at RISE_NS and falling at FALL_NS; the charge that CLK's source delivers from the
start of each ramp until SETTLE_NS after its end, over vdd, is the pin's capacitance for that edge:
clk_rise_ff and clk_fall_ff. The charge counts what the clocked gates inside draw through their
gate-to-drain capacitance as they switch, which a driver of the pin sees.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from wrdata import CurveError, blocks  # noqa: E402

WAVEFORM = "clk_pin.dat"
RAMP_NS, RISE_NS, FALL_NS, STOP_NS = 0.25, 2.0, 7.0, 10.0
SETTLE_NS = 0.5
INPUTS = re.compile(r"^(v(?:wen|wa\d|wd\d+|ren|ra\d)) (\S+) 0 .*$", re.M)


def deck(run_sp):
    """The run's deck with its inputs held at 0, CLK the ramps above, and CLK's source current written."""
    text = run_sp.read_text()
    clk = re.search(r"^vclk clk 0 .*$", text, re.M)
    if not clk or len(INPUTS.findall(text)) != 26 or not re.search(r"^tran .*$", text, re.M):
        raise CurveError(f"{run_sp}: no CLK source, 26 input sources and a tran line; not an access run")
    text = INPUTS.sub(lambda m: f"{m.group(1)} {m.group(2)} 0 0", text)
    h = RAMP_NS / 2
    pts = [(0, 0), (RISE_NS - h, 0), (RISE_NS + h, 1), (FALL_NS - h, 1), (FALL_NS + h, 0)]
    text = text.replace(clk.group(0), "vclk clk 0 pwl(" + " ".join(
        f"{t:g}n {'{vdd}' if v else 0}" for t, v in pts) + ")")
    control = (f".control\nset wr_vecnames\nset wr_singlescale\nsave v(vdd) v(clk) i(vclk)\ntran 1p {STOP_NS:g}n 0 10p\n"
               f"wrdata {WAVEFORM} v(vdd) v(clk) i(vclk)\n.endc")
    return re.sub(r"^\.control$.*?^\.endc$", lambda m: control, text, count=1, flags=re.M | re.S)


def capacitance(path):
    """{'clk_rise_ff', 'clk_fall_ff'}: the charge CLK's source gives from each ramp's start until SETTLE_NS
    after its end, over vdd (ngspice's source current flows into its + node, so the pin's charge is -i)."""
    (data,) = blocks(path, [["time", "v(vdd)", "v(clk)", "i(vclk)"]], min_points=50)
    t, vdd, i = data[:, 0] * 1e9, data[:, 1], data[:, 3]
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: time does not rise, or a value is not finite")
    if t[-1] < FALL_NS + RAMP_NS / 2 + SETTLE_NS:
        raise CurveError(f"{path}: ends at {t[-1]:.3f} ns, before the fall has settled")
    supply = float(vdd.mean())
    found = {}
    for name, at, sense in (("clk_rise_ff", RISE_NS, 1), ("clk_fall_ff", FALL_NS, -1)):
        lo, hi = at - RAMP_NS / 2, at + RAMP_NS / 2 + SETTLE_NS
        inside = (t >= lo) & (t <= hi)
        tt = np.concatenate(([lo], t[inside], [hi]))
        ii = np.interp(tt, t, i)
        charge = -np.sum((ii[1:] + ii[:-1]) / 2 * np.diff(tt)) * 1e-9
        found[name] = sense * charge / supply * 1e15
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: python3 benches/char/clk_pin.py RUN OUT", file=sys.stderr)
        return 2
    src, out = Path(argv[1]), Path(argv[2])
    try:
        out.mkdir(parents=True, exist_ok=True)
        shutil.copy(src / "cells.spice", out / "cells.spice")
        (out / "run.sp").write_text(deck(src / "run.sp"))
        (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(out), OMP_NUM_THREADS="1")
        with open(out / "run.log", "w") as log:
            proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(proc.pid, 0)
        if os.waitstatus_to_exitcode(status) != 0:
            raise CurveError(f"ngspice exits {os.waitstatus_to_exitcode(status)} (see {out / 'run.log'})")
        found = capacitance(out / WAVEFORM)
    except (CurveError, OSError) as exc:
        print(f"clk_pin: {exc}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
