"""The tap tie check (motif_bank/checks/taps.py) on the tap cell and the tiled sample mb_bit8t_4x4, and on damaged copies."""
import subprocess
import sys

import gdstk
import pytest

from conftest import garbled_gds
from motif_bank.checks import taps

CHECK = [sys.executable, "-m", "motif_bank.checks.taps"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), "mb_tap", "mb_bit8t_4x4"],
                   check=True, capture_output=True)
    return out / "gds"


def damaged(src, dst, drop=None, relabel=None):
    """Copy mb_tap's GDS, dropping polygons that DROP(polygon) selects or renaming labels by RELABEL."""
    library = gdstk.read_gds(str(src))
    cell = [c for c in library.cells if c.name == "mb_tap"][0]
    if drop:
        for polygon in [p for p in cell.polygons if drop(p)]:
            cell.remove(polygon)
    if relabel:
        for label in cell.labels:
            label.text = relabel.get(label.text, label.text)
    library.write_gds(str(dst))
    return dst


def in_upper_half(polygon):
    return polygon.bounding_box()[0][1] > 1.2


def test_tap_cell_and_array_sample_are_tied(built):
    assert taps.check(built / "mb_tap.gds", "mb_tap") == []
    assert taps.check(built / "mb_bit8t_4x4.gds", "mb_bit8t_4x4") == []


def test_array_taps_reach_their_labels_through_the_strap_vias(built, tmp_path):
    # mb_bit8t_4x4 labels VSS on the bottom rail only: rows 1 and 2 tie their p+ taps to the rail between
    # them, which the tap strap columns' vias and met2 join to it. Without those vias, those 6 taps fail.
    library = gdstk.read_gds(str(built / "mb_bit8t_4x4.gds"))
    top = [c for c in library.cells if c.name == "mb_bit8t_4x4"][0]
    own = [gdstk.Label(l.text, l.origin, layer=l.layer, texttype=l.texttype) for l in top.labels]
    top.flatten()
    top.remove(*top.labels)  # flattening brings the instances' labels up: keep the cell's own (its ports)
    top.add(*own)
    edge = 2 * 2.455  # the VSS vias of the strap columns sit at x = 0.15, 9.5 and 18.85 beside it
    vias = [p for p in top.polygons if (p.layer, p.datatype) == (68, 44)
            and abs(p.bounding_box()[0][1] - edge) < 0.4 and round(p.bounding_box()[0][0], 3) in (0.15, 9.5, 18.85)]
    assert len(vias) == 6, [p.bounding_box() for p in vias if abs(p.bounding_box()[0][1] - edge) < 0.4]
    top.remove(*vias)
    library.write_gds(str(tmp_path / "t.gds"))
    problems = taps.check(tmp_path / "t.gds", "mb_bit8t_4x4")
    assert len(problems) == 6 and all("does not reach a met1 label VSS" in p for p in problems), problems


def test_ntap_without_licon_fails(built, tmp_path):
    gds = damaged(built / "mb_tap.gds", tmp_path / "t.gds",
                  drop=lambda p: (p.layer, p.datatype) == (66, 44) and in_upper_half(p))
    problems = taps.check(gds, "mb_tap")
    assert len(problems) == 1 and "no licon" in problems[0]


def test_ptap_without_li_fails(built, tmp_path):
    gds = damaged(built / "mb_tap.gds", tmp_path / "t.gds",
                  drop=lambda p: (p.layer, p.datatype) == (67, 20) and not in_upper_half(p))
    problems = taps.check(gds, "mb_tap")
    assert len(problems) == 1 and "does not reach a met1 label VSS" in problems[0]


@pytest.mark.parametrize("swap, wrong", [({"VDD": "VSS", "VSS": "VDD"}, 2), ({"VDD": "X"}, 1), ({"VSS": "X"}, 1)])
def test_taps_on_the_wrong_rail_fail(built, tmp_path, swap, wrong):
    gds = damaged(built / "mb_tap.gds", tmp_path / "t.gds", relabel=swap)
    assert len(taps.check(gds, "mb_tap")) == wrong


def test_ntap_outside_the_well_fails(built, tmp_path):
    gds = damaged(built / "mb_tap.gds", tmp_path / "t.gds", drop=lambda p: (p.layer, p.datatype) == (64, 20))
    problems = taps.check(gds, "mb_tap")
    # without the n-well the n+ tap reads as a p+ tap: outside p+ implant and on the VDD rail
    assert any("not inside its implant" in p for p in problems)


def test_missing_and_garbled_gds_cannot_pass(built, tmp_path):
    missing = subprocess.run(CHECK + [str(tmp_path / "none.gds"), "mb_tap"], capture_output=True, text=True)
    assert missing.returncode == 2 and "cannot check" in missing.stdout
    garbled = garbled_gds(tmp_path / "garbled.gds")
    result = subprocess.run(CHECK + [str(garbled), "mb_tap"], capture_output=True, text=True)
    assert result.returncode == 2, result.stdout
    wrong_cell = subprocess.run(CHECK + [str(built / "mb_tap.gds"), "nocell"], capture_output=True, text=True)
    assert wrong_cell.returncode == 2
