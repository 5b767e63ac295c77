"""mb_rf16x16: the register file, 16 words x 16 bits, one write port and one read port (architecture,
section 3), laid out whole: the array, both ports, the clock cell and a guard ring, from the library's
cells and primitives. The schematic is the template mb_rf16x16.spice.j2 with every cell's own subcircuit;
the layout is motif_bank/cells/rf16x16_layout.py.
"""
from motif_bank import netlist
from motif_bank.cells import module

NAME = "mb_rf16x16"
BITS = WORDS = 16
SUBCELLS = ["mb_array16x16", "mb_dff", "mb_clkd", "mb_dec4x16", "mb_wwldrv2", "mb_wrdrv", "mb_latch",
            "mb_dec4x16", "mb_wldrv2", "mb_rdctl", "mb_rbl", "mb_rdlat"]


def ports():
    """architecture, section 3: VDD VSS CLK WEN WA[3:0] WD[15:0] REN RA[3:0] RD[15:0], buses MSB first."""
    bus = lambda name, n: [f"{name}{k}" for k in reversed(range(n))]  # noqa: E731
    return ["VDD", "VSS", "CLK", "WEN"] + bus("WA", 4) + bus("WD", BITS) + ["REN"] + bus("RA", 4) + bus("RD", BITS)


def schematic():
    seen, parts = set(), []
    for cell in SUBCELLS:
        if cell not in seen:
            seen.add(cell)
            parts.append(module(cell).schematic())
    return netlist.render(NAME, ports=ports(), subcells="\n".join(parts))


def layout():
    from motif_bank.cells import rf16x16_layout
    return rf16x16_layout.layout()
