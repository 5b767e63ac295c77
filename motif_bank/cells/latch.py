"""mb_latch: a static D latch, transparent while EN is high (architecture, section 3), one gate row.

The read port's RA[3:0] and REN pass one each with EN = PHL = !CLK & !CLKD (from mb_clkd): open from the
delayed fall to the undelayed rise, so RA_l and REN_l stand still through the high phase and no latch
is open past CLK rising (design review, finding R3). Local enable inverters enb = !EN, en = !enb;
transmission gate D -> m; inverter m -> mb; clocked-inverter feedback mb -> m while EN is low; output
inverter mb -> Q. The schematic is the template mb_latch.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_latch"
PORTS = "D EN Q VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "en_fingers": 1, "tg_fingers": 1, "inv_fingers": 1,
         "fb_fingers": 1, "q_fingers": 2}


def check(sizes):
    for key in ("en_fingers", "tg_fingers", "inv_fingers", "fb_fingers"):
        if sizes[key] != 1:
            raise ValueError(f"{NAME}: {key} = {sizes[key]}; the drawn row has one finger there")
    if sizes["q_fingers"] < 1:
        raise ValueError(f"{NAME}: q_fingers must be 1 or more")


def lanes(sizes=SIZES):
    enables = gr.flip(gr.inv("EN", "enb")) + gr.inv("enb", "enp")[1:]  # not "en": SPICE names are case-blind
    core = [("c", "D", "D"), ("g", "enp", "enb"), ("c", "m", "m"),             # transmission gate
            ("g", "enb", "enp"), ("c", "fbn", "fbp"), ("g", "mb", "mb"),        # feedback mb -> m
            ("c", "VSS", "VDD")] + gr.inv("mb", "Q", sizes["q_fingers"])[1:]    # mb -> Q
    return gr.join(enables, core, gr.inv("m", "mb"))


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
