"""mb_rdctl: the read port's column controls (architecture, section 3), one gate row.

PHLB = CLK | CLKD gates the 16 RBL precharge pfets: low, precharging, exactly while PHL = !CLK & !CLKD
is high, so precharge starts on the delayed fall and ends on the undelayed rise (design review, O1, R3).
RE = CLK & REN_L opens the 16 RD latches in the high phase of a read cycle only (S1); REB = !RE. The
schematic is the template mb_rdctl.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_rdctl"
PORTS = "CLK CLKD REN_L PHLB RE REB VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "nor_fingers": 1, "phlb_fingers": 4, "nand_fingers": 1,
         "re_fingers": 4, "reb_fingers": 4}


def check(sizes):
    for key in ("nor_fingers", "nand_fingers"):
        if sizes[key] != 1:
            raise ValueError(f"{NAME}: {key} = {sizes[key]}; the drawn row has one finger there")
    for key in ("phlb_fingers", "re_fingers", "reb_fingers"):
        if sizes[key] < 1:
            raise ValueError(f"{NAME}: {key} must be 1 or more")


def lanes(sizes=SIZES):
    precharge = gr.nor(["CLK", "CLKD"], "phl") + [("b",)] + gr.inv("phl", "PHLB", sizes["phlb_fingers"])
    enable = gr.join(gr.nand(["CLK", "REN_L"], "reb0"), gr.inv("reb0", "RE", sizes["re_fingers"]),
                     gr.inv("RE", "REB", sizes["reb_fingers"]))
    return gr.join(precharge, enable)


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
