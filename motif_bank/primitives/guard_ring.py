"""Guard ring: a closed, contacted tap ring around any rectangle (architecture, sections 3 and 5).

kind "p": a p+ tap ring (psdm) in the substrate, outside any n-well, tied to VSS;
kind "n": an n+ tap ring (nsdm) inside an n-well ring, tied to VDD.
Each ring is contacted along every side: licons along the tap ring, an li1 ring over them, mcons
along every side and a closed met1 ring over those. Every layer of the ring is drawn as four side
rectangles that overlap at the corners, all centred on one centre line.

The box AROUND may hold anything up to its edges (any layer, n-well included), and anything may be
drawn up to the returned outer box: the ring keeps the kit's clearances on both sides, so a second
ring can be drawn around the first (mb_rf16x16: a p+ ring inside an n-well ring, architecture,
section 3). The ring is declared with Drawing.declare_ring for motif_bank/checks/rings.py.

The default instance mb_guardring: one nfet inside a p+ ring to VSS (its body tie), inside an n-well
ring to VDD; ports D G S VDD VSS.
"""
import math

from motif_bank import devices, netlist, tech
from motif_bank.draw import Drawing

NAME = "mb_guardring"
PORTS = "D G S VDD VSS".split()
# the default instance's nfet, in um
DEVICE = {"w": 1.0, "l": 0.15}


def r(v):
    return round(v, 4)


def widths(kind):
    """Offsets (um) of each layer's inner edge from AROUND, each layer's width, and the ring's
    total thickness (AROUND to the outer box), for a ring of KIND."""
    R = tech.rule
    lic, ct = R("licon.1"), R("ct.1")
    tap_w = tech.snap(lic + 2 * R("licon.7"))        # licon.7 across the ring, both edges
    li_w = tech.snap(lic + 2 * R("li.5"))            # li.5 across the ring, both edges
    m1_w = tech.snap(ct + 2 * R("m1.5"))             # m1.5 across the ring, both edges
    imp = R("n/psdm.5b")                             # implant beyond the tap
    if kind == "p":
        # AROUND may hold either implant or an n-well at its edge: psdm keeps n/psdm.1 from any
        # implant there; the tap keeps difftap.3 from diffusion and difftap.11 from an n-well.
        imp_in = R("n/psdm.1")
        tap_in = tech.snap(max(imp_in + imp, R("difftap.3"), R("difftap.11")))
        well_in, well_w = None, None
    elif kind == "n":
        # the n-well ring keeps nwell.2a from any n-well in AROUND (and so difftap.9 and .11 from
        # its diffusion and taps); the tap sits centred in it, difftap.10 or more from its edges
        well_in = tech.snap(max(R("nwell.2a"), R("difftap.9"), R("difftap.11")))
        well_w = tech.snap(max(R("nwell.1"), tap_w + 2 * R("difftap.10")))
        tap_in = tech.snap(well_in + (well_w - tap_w) / 2)
        imp_in = r(tap_in - imp)
    else:
        raise ValueError(f"ring kind {kind!r}: 'p' or 'n'")
    centre = r(tap_in + tap_w / 2)
    # outward the ring keeps the same clearances as inward, so that anything may abut its outer box
    thickness = r(2 * tap_in + tap_w) if kind == "p" else r(2 * well_in + well_w)
    return {"tap_in": tap_in, "tap_w": tap_w, "imp_in": imp_in, "imp_w": r(tap_w + 2 * imp),
            "well_in": well_in, "well_w": well_w, "centre": centre,
            "li_w": li_w, "m1_w": m1_w, "thickness": thickness}


def sides(box, offset, width):
    """The four sides (bottom, top, left, right) of a frame whose inner edge lies OFFSET outside
    BOX and which is WIDTH wide; bottom and top span the corners."""
    x0, y0, x1, y1 = r(box[0] - offset), r(box[1] - offset), r(box[2] + offset), r(box[3] + offset)
    X0, Y0, X1, Y1 = r(x0 - width), r(y0 - width), r(x1 + width), r(y1 + width)
    return {"bottom": (X0, Y0, X1, y0), "top": (X0, y1, X1, Y1),
            "left": (X0, Y0, x0, Y1), "right": (x1, Y0, X1, Y1)}


def cut_centres(low, high, mid, pitch):
    """Centres of cuts at PITCH between LOW and HIGH (centres), an odd count centred on MID, so that
    a cut always faces the middle of the side (motif_bank/checks/rings.py looks for one there)."""
    span = high - low - 2 * tech.GRID_UM  # a centre rounded to the grid moves by half a step
    if span < 0:
        raise ValueError("the guard ring's side is too short for a contact")
    count = math.floor(span / pitch + 1e-9) + 1
    count -= 1 - count % 2
    mid = tech.on_grid(mid)
    return [r(mid + (i - (count - 1) / 2) * pitch) for i in range(count)]


