"""mb_wrdrv: the write driver of one column, WBL = D and WBLB = !D (architecture, section 3), one gate row.

D is the column's WD flip-flop output. Each output drives a bit line of 16 access drains and its met2,
and its nfet pulls the written cell's high side down through the access device. The bit lines are
driven in every cycle; only the row whose WWL is high takes them. The schematic is the template
mb_wrdrv.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_wrdrv"
PORTS = "D WBL WBLB VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "in_n_fingers": 1, "in_p_fingers": 1,
         "out_n_fingers": 2, "out_p_fingers": 2}


def check(sizes):
    if sizes["in_n_fingers"] != 1 or sizes["in_p_fingers"] != 1:
        raise ValueError(f"{NAME}: the drawn input inverter has one finger")
    if sizes["out_n_fingers"] != sizes["out_p_fingers"] or sizes["out_n_fingers"] % 2:
        raise ValueError(f"{NAME}: out_n_fingers = out_p_fingers, an even count (paired n and p fingers; a shared supply contact)")


def lanes(sizes=SIZES):
    out = sizes["out_n_fingers"]
    return gr.join(gr.flip(gr.inv("D", "n1")), gr.inv("n1", "WBL", out), gr.inv("D", "WBLB", out))


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
