"""mb_switch: a transmission gate between A and B with its own control inverter (architecture,
sections 5 and 9; the capacitor bank connects its MIM units through it).

EN high turns the switch on: EN drives the pass nfet's gates, the inverter's output ENB the pass
pfet's. Left to right, every device from devices.mos() on one baseline, bodies tapped below:

    inv_n | pass_n (S = A, D = B)  ||  pass_p (S = A, D = B) | inv_p
    p+ taps, VSS rail on met1      ||  n+ taps, VDD rail on met1 (one n-well over both pfets)

The pass devices' sources join on the A band (met1, along the straps' lower ends) and their drains on
the B band (met1, along the upper ends), each across the well gap. Above the gate bars run EN
(met1, to the gates of pass_n, inv_n, inv_p) and ENB (met2, from the inverter's drains to pass_p's
gate). Ports A, B, EN, VDD, VSS on met1 in the top cell.

Sizing (switch_ron, at vdd/2 with EN = vdd): at the slow cold corners the pfet hardly conducts at
vdd/2 and the nfet carries the switch in weak inversion, where Ron grows exponentially as the overdrive
falls; 32 fingers of 5 um give 686 ohm at ss_1v62_m20 against the limit of 1000. The pfet has the
nfet's size for the upper half of the range, where the nfet turns off: at tt the largest Ron between
0.05 V and vdd - 0.05 V is about 110 ohm with it and 190 ohm with half of it (schematic devices).
"""
import math

from motif_bank import devices as dv
from motif_bank import netlist, tech
from motif_bank.draw import Drawing

NAME = "mb_switch"
PORTS = "A B EN VDD VSS".split()

# sizes in um; fingers each w wide
DEFAULT = dict(n_w=5.0, n_fingers=32, p_w=5.0, p_fingers=32, l=0.15,
               inv_n_w=2.0, inv_p_w=4.0, inv_fingers=2)

X0, Y0 = 0.5, 1.0  # the devices' lower-left corner; the cell's boundary starts at 0, 0
BAND_UM = 1.0  # height of the A and B bands: several mcon rows on each strap
TRACK_UM = 0.3  # EN and ENB tracks


def sizes(n_w=DEFAULT["n_w"], n_fingers=DEFAULT["n_fingers"], p_w=DEFAULT["p_w"],
          p_fingers=DEFAULT["p_fingers"], l=DEFAULT["l"], inv_n_w=DEFAULT["inv_n_w"],
          inv_p_w=DEFAULT["inv_p_w"], inv_fingers=DEFAULT["inv_fingers"]):
    """The four devices' sizes, from the generator's parameters: what layout and schematic share."""
    table = {
        "pass_n": {"w": n_w, "l": l, "fingers": n_fingers},
        "pass_p": {"w": p_w, "l": l, "fingers": p_fingers},
        "inv_n": {"w": inv_n_w, "l": l, "fingers": inv_fingers},
        "inv_p": {"w": inv_p_w, "l": l, "fingers": inv_fingers},
    }
    for device in table.values():
        dv.check_size(device["w"], device["l"])
        if int(device["fingers"]) != device["fingers"] or device["fingers"] < 1:
            raise ValueError(f"fingers = {device['fingers']}: a whole number, 1 or more")
    return table


def switch_schematic(name=NAME, **params):
    """The SPICE subcircuit NAME, rendered from templates/mb_switch.spice.j2 (never extracted)."""
    return netlist.render("mb_switch", name=name, **sizes(**params))


def schematic():
    return switch_schematic()


def layout():
    return switch()


def r(v):
    return round(v, 4)


def device_length(fingers, l):
    """Length of a mos() diffusion: end contacts, FINGERS gates, contacts between them."""
    return r(2 * dv.end_slot() + fingers * l + (fingers - 1) * dv.contact_slot())