def cuts(d, layer, box, centre, size, space):
    """Square cuts of SIZE on the centre line (CENTRE outside BOX) of every side. Corners get none:
    each side's cuts start one pitch from the corner's centre, so that cuts of two sides keep SPACE."""
    pitch = r(size + space)
    x0, y0, x1, y1 = box
    cl, cr, cb, ct = r(x0 - centre), r(x1 + centre), r(y0 - centre), r(y1 + centre)
    half = size / 2
    for x in cut_centres(cl + pitch, cr - pitch, (x0 + x1) / 2, pitch):
        for y in (cb, ct):
            d.rect(layer, r(x - half), r(y - half), r(x + half), r(y + half))
    for y in cut_centres(cb + pitch, ct - pitch, (y0 + y1) / 2, pitch):
        for x in (cl, cr):
            d.rect(layer, r(x - half), r(y - half), r(x + half), r(y + half))


def guard_ring(d, kind, around, net, name=None, pin=True):
    """Draw into D a closed ring of KIND ('p' or 'n') on NET around AROUND (x0, y0, x1, y1, um) and
    declare it (Drawing.declare_ring) as NAME. With PIN, its met1 carries NET's pin label.
    Returns the ring's outer box: anything may be drawn outside it, and another ring around it."""
    R = tech.rule
    g = widths(kind)
    grid = tech.GRID_UM
    # AROUND grows outward onto the grid
    box = (r(math.floor(around[0] / grid + 1e-6) * grid), r(math.floor(around[1] / grid + 1e-6) * grid),
           r(math.ceil(around[2] / grid - 1e-6) * grid), r(math.ceil(around[3] / grid - 1e-6) * grid))
    if box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"guard ring around an empty box {around}")
    name = name or f"{kind}_ring_{len(d.declared['rings'])}"
    c = g["centre"]
    if kind == "n":
        for side in sides(box, g["well_in"], g["well_w"]).values():
            d.rect("nwell", *side)
    for side in sides(box, g["imp_in"], g["imp_w"]).values():
        d.rect("psdm" if kind == "p" else "nsdm", *side)
    for side in sides(box, g["tap_in"], g["tap_w"]).values():
        d.rect("tap", *side)
    cuts(d, "licon", box, c, R("licon.1"), R("licon.2"))
    for side in sides(box, r(c - g["li_w"] / 2), g["li_w"]).values():
        d.rect("li1", *side)
    cuts(d, "mcon", box, c, R("ct.1"), R("ct.2"))
    metal = sides(box, r(c - g["m1_w"] / 2), g["m1_w"])
    for side in metal.values():
        d.rect("met1", *side)
    if pin:
        d.pin(net, "met1", metal["bottom"])
    d.declare_ring(name, kind, net, box)
    t = g["thickness"]
    return (r(box[0] - t), r(box[1] - t), r(box[2] + t), r(box[3] + t))


def _device(d, x0, y0):
    """The default instance's nfet at (x0, y0), with met1 pads and pins on D, G and S."""
    R = tech.rule
    ct, m1, m1e, li_enc = R("ct.1"), R("m1.4"), R("m1.5"), R("li.5")
    straps = devices.mos(d, "nfet", DEVICE["w"], DEVICE["l"], x0=x0, y0=y0, tie=False,
                         net_names=("D", "G", "S", "VSS"))
    # a pad is ct.1 + 2 m1.4 wide and long enough for m1.6 (minimum area)
    narrow = r(ct + 2 * m1)
    long = max(r(ct + 2 * m1e), tech.snap(R("m1.6") / narrow))
    for port in ("S", "D"):
        xa, ya = straps[port][0][0], r(straps[port][0][1] + li_enc)  # on the strap's lowest licon
        d.rect("mcon", xa, ya, r(xa + ct), r(ya + ct))
        yp = tech.on_grid(ya + ct / 2 - long / 2)
        d.pin(port, "met1", d.rect("met1", r(xa - m1), yp, r(xa + ct + m1), r(yp + long)))
    xg, yg = r(straps["G"][0][0] + li_enc), straps["G"][0][1]  # the gate contact's li1
    d.rect("mcon", xg, yg, r(xg + ct), r(yg + ct))
    xp = tech.on_grid(xg + ct / 2 - long / 2)
    d.pin("G", "met1", d.rect("met1", xp, r(yg - m1), r(xp + long), r(yg + ct + m1)))


def _bbox_um(d):
    box = d.cell.bbox()
    dbu = d.layout.dbu
    return (r(box.left * dbu), r(box.bottom * dbu), r(box.right * dbu), r(box.top * dbu))


def layout():
    d = Drawing(NAME)
    # the device's extent, measured on a scratch drawing, so that the rings' outer box starts at (0, 0)
    scratch = Drawing(NAME + "_scratch")
    _device(scratch, 0.0, 0.0)
    bx0, by0, _, _ = _bbox_um(scratch)
    margin = r(widths("p")["thickness"] + widths("n")["thickness"])
    _device(d, r(margin - bx0), r(margin - by0))
    inner = guard_ring(d, "p", _bbox_um(d), "VSS", name="p_ring")
    outer = guard_ring(d, "n", inner, "VDD", name="n_ring")
    if outer[0] != 0 or outer[1] != 0:
        raise RuntimeError(f"{NAME}: the outer box {outer} does not start at (0, 0)")
    d.boundary(outer[2], outer[3])
    return d


def schematic():
    return netlist.render(NAME, **DEVICE)
