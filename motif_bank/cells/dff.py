"""mb_dff: the write port's input flip-flop (architecture, section 3: WEN, WA and WD are sampled at
the rising edge of CLK and held for the whole cycle), drawn as one gate row.

Static master-slave: clock inverters ckb = !CLK, ck = !ckb; master transmission gate D -> m open while
CLK is low, inverter m -> mb, clocked-inverter feedback mb -> m while CLK is high; slave transmission
gate mb -> s open while CLK is high, inverter s -> Q, clocked-inverter feedback Q -> s while CLK is
low. Both loops are static, so either phase may last any time. The schematic is the template
mb_dff.spice.j2; the lanes below are the layout, written apart from it (LVS compares the two).
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_dff"
PORTS = "D CLK Q VDD VSS".split()

# um; n and p fingers are equal (a gate row pairs them), strength set by the widths and the count.
# Q drives WEN_q's 16 word-line driver inputs and about 40 um of wire: three fingers.
SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "ck_fingers": 1, "tg_fingers": 1, "inv_fingers": 1,
         "fb_fingers": 1, "q_fingers": 3}


def check(sizes):
    for key in ("ck_fingers", "tg_fingers", "inv_fingers", "fb_fingers"):
        if sizes[key] != 1:
            raise ValueError(f"{NAME}: {key} = {sizes[key]}; the drawn row has one finger there")
    if sizes["q_fingers"] < 1:
        raise ValueError(f"{NAME}: q_fingers must be 1 or more")


def lanes(sizes=SIZES):
    clocks = gr.flip(gr.inv("CLK", "ckb")) + gr.inv("ckb", "ck")[1:]
    core = [("c", "D", "D"), ("g", "ckb", "ck"), ("c", "m", "m"),            # master gate
            ("g", "ck", "ckb"), ("c", "fb1n", "fb1p"), ("g", "mb", "mb"),     # master feedback
            ("c", "VSS", "VDD"), ("g", "m", "m"), ("c", "mb", "mb"),         # m -> mb
            ("g", "ck", "ckb"), ("c", "s", "s"),                             # slave gate
            ("g", "ckb", "ck"), ("c", "fb2n", "fb2p"), ("g", "Q", "Q"),       # slave feedback
            ("c", "VSS", "VDD")]
    core += gr.inv("s", "Q", sizes["q_fingers"])[1:]                          # s -> Q
    return gr.join(clocks, core)


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
