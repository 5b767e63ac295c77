"""MOS devices of sky130A (nfet_01v8, pfet_01v8): diffusion chains with gates, contacts and ties.

Vertical poly gates over a horizontal diffusion strip; every size is checked against the kit:
nfet_01v8 and pfet_01v8 have no model below W = 0.42 um (architecture, section 4).
"""
import math

from motif_bank import tech

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
W_MIN_UM = 0.42  # narrowest model bin of both devices
L_MIN_UM = 0.15


def R(name):
    return tech.rule(name)


def contact_slot():
    """Width of a contacted source/drain between two gates: licon and its gate spacing on both sides."""
    return tech.snap(R("licon.1") + 2 * R("licon.11"))


def end_slot():
    """Width of a contacted source/drain at the end of a chain."""
    return tech.snap(R("licon.11") + R("licon.1") + END_ENCLOSURE)


# Diffusion beyond an end licon: Magic's rule is wider than licon.5 (0.04) along the current.
END_ENCLOSURE = 0.06


def open_slot():
    """Width of an uncontacted source/drain between two gates (poly spacing and source/drain length)."""
    return tech.snap(max(R("poly.2"), R("poly.7")))


def check_size(w, l):
    if w < W_MIN_UM - 1e-9:
        raise ValueError(f"W = {w} um: nfet_01v8 and pfet_01v8 have no model below {W_MIN_UM} um")
    if l < L_MIN_UM - 1e-9:
        raise ValueError(f"L = {l} um is below the minimum {L_MIN_UM} um")


def licon_rows(w):
    """y offsets (from the diffusion's lower edge) of the licons across a diffusion of width w."""
    lic, space, enc = R("licon.1"), R("licon.2"), R("licon.5")
    count = max(1, math.floor((w - 2 * enc + space) / (lic + space)))
    span = count * lic + (count - 1) * space
    first = tech.snap((w - span) / 2) if count > 1 else round((w - lic) / 2, 4)
    return [round(first + i * (lic + space), 4) for i in range(count)]


def chain(d, x0, y0, w, slots, endcap_low=None, endcap_high=None):
    """Draw a diffusion from x0 with the SLOTS in order and return their x extents.

    slots: ("c", width) a contacted source/drain, ("n", width) an open one, ("g", L) a gate.
    Gates get poly from y0 - endcap_low to y0 + w + endcap_high (default: the kit's endcap, poly.8).
    Returns [(kind, x_start, x_end, licon_x)] and draws diff, poly and licon (no li, no implant).
    An end contact keeps END_ENCLOSURE of diffusion beyond its licon; an inner one is centred.
    """
    check_size(w, min([width for kind, width in slots if kind == "g"] or [L_MIN_UM]))
    endcap_low = R("poly.8") if endcap_low is None else endcap_low
    endcap_high = R("poly.8") if endcap_high is None else endcap_high
    placed, x = [], x0
    for kind, width in slots:
        placed.append((kind, round(x, 4), round(x + width, 4)))
        x = round(x + width, 4)
    d.rect("diff", x0, y0, x, round(y0 + w, 4))
    lic = R("licon.1")
    result = []
    for index, (kind, xa, xb) in enumerate(placed):
        cx = None
        if kind == "g":
            d.rect("poly", xa, round(y0 - endcap_low, 4), xb, round(y0 + w + endcap_high, 4))
        elif kind == "c":
            if index == 0:
                cx = round(xa + END_ENCLOSURE, 4)
            elif index == len(placed) - 1:
                cx = round(xb - END_ENCLOSURE - lic, 4)
            else:
                cx = round((xa + xb) / 2 - lic / 2, 4)
            for dy in licon_rows(w):
                d.rect("licon", cx, round(y0 + dy, 4), round(cx + lic, 4), round(y0 + dy + lic, 4))
        result.append((kind, xa, xb, cx))
    return result


