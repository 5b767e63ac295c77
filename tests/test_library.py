"""The library's core and its build: rules from the kit, device sizes, and the views of mb_bit8t."""
import re

import gdstk
import pytest

from conftest import ROOT, build
from motif_bank import devices, tech

PORTS = "WWL RWL WBL WBLB RBL VDD VSS VPB VNB Q QB".split()


@pytest.fixture
def fresh_rules():
    """tech.rules is cached: clear it before and after a test that changes the kit's location."""
    tech.rules.cache_clear()
    yield
    tech.rules.cache_clear()


def test_rule_values_come_from_the_kit_deck(fresh_rules):
    assert tech.rule("poly.2") == 0.21
    assert tech.rule("licon.1") == 0.17


def test_unknown_rule_is_an_error(fresh_rules):
    with pytest.raises(KeyError, match="poly.999"):
        tech.rule("poly.999")


def test_empty_pdk_root_is_a_clear_error(fresh_rules, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="DRC deck is missing"):
        tech.rule("poly.2")


def test_absent_kit_is_a_clear_error(fresh_rules, monkeypatch):
    monkeypatch.setattr(tech, "KIT", "nokit")
    with pytest.raises(RuntimeError, match="nokit"):
        tech.rule("poly.2")


def test_unset_pdk_root_is_a_clear_error(fresh_rules, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        tech.rule("poly.2")


def test_width_below_the_model_bin_is_rejected():
    with pytest.raises(ValueError, match="0.41"):
        devices.check_size(0.41, 0.15)
    devices.check_size(0.42, 0.15)


def test_build_writes_every_view(built):
    for path in ("gds/mb_bit8t.gds", "spice/mb_bit8t.spice", "lef/mb_bit8t.lef", "lef/mb_site.lef"):
        assert (built / path).is_file(), path
        assert (built / path).stat().st_size > 0, path


def test_site_is_as_tall_as_the_row_cells(built):
    site = (built / "lef/mb_site.lef").read_text()
    for cell in ("mb_bit8t", "mb_tap"):
        size = next(line for line in (built / f"lef/{cell}.lef").read_text().splitlines() if "SIZE" in line)
        assert f"BY {size.split()[3]} ;" in site, cell


def test_lef_writer_imports_no_cell():
    source = (ROOT / "motif_bank" / "lef.py").read_text()
    assert "motif_bank.cells" not in source and "import bit8t" not in source


def test_unknown_cell_fails(tmp_path):
    done = build("nocell", "--out", str(tmp_path))
    assert done.returncode != 0
    assert "unknown cell: nocell" in done.stderr


def test_gds_top_cell_carries_every_port_label(built):
    library = gdstk.read_gds(str(built / "gds/mb_bit8t.gds"))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["mb_bit8t"]
    labels = {label.text for label in tops[0].get_labels()}
    assert set(PORTS) <= labels, sorted(set(PORTS) - labels)


def subckt(text, name):
    """(ports, device lines) of subcircuit NAME in SPICE TEXT, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    assert len(heads) == 1, f"{len(heads)} .subckt {name} lines"
    ends = [i for i, line in enumerate(lines) if i > heads[0] and line.split()[0].lower() == ".ends"]
    assert ends, f".subckt {name} has no .ends"
    return lines[heads[0]].split()[2:], lines[heads[0] + 1:ends[0]]


def test_spice_subckt_ports_and_devices(built):
    ports, body = subckt((built / "spice/mb_bit8t.spice").read_text(), "mb_bit8t")
    assert ports == PORTS
    models = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    devices_found = [line for line in body if any(model in line.split() for model in models)]
    assert len(devices_found) == 8
    assert len(body) == 8, "mb_bit8t holds only its 8 transistors"
    for line in devices_found:
        width = re.search(r"\bw=([0-9.eE+-]+)(\s|$)", line)
        assert width, f"no plain w= in: {line}"
        assert float(width.group(1)) >= devices.W_MIN_UM, line
