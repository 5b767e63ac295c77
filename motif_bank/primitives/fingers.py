"""One diffusion row of matched unit fingers: the shared layout of the pair and the mirror.

A unit is two fingers around its device's drain, with a source on each side, so that units abut
on shared sources in any order of devices (A B B A: common centroid in one row; A B A B:
interdigitated). Dummy fingers at both ends have their gates on the body net and their
diffusions on the source net. Left to right and bottom to top:

    body tap (p+, li1, met1 rail)
    diffusion:  S |dum| S |A| DA |A| S |B| DB |B| S |dum| S      li1 strap and met1 strip on each S/D
                met2 buses across the row: source, one per drain net; a via where the net matches
    gate rows:  each unit's two gates joined by a poly bar with one contact, one row (met1 bus)
                per gate net; a later row's poly legs pass under the earlier rows' buses
    dummies:    poly bar in the first row, met1 out past the row's end and down to the tap's rail

A drain that is also a gate net (a diode) climbs in met1 to its gate bus; a source on the body
net goes down in met1 to the tap's rail. Contacts and spacings come from the kit's rules as in
motif_bank/devices.py, whose chain() draws the diffusion, the poly and the S/D licons.
"""
import math

from motif_bank import devices as dv
from motif_bank import tech

UNIT_FINGERS = 2


def R(name):
    return tech.rule(name)


def r(v):
    return round(v, 4)


def fingers(order, dummies):
    """[(device key or None for a dummy, group index)] left to right, and the groups' keys."""
    if dummies < 0:
        raise ValueError("dummies must be 0 or more")
    if not order:
        raise ValueError("a row needs at least one unit")
    groups, out = [], []
    if dummies:
        groups.append(None)
        out += [(None, 0)] * dummies
    for key in order:
        groups.append(key)
        out += [(key, len(groups) - 1)] * UNIT_FINGERS
    if dummies:
        groups.append(None)
        out += [(None, len(groups) - 1)] * dummies
    return out, groups


def diffusion_nets(order, dummies, drains, source):
    """Net of every source/drain diffusion, left to right (one more than the fingers)."""
    nets = [source] * (dummies + 1)
    for key in order:
        nets += [drains[key], source]
    return nets + [source] * dummies


def _spread(count, low, high, pitch):
    """COUNT positions from LOW, spaced PITCH, centred in [LOW, HIGH]."""
    span = (count - 1) * pitch
    first = tech.on_grid(low + (high - low - span) / 2)
    return [r(first + i * pitch) for i in range(count)]


