"""mb_bit8t_4x4: a sample of mb_bit8t tiled 4 x 4 by the tiler, mirrored in X and Y, with a tap strap
column (mb_tapstrap) before column 0, after every 2 columns and after the last: three strap columns.

The strap columns' met2 join the VSS rails of rows 0, 2, 4 and the VDD rails of rows 1, 3 (rail rows
counted from the bottom edge), so the block has one VDD and one VSS (architecture, section 3: tap
straps at most 15 um from any device, supply on met1 rails and met2 straps). It replaces the hand
placement of the earlier mb_bit8t_2x2 sample.
"""
from motif_bank import netlist
from motif_bank.cells import bit8t
from motif_bank.primitives import tap_strap, tiler

NAME = "mb_bit8t_4x4"
ROWS, COLS, EVERY = 4, 4, 2
ROW_PORTS = ["WWL", "RWL"]
COL_PORTS = ["WBL", "WBLB", "RBL"]


def ports(rows=ROWS, cols=COLS):
    return tiler.ports(rows, cols, ROW_PORTS, COL_PORTS)


def layout(rows=ROWS, cols=COLS, every=EVERY, name=NAME):
    return tiler.tile(name, bit8t.layout(), rows, cols, strap=tap_strap.bitcell_strap(), every=every,
                      row_ports=ROW_PORTS, col_ports=COL_PORTS)


def schematic(rows=ROWS, cols=COLS, name=NAME):
    # the straps hold no device; each bitcell's bodies go to the supplies they tie to (VPB = VDD, VNB = VSS)
    return netlist.render("mb_bit8t_array", name=name, rows=rows, cols=cols, ports=ports(rows, cols),
                          bitcell=bit8t.schematic())
