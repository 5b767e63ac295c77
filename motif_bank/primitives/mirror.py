"""1:N current mirror: a diode side A (drain and gate on IN) and an output B of N times its units,
in one row of matched fingers with dummies (architecture, section 5). The default instance
mb_mirror is 1:1, ports IN OUT VSS.

Size: W/L = 4/8 um a side. Long fingers keep the output conductance, and with it the error at
OUT = vdd/2, small at every corner (row mirror_error, 3 %); the low W/L (low gm/I) and the area
keep the mismatch part small too: at 4/4 um the threshold mismatch alone gave 0.9 % sigma at tt,
which 200 samples carried past 3 %; at 4/8 um about 0.45 %.
"""
from motif_bank import devices, netlist
from motif_bank.draw import Drawing
from motif_bank.primitives import fingers

NAME = "mb_mirror"
PORTS = ["IN", "OUT", "VSS"]
# default instance: 1:1, 2 units of two fingers a side, W = 4 x 1 um, L = 8 um a finger
DEFAULT = {"kind": "nfet", "w": 1.0, "l": 8.0, "units": 2, "ratio": 1, "pattern": "centroid", "dummies": 1}


def _half(a, b):
    """A and B units evenly interleaved, A first where they tie."""
    out, ia, ib = "", 0, 0
    while ia < a or ib < b:
        if ib >= b or (ia < a and (ia + 0.5) / a <= (ib + 0.5) / b):
            out, ia = out + "A", ia + 1
        else:
            out, ib = out + "B", ib + 1
    return out


def order(units, ratio, pattern):
    """Device of each unit, left to right, UNITS of A and RATIO * UNITS of B: 'centroid' (a half
    interleaved and its mirror image, odd counts in the middle) or an explicit string."""
    if units < 1 or ratio < 1 or int(ratio) != ratio:
        raise ValueError("units and ratio must be whole numbers, 1 or more")
    a, b = units, units * ratio
    if pattern == "centroid":
        if a % 2 and b % 2:
            raise ValueError(f"{a} A and {b} B units have no common centroid in one row")
        half = _half(a // 2, b // 2)
        middle = "A" * (a % 2) + "B" * (b % 2)
        seq = half + middle + half[::-1]
    else:
        seq = pattern
    if set(seq) - {"A", "B"} or seq.count("A") != a or seq.count("B") != b:
        raise ValueError(f"pattern {pattern!r}: {a} units of A and {b} of B, in letters A and B")
    return seq


def mirror(name=NAME, kind="nfet", w=1.0, l=4.0, units=2, ratio=1, pattern="centroid", dummies=1):
    """The layout of a 1:RATIO mirror as a Drawing with pins IN OUT VSS."""
    seq = order(units, ratio, pattern)
    d = Drawing(name)
    boxes = fingers.row(d, kind, w, l, seq, drains={"A": "IN", "B": "OUT"}, gates={"A": "IN", "B": "IN"},
                        source="VSS", body="VSS", dummies=dummies)
    d.pin("IN", "met2", boxes["drain"]["IN"])
    d.pin("OUT", "met2", boxes["drain"]["OUT"])
    d.pin("VSS", "met1", boxes["body"])
    d.boundary(boxes["width"], boxes["height"])
    return d


def mirror_schematic(name=NAME, kind="nfet", w=1.0, l=4.0, units=2, ratio=1, pattern="centroid", dummies=1):
    """The SPICE subcircuit of the same mirror, from motif_bank/netlist/templates/mb_mirror.spice.j2."""
    if kind not in devices.MODELS:
        raise ValueError(f"unknown device kind {kind!r}")
    devices.check_size(w, l)
    return netlist.render("mb_mirror", name=name, kind=kind, model=devices.MODELS[kind], w=w, l=l,
                          ratio=ratio, order=order(units, ratio, pattern), dummies=dummies)


def layout():
    return mirror(**DEFAULT)


def schematic():
    return mirror_schematic(**DEFAULT)
