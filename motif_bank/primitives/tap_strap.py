"""Tap strap: an n+ tap in the n-well tied to VDD and a p+ tap tied to VSS, for the rows of a tapless cell.

tap_strap() draws it for any row height and n-well / implant boundary: the p+ tap in a p+ band below,
the n+ tap in an n+ band inside the n-well above, each contacted (licon, li1, mcon) to a met1 rail
centred on the cell's lower (VSS) or upper (VDD) edge, so that rows mirrored in Y share the rails.
Optionally it carries met1 feed-throughs (the row's word lines pass the strap column) and vertical met2
straps for VDD and VSS, each joined to its rail by a via (architecture, section 3: supply on met1 rails
and met2/met3 straps); in a column of straps mirrored row by row the met2 straps run on unbroken and
join every rail of their supply.

The default instance mb_tapstrap is the strap at the bitcell's height (mb_bit8t, from bit8t.geometry(),
as the tap cell mb_tap is), with WWL and RWL feed-throughs at the bitcell's word-line heights.
Its schematic holds no device.
"""
from motif_bank import netlist, tech
from motif_bank.cells import bit8t, rails
from motif_bank.draw import Drawing

NAME = "mb_tapstrap"
PORTS = ["VDD", "VSS"]


def r(v):
    return round(v, 4)


def via_pad():
    """(via, met1 pad half-width, met1 pad half-height, met2 width, via centre from the rail's edge line)
    of a via1 joining a vertical met2 strap to a rail."""
    R = tech.rule
    via = R("via.1a")
    # met2 keeps m2.4 beside the via and m2.5 below it, where a lone strap's met2 ends at the cell's edge;
    # the met1 pad keeps via1.5a along the rail and via.4a across it
    return (via, r(via / 2 + R("via1.5a")), r(via / 2 + R("via.4a")), r(via + 2 * R("m2.4")),
            r(R("m2.5") + via / 2))


def min_width(met2=True, margin=None, nwell_over=0.0):
    """The narrowest strap: two met2 straps m2.2 apart, half m2.2 from each edge, else one tap licon;
    and an n-well no narrower than nwell.1."""
    R = tech.rule
    if met2:
        width = 2 * via_pad()[3] + 2 * R("m2.2")
    else:
        margin = R("difftap.3") / 2 if margin is None else margin
        width = R("licon.1") + 2 * margin
    # a lone strap's n-well is as wide as the strap and its overhangs (nwell.1)
    return _site(max(width, R("nwell.1") - 2 * nwell_over))


