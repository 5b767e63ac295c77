"""Run a bitcell bench deck with the kit's models directly, outside signoff (for the tests).

Signoff gives each deck its models, temperature, vdd and the cell netlist, and drops the deck's
own copies. Here the same deck gets, after its title line, the kit's corner library
($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice), a .temp, and the schematic
(build/spice/mb_bit8t.spice unless another is given); .param vdd is replaced when vdd is given. ngspice runs in a folder
of its own with one thread and the start-up settings of the kit's libs.tech/ngspice/spinit.
A run that exits non-zero or prints an ngspice error raises RuntimeError.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "build" / "spice" / "mb_bit8t.spice"


def run(deck, folder, corner="tt", temp=27, vdd=None, cell=CELL, timeout=300):
    """Run deck (a path) in folder with the cell netlist `cell`; returns ngspice's output."""
    folder, cell = Path(folder), Path(cell)
    folder.mkdir(parents=True, exist_ok=True)
    if not cell.is_file():
        raise RuntimeError(f"{cell} is missing: run `python3 -m motif_bank build` first")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    title, body = Path(deck).read_text().split("\n", 1)
    if vdd is not None:
        body, count = re.subn(r"^\.param vdd=\S+", f".param vdd={vdd}", body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{deck}: no single '.param vdd=' line to set")
    head = [title, f".lib {library} {corner}", f".temp {temp}", f".include {cell}"]
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=timeout)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    # ngspice's "Error: ..." lines; a figure named error_pct is no error
    errors = [line for line in output.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice on {deck} exited {done.returncode}: {errors[:3]} (see {folder / 'run.log'})")
    return output
