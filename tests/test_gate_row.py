"""The gate row (motif_bank/primitives/gate_row.py): lane lists of the common gates, the routing plan
(which net takes a low or a high track, joins, track sharing), refused inputs, and the drawn geometry of
the write port's cells (every port pinned, split gates' n half below their p half).
Signoff's drc, lvs and pex judge the drawn cells themselves (signoff/rf16x16.toml)."""
import gdstk
import pytest

from motif_bank import cells
from motif_bank.primitives import gate_row as gr

WRITE_PORT = ["mb_dff", "mb_clkd", "mb_dec4x16", "mb_wldrv", "mb_wrdrv"]
READ_PORT = ["mb_latch", "mb_rdctl", "mb_rbl", "mb_rdlat", "mb_wldrv2"]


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
    ([("c", "VSS", "VDD"), ("g", "A", None), ("c", "Y", "Y")], "with a gate at least"),
    ([("c", "VSS", None), ("g", None, None), ("c", "Y", "Y")], "nothing on either row"),
    ([("c", "VSS", "VDD"), ("x", "A", "A"), ("c", "Y", "Y")], "is not"),
])
def test_refused_lanes(lanes, message):
    with pytest.raises(gr.RowError, match=message):
        gr.plan(lanes, ["A", "Y"])


def test_nets_that_differ_in_case_only_are_refused():
    with pytest.raises(gr.RowError, match="differ in case only"):
        gr.plan(gr.flip(gr.inv("EN", "enb")) + gr.inv("enb", "en")[1:], ["EN", "en"])


def test_a_port_on_no_lane_is_refused():
    with pytest.raises(gr.RowError, match="port Z"):
        gr.plan(gr.inv("A", "Y"), ["A", "Y", "Z"])


def test_a_device_below_the_model_bin_is_refused():
    with pytest.raises(ValueError, match="no model"):
        gr.gate_row("thin", gr.inv("A", "Y"), 0.40, 1.0, ["A", "Y"])


@pytest.mark.parametrize("name", WRITE_PORT + READ_PORT)
def test_port_cell_pins_every_port(name, tmp_path):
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
    ("mb_clkd", "delay_stages", 3), ("mb_dec4x16", "nand_n_fingers", 2), ("mb_latch", "in_fingers", 3),
    ("mb_rdctl", "nor_fingers", 2), ("mb_rbl", "keeper_l", 0.1), ("mb_rdlat", "drv_fingers", 3),
    ("mb_wldrv2", "nand_fingers", 2)])
def test_sizes_the_row_cannot_draw_are_refused(name, key, value):
    module = cells.module(name)
    with pytest.raises(ValueError, match=key):
        module.layout(dict(module.SIZES, **{key: value}))


# --- cells that abut in the register file's pitch (issue 9): one-sided devices, exits, through lines,
# joins in a free lane, side exits

# a precharge pfet and a keeper with no nfet in their lanes, then an inverter: RBL in at the bottom,
# SB out at the top, PHLB through the cell
COLUMN = [("c", None, "VDD"), ("g", None, "PHLB"), ("c", None, "RBL"), ("g", None, "SB", 1.0),
          ("c", "VSS", "VDD"), ("g", "RBL", "RBL"), ("c", "SB", "SB")]
COLUMN_PORTS = ["RBL", "PHLB", "SB", "VDD", "VSS"]


def test_one_sided_lanes_make_one_sided_islands():
    assert gr.islands(COLUMN, 1) == [[4, 5, 6]]
    assert gr.islands(COLUMN, 2) == [[0, 1, 2, 3, 4, 5, 6]]


def test_exits_take_the_edge_tracks_and_through_lines_the_width():
    d = gr.gate_row("column", COLUMN, 0.65, 0.84, COLUMN_PORTS, exits={"RBL": ("bottom", 3.96), "SB": ("top", 1.5)},
                    through=["PHLB"], width=4.25)
    low, high = d.tracks["low"], d.tracks["high"]
    assert low[0][1] == ["RBL"] and high[-1][1] == ["SB"]
    assert d.width == 4.25
    # PHLB's met2 runs edge to edge; RBL's stub reaches the bottom edge at x = 3.96, SB's the top at 1.5
    boxes = [tuple(round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top))
             for b in d.cell.shapes(d.layer("met2")).each() for b in [b.bbox()]]
    y_phlb = next(y for y, nets in low if "PHLB" in nets)
    assert any(x0 == 0 and x1 == 4.25 and y0 < y_phlb < y1 for x0, y0, x1, y1 in boxes)
    assert any(y0 == 0 and x0 < 3.96 < x1 for x0, y0, x1, y1 in boxes)
    assert any(y1 == d.height and x0 < 1.5 < x1 for x0, y0, x1, y1 in boxes)


def test_a_cell_narrower_or_shorter_than_its_content_is_refused():
    with pytest.raises(gr.RowError, match="wide at least"):
        gr.gate_row("column", COLUMN, 0.65, 0.84, COLUMN_PORTS, width=3.0)
    with pytest.raises(gr.RowError, match="tall at least"):
        gr.gate_row("column", COLUMN, 0.65, 0.84, COLUMN_PORTS, min_height=3.0)


