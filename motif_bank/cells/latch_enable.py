"""mb_phlr: the enable of the read port's input latches, PHL = !(CLK | CLKD) (architecture, section 3;
design review, finding R3), one NOR2 in a gate row as tall as mb_latch, so that it abuts their strip.

mb_clkd's PHL also drives the sixteen write word-line drivers across the macro, and through that load
and its two buffer stages it fell more than 0.3 ns after CLK rose at ss, 1.62 V: the RA latches were
still open when RA changed at its hold limit, and a second read word line rose (the access bench on the
extracted mb_rf16x16, doc/rf16x16.md). This NOR serves the five latches alone: CLK rising turns on its
nfet, one stage, so the latches close with the rising edge. The schematic is the template
mb_phlr.spice.j2; the lanes are the layout.
"""
from motif_bank.cells import latch
from motif_bank.primitives import gate_row as gr

NAME = "mb_phlr"
PORTS = "CLK CLKD PHL VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15}


def check(sizes):
    pass


def lanes(sizes=SIZES):
    # the NOR in two islands, so that the router finds room for a via on each of CLK, CLKD and PHL
    # (one island puts the three pins within 1.7 um on two neighbouring tracks): parallel nfets; series
    # pfets PHL - CLK - nrp - CLKD - VDD, CLK's next to the output
    return [("c", "PHL", "PHL"), ("g", "CLK", "CLK"), ("c", "VSS", "nrp"), ("b",),
            ("c", "VSS", "nrp"), ("g", "CLKD", "CLKD"), ("c", "PHL", "VDD")]


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check,
                                  min_height=latch.layout().height)
