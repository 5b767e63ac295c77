"""mb_rdlat: the bottom of a read column, pitch-matched to the bitcell (architecture, section 3), one
gate row 4.25 um wide: the RD latch, transparent while RE = CLK & REN_l is high (a transmission gate
SB -> m, the feedback a clocked inverter RD -> m while RE is low), and the RD driver m -> RD for the
20 fF of the interface. RD = !SB = the RBL level = the stored Q.

It stands under mb_rbl, sharing its VDD rail: SB enters through the top edge at read_bitline.SB_X, RD
leaves through the bottom edge; RE and REB run through the whole width (lines of the row of columns),
each joined low to high in a free lane. The schematic is the template mb_rdlat.spice.j2; the lanes are
the layout.
"""
from motif_bank.cells import bit8t, read_bitline
from motif_bank.primitives import gate_row as gr

NAME = "mb_rdlat"
PORTS = "SB RE REB RD VDD VSS".split()
RD_X = 3.1  # where RD leaves through the bottom edge

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "drv_fingers": 2}


def check(sizes):
    if sizes["drv_fingers"] != 2:
        raise ValueError(f"{NAME}: drv_fingers = {sizes['drv_fingers']}; the drawn row has two (the pitch holds no more)")


def lanes(sizes=SIZES):
    return [("c", "SB", "SB"), ("g", "RE", "REB"), ("c", "m", "m"),            # transmission gate
            ("g", "REB", "RE"), ("c", "fbn", "fbp"), ("g", "RD", "RD"),         # feedback RD -> m
            ("c", "VSS", "VDD")] + gr.inv("m", "RD", sizes["drv_fingers"])[1:]  # driver m -> RD


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check,
                                  exits={"SB": ("top", read_bitline.SB_X), "RD": ("bottom", RD_X)},
                                  through=["RE", "REB"], width=bit8t.layout().width)
