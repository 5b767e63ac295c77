"""mb_wldrv: a word-line driver, WL = SEL & EN1 & EN2 (architecture, section 3), one gate row.

The write port takes EN1 = WEN_q and EN2 = PHL (= !CLK & !CLKD, from mb_clkd), so that WWL rises
after the delayed fall and falls with the next rising CLK; the read port will take EN1 = REN_l and
EN2 = CLK. A NAND3 (EN2 next to the output, so that the enable that ends the pulse switches the
stack's top) and the inverter that drives the word line: 16 bitcells' two access gates each and the
row's met1. The schematic is the template mb_wldrv.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_wldrv"
PORTS = "SEL EN1 EN2 WL VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "nand_n_fingers": 1, "nand_p_fingers": 1,
         "drv_n_fingers": 3, "drv_p_fingers": 3}


def check(sizes):
    if sizes["nand_n_fingers"] != 1 or sizes["nand_p_fingers"] != 1:
        raise ValueError(f"{NAME}: the drawn NAND3 has one finger a device")
    if sizes["drv_n_fingers"] != sizes["drv_p_fingers"]:
        raise ValueError(f"{NAME}: a gate row pairs n and p fingers: drv_n_fingers = drv_p_fingers")


def lanes(sizes=SIZES):
    return gr.join(gr.flip(gr.nand(["EN2", "EN1", "SEL"], "wlb")), gr.inv("wlb", "WL", sizes["drv_n_fingers"]))


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
