"""Gate row: static CMOS logic drawn as one n-row and one p-row of diffusion islands under shared
vertical poly, with every signal routed over the cell (architecture, section 5: the periphery's cells,
flip-flops, decoders, drivers, are drawn from it).

A cell is a list of lanes, left to right, on one pitch (LANE_UM between neighbours):
    ("c", n_net, p_net)        a source/drain of the n-row and of the p-row
    ("g", n_gate, p_gate[, L]) a gate: one poly across both rows when n_gate == p_gate (a CMOS pair),
                               else split in two (a transmission gate's or a clocked inverter's)
    ("b",)                     a break: both rows' islands end; the next lane is a "c"
A device is a gate lane between two contact lanes of one island; a device of m fingers is m gate lanes
(sources and drains shared). Every island of a row has that row's width (wn, wp).

Vertically, from the bottom: the VSS rail (met1) over a p+ tap row; the n-row; the routing tracks; the
p-row; the VDD rail over an n+ tap row inside the n-well. The cell ties its own bodies (a tap under each
rail), so it needs no tap cell. A source/drain on VSS (n-row) or VDD (p-row) reaches its rail's tap in
li1. Every other net that meets two lanes or more, or is a port, gets a horizontal met2 track between the
rows; each lane reaches its net's track with a vertical met1 stub (a diffusion contact) or a poly contact
under the track (a gate). Where a lane holds two different nets (n and p side), the n side's net must
take a track below the p side's: so each such net gets a low track (for n-side stubs) and a high one (for
p-side stubs), all low tracks below all high tracks, the two joined where one lane's stub can span both.
Tracks are shared by nets whose spans lie two lanes or more apart. Ports are labelled on their met2
track. The rails' met1 are the VDD and VSS pins.

Options for cells that abut others in a pitch-matched row or column (architecture, section 3):
- a lane may hold a device on one row only: None for the other row's net (a precharge pfet);
- exits = {net: ("top" | "bottom", x)}: the net's track is the topmost (bottommost) one, and a met2
  stub runs from it to the cell's top (bottom) edge at x, to meet a bit line or a neighbour's stub;
- through = [net, ...]: the net's tracks run the cell's whole width (global lines of a row of abutted
  cells), bottom-up after the bottom exits in the low group, before the top exits in the high group;
A net with a low and a high track and no lane of its own to join them is joined in a free contact lane
(one that holds only supplies or an inner node of a stack) by a met1 stub;
- side = {net: y}: the net leaves at the right edge on met1 at height y (a word line of the array): its
  track runs right to a via stack of its own beyond the lanes, met3 up or down to y, met1 to the edge.

gate_row() returns the Drawing with .lanes (x of each lane), .tracks ({'low'|'high': [(y, [net, ...])]}).
"""
import math

from motif_bank import devices as dv
from motif_bank import netlist, tech
from motif_bank.draw import Drawing

SUPPLIES = ("VDD", "VSS")
LANE_UM = 0.34  # a diffusion contact's met1 stub (0.14) and a gate contact's met1 pad (0.26) keep m1.2
TRACK_UM = 0.46  # met2 tracks: a via pad (0.32 tall in met1) on one keeps m1.2 from the next one's
TRACK_HALF = 0.13  # a met2 track is 0.26 tall: via.4a-like m2.4 enclosure (0.055) above and below the via
GROUP_GAP_UM = 0.66  # from the top low track to the bottom high one: two poly pads in one lane keep npc.2
STUB_HALF = 0.07  # half the met1 stub width (m1.1)
PAD_HALF_X = 0.13  # half the width of a met1 via pad (via 0.15 + 2 x via.4a 0.055)
PAD_HALF_Y = 0.16  # half its height (via 0.15 + 2 x via1.5a 0.085)
TAP_UM = 0.29  # height of a tap row: licon and 0.06 of tap beyond it above and below
RAIL_MARGIN = 0.1  # met1 of the rail beyond the tap's li1
SIDE_PITCH_UM = 0.7  # a met3 jog (0.3 wide, m3.2 apart) or the via stack of a side exit, each
MARGIN_UM = 0.28  # from the cell's left and right edges to the diffusion's ends: more than half of difftap.3,
                  # so that cells abut


