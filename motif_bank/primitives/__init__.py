"""Layout primitives of motif-bank (architecture, section 5). Each module is a generator: a function
of its parameters that returns a Drawing (a klayout.db cell with labelled pins) and a SPICE
subcircuit rendered from the same parameters by a separate path (motif_bank/netlist templates),
plus layout() and schematic() of its default instance, which signoff/primitives.toml signs off.

    pair.py        two matched devices, interdigitated, with dummies      (mb_pair)
    mirror.py      1:N current mirror, diode side and outputs             (mb_mirror)
    switch.py      transmission gate                                      (mb_switch)
    tap_strap.py   n-well and substrate taps, at the bitcell's height and in general (mb_tapstrap)
    guard_ring.py  closed p+ ring to VSS or n-well ring to VDD around a rectangle (mb_guardring)
    tiler.py       rows x columns of a cell, mirrored, straps every N columns (mb_bit8t_4x4)
"""
