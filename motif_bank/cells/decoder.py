"""mb_dec4x16: the 4-to-16 decoder, DEC<i> high when A = i, A0 the LSB (architecture, section 3: one
decoder cell, an instance for each port, each fed at its own inputs), one gate row.

Inverters give !A0..!A3; two 2-to-4 predecoders of NOR2 gates (p0_j high when A1 A0 = j, p1_j when
A3 A2 = j); DEC<i> = INV(NAND2(p0_(i % 4), p1_(i / 4))). The schematic is the template
mb_dec4x16.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_dec4x16"
PORTS = [f"A{k}" for k in range(4)] + [f"DEC{i}" for i in range(16)] + ["VDD", "VSS"]

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "inv_n_fingers": 1, "inv_p_fingers": 1,
         "nor_n_fingers": 1, "nor_p_fingers": 1, "nand_n_fingers": 1, "nand_p_fingers": 1,
         "out_n_fingers": 1, "out_p_fingers": 1}


def check(sizes):
    for key, value in sizes.items():
        if key.endswith("_fingers") and value != 1:
            raise ValueError(f"{NAME}: {key} = {value}; the drawn row has one finger a device")


def literal(k, true):
    return f"A{k}" if true else f"ab{k}"


def lanes(sizes=SIZES):
    parts = []
    for k in range(0, 4, 2):  # address inverters, two to a shared supply contact
        parts.append(gr.flip(gr.inv(f"A{k}", f"ab{k}")) + gr.inv(f"A{k + 1}", f"ab{k + 1}")[1:])
    for p in range(2):
        for j in range(4):
            # p<p>_j = NOR(lit(A<2p+1>), lit(A<2p>)), the true input where bit j is 0; the LSB's pfet at the output
            hi, lo = literal(2 * p + 1, j < 2), literal(2 * p, j % 2 == 0)
            parts.append(gr.nor([lo, hi], f"p{p}_{j}"))
    for i in range(16):
        word = gr.nand([f"p0_{i % 4}", f"p1_{i // 4}"], f"decb{i}")
        parts.append(word)
        parts.append(gr.inv(f"decb{i}", f"DEC{i}"))
    return gr.join(*parts)


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
