"""mb_array16x16: the register file's bit array, 16 x 16 mb_bit8t (architecture, section 3).

Tiled by motif_bank/cells/bit8t_array.py (the tiler, mirrored in X and Y) with a tap strap column
(mb_tapstrap) before column 0, after every EVERY = 6 columns and after the last: before columns 0, 6 and
12 and after 15, four strap columns. WWL<r> and RWL<r> run across row r, WBL<c>, WBLB<c> and RBL<c> down
column c; each cell's Q and QB are nets of their own (q<r>_<c>, qb<r>_<c>); VPB and VNB tie to VDD and VSS.

Why every 6 columns: Magic's full rules reach 14.915 um from a tap's licon (LU.2 for n-diffusion,
LU.3 for p-diffusion; the grow steps of sky130A.tech). With a strap every 6 columns the farthest
n-diffusion is 12.945 um from a p-tap licon and the farthest p-diffusion 10.98 um from an n-tap licon
(worked out in tests/test_array16x16.py); every 7 gives 15.215 um and every 8 17.205 um, and both fail
Magic's LU.2 and LU.3 (design review, finding P2). Every 6 passed drc, lvs and pex (signoff run
--only drc,lvs,pex on a scratch configuration, issue 4), so it stands; every 4 would add a fifth strap
column, 0.85 um wider, for no rule.
"""
from motif_bank.cells import bit8t_array

NAME = "mb_array16x16"
ROWS, COLS, EVERY = 16, 16, 6


def ports():
    return bit8t_array.ports(ROWS, COLS)


def layout():
    return bit8t_array.layout(ROWS, COLS, EVERY, NAME)


def schematic():
    return bit8t_array.schematic(ROWS, COLS, NAME)
