"""Matched pair: two devices A and B of equal unit fingers in one row, with dummies (architecture,
section 5). The default instance mb_pair is an NMOS differential pair, ports DA DB GA GB S VSS:
drains, gates, the common source and the body tap.

Size: each finger's threshold has a sigma of 3.356 mV um / sqrt(w l) (the kit's sw_mm_vth0 of
nfet_01v8, Pelgrom) times the kit's geometry factor, 1.18 at w = 2, l = 1 um: 2.8 mV a finger,
so 8 fingers a device give an offset sigma of 2.8 mV * sqrt(2 / 8) = 1.4 mV, against the 5 mV
of row pair_offset_sigma.
"""
from motif_bank import devices, netlist
from motif_bank.draw import Drawing
from motif_bank.primitives import fingers

NAME = "mb_pair"
PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]
# default instance: 4 units of two fingers a device, W = 8 x 2 um, L = 1 um a finger
DEFAULT = {"kind": "nfet", "w": 2.0, "l": 1.0, "units": 4, "pattern": "centroid", "dummies": 1}


def order(units, pattern):
    """Device of each unit, left to right: 'centroid' (ABBA repeated), 'interdigitated' (ABAB) or
    an explicit string of A and B with UNITS of each."""
    if units < 1:
        raise ValueError("units must be 1 or more")
    if pattern == "centroid":
        if units % 2:
            raise ValueError(f"a common centroid in one row needs an even count of units, not {units}")
        seq = "ABBA" * (units // 2)
    elif pattern == "interdigitated":
        seq = "AB" * units
    else:
        seq = pattern
    if set(seq) - {"A", "B"} or seq.count("A") != units or seq.count("B") != units:
        raise ValueError(f"pattern {pattern!r}: {units} units of A and of B, in letters A and B")
    return seq


def pair(name=NAME, kind="nfet", w=2.0, l=1.0, units=4, pattern="centroid", dummies=1):
    """The layout of a matched pair as a Drawing with pins DA DB GA GB S VSS."""
    seq = order(units, pattern)
    d = Drawing(name)
    boxes = fingers.row(d, kind, w, l, seq, drains={"A": "DA", "B": "DB"}, gates={"A": "GA", "B": "GB"},
                        source="S", body="VSS", dummies=dummies)
    for net in ("DA", "DB"):
        d.pin(net, "met2", boxes["drain"][net])
    for net in ("GA", "GB"):
        d.pin(net, "met1", boxes["gate"][net])
    d.pin("S", "met2", boxes["source"])
    d.pin("VSS", "met1", boxes["body"])
    d.boundary(boxes["width"], boxes["height"])
    return d


def pair_schematic(name=NAME, kind="nfet", w=2.0, l=1.0, units=4, pattern="centroid", dummies=1):
    """The SPICE subcircuit of the same pair, from motif_bank/netlist/templates/mb_pair.spice.j2."""
    if kind not in devices.MODELS:
        raise ValueError(f"unknown device kind {kind!r}")
    devices.check_size(w, l)
    return netlist.render("mb_pair", name=name, kind=kind, model=devices.MODELS[kind], w=w, l=l,
                          order=order(units, pattern), dummies=dummies)


def layout():
    return pair(**DEFAULT)


def schematic():
    return pair_schematic(**DEFAULT)
