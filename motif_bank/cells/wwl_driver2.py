"""mb_wwldrv2: the write port's pair of word-line drivers, mb_wldrv2's circuit and row with its word lines
leaving at the bitcell's WWL heights (architecture, section 3: WWL = decode(WA_q) & WEN_q & !CLK & !CLKD).

The macro takes EN1 = WEN_q and EN2 = PHL (from mb_clkd), so that WWL rises after the delayed fall and
falls with the next rising CLK; it stands at the array's left edge, WL0 and WL1 leaving through its right
edge on met1. The schematic is mb_wldrv2's template under this name; the lanes are mb_wldrv2's.
"""
from motif_bank import netlist
from motif_bank.cells import bit8t, wl_driver2
from motif_bank.primitives import gate_row as gr

NAME = "mb_wwldrv2"
PORTS = wl_driver2.PORTS
SIZES = dict(wl_driver2.SIZES)


def schematic(sizes=SIZES):
    wl_driver2.check(sizes)
    return netlist.render("mb_wldrv2", subckt=NAME, **sizes,
                          use="The write port takes EN1 = WEN_q and EN2 = PHL: WWL = decode(WA_q) & WEN_q & PHL.",
                          gates="16 bitcells' two write access gates each")


def layout(sizes=SIZES):
    wl_driver2.check(sizes)
    rows = wl_driver2.heights("WWL")
    return gr.gate_row(NAME, wl_driver2.lanes(sizes), sizes["wn"], sizes["wp"], PORTS, l=sizes["l"],
                       side={"WL0": rows[0], "WL1": rows[1]}, min_height=round(2 * bit8t.layout().height, 3))
