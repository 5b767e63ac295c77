"""Shared fixtures: the project's root, and the library's views built once into a temporary folder."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def build(*args, cwd=ROOT):
    """Run `python -m motif_bank build ARGS` with this interpreter; return the finished process."""
    return subprocess.run([sys.executable, "-m", "motif_bank", "build", *args], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Folder holding gds/, spice/ and lef/ of every cell, written by `python -m motif_bank build --out`."""
    out = tmp_path_factory.mktemp("build")
    done = build("--out", str(out))
    assert done.returncode == 0, f"build failed:\n{done.stdout}\n{done.stderr}"
    return out
