"""mb_latch: a static D latch of the read port's inputs RA[3:0] and REN, open while CLK and CLKD are both low
(architecture, section 3), one gate row.

Its enables are its own: phl = !(CLK | CLKD), a NOR, and phlb = !phl, so that it opens on the delayed fall
and closes on the undelayed rise one and two gates after CLK, with no wire across the macro between
(design review, findings R3 and H1). The input is a clocked inverter D -> m, pull-up through pfets on D
and phlb, pull-down through nfets on phl and D: an input that changes at the hold must first cross a
threshold, and finds both paths cut. The feedback, a clocked inverter Q -> m on the same two enables,
holds m while the latch is closed, for any length of high phase; the output inverter m -> Q drives the
decoder or the word-line gates. CLK and CLKD run through the cell on their own tracks, so that abutted
latches share them. The schematic is the template mb_latch.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_latch"
PORTS = "D CLK CLKD Q VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "in_fingers": 2, "q_fingers": 2}


def check(sizes):
    if sizes["in_fingers"] != 2:
        raise ValueError(f"{NAME}: in_fingers = {sizes['in_fingers']}; the drawn input stage has two fingers a device")
    if sizes["q_fingers"] < 1:
        raise ValueError(f"{NAME}: q_fingers must be 1 or more")


def lanes(sizes=SIZES):
    enables = gr.join(gr.nor(["CLK", "CLKD"], "phl"), gr.inv("phl", "phlb"))
    # feedback Q -> m: pfets on Q and phl, nfets on Q and phlb, the enables next to m
    feedback = [("c", "VSS", "VDD"), ("g", "Q", "Q"), ("c", "f2", "f1"), ("g", "phlb", "phl"), ("c", "m", "m")]
    # input D -> m, mirrored about its supply contact: each device two fingers, the enables next to m
    n = ["m", "phl", "i3", "D", "VSS", "D", "i3", "phl", "m"]
    p = ["m", "phlb", "i1", "D", "VDD", "D", "i1", "phlb", "m"]
    stage = [("c" if k % 2 == 0 else "g", a, b) for k, (a, b) in enumerate(zip(n, p))]
    return gr.join(enables, feedback, stage, gr.inv("m", "Q", sizes["q_fingers"]))


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check, through=["CLK", "CLKD"])