def _site(width):
    """Round up to a whole number of row sites (motif_bank/lef.py)."""
    step = bit8t.SITE_STEP
    return r(-(-round(width / step, 6) // 1) * step)


def tap_strap(name, height, nwell_low, implant_edge, width=None, feedthroughs=(), met2=True,
              nwell_over=0.0, margin=None, ptap_low=None):
    """A tap strap NAME, HEIGHT tall, as a Drawing (um).

    nwell_low:     the n-well's lower edge; the n-well runs up to the top edge (VDD).
    implant_edge:  where the row's n+ (below) and p+ (above) device implants meet: the strap's p+ band
                   ends n/psdm.1 below it and its n+ band starts n/psdm.1 above it, so that each keeps
                   its spacing from the row cell's band of the same kind beside it.
    width:         default the narrowest (min_width); a whole number of row sites.
    feedthroughs:  met1 bands (y0, y1) drawn across the strap, e.g. the row's word lines.
    met2:          vertical met2 straps, VSS on the left and VDD on the right, each with a via to its rail.
    nwell_over:    how far the n-well reaches past the cell's sides and top (a tap cell at a row's end);
                   with 0 the n+ tap keeps difftap.10 inside the cell's edges.
    margin:        diffusion keep-out from the cell's edges (default difftap.3 / 2).
    ptap_low:      lowest edge of the p+ tap (default the margin).
    """
    R = tech.rule
    margin = r(R("difftap.3") / 2) if margin is None else margin
    narrowest = min_width(met2, margin, nwell_over)
    W = narrowest if width is None else width
    H = height
    if W < narrowest - 1e-9:
        raise ValueError(f"{name}: width {W} um is below the strap's narrowest, {narrowest} um")
    lic, enc_well = R("licon.1"), R("difftap.10")
    imp_sp, imp_enc = R("n/psdm.1"), R("n/psdm.5b")
    psdm_top = r(implant_edge - imp_sp)
    nsdm_low = r(implant_edge + imp_sp)
    if not (0 < psdm_top and nsdm_low < H and nwell_low < H - R("nwell.1") + 1e-9):
        raise ValueError(f"{name}: the implant edge {implant_edge} or the n-well's lower edge {nwell_low} "
                         f"leaves no room for the taps in a height of {H} um")
    d = Drawing(name)
    ptap_low = margin if ptap_low is None else ptap_low
    # n+ tap: inside the n-well by difftap.10 where the n-well ends at the cell's edge
    n_side = r(max(margin, enc_well - nwell_over))
    ptap = (margin, r(min(ptap_low, psdm_top - imp_enc - 2 * R("licon.5") - lic)), r(W - margin), r(psdm_top - imp_enc))
    ntap = (n_side, r(max(nsdm_low + imp_enc, nwell_low + enc_well)), r(W - n_side), r(H - n_side))
    for x0, y0, x1, y1 in (ptap, ntap):
        # licon.7: the tap encloses its licon by 0.12 um on two opposite edges
        across, along = sorted((r(x1 - x0), r(y1 - y0)))
        if across < lic - 1e-9 or along < lic + 2 * R("licon.7") - 1e-9:
            raise ValueError(f"{name}: a tap ({x0}, {y0}; {x1}, {y1}) has no room for its licon")
    x_lic = r((W - lic) / 2)
    for (x0, y0, x1, y1), top in ((ptap, False), (ntap, True)):
        d.rect("tap", x0, y0, x1, y1)
        ylic = tech.on_grid((y0 + y1 - lic) / 2)
        d.rect("licon", x_lic, ylic, r(x_lic + lic), r(ylic + lic))
        rails.tie(d, x_lic, ylic, H, top)
    vss_rail, vdd_rail = rails.draw_rails(d, W, H)
    for y0, y1 in feedthroughs:
        d.rect("met1", 0, y0, W, y1)
    if met2:
        via, pad_x, pad_y, m2_w, inset = via_pad()
        gap = R("m2.2")
        # VSS strap left of the centre, VDD strap right of it, each m2.2 / 2 from the centre line; each via
        # sits on its rail's inner half, so that the strap's met2 encloses it inside the cell
        for x_left, yc in ((r(W / 2 - gap / 2 - m2_w), inset), (r(W / 2 + gap / 2), r(H - inset))):
            d.rect("met2", x_left, 0, r(x_left + m2_w), H)
            xc = r(x_left + m2_w / 2)
            d.rect("via", r(xc - via / 2), r(yc - via / 2), r(xc + via / 2), r(yc + via / 2))
            d.rect("met1", r(xc - pad_x), r(yc - pad_y), r(xc + pad_x), r(yc + pad_y))
    d.rect("nwell", r(-nwell_over), nwell_low, r(W + nwell_over), r(H + nwell_over))
    d.rect("nsdm", 0, nsdm_low, W, H)
    d.rect("psdm", 0, 0, W, psdm_top)
    d.pin("VSS", "met1", vss_rail)
    d.pin("VDD", "met1", vdd_rail)
    d.boundary(W, H)
    return d


def word_lines(g=None):
    """The bitcell's WWL and RWL met1 bands (y0, y1): each track's licon with m1.4 around it (mb_bit8t)."""
    g = bit8t.geometry() if g is None else g
    lic, enc = tech.rule("licon.1"), tech.rule("m1.4")
    return [(r(y - enc), r(y + lic + enc)) for y in (g["y_a"], g["y_b"])]


def bitcell_strap(name=NAME, width=None):
    """The strap at mb_bit8t's height, on its rails and bands, with its word lines fed through."""
    g = bit8t.geometry()
    return tap_strap(name, g["height"], g["nwell_low"], g["implant_edge"], width=width,
                     feedthroughs=word_lines(g), met2=True, ptap_low=g["y_n"])


def layout():
    d = bitcell_strap()
    # the default instance declares itself, so that the own strap check (motif_bank/checks/straps.py)
    # judges its taps and ties: signoff's lvs does not, for a cell without devices
    d.declare_strap(NAME, (0, 0, d.width, d.height))
    return d


def schematic():
    return netlist.render(NAME, name=NAME, ports=PORTS)
