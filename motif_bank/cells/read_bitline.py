"""mb_rbl: the top of a read column, pitch-matched to the bitcell (architecture, section 3), one gate row
4.25 um wide: the RBL precharge pfet (gate PHLB, low while !CLK & !CLKD), the weak keeper (a long pfet,
gate SB) that holds a high RBL against the column's leakage for any length of high phase (design
review, S2, R1), and the single-ended sense inverter RBL -> SB.

The cell stands under the array flipped in Y, so that its VSS rail meets the array's: RBL leaves
through its bottom edge (the array side) at the bitcell's RBL, SB through its top edge to mb_rdlat;
PHLB runs through the whole width, a line of the row of columns. Odd columns mirror it in X with the
bitcell. The schematic is the template mb_rbl.spice.j2; the lanes are the layout.
"""
from motif_bank.cells import bit8t
from motif_bank.primitives import gate_row as gr

NAME = "mb_rbl"
PORTS = "RBL PHLB SB VDD VSS".split()
SB_X = 0.6  # where SB crosses to mb_rdlat (read_latch.SB_X)

# The keeper 0.84/1.0 holds RBL within 1 mV of vdd at the operating point with CLK high and 15 rows
# storing 0, at every corner, and every 0.42/0.15 read stack overpowers it; L = 0.5 slows a read by the
# fight, 2.0 by its gate load on SB. The sense nfet at the narrowest width raises its trip point, so
# SB rises sooner as RBL falls (schematic, 21 corners, the read column's sizing runs of issue 9).
SIZES = {"wn": 0.42, "wp": 0.84, "l": 0.15, "keeper_l": 1.0}


def pin_x(name):
    """x of the centre of the bitcell's met2 pin NAME (RBL, WBL, WBLB)."""
    (_, (x0, _, x1, _)), = bit8t.layout().pins[name]
    return round((x0 + x1) / 2, 3)


def check(sizes):
    if sizes["keeper_l"] < sizes["l"]:
        raise ValueError(f"{NAME}: keeper_l = {sizes['keeper_l']}; the keeper is a long device")


def lanes(sizes=SIZES):
    return [("c", None, "VDD"), ("g", None, "PHLB"), ("c", None, "RBL"), ("g", None, "SB", sizes["keeper_l"]),
            ("c", "VSS", "VDD"), ("g", "RBL", "RBL"), ("c", "SB", "SB")]


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check,
                                  exits={"RBL": ("bottom", pin_x("RBL")), "SB": ("top", SB_X)},
                                  through=["PHLB"], width=bit8t.layout().width)