def r(v):
    return round(v, 4)


def R(name):
    return tech.rule(name)


class RowError(ValueError):
    pass


def _lane_kinds(lanes):
    for index, lane in enumerate(lanes):
        if not lane or lane[0] not in "cgb":
            raise RowError(f"lane {index}: {lane!r} is not ('c', n, p), ('g', n, p[, L]) or ('b',)")
        if lane[0] == "c" and len(lane) != 3:
            raise RowError(f"lane {index}: a contact lane is ('c', n_net, p_net)")
        if lane[0] == "g" and len(lane) not in (3, 4):
            raise RowError(f"lane {index}: a gate lane is ('g', n_gate, p_gate[, L])")
        if lane[0] == "b" and len(lane) != 1:
            raise RowError(f"lane {index}: a break is ('b',)")
        if lane[0] != "b" and lane[1] is None and lane[2] is None:
            raise RowError(f"lane {index}: a lane with nothing on either row: use ('b',)")
    for side, key in (("n", 1), ("p", 2)):
        for island in islands(lanes, key):
            kinds = "".join(lanes[i][0] for i in island)
            if len(kinds) < 3 or kinds[0] != "c" or kinds[-1] != "c" or "cc" in kinds or "gg" in kinds:
                raise RowError(f"the {side}-row's islands must alternate contact and gate lanes, from a contact "
                               f"to a contact, with a gate at least: lanes {island[0]} to {island[-1]} are {kinds!r}")
    return "".join(lane[0] for lane in lanes)


def islands(lanes, key):
    """Runs of lane indices where the row (key 1: n, 2: p) holds something: its diffusion islands."""
    runs, run = [], []
    for index, lane in enumerate(lanes):
        if lane[0] != "b" and lane[key] is not None:
            run.append(index)
        elif run:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    return runs


def _nets(lanes, ports):
    """{net: number of lane terminals} of the signal nets (not the supplies)."""
    count = {}
    for index, lane in enumerate(lanes):
        if lane[0] == "b":
            continue
        n_net, p_net = lane[1], lane[2]
        for side, net in (("n", n_net), ("p", p_net)):
            if net is None:
                continue
            if lane[0] == "g" and net in SUPPLIES:
                raise RowError(f"lane {index}: a gate on a supply ({net}) is not drawn here")
            if lane[0] == "c" and ((side == "n" and net == "VDD") or (side == "p" and net == "VSS")):
                raise RowError(f"lane {index}: {net} on the {side}-row; the n-row takes VSS, the p-row VDD")
            if net not in SUPPLIES:
                count[net] = count.get(net, 0) + 1
        if lane[0] == "c" and n_net == p_net and n_net is not None and n_net not in SUPPLIES:
            count[n_net] -= 1  # one stub serves both
    for port in ports:
        if port not in SUPPLIES and port not in count:
            raise RowError(f"port {port} is on no lane")
    # SPICE (ngspice, netgen) reads node names without case: en and EN would be one net
    seen = {}
    for net in list(count) + list(ports) + list(SUPPLIES):
        other = seen.setdefault(net.lower(), net)
        if other != net:
            raise RowError(f"nets {other} and {net} differ in case only: SPICE takes them for one")
    return count


def lane_xs(lanes, l=0.15):
    """x of each lane: LANE_UM apart, more beside a long gate (licon.11 from its edge)."""
    lic = R("licon.1")
    xs, x = [], MARGIN_UM + lic / 2 + dv.END_ENCLOSURE
    for index, lane in enumerate(lanes):
        if index:
            lengths = [lanes[k][3] if len(lanes[k]) == 4 else l for k in (index - 1, index) if lanes[k][0] == "g"]
            step = max([LANE_UM] + [tech.snap(lic / 2 + R("licon.11") + L / 2) for L in lengths])
            x = r(x + step)
        xs.append(tech.on_grid(x))
    return xs


