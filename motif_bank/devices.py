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
