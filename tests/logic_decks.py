"""Helpers for the logic tests of the ports' cells: build the cells into a folder of the test's own, run
a deck of tests/cases/ on a cell's schematic (benches/run_deck.py), read its wrdata file and levels."""
import re
import sys

import numpy as np

from conftest import ROOT, build

sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def built_cells(tmp_path_factory, *cells):
    """The schematics of CELLS, built into a fresh folder; returns its spice/ folder."""
    out = tmp_path_factory.mktemp("cells")
    done = build("--out", str(out), *cells)
    assert done.returncode == 0, done.stderr
    return out / "spice"


def simulate(name, spice, tmp_path, cell=None):
    """Run tests/cases/logic_NAME.sp on spice/CELL.spice (CELL: mb_NAME, or a file holding several)."""
    cell = cell or spice / f"mb_{name}.spice"
    output = run_deck.run(CASES / f"logic_{name}.sp", tmp_path, cell=cell)
    data = np.loadtxt(tmp_path / "logic.dat", skiprows=1)
    return data, output


def level(v):
    """0 or 1 for a node within 10 % of a rail; anything between is an error."""
    if v < 0.1 * VDD:
        return 0
    if v > 0.9 * VDD:
        return 1
    raise AssertionError(f"{v:.3f} V is neither low nor high")


def at(data, t):
    return data[np.searchsorted(data[:, 0], t)]


def printed(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
    assert len(found) == 1, f"one line '{name} = number', found {len(found)}"
    return float(found[0])
