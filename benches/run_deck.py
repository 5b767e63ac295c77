"""Run a bitcell bench deck with the kit's models directly, outside signoff (for the tests).

Signoff gives each deck its models, temperature, vdd and the cell netlist, and drops the deck's
own copies. Here the same deck gets, after its title line, the kit's corner library
($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice), a .temp, and the schematic
(build/spice/mb_bit8t.spice unless another is given); .param vdd (and any other .param named) is
replaced when given. ngspice runs in a folder of its own with one thread and the start-up settings of
the kit's libs.tech/ngspice/spinit. A run that exits non-zero, runs over its time-out or prints an
ngspice error (but those the caller tolerates) raises RuntimeError.
"""
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "build" / "spice" / "mb_bit8t.spice"


def run_timed(deck, folder, corner="tt", temp=27, vdd=None, cell=CELL, timeout=300, params=None,
              tolerated=None):
    """Run deck (a path) in folder with the cell netlist `cell`; returns (ngspice's output, its CPU
    seconds). params: {name: value} for more '.param NAME=' lines of the deck, each replaced once.
    tolerated(line): True for an error line that the caller judges itself (a search's failed meas)."""
    folder, cell = Path(folder), Path(cell)
    folder.mkdir(parents=True, exist_ok=True)
    if not cell.is_file():
        raise RuntimeError(f"{cell} is missing: run `python3 -m motif_bank build` first")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    title, body = Path(deck).read_text().split("\n", 1)
    values = dict(params or {})
    if vdd is not None:
        values["vdd"] = vdd
    for key, value in values.items():
        body, count = re.subn(rf"^\.param {key}=\S+", f".param {key}={value}", body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{deck}: no single '.param {key}=' line to set")
    head = [title, f".lib {library} {corner}", f".temp {temp}", f".include {cell}"]
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
        start = time.monotonic()
        while True:  # wait4, not wait: the run's own CPU time, even with other runs in other threads
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() - start > timeout:
                proc.kill()
                os.wait4(proc.pid, 0)
                raise RuntimeError(f"ngspice on {deck} ran over {timeout} s (see {folder / 'run.log'})")
            time.sleep(0.05)
    code = os.waitstatus_to_exitcode(status)
    output = (folder / "run.log").read_text()
    # ngspice's "Error: ..." lines; a figure named error_pct is no error
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error\b", line, re.I) and not (tolerated and tolerated(line))]
    if code != 0 or errors:
        raise RuntimeError(f"ngspice on {deck} exited {code}: {errors[:3]} (see {folder / 'run.log'})")
    return output, usage.ru_utime + usage.ru_stime


def run(deck, folder, corner="tt", temp=27, vdd=None, cell=CELL, timeout=300):
    """Run deck (a path) in folder with the cell netlist `cell`; returns ngspice's output."""
    return run_timed(deck, folder, corner, temp, vdd, cell, timeout)[0]