def row(d, kind, w, l, order, drains, gates, source, body, dummies=1):
    """Draw the row into drawing D with its lower left corner at (0, 0); returns the boxes to pin:
    {"drain": {net: met2 bus}, "gate": {net: met1 bus}, "source": met2 bus or None, "body": met1 rail,
    "width": um, "height": um}.

    order: device key of each unit, left to right (e.g. "ABBA"); drains, gates: {key: net}.
    """
    if kind != "nfet":
        raise ValueError(f"device kind {kind!r}: the finger row draws nfet only (p+ body tap)")
    dv.check_size(w, l)
    for key in order:
        if key not in drains or key not in gates:
            raise ValueError(f"unit {key!r} has no drain or gate net")
    lic, ct = R("licon.1"), R("ct.1")
    li_enc, li_sp = R("li.5"), R("li.3")
    m1_enc, m1_end, m1_sp = R("m1.4"), R("m1.5"), R("m1.2")
    via, via_enc = R("via.1a"), R("via.4a")
    via_end, bus_end = R("via1.5a"), R("m2.5")  # met1 and met2 beyond a via, on one of two sides
    m2_sp = R("m2.2")
    imp = R("n/psdm.5a")
    strip_w = r(via + 2 * via_enc)  # met1 over each S/D strap, wide enough for a via
    bus_h = r(via + 2 * R("m2.4"))  # met2 bus across the row
    pad_h = r(ct + 2 * m1_enc)  # met1 gate bus over the gate mcons
    tap_h = r(lic + 2 * R("licon.5") + 0.02)

    seq, groups = fingers(order, dummies)
    diff_nets = diffusion_nets(order, dummies, drains, source)
    gate_nets = []
    for key in order:
        if gates[key] not in gate_nets:
            gate_nets.append(gates[key])
    diode = {drains[k] for k in order if drains[k] in gates.values()}
    for net in diode:
        if net != gate_nets[0]:
            raise ValueError(f"a drain tied to its gate ({net}) must be the first gate row")
    bus_nets = [] if source == body else [source]
    for key in order:
        if drains[key] not in bus_nets:
            bus_nets.append(drains[key])

    # x: the dummy's drop to the rail, the diffusion, the other drop
    drop_w = strip_w
    edge = r(imp + drop_w + m1_sp) if dummies else imp
    x0 = tech.snap(edge)
    # y: implant below the tap, the tap, the gap to the diffusion
    split_gap = max(imp, R("difftap.3") / 2)
    tap_top_gap = tech.snap(max(R("poly.6"), split_gap + imp))
    y0 = tech.snap(imp + tap_h + tap_top_gap)
    slots = [("c", dv.end_slot())]
    for index in range(len(seq)):
        slots += [("g", l), ("c", dv.contact_slot() if index < len(seq) - 1 else dv.end_slot())]
    placed = dv.chain(d, x0, y0, w, slots, endcap_high=0.0)
    right = placed[-1][2]
    top = r(y0 + w)
    contacts = [p for p in placed if p[0] == "c"]
    gate_slots = [p for p in placed if p[0] == "g"]

    # S/D: li1 strap over the licons, mcons, a met1 strip
    rows = dv.licon_rows(w)
    strap_low, strap_high = r(y0 + rows[0] - li_enc), r(y0 + rows[-1] + lic + li_enc)
    mcon_pitch = ct + R("ct.2")
    mcon_n = max(1, math.floor((strap_high - strap_low - 2 * R("m1.5") + R("ct.2")) / mcon_pitch))
    mcon_ys = _spread(mcon_n, strap_low, r(strap_high - ct), mcon_pitch)
    if len(contacts) != len(diff_nets):
        raise AssertionError(f"{len(contacts)} source/drain diffusions drawn for {len(diff_nets)} nets")
    strips = []
    for (_, _, _, cx), net in zip(contacts, diff_nets):
        d.rect("li1", cx, strap_low, r(cx + lic), strap_high)
        for y in mcon_ys:
            d.rect("mcon", cx, y, r(cx + ct), r(y + ct))
        sx = tech.on_grid(cx + lic / 2 - strip_w / 2)
        strips.append((net, sx, r(sx + strip_w)))

    # met2 buses over the straps: a via keeps via.4a sideways and via1.5a along its met1 strip
    usable_low, usable_high = r(strap_low + via_end - via_enc), r(strap_high - via_end + via_enc)
    need = len(bus_nets) * bus_h + (len(bus_nets) - 1) * m2_sp
    if need > usable_high - usable_low + 1e-9:
        raise ValueError(f"W = {w} um leaves no room for {len(bus_nets)} met2 buses over the fingers: widen W")
    bus_ys = _spread(len(bus_nets), usable_low, r(usable_high - bus_h), tech.snap(bus_h + m2_sp))
    buses = {}
    for net, yb in zip(bus_nets, bus_ys):
        xs = [(sx, sx2) for n, sx, sx2 in strips if n == net]
        bx0, bx1 = r(xs[0][0] + strip_w / 2 - via / 2 - bus_end), r(xs[-1][1] - strip_w / 2 + via / 2 + bus_end)
        buses[net] = d.rect("met2", bx0, yb, bx1, r(yb + bus_h))
        vy = r(yb + R("m2.4"))
        for sx, _ in xs:
            vx = tech.on_grid(sx + strip_w / 2 - via / 2)
            d.rect("via", vx, vy, r(vx + via), r(vy + via))

    # gate rows: the first keeps li.3 from the S/D straps and licon.14 from the diffusion
    row1 = tech.snap(max(top + R("licon.14"), strap_high + li_sp, strap_high + m1_sp + m1_enc,
                         top + R("npc.4") + R("licon.15")))
    row_pitch = tech.snap(pad_h + m1_sp)
    row_y = {net: r(row1 + i * row_pitch) for i, net in enumerate(gate_nets)}
    pad_enc, pad_end = R("licon.8"), R("licon.8a")
    gate_buses, gate_contacts = {}, {}
    for gi, key in enumerate(groups):
        legs = [gate_slots[i] for i, (_, g) in enumerate(seq) if g == gi]
        ly = row_y[gates[key]] if key is not None else row1
        xa, xb = legs[0][1], legs[-1][2]
        gx = tech.on_grid((xa + xb - lic) / 2)
        for _, la, lb, _ in legs:
            d.rect("poly", la, top, lb, r(ly - pad_end))
        d.rect("poly", min(xa, r(gx - pad_enc)), r(ly - pad_end), max(xb, r(gx + lic + pad_enc)), r(ly + lic + pad_end))
        d.rect("licon", gx, ly, r(gx + lic), r(ly + lic))
        d.rect("li1", r(gx - li_enc), ly, r(gx + lic + li_enc), r(ly + lic))
        d.rect("mcon", gx, ly, r(gx + ct), r(ly + ct))
        gate_contacts.setdefault(key, []).append((gx, ly))
    npc = R("licon.15")
    npc_top = r(max(row_y.values()) + lic + npc)
    d.rect("npc", r(gate_slots[0][1] - npc), r(row1 - npc), r(gate_slots[-1][2] + npc), npc_top)
    for net, ly in row_y.items():
        xs = [gx for key in order if gates[key] == net for gx, _ in gate_contacts[key]]
        gate_buses[net] = d.rect("met1", r(min(xs) - m1_end), r(ly - m1_enc), r(max(xs) + ct + m1_end), r(ly + ct + m1_enc))

    # body tap below the row, across the cell
    cell_w = r(right + edge)
    tap_top = r(y0 - tap_top_gap)
    tap_low = r(tap_top - tap_h)
    tap_x0, tap_x1 = imp, r(cell_w - imp)
    d.rect("tap", tap_x0, tap_low, tap_x1, tap_top)
    ylic = tech.on_grid((tap_low + tap_top - lic) / 2)
    step = lic + R("licon.2")
    count = max(1, int((tap_x1 - tap_x0 - 2 * R("licon.7") + R("licon.2")) // step))
    lics = _spread(count, tap_x0, r(tap_x1 - lic), step)
    for xl in lics:
        d.rect("licon", xl, ylic, r(xl + lic), r(ylic + lic))
    li_x0, li_x1 = r(lics[0] - li_enc), r(lics[-1] + lic + li_enc)
    d.rect("li1", li_x0, ylic, li_x1, r(ylic + lic))
    mcons = _spread(max(1, math.floor((li_x1 - li_x0 + R("ct.2")) / mcon_pitch)), li_x0, r(li_x1 - ct), mcon_pitch)
    for xm in mcons:
        d.rect("mcon", xm, ylic, r(xm + ct), r(ylic + ct))
    rail = d.rect("met1", 0, r(ylic - m1_enc), cell_w, r(ylic + ct + m1_enc))
    # implants: n+ over the row, p+ over the tap, meeting between them
    split = r(y0 - split_gap)
    d.rect("nsdm", r(x0 - imp), split, r(right + imp), r(top + imp))
    d.rect("psdm", 0, 0, cell_w, split)

    # met1 strips; a source on the body net goes down to the rail, a diode's drain up to its gate bus
    for net, sx0, sx1 in strips:
        low = r(ylic) if net == body else strap_low
        high = r(row_y[net] + ct + m1_enc) if net in diode else strap_high
        d.rect("met1", sx0, low, sx1, high)
    # dummy gates: met1 from the contact out past the row's end and down to the rail
    if dummies:
        for gx, ly in gate_contacts[None]:
            if gx < (x0 + right) / 2:
                dx0, dx1 = r(x0 - m1_sp - drop_w), r(x0 - m1_sp)
                d.rect("met1", dx0, r(ly - m1_enc), r(gx + ct + m1_end), r(ly + ct + m1_enc))
            else:
                dx0, dx1 = r(right + m1_sp), r(right + m1_sp + drop_w)
                d.rect("met1", r(gx - m1_end), r(ly - m1_enc), dx1, r(ly + ct + m1_enc))
            d.rect("met1", dx0, rail[1], dx1, r(ly + ct + m1_enc))
    cell_h = tech.snap(max(npc_top, max(row_y.values()) + lic + pad_end) + R("poly.2") / 2)
    return {"drain": {net: buses[net] for net in bus_nets if net != source},
            "gate": gate_buses, "source": buses.get(source), "body": rail,
            "width": cell_w, "height": cell_h}
