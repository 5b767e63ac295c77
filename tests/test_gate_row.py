"""The gate row (motif_bank/primitives/gate_row.py): lane lists of the common gates, the routing plan
(which net takes a low or a high track, joins, track sharing), refused inputs, and the drawn geometry of
the write port's cells (every port pinned, split gates' n half below their p half).
Signoff's drc, lvs and pex judge the drawn cells themselves (signoff/rf16x16.toml)."""
import gdstk
import pytest

from motif_bank import cells
from motif_bank.primitives import gate_row as gr

WRITE_PORT = ["mb_dff", "mb_clkd", "mb_dec4x16", "mb_wldrv", "mb_wrdrv"]


def test_inverter_lanes():
    assert gr.inv("A", "Y") == [("c", "VSS", "VDD"), ("g", "A", "A"), ("c", "Y", "Y")]
    assert gr.inv("A", "Y", 2)[-1] == ("c", "VSS", "VDD")


def test_nand_is_series_n_parallel_p():
    lanes = gr.nand(["A", "B", "C"], "Y")
    assert lanes == [("c", "Y", "Y"), ("g", "A", "A"), ("c", "Y_n0", "VDD"), ("g", "B", "B"),
                     ("c", "Y_n1", "Y"), ("g", "C", "C"), ("c", "VSS", "VDD")]


def test_nor_is_parallel_n_series_p():
    lanes = gr.nor(["A", "B"], "Y")
    assert lanes == [("c", "Y", "Y"), ("g", "A", "A"), ("c", "VSS", "Y_p0"), ("g", "B", "B"), ("c", "Y", "VDD")]


def test_join_shares_a_common_contact_else_breaks():
    a, b = gr.flip(gr.inv("A", "Y")), gr.inv("B", "Z")
    assert gr.join(a, b) == a + b[1:]
    assert gr.join(gr.inv("A", "Y"), b) == gr.inv("A", "Y") + [("b",)] + b


# a transmission gate pair in two orders: X's n half and Y's p half in one lane, the other way round in
# the next gate lane; X and Y each have a spanning contact lane that joins their low and high tracks
TG_PAIR = gr.join(gr.inv("CLK", "X"), gr.flip(gr.inv("X", "Y")),
                  [("c", "D", "D"), ("g", "X", "Y"), ("c", "M", "M"), ("g", "Y", "X"), ("c", "E", "E")])


def test_split_gates_take_low_and_high_tracks():
    routed, taps, tracks, spans = gr.plan(TG_PAIR, ["CLK", "D", "E", "VDD", "VSS"])
    low = {net for nets in tracks["low"] for net in nets}
    high = {net for nets in tracks["high"] for net in nets}
    assert {"X", "Y"} <= low and {"X", "Y"} <= high
    assert not ({"D", "E", "M", "CLK"} & high)
    # the n half of each split gate on the low group, the p half on the high group
    split = [i for i, lane in enumerate(TG_PAIR) if lane[0] == "g" and lane[1] != lane[2]]
    assert [taps[i] for i in split] == [{"X": ["low"], "Y": ["high"]}, {"Y": ["low"], "X": ["high"]}]


def test_drawn_split_gate_has_n_contact_below_p_contact():
    d = gr.gate_row("tg_pair", TG_PAIR, 0.65, 1.0, ["CLK", "D", "E", "VDD", "VSS"])
    low = {net: y for y, nets in d.tracks["low"] for net in nets}
    high = {net: y for y, nets in d.tracks["high"] for net in nets}
    assert low["X"] < high["Y"] and low["Y"] < high["X"]
    assert max(low.values()) < min(high.values())


def test_a_net_with_low_and_high_needs_a_joining_lane():
    # X's n half and Y's p half share lanes both ways, and no lane holds X or Y alone
    lanes = [("c", "D", "D"), ("g", "X", "Y"), ("c", "M", "M"), ("g", "Y", "X"), ("c", "E", "E")]
    with pytest.raises(gr.RowError, match="no lane can join"):
        gr.plan(lanes, ["D", "E", "X", "Y"])


def test_tracks_shared_two_lanes_apart_not_one():
    # A on lanes 0 and 2, B on lanes 4 and 6: 2 lanes between spans, one track
    far = [("c", "A", "A"), ("g", "G", "G"), ("c", "A", "VDD"), ("g", "H", "H"), ("c", "B", "B"),
           ("g", "K", "K"), ("c", "B", "VDD")]
    _, _, tracks, _ = gr.plan(far, ["G", "H", "K"])
    assert ["A", "B"] in tracks["low"]
    # B from lane 3 (a gate): one lane after A's last, two tracks
    near = [("c", "A", "A"), ("g", "G", "G"), ("c", "A", "VDD"), ("g", "B", "B"), ("c", "VSS", "B")]
    _, _, tracks, _ = gr.plan(near, ["G", "B"])
    assert not any({"A", "B"} <= set(nets) for nets in tracks["low"])


@pytest.mark.parametrize("lanes, message", [
    ([("c", "VSS", "VDD"), ("c", "Y", "Y")], "alternate"),
    ([("g", "A", "A"), ("c", "Y", "Y")], "alternate"),
    ([("c", "VSS", "VDD"), ("g", "A", "A")], "alternate"),
    ([("c", "VDD", "VDD"), ("g", "A", "A"), ("c", "Y", "Y")], "n-row takes VSS"),
    ([("c", "VSS", "VDD"), ("g", "VDD", "VDD"), ("c", "Y", "Y")], "supply"),
    ([("c", "VSS", "VDD"), ("g", "A", None), ("c", "Y", "Y")], "both rows"),
    ([("c", "VSS", "VDD"), ("x", "A", "A"), ("c", "Y", "Y")], "is not"),
])
def test_refused_lanes(lanes, message):
    with pytest.raises(gr.RowError, match=message):
        gr.plan(lanes, ["A", "Y"])


def test_a_port_on_no_lane_is_refused():
    with pytest.raises(gr.RowError, match="port Z"):
        gr.plan(gr.inv("A", "Y"), ["A", "Y", "Z"])


def test_a_device_below_the_model_bin_is_refused():
    with pytest.raises(ValueError, match="no model"):
        gr.gate_row("thin", gr.inv("A", "Y"), 0.40, 1.0, ["A", "Y"])


@pytest.mark.parametrize("name", WRITE_PORT)
def test_write_port_cell_pins_every_port(name, tmp_path):
    module = cells.module(name)
    d = module.layout()
    gds = tmp_path / f"{name}.gds"
    d.write(gds)
    top = [c for c in gdstk.read_gds(str(gds)).cells if c.name == name][0]
    labels = {label.text for label in top.labels}
    assert labels == set(module.PORTS)
    # the schematic's subcircuit line names the same ports in the same order
    line = next(line for line in module.schematic().splitlines() if line.startswith(".subckt"))
    assert line.split()[2:] == module.PORTS


@pytest.mark.parametrize("name, key, value", [
    ("mb_dff", "tg_fingers", 2), ("mb_wldrv", "drv_p_fingers", 4), ("mb_wrdrv", "out_n_fingers", 3),
    ("mb_clkd", "delay_stages", 3), ("mb_dec4x16", "nand_n_fingers", 2)])
def test_sizes_the_row_cannot_draw_are_refused(name, key, value):
    module = cells.module(name)
    with pytest.raises(ValueError, match=key):
        module.layout(dict(module.SIZES, **{key: value}))
