"""mb_wrdrv: the write driver of one column, WBL = D and WBLB = !D (architecture, section 3), one gate row.

D is the column's WD flip-flop output. It first passes two inverters of long gates (dd = D, later), so
that a new word reaches the bit lines only after the written row's WWL has fallen at CLK rising (design
review, finding R5: the flip-flop's clock-to-output alone is shorter than WWL's fall); the data has the
whole high phase to arrive. Each output drives a bit line of 16 access drains and its met2, and its nfet
pulls the written cell's high side down through the access device. The bit lines are driven in every
cycle; only the row whose WWL is high takes them. The schematic is the template mb_wrdrv.spice.j2; the
lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_wrdrv"
PORTS = "D WBL WBLB VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "hold_l": 0.8, "hold_fingers": 1, "in_n_fingers": 1,
         "in_p_fingers": 1, "out_n_fingers": 2, "out_p_fingers": 2}


def check(sizes):
    for key in ("hold_fingers", "in_n_fingers", "in_p_fingers"):
        if sizes[key] != 1:
            raise ValueError(f"{NAME}: {key} = {sizes[key]}; the drawn row has one finger there")
    if sizes["out_n_fingers"] != sizes["out_p_fingers"] or sizes["out_n_fingers"] % 2:
        raise ValueError(f"{NAME}: out_n_fingers = out_p_fingers, an even count (paired n and p fingers; a shared supply contact)")


def lanes(sizes=SIZES):
    out, hold = sizes["out_n_fingers"], sizes["hold_l"]
    delay = [lane + (hold,) if lane[0] == "g" else lane for lane in gr.flip(gr.inv("D", "d1")) + gr.inv("d1", "dd")[1:]]
    return gr.join(delay, gr.flip(gr.inv("dd", "n1")) + gr.inv("n1", "WBL", out)[1:], gr.inv("dd", "WBLB", out))


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