def mos(d, kind, w, l, fingers=1, x0=0.0, y0=0.0, tie=True, net_names=("D", "G", "S", "B")):
    """One transistor of FINGERS fingers (each W = w) at (x0, y0), drawn into drawing D.

    Sources and drains alternate (S first); each is contacted and strapped in li1; with more than one
    finger, met1 buses join the sources (low) and the drains (high) over the diffusion;
    the gates join on a poly bar above the diffusion with one contact; with TIE, a body tap strip
    below (p+ tap for nfet, n+ tap in the n-well for pfet). Returns {port: li1 boxes}.
    """
    if kind not in MODELS:
        raise ValueError(f"unknown device kind {kind!r}: one of {', '.join(MODELS)}")
    if fingers < 1:
        raise ValueError("fingers must be 1 or more")
    check_size(w, l)
    lic, li_enc = R("licon.1"), R("li.5")
    slots = [("c", end_slot())]
    for finger in range(fingers):
        slots += [("g", l), ("c", contact_slot() if finger < fingers - 1 else end_slot())]
    placed = chain(d, x0, y0, w, slots, endcap_high=0.0)
    right = placed[-1][2]
    top = round(y0 + w, 4)
    drain, gate, source, body = net_names
    straps = {drain: [], source: [], gate: [], body: []}
    rows = licon_rows(w)
    contacts = [entry for entry in placed if entry[0] == "c"]
    for index, (_, xa, xb, cx) in enumerate(contacts):
        box = d.rect("li1", cx, round(y0 + rows[0] - li_enc, 4), round(cx + lic, 4), round(y0 + rows[-1] + lic + li_enc, 4))
        straps[source if index % 2 == 0 else drain].append(box)
    if fingers > 1:
        _join_fingers(d, straps[source], straps[drain], x0, right)
    # gate bar: its licon far enough above the diffusion that the S/D straps keep li.3 from its li1
    to_diff = R("licon.14") if kind == "nfet" else tech.magic_rule("licon.9 + psdm.5a")
    bar_lic = tech.snap(top + max(to_diff, R("li.3") + R("licon.5")))
    pad2, pad = R("licon.8a"), R("licon.8")
    gates = [entry for entry in placed if entry[0] == "g"]
    bar_x0, bar_x1 = gates[0][1], gates[-1][2]
    for _, xa, xb, _ in gates:
        d.rect("poly", xa, top, xb, round(bar_lic - pad2, 4))
    gx = tech.on_grid((bar_x0 + bar_x1 - lic) / 2)
    d.rect("poly", min(bar_x0, round(gx - pad, 4)), round(bar_lic - pad2, 4), max(bar_x1, round(gx + lic + pad, 4)), round(bar_lic + lic + pad2, 4))
    d.rect("licon", gx, bar_lic, round(gx + lic, 4), round(bar_lic + lic, 4))
    straps[gate].append(d.rect("li1", round(gx - li_enc, 4), bar_lic, round(gx + lic + li_enc, 4), round(bar_lic + lic, 4)))
    npc = R("licon.15")
    d.rect("npc", round(gx - npc, 4), round(bar_lic - npc, 4), round(gx + lic + npc, 4), round(bar_lic + lic + npc, 4))
    # implant over the device; n-well for a pfet
    imp = R("n/psdm.5a")
    own, other = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    split = round(y0 - max(imp, R("difftap.3") / 2), 4)
    d.rect(own, round(x0 - imp, 4), split, round(right + imp, 4), round(top + imp, 4))
    low = split
    if tie:
        tap_top = tech.snap(min(y0 - R("poly.6"), split - imp))
        tap_low = round(tap_top - lic - 2 * R("licon.5") - 0.02, 4)
        d.rect("tap", x0, tap_low, right, tap_top)
        step = lic + R("licon.2")
        count = max(1, int((right - x0 - 2 * R("licon.7") + R("licon.2")) // step))
        first = tech.on_grid((x0 + right - (count * step - R("licon.2"))) / 2)
        ylic = tech.on_grid((tap_low + tap_top - lic) / 2)
        for i in range(count):
            xl = round(first + i * step, 4)
            d.rect("licon", xl, ylic, round(xl + lic, 4), round(ylic + lic, 4))
        straps[body].append(d.rect("li1", round(first - li_enc, 4), ylic,
                                   round(first + count * step - R("licon.2") + li_enc, 4), round(ylic + lic, 4)))
        low = round(tap_low - imp, 4)
        d.rect(other, round(x0 - imp, 4), low, round(right + imp, 4), split)
    if kind == "pfet":
        well = R("difftap.8")
        d.rect("nwell", round(x0 - well, 4), round(low + imp - well if tie else y0 - well, 4), round(right + well, 4),
               round(max(top + well, bar_lic + lic + pad2), 4))
    return straps


def _join_fingers(d, sources, drains, x0, x1):
    """met1 bus over the lower ends of the source straps and one over the upper ends of the drain straps."""
    ct, m1, m1sp = R("ct.1"), R("m1.4"), R("m1.2")
    low, high = sources[0][1], sources[0][3]
    if high - low < 2 * (ct + 2 * m1) + m1sp:
        raise ValueError("fingers > 1 need the source/drain straps tall enough for two met1 buses: widen W")
    for straps, y in ((sources, low), (drains, round(high - ct, 4))):
        for box in straps:
            d.rect("mcon", box[0], y, round(box[0] + ct, 4), round(y + ct, 4))
        left, right = round(straps[0][0] - R("m1.5"), 4), round(straps[-1][0] + ct + R("m1.5"), 4)
        height = ct + 2 * m1
        right = max(right, tech.snap(left + R("m1.6") / height))  # a lone strap's bus keeps the minimum area
        d.rect("met1", left, round(y - m1, 4), right, round(y + height - m1, 4))
