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


def garbled_gds(path):
    """Write at PATH a file that opens like a GDS stream (a HEADER record) and then is not one."""
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream of GDS records" * 4)
    return path