def test_two_exits_to_one_edge_that_overlap_are_refused():
    with pytest.raises(gr.RowError, match="do not fit one track"):
        gr.plan(COLUMN, COLUMN_PORTS, exits={"RBL": ("bottom", 3.96), "SB": ("bottom", 3.5)})


# a latch whose enables EN, ENB cross in two split lanes: each needs a low and a high track, and joins
# them in a free contact lane (lane 4 holds inner nodes, lanes 6 and 10 supplies only)
LATCH = [("c", "D", "D"), ("g", "EN", "ENB"), ("c", "m", "m"), ("g", "ENB", "EN"), ("c", "fbn", "fbp"),
         ("g", "Q", "Q"), ("c", "VSS", "VDD"), ("g", "m", "m"), ("c", "Q", "Q"), ("g", "m", "m"), ("c", "VSS", "VDD")]


def test_crossed_enables_join_in_free_lanes():
    routed, taps, tracks, _ = gr.plan(LATCH, ["D", "EN", "ENB", "Q"], through=["EN", "ENB"])
    joins = {routed[i][0][1]: i for i in routed if routed[i][0][0] == "join"}
    assert set(joins) == {"EN", "ENB"} and set(joins.values()) <= {4, 6, 10}
    assert all(taps[i] == {net: ["low", "high"]} for net, i in joins.items())


def test_no_free_lane_to_join_is_refused():
    crossed = [("c", "D", "D"), ("g", "EN", "ENB"), ("c", "m", "m"), ("g", "ENB", "EN"), ("c", "Q", "Q")]
    with pytest.raises(gr.RowError, match="no lane can join"):
        gr.plan(crossed, ["D", "EN", "ENB", "Q", "m"])


# two word-line drivers in two bitcell rows (4.91 um): WL0 and WL1 leave at the right edge on met1
PAIR = gr.join(gr.flip(gr.nand(["EN2", "EN1", "SEL0"], "wlb0")), gr.inv("wlb0", "WL0", 2),
               gr.flip(gr.nand(["EN2", "EN1", "SEL1"], "wlb1")), gr.inv("wlb1", "WL1", 2))
PAIR_PORTS = ["SEL0", "SEL1", "EN1", "EN2", "WL0", "WL1", "VDD", "VSS"]


def test_side_exits_reach_the_right_edge_at_their_heights():
    d = gr.gate_row("pair", PAIR, 0.42, 0.42, PAIR_PORTS, side={"WL0": 1.48, "WL1": 3.43}, min_height=4.91)
    assert d.height == 4.91
    met1 = [tuple(round(v / 1000, 3) for v in (b.left, b.bottom, b.right, b.top))
            for b in d.cell.shapes(d.layer("met1")).each() for b in [b.bbox()]]
    for y in (1.48, 3.43):
        assert any(x1 == d.width and round(y0 + 0.115, 3) == y and round(y1 - 0.115, 3) == y for x0, y0, x1, y1 in met1)
    # a side exit's track keeps the rest of its row free to its right
    for y, nets in d.tracks["low"]:
        for net in ("WL0", "WL1"):
            if net in nets:
                assert nets[-1] == net


def test_side_exits_that_meet_in_every_order_are_refused():
    # both heights on the other's track: each met2 track runs past the other's stack pad
    probe = gr.gate_row("pair", PAIR, 0.42, 0.42, PAIR_PORTS, side={"WL0": 1.48, "WL1": 3.43}, min_height=4.91)
    y = {net: yt for yt, nets in probe.tracks["low"] for net in nets}
    with pytest.raises(gr.RowError, match="meet in every order"):
        gr.gate_row("pair", PAIR, 0.42, 0.42, PAIR_PORTS, side={"WL0": y["WL1"], "WL1": y["WL0"]}, min_height=4.91)


def test_read_column_cells_take_the_bitcell_pitch_and_meet_at_sb():
    from motif_bank.cells import bit8t, read_bitline, read_latch
    cell = bit8t.layout()
    rbl, rdlat = read_bitline.layout(), read_latch.layout()
    assert rbl.width == rdlat.width == cell.width
    # RBL leaves mb_rbl under the bitcell's RBL; SB leaves mb_rbl and enters mb_rdlat at one x
    (_, (x0, _, x1, _)), = cell.pins["RBL"]
    assert read_bitline.pin_x("RBL") == round((x0 + x1) / 2, 3)
    assert read_bitline.SB_X == 0.6


def test_word_line_pair_takes_two_rows_and_the_rwl_heights():
    from motif_bank.cells import bit8t, wl_driver2
    cell = bit8t.layout()
    d = wl_driver2.layout()
    assert d.height == round(2 * cell.height, 3)
    (_, (_, y0, _, y1)), = cell.pins["RWL"]
    assert wl_driver2.heights("RWL") == (round((y0 + y1) / 2, 3), round(2 * cell.height - (y0 + y1) / 2, 3))
