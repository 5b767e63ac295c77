"""Helpers for the tests of the benches' post scripts: run one as signoff does, read its figures;
build the cells a bench needs into a folder of the test's own."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder):
    """Run benches/SCRIPT from the project's root with SIGNOFF_DIR = FOLDER, as signoff runs a post."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(stdout, name):
    """The lines of STDOUT that print figure NAME."""
    return [line for line in stdout.splitlines() if line.split("=")[0].strip() == name]


def build_cells(folder, *cells):
    """`python -m motif_bank build --out FOLDER CELLS`: only the cells named, so that a test does not
    depend on the rest of the library; returns FOLDER (gds/, spice/, lef/ under it)."""
    from conftest import build
    done = build("--out", str(folder), *cells)
    if done.returncode != 0:
        raise RuntimeError(f"building {' '.join(cells)} failed:\n{done.stdout}\n{done.stderr}")
    return Path(folder)
