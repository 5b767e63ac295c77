"""mb_rf16x16 (motif_bank/cells/rf16x16.py, rf16x16_layout.py): its ports in the order of architecture
section 3, the cells its schematic holds and how the read port's input latches are enabled (finding R3),
every port labelled in the top cell, and the own ring and strap checks on the built GDS."""
import re
import subprocess
import sys
import tomllib

import gdstk
import pytest

from motif_bank.cells import rf16x16
from motif_bank.checks import rings, straps

CELL = "mb_rf16x16"
# one of each port's cells: 21 flip-flops (WEN, WA[3:0], WD[15:0]), 5 latches (REN, RA[3:0]), a word-line
# driver pair for every two rows of each port, and a precharge/sense and an RD latch for each column
COUNTS = {"mb_array16x16": 1, "mb_clkd": 1, "mb_dff": 21, "mb_dec4x16": 2, "mb_wwldrv2": 8, "mb_wrdrv": 16,
          "mb_latch": 5, "mb_wldrv2": 8, "mb_rdctl": 1, "mb_rbl": 16, "mb_rdlat": 16}
METAL_LABELS = {(68, 5), (69, 5), (70, 5), (71, 5)}  # met1 to met4 label purposes


def section3_ports():
    bus = lambda name, n: [f"{name}{k}" for k in range(n - 1, -1, -1)]  # noqa: E731
    return ["VDD", "VSS", "CLK", "WEN"] + bus("WA", 4) + bus("WD", 16) + ["REN"] + bus("RA", 4) + bus("RD", 16)


def top_body():
    text = rf16x16.schematic()
    return text[text.index(f".subckt {CELL} "):]


@pytest.fixture(scope="module")
def top(built):
    library = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"))
    return [c for c in library.cells if c.name == CELL][0]


def test_ports_in_section3_order_in_the_schematic_and_the_configuration(root):
    assert rf16x16.ports() == section3_ports()
    assert top_body().splitlines()[0].split()[2:] == section3_ports()
    config = tomllib.loads((root / "signoff" / "rf16x16.toml").read_text())
    declared, = [c["ports"].split() for c in config["cell"] if c["name"] == CELL]
    assert declared == section3_ports()


def test_schematic_holds_each_cell_as_counted():
    text = rf16x16.schematic()
    instances = [line.split() for line in top_body().splitlines() if line.startswith("x")]
    counts = {}
    for fields in instances:
        counts[fields[-1]] = counts.get(fields[-1], 0) + 1
    assert counts == COUNTS
    for cell in COUNTS:
        assert len(re.findall(rf"^\.subckt {cell} ", text, re.M)) == 1, cell


def test_read_input_latches_take_clk_itself():
    lines = {fields[0]: fields for fields in (line.split() for line in top_body().splitlines()) if fields}
    latches = [f for name, f in lines.items() if f[-1] == "mb_latch"]
    assert sorted(f[1] for f in latches) == ["RA0", "RA1", "RA2", "RA3", "REN"]
    assert all(f[2:4] == ["CLK", "clkd"] for f in latches)
    # the write port's word lines keep mb_clkd's PHL; the read word lines are CLK-gated
    assert all(f[4] == "phl" for name, f in lines.items() if f[-1] == "mb_wwldrv2")
    assert all(f[3:5] == ["ren_l", "CLK"] for name, f in lines.items() if f[-1] == "mb_wldrv2")


def test_every_port_labelled_on_metal_in_the_top_cell(top):
    labelled = {label.text for label in top.labels if (label.layer, label.texttype) in METAL_LABELS}
    assert labelled >= set(section3_ports())
    assert not labelled - set(section3_ports())


def test_declares_p_ring_inside_n_ring_and_the_array_straps(built):
    declaration = built / "checks" / f"{CELL}.json"
    _, declared_rings = rings.load_declaration(declaration)
    by_name = {ring["name"]: ring for ring in declared_rings}
    assert (by_name["p_ring"]["kind"], by_name["p_ring"]["net"]) == ("p", "VSS")
    assert (by_name["n_ring"]["kind"], by_name["n_ring"]["net"]) == ("n", "VDD")
    p, n = by_name["p_ring"]["around"], by_name["n_ring"]["around"]
    assert n[0] < p[0] and n[1] < p[1] and n[2] > p[2] and n[3] > p[3]
    strap_boxes = [box for _, box in straps.declared(declaration)[1]]
    assert len(strap_boxes) == 64  # four strap columns x 16 rows of the array
    for x0, y0, x1, y1 in strap_boxes:
        assert p[0] < x0 < x1 < p[2] and p[1] < y0 < y1 < p[3]


def test_own_ring_and_strap_checks_pass_on_the_built_gds(built):
    gds, declaration = built / "gds" / f"{CELL}.gds", built / "checks" / f"{CELL}.json"
    for module, says in (("rings", "2 rings, no problem"), ("straps", "every strap drawn and tied")):
        done = subprocess.run([sys.executable, "-m", f"motif_bank.checks.{module}", str(gds), str(declaration)],
                              capture_output=True, text=True)
        assert done.returncode == 0 and says in done.stdout, done.stdout + done.stderr
