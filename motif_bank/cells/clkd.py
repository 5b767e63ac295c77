"""mb_clkd: the self-timed delayed clock CLKD and the low-phase enable PHL = !CLK & !CLKD
(architecture, section 3: the ordered falling edge; design review, findings O1 and R3), one gate row.

CLKD is CLK through an even chain of long-channel inverters. PHL is a NOR of CLK and CLKD, buffered by
two inverters: it rises after the delayed fall and falls with the undelayed rise, so that precharge,
WWL and the RA/REN latches, which all take it, start after the read word line and the RD latch have
closed and end when CLK rises. One instance serves both ports. The schematic is the template
mb_clkd.spice.j2; the lanes are the layout.
"""
from motif_bank.primitives import gate_row as gr

NAME = "mb_clkd"
PORTS = "CLK CLKD PHL VDD VSS".split()

SIZES = {"wn": 0.65, "wp": 1.0, "l": 0.15, "delay_stages": 4, "delay_l": 0.5, "delay_fingers": 1,
         "nor_n_fingers": 1, "nor_p_fingers": 1, "buf1_n_fingers": 1, "buf1_p_fingers": 1,
         "buf2_n_fingers": 3, "buf2_p_fingers": 3}


def check(sizes):
    if sizes["delay_stages"] < 2 or sizes["delay_stages"] % 2:
        raise ValueError(f"{NAME}: delay_stages = {sizes['delay_stages']}; an even count, 2 or more")
    for key in ("delay_fingers", "nor_n_fingers", "nor_p_fingers", "buf1_n_fingers", "buf1_p_fingers"):
        if sizes[key] != 1:
            raise ValueError(f"{NAME}: {key} = {sizes[key]}; the drawn row has one finger there")
    if sizes["buf2_n_fingers"] != sizes["buf2_p_fingers"]:
        raise ValueError(f"{NAME}: a gate row pairs n and p fingers: buf2_n_fingers = buf2_p_fingers")


def lanes(sizes=SIZES):
    stages = sizes["delay_stages"]
    names = ["CLK"] + [f"d{i}" for i in range(1, stages)] + ["CLKD"]
    parts = []
    for i in range(0, stages, 2):  # two inverters share their supply contact
        a, b, c = names[i], names[i + 1], names[i + 2]
        pair = gr.flip(gr.inv(a, b)) + gr.inv(b, c)[1:]
        parts.append([lane if lane[0] != "g" else lane + (sizes["delay_l"],) for lane in pair])
    parts.append(gr.nor(["CLK", "CLKD"], "phln"))
    parts.append(gr.flip(gr.inv("phln", "phlb")) + gr.inv("phlb", "PHL", sizes["buf2_n_fingers"])[1:])
    return gr.join(*parts)


schematic, layout = gr.cell_views(NAME, PORTS, SIZES, lanes, check)
