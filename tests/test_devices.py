"""motif_bank.devices: sizes the models allow, and what mos() draws."""
import klayout.db as db
import pytest

from motif_bank import devices, tech
from motif_bank.draw import Drawing


def region(d, name):
    return db.Region(d.cell.begin_shapes_rec(d.layer(name)))


@pytest.mark.parametrize("kind, w, fingers", [("nfet", 1.0, 3), ("pfet", 0.84, 2), ("nfet", 0.42, 1)])
def test_mos_draws_one_gate_a_finger_of_width_w(kind, w, fingers):
    d = Drawing("m")
    straps = devices.mos(d, kind, w, 0.15, fingers)
    gates = (region(d, "poly") & region(d, "diff")).merged()
    assert gates.count() == fingers
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (150, round(w * 1000))
    assert len(straps["S"]) + len(straps["D"]) == fingers + 1
    assert region(d, "tap").count() == 1
    assert (not region(d, "nwell").is_empty()) == (kind == "pfet")


@pytest.mark.parametrize("w, l", [(0.415, 0.15), (0.42, 0.145)])
def test_sizes_below_the_model_bins_are_refused(w, l):
    with pytest.raises(ValueError):
        devices.mos(Drawing("m"), "nfet", w, l)


def test_smallest_legal_device_is_drawn():
    devices.mos(Drawing("m"), "pfet", devices.W_MIN_UM, devices.L_MIN_UM)


def test_unknown_kind_and_no_finger_are_refused():
    with pytest.raises(ValueError):
        devices.mos(Drawing("m"), "nokit_fet", 1.0, 0.15)
    with pytest.raises(ValueError):
        devices.mos(Drawing("m"), "nfet", 1.0, 0.15, fingers=0)


def test_fingers_on_a_narrow_device_are_refused():
    # two met1 buses do not fit over 0.42 um straps
    with pytest.raises(ValueError):
        devices.mos(Drawing("m"), "nfet", 0.42, 0.15, fingers=2)


def test_slots_follow_the_kit_rules():
    assert devices.contact_slot() == pytest.approx(tech.rule("licon.1") + 2 * tech.rule("licon.11"))
    assert devices.open_slot() >= tech.rule("poly.2")
