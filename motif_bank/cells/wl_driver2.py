"""mb_wldrv2: two word-line drivers pitch-matched to two bitcell rows (architecture, section 3), one
gate row 2 x 2.455 um tall: WLk = SELk & EN1 & EN2 (a NAND3 with EN2 next to the output, and an
inverter of drv_fingers fingers for 16 bitcells' access gates and the row's met1).

WL0 and WL1 leave through the right edge on met1 at the height of the bitcell's RWL in the two rows
(row 0 as drawn, row 1 mirrored in Y, as the tiler places them), so that the cell abuts the array's
left edge; the read port places it mirrored in X at the array's right edge (EN1 = REN_l, EN2 = CLK).
The schematic is the template mb_wldrv2.spice.j2; the lanes are the layout.
"""
from motif_bank.cells import bit8t
from motif_bank.primitives import gate_row as gr

NAME = "mb_wldrv2"
PORTS = "SEL0 SEL1 EN1 EN2 WL0 WL1 VDD VSS".split()

# The narrowest widths: two rows' height holds the taps, both rows and five tracks only so (wp = 0.6 needs
# 5.04 um). Three inverter fingers: CLK to RWL 0.39 ns at the worst corner against 0.45 with two
# (schematic, 21 corners, the read column's sizing runs of issue 9).
SIZES = {"wn": 0.42, "wp": 0.42, "l": 0.15, "nand_fingers": 1, "drv_fingers": 3}


def heights(pin="RWL"):
    """The centre of the bitcell's word line PIN in row 0 and in row 1 (mirrored in Y)."""
    cell = bit8t.layout()
    (_, (_, y0, _, y1)), = cell.pins[pin]
    y = round((y0 + y1) / 2, 3)
    return y, round(2 * cell.height - y, 3)


def check(sizes):
    if sizes["nand_fingers"] != 1:
        raise ValueError(f"{NAME}: nand_fingers = {sizes['nand_fingers']}; the drawn NAND3 has one finger a device")


def lanes(sizes=SIZES):
    drivers = []
    for k in range(2):
        drivers += [gr.flip(gr.nand(["EN2", "EN1", f"SEL{k}"], f"wlb{k}")), gr.inv(f"wlb{k}", f"WL{k}", sizes["drv_fingers"])]
    return gr.join(*drivers)


_rows = heights("RWL")
schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check, side={"WL0": _rows[0], "WL1": _rows[1]},
                                  min_height=round(2 * bit8t.layout().height, 3))