def plan(lanes, ports, xs=None, exits=None, through=(), side=()):
    """The routing plan: which lanes meet which track of which net.

    Returns (routed, taps, tracks, spans): routed = {lane: [(side, net), ...]} with side 'n', 'p' or
    'np' (one stub or poly across both rows); taps = {lane: {net: ['low'|'high', ...]}} the tracks that
    each lane's stub or contact meets; tracks = {'low': [[net, ...] per track], 'high': [...]} bottom-up;
    spans = {(net, group): (x0, x1)} in um, from its lanes (and exit), the whole width when through.
    A side exit's track keeps the rest of its row to its right free (it runs on to its met3 jog).
    """
    _lane_kinds(lanes)
    xs = lane_xs(lanes) if xs is None else xs
    exits = exits or {}
    side_nets = set(side)
    count = _nets(lanes, ports)
    for net in list(exits) + list(through):
        if net not in count:
            raise RowError(f"net {net} (an exit or a through line) is on no lane")
    for net, (edge, _) in exits.items():
        if edge not in ("top", "bottom"):
            raise RowError(f"exit of {net}: edge {edge!r} is 'top' or 'bottom'")
    routed_nets = {net for net, c in count.items() if c >= 2 or net in ports or net in exits or net in through}
    routed = {}
    need = {net: set() for net in routed_nets}
    for net, (edge, _) in exits.items():
        need[net].add("high" if edge == "top" else "low")
    for index, lane in enumerate(lanes):
        if lane[0] == "b":
            continue
        n_net, p_net = lane[1], lane[2]
        n_r, p_r = n_net in routed_nets, p_net in routed_nets
        if n_r and p_r and n_net == p_net:
            routed[index] = [("np", n_net)]
        elif n_r and p_r:
            routed[index] = [("n", n_net), ("p", p_net)]
            need[n_net].add("low")
            need[p_net].add("high")
        elif n_r:
            routed[index] = [("n", n_net)]
        elif p_r:
            routed[index] = [("p", p_net)]
        split = lane[0] == "g" and None not in (n_net, p_net) and n_net != p_net
        if split and n_r != p_r:
            raise RowError(f"lane {index}: a split gate with one half on no other lane ({n_net}, {p_net})")
    groups = {net: (sorted(need[net]) or ["low"]) for net in routed_nets}
    taps = {}
    joined = set()
    for index in sorted(routed):
        entries = routed[index]
        taps[index] = {}
        for side, net in entries:
            if len(entries) == 2:  # two nets in one lane: each on its side's group
                taps[index][net] = ["low" if side == "n" else "high"]
            elif len(groups[net]) == 2 and net not in joined:  # the only net in the lane: it can join
                taps[index][net] = ["low", "high"]
                joined.add(net)
            else:
                taps[index][net] = [groups[net][0]] if len(groups[net]) == 1 else ["low"]
    # a net still unjoined takes a free contact lane (no routed net: supplies or an inner node only),
    # where a met1 stub joins its two tracks
    free = [i for i, lane in enumerate(lanes) if lane[0] == "c" and i not in routed]
    for net in sorted(routed_nets):
        if len(groups[net]) == 2 and net not in joined:
            if not free:
                raise RowError(f"net {net} needs a low and a high track, and no lane can join them: "
                               f"add a contact or gate lane that holds {net} alone")
            lanes_of = [i for i, found in taps.items() if net in found] or [0]
            centre = sum(xs[i] for i in lanes_of) / len(lanes_of)
            index = min(free, key=lambda i: abs(xs[i] - centre))
            free.remove(index)
            taps[index] = {net: ["low", "high"]}
            routed[index] = [("join", net)]
            joined.add(net)
    # spans in um per (net, group)
    spans = {}
    for index, found in taps.items():
        for net, which in found.items():
            for group in which:
                lo, hi = spans.get((net, group), (xs[index], xs[index]))
                spans[(net, group)] = (min(lo, xs[index]), max(hi, xs[index]))
    for net, (edge, x) in exits.items():
        group = "high" if edge == "top" else "low"
        lo, hi = spans.get((net, group), (x, x))
        spans[(net, group)] = (min(lo, x), max(hi, x))
    for net in through:
        for group in groups[net]:
            spans[(net, group)] = (-math.inf, math.inf)

    def pack(items):
        """Left-edge packing: nets share a track where their spans lie 2 lanes or more apart."""
        rows = []  # [(right end, [nets])]
        for lo, hi, net in sorted(items):
            for k, (end, nets) in enumerate(rows):
                if lo - end >= 2 * LANE_UM - 1e-6:
                    rows[k] = (hi, nets + [net])
                    break
            else:
                rows.append((hi, [net]))
        return [nets for _, nets in rows]

    tracks = {}
    for group, edge in (("low", "bottom"), ("high", "top")):
        exit_nets = [net for net, (e, _) in exits.items() if e == edge]
        items = [(lo, math.inf if net in side_nets else hi, net) for (net, g), (lo, hi) in spans.items()
                 if g == group and net not in exit_nets and net not in through]
        edge_rows = pack([(lo, hi, net) for (net, g), (lo, hi) in spans.items() if g == group and net in exit_nets])
        if len(edge_rows) > 1:
            raise RowError(f"the {edge} exits {', '.join(exit_nets)} do not fit one track")
        through_rows = [[net] for net in through if group in groups[net]]
        if group == "low":
            tracks[group] = edge_rows + through_rows + pack(items)
        else:
            tracks[group] = pack(items) + through_rows + edge_rows
    return routed, taps, tracks, spans


