"""mb_switch (motif_bank/primitives/switch.py) and its bench benches/switch.sp.

The bench runs through benches/run_deck.py on stand-in cells from tests/cases whose on-resistance is
known; each run loads the kit's models (a few seconds).
"""
import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from motif_bank.primitives import switch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import run_deck  # noqa: E402

DECK = ROOT / "benches" / "switch.sp"
LIMITS = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
LIMIT_OHM = [s for s in LIMITS["spec"] if s["name"] == "switch_ron"][0]["max"]
MET1, MET1_LABEL = (68, 20), (68, 5)
NWELL, DIFF, POLY = (64, 20), (65, 20), (66, 20)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), "mb_switch"],
                   check=True, capture_output=True, cwd=ROOT)
    return out


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def ron(tmp_path, cell, vdd=None):
    output = run_deck.run(DECK, tmp_path / "run", vdd=vdd, cell=cell)
    values = re.findall(r"^ron_ohm\s*=\s*(\S+)\s*$", output, re.M)
    assert len(values) == 1, output
    return float(values[0])


def test_ports_are_labelled_on_met1_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "mb_switch.gds"))
    top = layout.top_cell()
    assert top.name == "mb_switch" and top.child_cells() == 0
    metal = region(layout, top, MET1)
    labels = {}
    for shape in top.shapes(layout.layer(*MET1_LABEL)).each():
        labels[shape.text.string] = shape.text.trans.disp
    assert sorted(labels) == sorted(switch.PORTS)
    for name, at in labels.items():
        assert metal.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))).count() == 1, name


def test_schematic_has_the_ports_and_devices_of_the_parameters(built):
    text = (built / "spice" / "mb_switch.spice").read_text()
    assert re.search(r"^\.subckt mb_switch A B EN VDD VSS$", text, re.M)
    devices = re.findall(r"^(X\w+) (\w+) (\w+) (\w+) (\w+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+) m=(\d+)$", text, re.M)
    found = {d[0]: (d[1:5], d[5], float(d[6]), float(d[7]), int(d[8])) for d in devices}
    assert found == {
        "XMN": (("A", "EN", "B", "VSS"), "nfet_01v8", 5.0, 0.15, 32),
        "XMP": (("A", "ENB", "B", "VDD"), "pfet_01v8", 5.0, 0.15, 32),
        "XIN": (("ENB", "EN", "VSS", "VSS"), "nfet_01v8", 2.0, 0.15, 2),
        "XIP": (("ENB", "EN", "VDD", "VDD"), "pfet_01v8", 4.0, 0.15, 2),
    }


def gates(d):
    """(nfet gates, pfet gates) of a Drawing: each as (count, total width um, set of lengths um)."""
    layout, cell = d.layout, d.cell
    channel = region(layout, cell, POLY) & region(layout, cell, DIFF)
    well = region(layout, cell, NWELL)
    result = []
    for part in (channel - well, channel & well):
        boxes = [p.bbox() for p in part.each()]
        result.append((len(boxes), sum(b.height() for b in boxes) / 1000, {b.width() / 1000 for b in boxes}))
    return tuple(result)


@pytest.mark.parametrize("params", [{}, dict(n_fingers=3, p_fingers=2, n_w=1.0, p_w=2.0, l=0.18, inv_fingers=1)])
def test_layout_draws_the_fingers_that_the_schematic_states(params):
    n, p = gates(switch.switch(**params))
    s = switch.sizes(**params)
    assert n == (s["pass_n"]["fingers"] + s["inv_n"]["fingers"],
                 pytest.approx(s["pass_n"]["fingers"] * s["pass_n"]["w"] + s["inv_n"]["fingers"] * s["inv_n"]["w"]),
                 {s["pass_n"]["l"]})
    assert p == (s["pass_p"]["fingers"] + s["inv_p"]["fingers"],
                 pytest.approx(s["pass_p"]["fingers"] * s["pass_p"]["w"] + s["inv_p"]["fingers"] * s["inv_p"]["w"]),
                 {s["pass_p"]["l"]})
    text = switch.switch_schematic(**params)
    assert f"m={s['pass_n']['fingers']}" in text and f"w={s['pass_p']['w']}" in text


@pytest.mark.parametrize("params", [dict(n_w=0.41), dict(l=0.14), dict(p_fingers=0), dict(inv_fingers=1.5)])
def test_sizes_without_a_model_or_finger_count_are_refused(params):
    with pytest.raises(ValueError):
        switch.switch(**params)
    with pytest.raises(ValueError):
        switch.switch_schematic(**params)


@pytest.mark.parametrize("case, ohm", [("switch_r1001", 1001.0), ("switch_r999", 999.0)])
def test_bench_reads_a_resistor_just_past_and_within_the_limit(tmp_path, case, ohm):
    value = ron(tmp_path, CASES / f"{case}.spice")
    assert value == pytest.approx(ohm, rel=1e-3)
    assert (value <= LIMIT_OHM) == (ohm < LIMIT_OHM)


def test_bench_drives_en_to_vdd_and_measures_at_half_the_supply(tmp_path):
    # 1000 ohm only with EN = vdd and the mid-point at vdd/2; at vdd = 1.62 an EN left at 1.8 V
    # would read 900 ohm, a mid-point at 0.9 V about 6 kohm
    assert ron(tmp_path, CASES / "switch_gated.spice", vdd=1.62) == pytest.approx(1000.0, rel=1e-3)


def test_bench_cancels_a_leak_from_both_terminals(tmp_path):
    # the A source alone would read 800 ohm, the B source alone 1333 ohm
    assert ron(tmp_path, CASES / "switch_leaky.spice") == pytest.approx(1000.0, rel=1e-3)


@pytest.mark.parametrize("case", ["switch_open", "switch_truncated", "switch_four_ports"])
def test_bench_fails_on_an_open_or_garbled_cell(tmp_path, case):
    with pytest.raises(RuntimeError):
        ron(tmp_path, CASES / f"{case}.spice")


def test_bench_fails_without_a_cell_netlist(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        ron(tmp_path, tmp_path / "mb_switch.spice")


# benches/char/switch_rc.py: the transient that the bench is compared with (architecture, section 7)
spec = importlib.util.spec_from_file_location("switch_rc", ROOT / "benches" / "char" / "switch_rc.py")
switch_rc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switch_rc)


def test_comparison_passes_on_a_resistor_and_fails_at_twice_the_charge_time(tmp_path, capsys):
    argv = ["--corner", "tt", "--out", str(tmp_path)]
    assert switch_rc.main([str(CASES / "switch_r999.spice")] + argv) == 0
    assert "ron_ohm = 999 (operating point), ron_rc_ohm = 999" in capsys.readouterr().out
    assert switch_rc.main([str(CASES / "switch_rc_slow.spice")] + argv) == 1
    assert "ron_ohm = 1000 (operating point), ron_rc_ohm = 2000" in capsys.readouterr().out


@pytest.mark.parametrize("output", ["", "ron_rc_ohm = 1\nron_rc_ohm = 2\n", "ron_rc_ohm = nothing\n"])
def test_a_missing_doubled_or_garbled_figure_fails(output):
    with pytest.raises((RuntimeError, ValueError)):
        switch_rc.printed(output, "ron_rc_ohm")