def switch(name=NAME, **params):
    """The transmission gate as a Drawing (top cell NAME); params as in sizes()."""
    R = tech.rule
    table = sizes(**params)
    d = Drawing(name)
    ct, ct_sp = R("ct.1"), R("ct.2")
    m1_enc, m1_enc2, m1_sp = R("m1.4"), R("m1.5"), R("m1.2")
    via, v_enc, v_enc2 = R("via.1a"), R("via.4a"), R("via1.5a")
    m2_enc, m2_enc2 = R("m2.4"), R("m2.5")
    imp = R("n/psdm.5a")
    # diffusion gaps: two devices of one kind keep li1 and met1 apart; across the well, an n+ diffusion
    # keeps difftap.9 from the n-well (which encloses p+ by difftap.8), and the implants keep n/psdm.1
    same_gap = tech.snap(max(R("difftap.3"), R("m1.2"), R("li.3") - 2 * dv.END_ENCLOSURE) + 0.1)
    well_gap = tech.snap(max(R("difftap.9") + R("difftap.8"), R("n/psdm.1") + 2 * imp))

    order = [("inv_n", "nfet", same_gap), ("pass_n", "nfet", well_gap), ("pass_p", "pfet", same_gap),
             ("inv_p", "pfet", 0.0)]
    x = X0
    dev = {}
    for key, kind, gap in order:
        size = table[key]
        length = device_length(size["fingers"], size["l"])
        straps = dv.mos(d, kind, size["w"], size["l"], size["fingers"], x0=x, y0=Y0)
        dev[key] = {"kind": kind, "x0": x, "x1": r(x + length), "w": size["w"], "straps": straps,
                    "fingers": size["fingers"]}
        x = r(x + length + gap)

    # implants: fill the gap between two devices of one kind (n/psdm.1 between their bands)
    split = r(Y0 - max(imp, R("difftap.3") / 2))
    for left, right, own, other in (("inv_n", "pass_n", "nsdm", "psdm"), ("pass_p", "inv_p", "psdm", "nsdm")):
        a, b = dev[left], dev[right]
        top = r(Y0 + min(a["w"], b["w"]) + imp)
        d.rect(own, a["x1"], split, b["x0"], top)
        # the tap band's implant, as mos() drew it: the lowest piece of that layer
        tap_low = min(box.bottom for box in (p.bbox() for p in _region(d, other).each())) / 1000
        d.rect(other, a["x1"], tap_low, b["x0"], split)
    # one n-well over both pfets: the bounding box of the wells that mos() drew
    well = [b.bbox() for b in _region(d, "nwell").each()]
    d.rect("nwell", min(b.left for b in well) / 1000, min(b.bottom for b in well) / 1000,
           max(b.right for b in well) / 1000, max(b.top for b in well) / 1000)

    # --- A and B bands over the pass devices' straps, joined across the well gap
    # one band height for both devices, so that the joins in the well gap keep m1.2 apart
    spans = [dev[key]["straps"]["S"][0][3] - dev[key]["straps"]["S"][0][1] for key in ("pass_n", "pass_p")]
    band = min(BAND_UM, math.floor((min(spans) + 2 * m1_enc - m1_sp) / 2 / tech.GRID_UM + 1e-6) * tech.GRID_UM)
    if band < ct + 2 * m1_enc:
        raise ValueError(f"w = {min(dev['pass_n']['w'], dev['pass_p']['w'])} um leaves no room for the A and B bands")
    bands = {}
    for key in ("pass_n", "pass_p"):
        s = dev[key]["straps"]
        low, high = s["S"][0][1], s["S"][0][3]
        a_band = (r(low - m1_enc), r(low - m1_enc + band))
        b_band = (r(high + m1_enc - band), r(high + m1_enc))
        bands[key] = {"A": a_band, "B": b_band}
        pitch = ct + ct_sp
        for net, (y_lo, y_hi), straps, from_low in (("A", a_band, s["S"], True), ("B", b_band, s["D"], False)):
            d.rect("met1", dev[key]["x0"], y_lo, dev[key]["x1"], y_hi)
            rows = math.floor((y_hi - y_lo - 2 * m1_enc - ct) / pitch) + 1
            # mos() already has the row at the strap's end when it joined fingers
            first = 1 if dev[key]["fingers"] > 1 else 0
            for k in range(first, rows):
                y = r(low + k * pitch) if from_low else r(high - ct - k * pitch)
                for box in straps:
                    d.rect("mcon", box[0], y, r(box[0] + ct), r(y + ct))
    joins = {}
    for net in ("A", "B"):
        (lo_n, hi_n), (lo_p, hi_p) = bands["pass_n"][net], bands["pass_p"][net]
        joins[net] = (min(lo_n, lo_p), max(hi_n, hi_p))
        d.rect("met1", dev["pass_n"]["x1"], joins[net][0], dev["pass_p"]["x0"], joins[net][1])
    if joins["B"][0] - joins["A"][1] < m1_sp:
        raise ValueError("the pass devices' widths differ so much that the A and B bands meet in the well gap")

    # --- inverter: sources down to the body tap in li1; taps to the rails on met1
    for key in ("inv_n", "inv_p"):
        s = dev[key]["straps"]
        tap_li = s["B"][0]
        for box in s["S"]:
            d.rect("li1", box[0], tap_li[1], box[2], box[1])
    rails = {}
    for net, keys in (("VSS", ("inv_n", "pass_n")), ("VDD", ("pass_p", "inv_p"))):
        lows, highs, lefts, rights = [], [], [], []
        for key in keys:
            tap_li = dev[key]["straps"]["B"][0]
            x0, y0, x1, y1 = tap_li
            count = max(1, math.floor((x1 - x0 - ct) / (ct + ct_sp)) + 1)
            start = tech.on_grid((x0 + x1 - (count * ct + (count - 1) * ct_sp)) / 2)
            for i in range(count):
                xc = r(start + i * (ct + ct_sp))
                d.rect("mcon", xc, y0, r(xc + ct), y1)
            lows.append(y0)
            highs.append(y1)
            lefts.append(r(start - m1_enc2))
            rights.append(r(start + count * ct + (count - 1) * ct_sp + m1_enc2))
        # the rail reaches below the taps: a wider supply
        rails[net] = d.rect("met1", min(lefts), r(min(lows) - m1_enc - 0.2), max(rights), r(max(highs) + m1_enc))

    # --- gate stubs: li1 up from each gate contact to an mcon clear of the drain's met1
    stub = {}
    for key in dev:
        gate = dev[key]["straps"]["G"][0]
        gx = r(gate[0] + R("li.5"))  # the gate licon's left edge
        y_m = gate[3]
        d.rect("li1", gate[0], gate[3], gate[2], r(y_m + ct))
        d.rect("mcon", gx, y_m, r(gx + ct), r(y_m + ct))
        stub[key] = (gx, y_m)
    # pass_p's gate takes ENB: a via above its mcon, then met2 up to the ENB track
    gx, y_m = stub["pass_p"]
    xc = r(gx + ct / 2)
    via_p = (r(xc - via / 2), r(y_m + ct))
    enb_pad_top = r(via_p[1] + via + v_enc)
    d.rect("met1", r(xc - via / 2 - v_enc2), r(y_m - m1_enc), r(xc + via / 2 + v_enc2), enb_pad_top)
    # EN track (met1) above every gate stub; ENB track (met2) above it
    en_low = tech.snap(max(enb_pad_top + m1_sp, max(y + ct + m1_enc for _, y in stub.values()) + m1_sp))
    en = (en_low, r(en_low + TRACK_UM))
    enb = (r(en[1] + R("m2.2")), r(en[1] + R("m2.2") + TRACK_UM))
    for key in ("inv_n", "pass_n", "inv_p"):
        gx, y_m = stub[key]
        d.rect("met1", r(gx - m1_enc2), r(y_m - m1_enc), r(gx + ct + m1_enc2), en[1])
    en_x0 = r(stub["inv_n"][0] - m1_enc2)
    en_x1 = r(stub["inv_p"][0] + ct + m1_enc2)
    en_track = d.rect("met1", en_x0, en[0], en_x1, en[1])

    # inverter drains: a met1 pad on the drain straps' upper ends, a via, met2 up to the ENB track
    vias = [via_p]
    for key in ("inv_n", "inv_p"):
        drains = dev[key]["straps"]["D"]
        top = drains[0][3]
        if dev[key]["fingers"] == 1:  # mos() joins the drains on met1 only for two fingers or more
            for box in drains:
                d.rect("mcon", box[0], r(top - ct), r(box[0] + ct), top)
            d.rect("met1", r(drains[0][0] - m1_enc2), r(top - ct - m1_enc), r(drains[-1][0] + ct + m1_enc2), r(top + m1_enc))
        xc = r(drains[0][0] + ct / 2)
        via_y1 = r(top + m1_enc - v_enc)
        vias.append((r(xc - via / 2), r(via_y1 - via)))
        d.rect("met1", r(xc - via / 2 - v_enc2), r(via_y1 - via - v_enc), r(xc + via / 2 + v_enc2), r(top + m1_enc))
    for vx, vy in vias:
        d.rect("via", vx, vy, r(vx + via), r(vy + via))
        d.rect("met2", r(vx - m2_enc), r(vy - m2_enc2), r(vx + via + m2_enc), enb[1])
    d.rect("met2", r(min(v[0] for v in vias) - m2_enc), enb[0], r(max(v[0] for v in vias) + via + m2_enc), enb[1])

    # --- ports, on met1 in the top cell
    for net in ("A", "B"):
        d.pin(net, "met1", (dev["pass_n"]["x0"], bands["pass_n"][net][0], dev["pass_n"]["x1"], bands["pass_n"][net][1]))
    d.pin("EN", "met1", en_track)
    d.pin("VDD", "met1", rails["VDD"])
    d.pin("VSS", "met1", rails["VSS"])

    box = d.cell.bbox()
    if box.left < 0 or box.bottom < 0:
        raise ValueError(f"{name}: shapes below the cell's origin ({box.left / 1000}, {box.bottom / 1000})")
    d.boundary(tech.snap(box.right / 1000 + X0), tech.snap(box.top / 1000 + 0.2))
    return d


def _region(d, layer):
    import klayout.db as db
    return db.Region(d.cell.begin_shapes_rec(d.layer(layer))).merged()