def gate_row(name, lanes, wn, wp, ports, l=0.15, min_height=None, exits=None, through=(), side=None, width=None):
    """Draw the cell NAME from LANES (see the module's docstring); nfets wn wide, pfets wp, gates l long
    unless a lane gives its own. PORTS: the cell's ports (pins on met2 tracks; VDD, VSS on the rails).
    min_height: a taller cell where its neighbours need it (the routing region grows).
    width: a wider cell (a pitch: the margin on the right grows); exits, through, side: see the module's docstring."""
    dv.check_size(wn, l)
    dv.check_size(wp, l)
    side = side or {}
    xs = lane_xs(lanes, l)
    routed, taps, tracks, spans = plan(lanes, ports, xs, exits, through, side)
    for net in side:
        if not any(net in nets for group in tracks.values() for nets in group):
            raise RowError(f"side exit {net} has no track")
    d = Drawing(name)
    lic, li_enc, ct = R("licon.1"), R("li.5"), R("ct.1")
    least = tech.snap(xs[-1] + lic / 2 + dv.END_ENCLOSURE + MARGIN_UM + SIDE_PITCH_UM * (len(side) + 1) * bool(side))
    if width is not None and width < least - 1e-9:
        raise RowError(f"{name}: {least} um wide at least, more than width {width}")
    width = least if width is None else width

    # --- y: VSS tap row, n-row, tracks, p-row, VDD tap row
    imp = R("n/psdm.5a")
    ptap = (imp, r(imp + TAP_UM))
    yn0 = tech.snap(ptap[1] + R("difftap.3"))
    yn1 = r(yn0 + wn)
    n_rows = dv.licon_rows(wn)
    n_pad_top = r(yn0 + n_rows[-1] + lic + R("m1.5"))  # met1 over the n-row's top mcon
    t0 = tech.snap(max(yn1 + R("licon.14") + lic / 2 + R("licon.8a"), n_pad_top + R("m1.2") + PAD_HALF_Y))
    ys = {"low": [], "high": []}
    y = t0
    for k in range(len(tracks["low"])):
        ys["low"].append(r(y))
        y = r(y + TRACK_UM)
    if tracks["low"] and tracks["high"]:
        y = r(ys["low"][-1] + GROUP_GAP_UM)
    for k in range(len(tracks["high"])):
        ys["high"].append(r(y))
        y = r(y + TRACK_UM)
    top_track = max(ys["low"] + ys["high"] + [t0])
    p_rows = dv.licon_rows(wp)
    p_pad_low_from_y0 = p_rows[0] - R("m1.5")
    yp0 = tech.snap(max(top_track + lic / 2 + R("licon.8a") + tech.magic_rule("licon.9 + psdm.5a"),
                        top_track + PAD_HALF_Y + R("m1.2") - p_pad_low_from_y0, yn1 + R("difftap.9") + R("difftap.8")))
    yp1 = r(yp0 + wp)
    ntap_low = tech.snap(yp1 + R("difftap.3"))
    height = tech.snap(ntap_low + TAP_UM + R("difftap.10"))
    if min_height is not None and min_height < height - 1e-9:
        raise RowError(f"{name}: {height} um tall at least, more than min_height {min_height}")
    if min_height is not None and min_height > height:
        shift = tech.snap(min_height - height)
        yp0, yp1, ntap_low, height = r(yp0 + shift), r(yp1 + shift), r(ntap_low + shift), r(height + shift)
    ntap = (ntap_low, r(ntap_low + TAP_UM))

    # --- taps and rails
    rails = {}
    for net, (t_lo, t_hi) in (("VSS", ptap), ("VDD", ntap)):
        # the n-well encloses the n+ tap by difftap.10 at the cell's ends too
        inset = R("difftap.10")
        d.rect("tap", inset, t_lo, r(width - inset), t_hi)
        yl = tech.on_grid((t_lo + t_hi - lic) / 2)
        step = lic + R("licon.2")
        count = max(1, int((width - 2 * inset - 2 * R("licon.7") + R("licon.2")) // step))
        first = tech.on_grid((width - (count * step - R("licon.2"))) / 2)
        for i in range(count):
            xl = r(first + i * step)
            d.rect("licon", xl, yl, r(xl + lic), r(yl + lic))
        d.rect("li1", inset, r(yl - li_enc / 2), r(width - inset), r(yl + lic + li_enc / 2))
        mstep = ct + R("ct.2")
        mcount = max(1, int((width - 2 * inset + R("ct.2")) // mstep))
        mfirst = tech.on_grid((width - (mcount * mstep - R("ct.2"))) / 2)
        for i in range(mcount):
            xm = r(mfirst + i * mstep)
            d.rect("mcon", xm, yl, r(xm + ct), r(yl + ct))
        if net == "VSS":
            rails[net] = d.rect("met1", 0.0, 0.0, width, r(t_hi + RAIL_MARGIN))
        else:
            rails[net] = d.rect("met1", 0.0, r(t_lo - RAIL_MARGIN), width, height)
    # implants and well
    split_n = tech.on_grid(ptap[1] + R("difftap.3") / 2)
    split_p = tech.on_grid(yp1 + R("difftap.3") / 2)
    d.rect("psdm", 0.0, 0.0, width, split_n)
    mid = tech.on_grid((yn1 + yp0) / 2)
    d.rect("nsdm", 0.0, split_n, width, mid)
    d.rect("psdm", 0.0, mid, width, split_p)
    d.rect("nsdm", 0.0, split_p, width, height)
    d.rect("nwell", 0.0, r(yp0 - R("difftap.8")), width, height)

    # --- islands: diffusion of each row
    for key, (y0, y1) in ((1, (yn0, yn1)), (2, (yp0, yp1))):
        for island in islands(lanes, key):
            d.rect("diff", r(xs[island[0]] - lic / 2 - dv.END_ENCLOSURE), y0,
                   r(xs[island[-1]] + lic / 2 + dv.END_ENCLOSURE), y1)

    def track_y(net, group):
        for k, nets in enumerate(tracks[group]):
            if net in nets:
                return ys[group][k]
        raise RowError(f"net {net} has no {group} track")

    pads = []  # (y, x, net) of every via pad on a track

    def via_pad(xc, yc, net):
        pads.append((yc, xc, net))
        d.rect("via", r(xc - 0.075), r(yc - 0.075), r(xc + 0.075), r(yc + 0.075))
        d.rect("met1", r(xc - PAD_HALF_X), r(yc - PAD_HALF_Y), r(xc + PAD_HALF_X), r(yc + PAD_HALF_Y))

    pad2, pad = R("licon.8a"), R("licon.8")
    npc = R("licon.15")
    for index, lane in enumerate(lanes):
        xc = xs[index]
        if lane[0] == "g":
            L = lane[3] if len(lane) == 4 else l
            dv.check_size(min(wn, wp), L)
            gx0, gx1 = r(xc - L / 2), r(xc + L / 2)
            if r(gx1 - gx0) != L:
                raise RowError(f"lane {index}: gate length {L} is off the grid")
            n_gate, p_gate = lane[1], lane[2]
            found = taps.get(index, {})
            cut_low = r(yn0 - R("poly.8"))
            cut_high = r(yp1 + R("poly.8"))
            contacts = []  # (y, net)
            if n_gate == p_gate:
                d.rect("poly", gx0, cut_low, gx1, cut_high)
                if n_gate in found:
                    for group in found[n_gate]:
                        contacts.append((track_y(n_gate, group), n_gate))
                    if len(found[n_gate]) == 2:  # a join: one poly contact, a stub up to the high track
                        ylo, yhi = sorted(y for y, _ in contacts)
                        contacts = [(ylo, n_gate)]
                        d.rect("met1", r(xc - STUB_HALF), ylo, r(xc + STUB_HALF), yhi)
                        via_pad(xc, yhi, n_gate)
            elif p_gate is None:  # an nfet alone: poly up from the n-row to its contact
                y_n = track_y(n_gate, found[n_gate][0])
                d.rect("poly", gx0, cut_low, gx1, r(y_n + lic / 2 + pad2))
                contacts = [(y_n, n_gate)]
            elif n_gate is None:  # a pfet alone: poly down from the p-row to its contact
                y_p = track_y(p_gate, found[p_gate][0])
                d.rect("poly", gx0, r(y_p - lic / 2 - pad2), gx1, cut_high)
                contacts = [(y_p, p_gate)]
            else:
                y_n, y_p = track_y(n_gate, found[n_gate][0]), track_y(p_gate, found[p_gate][0])
                if y_n >= y_p:
                    raise RowError(f"lane {index}: split gate with its n half above its p half")
                d.rect("poly", gx0, cut_low, gx1, r(y_n + lic / 2 + pad2))
                d.rect("poly", gx0, r(y_p - lic / 2 - pad2), gx1, cut_high)
                contacts = [(y_n, n_gate), (y_p, p_gate)]
            for yc, net in contacts:
                d.rect("poly", r(min(gx0, xc - lic / 2 - pad)), r(yc - lic / 2 - pad2),
                       r(max(gx1, xc + lic / 2 + pad)), r(yc + lic / 2 + pad2))
                d.rect("licon", r(xc - lic / 2), r(yc - lic / 2), r(xc + lic / 2), r(yc + lic / 2))
                d.rect("npc", r(xc - lic / 2 - npc), r(yc - lic / 2 - npc), r(xc + lic / 2 + npc), r(yc + lic / 2 + npc))
                d.rect("li1", r(xc - lic / 2), r(yc - lic / 2 - li_enc), r(xc + lic / 2), r(yc + lic / 2 + li_enc))
                d.rect("mcon", r(xc - ct / 2), r(yc - ct / 2), r(xc + ct / 2), r(yc + ct / 2))
                via_pad(xc, yc, net)
        elif lane[0] == "c":
            n_net, p_net = lane[1], lane[2]
            found = taps.get(index, {})
            if routed.get(index, [(None, None)])[0][0] == "join":
                found = {}
                net = routed[index][0][1]
                ylo, yhi = track_y(net, "low"), track_y(net, "high")
                d.rect("met1", r(xc - STUB_HALF), ylo, r(xc + STUB_HALF), yhi)
                via_pad(xc, ylo, net)
                via_pad(xc, yhi, net)
            ends = {}
            for row, net, y0, rows in (("n", n_net, yn0, n_rows), ("p", p_net, yp0, p_rows)):
                if net is None:
                    continue
                if net not in SUPPLIES and net not in found:
                    continue  # an inner node of a series stack: no contact
                for dy in rows:
                    d.rect("licon", r(xc - lic / 2), r(y0 + dy), r(xc + lic / 2), r(y0 + dy + lic))
                lo, hi = r(y0 + rows[0] - li_enc), r(y0 + rows[-1] + lic + li_enc)
                if net == "VSS":
                    lo = ptap[0]
                elif net == "VDD":
                    hi = ntap[1]
                d.rect("li1", r(xc - lic / 2), lo, r(xc + lic / 2), hi)
                if net in found:
                    # an mcon at the row's inner end, and its met1 pad
                    ym = r(y0 + rows[-1]) if row == "n" else r(y0 + rows[0])
                    d.rect("mcon", r(xc - ct / 2), ym, r(xc + ct / 2), r(ym + ct))
                    d.rect("met1", r(xc - ct / 2 - R("m1.4")), r(ym - R("m1.5")), r(xc + ct / 2 + R("m1.4")),
                           r(ym + ct + R("m1.5")))
                    ends[row] = (r(ym + ct / 2), net)
            # stubs: from each side's pad to its tracks
            for net, groups in found.items():
                ys_net = [track_y(net, g) for g in groups]
                anchor = [ym for row, (ym, n) in ends.items() if n == net]
                lo, hi = min(anchor + ys_net), max(anchor + ys_net)
                d.rect("met1", r(xc - STUB_HALF), lo, r(xc + STUB_HALF), hi)
                for yt in ys_net:
                    via_pad(xc, yt, net)

    # two pads of one net on one track in neighbouring lanes are bridged (they would leave a notch)
    pads.sort()
    for (ya, xa, na), (yb, xb, nb) in zip(pads, pads[1:]):
        if ya == yb and na == nb and 0 < xb - xa <= LANE_UM + 1e-9:
            d.rect("met1", xa, r(ya - PAD_HALF_Y), xb, r(ya + PAD_HALF_Y))

    # --- met2 tracks, exits through the top or bottom edge, side exits
    side = _side_order(side, spans, track_y) if side else side
    end = 0.075 + R("m2.5")
    boxes = {}
    for (net, group), (lo, hi) in spans.items():
        yt = track_y(net, group)
        x0, x1 = max(0.0, r(lo - end)), min(width, r(hi + end))
        if net in side and group == _side_group(net, spans):
            x1 = r(_side_stack(net, side, xs) + 0.1 + R("via2.5"))
        if x1 - x0 < 0.4:  # a lone via's track keeps met2's minimum area
            x0, x1 = r((lo + hi) / 2 - 0.2), r((lo + hi) / 2 + 0.2)
        boxes[(net, group)] = d.rect("met2", x0, r(yt - TRACK_HALF), x1, r(yt + TRACK_HALF))
    for net, (edge, x) in (exits or {}).items():
        group = "high" if edge == "top" else "low"
        yt = track_y(net, group)
        y0, y1 = (yt, height) if edge == "top" else (0.0, yt)
        d.rect("met2", r(x - TRACK_HALF), y0, r(x + TRACK_HALF), y1)
    if side:
        _side_exits(d, side, spans, track_y, xs, width, height)
    for (net, group), box in sorted(boxes.items()):
        if net in ports and net not in d.pins:
            d.pin(net, "met2", box)
    for net in SUPPLIES:
        if net in ports:
            d.pin(net, "met1", rails[net])
    d.boundary(width, height)
    d.lanes, d.tracks = xs, {g: list(zip(ys[g], tracks[g])) for g in ys}
    return d


def _side_group(net, spans):
    return "high" if (net, "high") in spans and (net, "low") not in spans else "low"


def _side_stack(net, side, xs):
    """x of the via stack of side exit NET: one SIDE_PITCH_UM column each, in the order of side's keys."""
    first = r(xs[-1] + R("licon.1") / 2 + dv.END_ENCLOSURE + MARGIN_UM + SIDE_PITCH_UM / 2)
    return tech.on_grid(first + list(side).index(net) * SIDE_PITCH_UM)


def _side_order(side, spans, track_y):
    """SIDE's keys in an order whose legs do not meet: a net's met2 track runs right to its stack,
    past the stacks before it, whose met2 pads sit at their exit heights."""
    import itertools
    clear = TRACK_HALF + 0.145 + R("m2.2")
    for order in itertools.permutations(side):
        tracks = {net: track_y(net, _side_group(net, spans)) for net in order}
        if all(abs(tracks[a] - side[b]) >= clear for k, a in enumerate(order) for b in order[:k]):
            return {net: side[net] for net in order}
    raise RowError(f"the side exits {', '.join(side)} meet in every order")


def _side_exits(d, side, spans, track_y, xs, width, height):
    """Each side exit: its met2 track runs right to its own stack column, via2 up to a met3 vertical to
    its height y, via2 and via1 down to met1, and a met1 stub from there to the right edge, as tall as
    the array's word line (0.23 um)."""
    via2 = R("via2.1a")
    m3w = R("m3.1")
    pad3 = tech.snap(via2 + 2 * R("m3.4"))  # met3 over a via2
    half = via2 / 2
    for net, y in side.items():
        yt = track_y(net, _side_group(net, spans))
        xs_ = _side_stack(net, side, xs)
        for yv in (yt, y):
            d.rect("via2", r(xs_ - half), r(yv - half), r(xs_ + half), r(yv + half))
            # met2 around a via2: via2.5 along x, via2.4 (Magic: 0.045) across
            d.rect("met2", r(xs_ - half - R("via2.5")), r(yv - half - 0.045), r(xs_ + half + R("via2.5")), r(yv + half + 0.045))
            d.rect("met3", r(xs_ - pad3 / 2), r(yv - pad3 / 2), r(xs_ + pad3 / 2), r(yv + pad3 / 2))
        d.rect("met3", r(xs_ - m3w / 2), r(min(yt, y)), r(xs_ + m3w / 2), r(max(yt, y)))
        d.rect("via", r(xs_ - 0.075), r(y - 0.075), r(xs_ + 0.075), r(y + 0.075))
        d.rect("met1", r(xs_ - PAD_HALF_X), r(y - PAD_HALF_Y), r(xs_ + PAD_HALF_X), r(y + PAD_HALF_Y))
        d.rect("met1", r(xs_ - PAD_HALF_X), r(y - 0.115), width, r(y + 0.115))


# --- lane lists of the common gates; join() strings them into a cell

def inv(a, y, fingers=1):
    """An inverter A -> Y of FINGERS fingers: VSS/VDD at both ends when the count is even."""
    lanes = [("c", "VSS", "VDD")]
    for k in range(fingers):
        lanes += [("g", a, a), ("c", y, y) if k % 2 == 0 else ("c", "VSS", "VDD")]
    return lanes


def _stack(inputs, y, series):
    """A gate of INPUTS -> Y with the SERIES row's devices in series from Y to its supply and the other
    row's in parallel; the first input's device sits next to the output."""
    rails = {"n": "VSS", "p": "VDD"}
    other = "p" if series == "n" else "n"
    lanes = [("c", y, y)]
    for k, a in enumerate(inputs):
        last = k == len(inputs) - 1
        nets = {series: rails[series] if last else f"{y}_{series}{k}",
                other: rails[other] if k % 2 == 0 else y}
        lanes += [("g", a, a), ("c", nets["n"], nets["p"])]
    return lanes


def nand(inputs, y):
    """NAND of INPUTS -> Y: nfets in series from Y to VSS, pfets in parallel."""
    return _stack(inputs, y, "n")


def nor(inputs, y):
    """NOR of INPUTS -> Y: nfets in parallel, pfets in series from Y to VDD."""
    return _stack(inputs, y, "p")


def join(*parts):
    """Lane lists side by side: two that meet on the same contact share it, else a break between."""
    lanes = []
    for part in parts:
        if lanes and lanes[-1] == part[0] and part[0][0] == "c":
            lanes += part[1:]
        elif lanes:
            lanes += [("b",)] + list(part)
        else:
            lanes += list(part)
    return lanes


def flip(part):
    """A lane list read right to left (to share a supply contact with its left neighbour)."""
    return list(reversed(part))


def cell_views(name, ports, default, lanes, check, **options):
    """schematic(sizes) and layout(sizes) of a gate-row cell NAME: the template NAME.spice.j2 rendered
    with SIZES, and the row drawn from LANES(sizes) (two paths, which LVS compares); CHECK(sizes) refuses
    sizes that the lanes can't draw. OPTIONS go to gate_row (exits, through, side, width, min_height)."""
    def schematic(sizes=default):
        check(sizes)
        return netlist.render(name, **sizes)

    def layout(sizes=default):
        check(sizes)
        return gate_row(name, lanes(sizes), sizes["wn"], sizes["wp"], ports, l=sizes["l"], **options)
    return schematic, layout
