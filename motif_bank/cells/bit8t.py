"""mb_bit8t: the 8T bitcell (architecture, section 4), drawn as a tapless row cell.

Topology, left to right, vertical poly (c1..c6):
  n-row   WBL |c1 PG1 WWL| Q |c2 PD1 QB| VSS |c3 PD2 Q| QB |c4 PG2 WWL| WBLB   VSS |c5 RD1 QB| rx |c6 RD2 RWL| RBL
  p-row                  Q |c2 PU1 QB| VDD |c3 PU2 Q| QB
Cross-coupling in li1 on two tracks between the rows (A: Q to c3, WWL gates; B: QB to c2, RWL gate);
QB reaches the read stack's gate c5 on a li1 run at the height of the p-row contacts.
Rails VSS (bottom) and VDD (top) on met1, centred on the cell's edges so that rows mirrored in Y share
them; WWL and RWL on met1 across the cell; WBL, WBLB and RBL on met2 down the cell. The n-well and
the substrate are tied by the tap cell mb_tap beside it (VPB, VNB are the body ports).
"""
from motif_bank import devices as dv
from motif_bank import lef as leflib
from motif_bank import netlist, tech
from motif_bank.cells import rails
from motif_bank.draw import Drawing

NAME = "mb_bit8t"
PORTS = "WWL RWL WBL WBLB RBL VDD VSS VPB VNB Q QB".split()

# Device sizes in um. Pull-downs wider than the access devices; pull-ups and access devices at the
# narrowest model bin (write trip depends on access against pull-up strength).
SIZES = {
    "pu": {"w": 0.42, "l": 0.15},
    "pd1": {"w": 0.55, "l": 0.15},
    "pd2": {"w": 0.55, "l": 0.15},
    "pg": {"w": 0.42, "l": 0.15},
    "rd": {"w": 0.42, "l": 0.15},
}

SITE_STEP = 0.05  # width step of the project's row site (motif_bank/lef.py)


def schematic(sizes=SIZES):
    return netlist.render(NAME, **sizes)


def r(v):
    return round(v, 4)


def geometry(sizes=SIZES):
    """Every coordinate of the cell, from the kit's rules; returned so that the tap cell can match it."""
    R = tech.rule
    lic = R("licon.1")
    li_w, li_sp, li_enc = R("li.1"), R("li.3"), R("li.5")
    pad_enc = R("licon.8")
    g = {}
    L = sizes["pg"]["l"]
    if not (sizes["pd1"]["l"] == sizes["pd2"]["l"] == sizes["pu"]["l"] == sizes["rd"]["l"] == L):
        raise ValueError("the drawn bitcell keeps one gate length for all devices")
    w_pg, w_pd, w_pu, w_rd = sizes["pg"]["w"], max(sizes["pd1"]["w"], sizes["pd2"]["w"]), sizes["pu"]["w"], sizes["rd"]["w"]
    for w in (w_pg, sizes["pd1"]["w"], sizes["pd2"]["w"], w_pu, w_rd):
        dv.check_size(w, L)
    if w_pd < w_pg:
        raise ValueError("the pull-downs are drawn at least as wide as the access devices")
    margin = R("difftap.3") / 2
    # A Q or QB contact sits so far from both neighbouring gates that a gate contact's li1 keeps li.3 from it.
    gate_to_strip = r(li_w / 2 + li_sp - L / 2)  # from a gate's edge to the licon of the Q/QB strip
    q_slot = r(2 * gate_to_strip + lic)
    # y: n-row from the bottom, then the two li1 tracks, then the p-row
    y_n = r(R("poly.8") + R("poly.2") / 2)  # poly endcap, half the spacing to the mirrored neighbour
    n_top = r(y_n + w_pd)
    y_a = r(n_top + R("licon.14"))  # track A licon on poly
    y_b = r(y_a + lic + li_enc + li_sp)  # a pad's li1 (li.5 beyond its licon) keeps li.3 from the other track's run
    # Magic: a poly contact keeps 'licon.9 + psdm.5a' from p+ diffusion
    y_p = r(max(y_b + lic + R("licon.14"), y_b + lic + tech.magic_rule("licon.9 + psdm.5a"),
                y_b + lic + li_enc + li_sp + li_enc - (w_pu - lic) / 2))
    p_top = r(y_p + w_pu)
    height = tech.snap(p_top + R("poly.8") + R("poly.2") / 2)
    nwell_low = r(min(y_p - R("difftap.8"), height - R("nwell.1")))
    # n+/p+ boundary: between the rows, and so placed that the tap cell's p+ (below) and n+ (above)
    # bands keep nsdm.1 / psdm.1 spacing from the bitcell's bands of the same kind (motif_bank/cells/tap.py)
    implant_edge = tech.snap((n_top + R("n/psdm.5a") + y_p - R("n/psdm.5a")) / 2)
    g.update(nwell_low=nwell_low, implant_edge=implant_edge)
    g.update(L=L, w_pg=w_pg, w_pd=w_pd, w_pu=w_pu, w_rd=w_rd, y_n=y_n, n_top=n_top, y_a=y_a, y_b=y_b,
             y_p=y_p, p_top=p_top, height=height, margin=margin, q_slot=q_slot, gate_to_strip=gate_to_strip)
    # x: the n-chain, the gap, the read island
    cs, es, os_ = dv.contact_slot(), dv.end_slot(), dv.open_slot()
    # the supply contact between the pull-downs: wide enough that c2's and c3's poly pads,
    # on different tracks, keep poly.2 apart at any height
    mid_slot = max(cs, tech.snap(R("poly.2") + lic + 2 * pad_enc - L))
    g["mid_slot"] = mid_slot
    g["n_slots"] = [("c", es), ("g", L), ("c", q_slot), ("g", L), ("c", mid_slot), ("g", L), ("c", q_slot), ("g", L), ("c", es)]
    n_len = sum(w for _, w in g["n_slots"])
    g["x_n"] = margin
    g["x_read"] = r(margin + n_len + R("difftap.3"))
    # X node of the read stack: wide enough that c6's poly pad keeps poly.2 from c5
    x_slot = max(os_, tech.snap(R("poly.2") + (lic + 2 * pad_enc - L) / 2))
    g["read_slots"] = [("c", es), ("g", L), ("n", x_slot), ("g", L), ("c", es)]
    read_len = sum(w for _, w in g["read_slots"])
    right = r(g["x_read"] + read_len + margin)
    g["width"] = r(-(-round(right / SITE_STEP, 6) // 1) * SITE_STEP)
    return g


def layout(sizes=SIZES):
    """The cell as a klayout.db layout (top cell mb_bit8t)."""
    R = tech.rule
    g = geometry(sizes)
    d = Drawing(NAME)
    W, H, L = g["width"], g["height"], g["L"]
    lic = R("licon.1")
    li_enc = R("li.5")
    pad_enc, pad_enc2 = R("licon.8"), R("licon.8a")
    y_n, y_a, y_b, y_p = g["y_n"], g["y_a"], g["y_b"], g["y_p"]

    # --- n-row: one diffusion, narrow under the access devices, wide under the pull-downs
    n = dv.chain(d, g["x_n"], y_n, g["w_pg"], g["n_slots"])
    (_, wbl0, wbl1, wbl_lic), (_, c1a, c1b, _), (_, q0, q1, _), (_, c2a, c2b, _), (_, vss0, vss1, _), \
        (_, c3a, c3b, _), (_, qb0, qb1, _), (_, c4a, c4b, _), (_, wblb0, wblb1, wblb_lic) = n
    step = R("poly.7")  # the wider part keeps the source/drain length from the pull-down gates
    pd1_w, pd2_w = sizes["pd1"]["w"], sizes["pd2"]["w"]
    # each pull-down's own width, from its gate out to the middle of the shared VSS contact
    vss_mid = tech.on_grid((vss0 + vss1) / 2)
    if pd1_w > g["w_pg"]:
        d.rect("diff", r(c2a - step), y_n, vss_mid, r(y_n + pd1_w))
    if pd2_w > g["w_pg"]:
        d.rect("diff", vss_mid, y_n, r(c3b + step), r(y_n + pd2_w))
    # contacts in the wide part sit in its middle: move the VSS licon
    vss_lic_y = r(y_n + dv.licon_rows(g["w_pd"])[0])
    # chain() centred the VSS licon on the narrow width; redraw it for the wide one
    _replace_licon(d, vss0, vss1, y_n, g["w_pg"], vss_lic_y)
    n_lic_y = r(y_n + dv.licon_rows(g["w_pg"])[0])  # licon of the narrow contacts

    # --- p-row under c2 and c3; end contacts line up with the n-row's Q and QB licons
    q_lic0 = r((q0 + q1 - lic) / 2)
    qb_lic0 = r((qb0 + qb1 - lic) / 2)
    end_enc = dv.END_ENCLOSURE
    p_slots = [("c", r(c2a - (q_lic0 - end_enc))), ("g", L), ("c", r(c3a - c2b)), ("g", L),
               ("c", r(qb_lic0 + lic + end_enc - c3b))]
    p = dv.chain(d, r(q_lic0 - end_enc), y_p, g["w_pu"], p_slots, endcap_low=0.0)
    # chain() centres end licons in their slots; put them over the n-row's Q and QB licons
    p_lic_y = r(y_p + dv.licon_rows(g["w_pu"])[0])
    vdd0, vdd1 = p[2][1], p[2][2]

    # --- read island: VSS | c5 RD1 (QB) | rx | c6 RD2 (RWL) | RBL
    rd = dv.chain(d, g["x_read"], y_n, g["w_rd"], g["read_slots"])
    (_, rvss0, rvss1, rvss_lic), (_, c5a, c5b, _), _, (_, c6a, c6b, _), (_, rbl0, rbl1, rbl_lic) = rd

    # --- poly: PD/PU gates run from the n-row to the p-row
    endcap = R("poly.8")
    for xa, xb in ((c2a, c2b), (c3a, c3b)):
        d.rect("poly", xa, r(y_n - endcap), xb, r(g["p_top"] + endcap))

    def poly_contact(xc, y, x_enc_li=False):
        """A licon on poly centred at xc, bottom at y: its poly pad, its licon and its li1 pad."""
        d.rect("poly", r(xc - lic / 2 - pad_enc), r(y - pad_enc2), r(xc + lic / 2 + pad_enc), r(y + lic + pad_enc2))
        d.rect("licon", r(xc - lic / 2), y, r(xc + lic / 2), r(y + lic))
        if x_enc_li:
            return d.rect("li1", r(xc - lic / 2 - li_enc), y, r(xc + lic / 2 + li_enc), r(y + lic))
        return d.rect("li1", r(xc - lic / 2), r(y - li_enc), r(xc + lic / 2), r(y + lic + li_enc))

    def centre(a, b):
        return r((a + b) / 2)

    # gates that end at their contact
    for (xa, xb), y in (((c1a, c1b), y_a), ((c4a, c4b), y_a), ((c6a, c6b), y_b)):
        d.rect("poly", xa, r(y_n - endcap), xb, r(y + lic / 2))
    d.rect("poly", c5a, r(y_n - endcap), c5b, r(p_lic_y + lic / 2))
    c1 = poly_contact(centre(c1a, c1b), y_a)
    c4 = poly_contact(centre(c4a, c4b), y_a)
    c3 = poly_contact(centre(c3a, c3b), y_a)
    c2 = poly_contact(centre(c2a, c2b), y_b)
    c6 = poly_contact(centre(c6a, c6b), y_b)
    c5 = poly_contact(centre(c5a, c5b), p_lic_y)

    # npc over every poly licon: the gap between the rows, and c5's column up to its contact
    npc_enc, npc_gate = R("licon.15"), R("npc.4")
    npc_low = r(g["n_top"] + npc_gate)
    npc_high = r(y_b + lic + npc_enc)
    d.rect("npc", 0, npc_low, W, npc_high)
    d.rect("npc", r(centre(c5a, c5b) - lic / 2 - npc_enc), npc_low, r(centre(c5a, c5b) + lic / 2 + npc_enc), r(p_lic_y + lic + npc_enc))

    # --- li1
    def lic_x(a, b):
        return r((a + b - lic) / 2)

    # Q and QB strips, from the n-row licon to the p-row licon
    q_strip = d.rect("li1", q_lic0, r(n_lic_y - li_enc), r(q_lic0 + lic), r(p_lic_y + lic + li_enc))
    qb_strip = d.rect("li1", qb_lic0, r(n_lic_y - li_enc), r(qb_lic0 + lic), r(p_lic_y + lic + li_enc))
    # track A: Q to c3; track B: QB to c2; QB along the p-row contacts to c5
    d.rect("li1", q_lic0, y_a, c3[2], r(y_a + lic))
    d.rect("li1", c2[0], y_b, r(qb_lic0 + lic), r(y_b + lic))
    d.rect("li1", qb_lic0, p_lic_y, r(centre(c5a, c5b) + lic / 2 + li_enc), r(p_lic_y + lic))
    # bit line contacts
    bit_pads = {}
    for name, x0 in (("WBL", wbl_lic), ("WBLB", wblb_lic), ("RBL", rbl_lic)):
        ylic = n_lic_y
        bit_pads[name] = (x0, ylic)
        d.rect("li1", x0, r(ylic - li_enc), r(x0 + lic), r(ylic + lic + li_enc))
    # supply contacts: li1 straps to mcons on the rails
    for x0, ylic, to_top in ((lic_x(vss0, vss1), vss_lic_y, False), (rvss_lic, n_lic_y, False), (lic_x(vdd0, vdd1), p_lic_y, True)):
        rails.tie(d, x0, ylic, H, to_top)

    # --- met1: rails, word lines, bit line landing pads
    m1_enc = R("m1.4")
    vss_rail, vdd_rail = rails.draw_rails(d, W, H)
    ct = R("ct.1")
    wwl = d.rect("met1", 0, r(y_a - m1_enc), W, r(y_a + lic + m1_enc))
    rwl = d.rect("met1", 0, r(y_b - m1_enc), W, r(y_b + lic + m1_enc))
    for pad in (c1, c4):
        d.rect("mcon", pad[0], y_a, r(pad[0] + ct), r(y_a + ct))
    d.rect("mcon", c6[0], y_b, r(c6[0] + ct), r(y_b + ct))
    via, via_enc_m1, via_enc2_m1 = R("via.1a"), R("via.4a"), R("via1.5a")
    m2_enc = 0.055
    bit_lines = {}
    for name, (x0, ylic) in bit_pads.items():
        xc, yc = r(x0 + lic / 2), r(ylic + lic / 2)
        d.rect("mcon", x0, ylic, r(x0 + ct), r(ylic + ct))
        d.rect("met1", r(xc - via / 2 - via_enc2_m1 - 0.01), r(yc - via / 2 - via_enc_m1), r(xc + via / 2 + via_enc2_m1 + 0.01), r(yc + via / 2 + via_enc_m1))
        d.rect("via", r(xc - via / 2), r(yc - via / 2), r(xc + via / 2), r(yc + via / 2))
        bit_lines[name] = d.rect("met2", r(xc - via / 2 - m2_enc), 0, r(xc + via / 2 + m2_enc), H)

    # --- wells and implants: n-well over the top band; n+ and p+ meet at the tap cell's bands' middle
    nwell_low = g["nwell_low"]
    d.rect("nwell", 0, nwell_low, W, H)
    d.rect("psdm", 0, g["implant_edge"], W, H)
    d.rect("nsdm", 0, 0, W, g["implant_edge"])

    # --- ports
    for name, box in (("WBL", bit_lines["WBL"]), ("WBLB", bit_lines["WBLB"]), ("RBL", bit_lines["RBL"])):
        d.pin(name, "met2", box)
    d.pin("WWL", "met1", wwl)
    d.pin("RWL", "met1", rwl)
    d.pin("VSS", "met1", vss_rail)
    d.pin("VDD", "met1", vdd_rail)
    d.pin("Q", "li1", (q_strip[0], r(y_a + lic + li_enc + 0.05), q_strip[2], r(y_b - 0.05)))
    d.pin("QB", "li1", (qb_strip[0], r(y_a + lic + li_enc + 0.05), qb_strip[2], r(y_b - 0.05)))
    d.pin("VPB", "nwell", (0, nwell_low, W, H))
    d.pin("VNB", "pwell", (0, 0, W, r(nwell_low - R("difftap.9"))))
    d.boundary(W, H)
    return d


def _replace_licon(d, a, b, y0, w, y_new, x=None):
    """Move the licons that chain() put in slot [a, b] to one licon at y_new (and x, if given)."""
    import klayout.db as db
    lic = tech.rule("licon.1")
    layer = d.layer("licon")
    box = db.Box(round(a * 1000), round(y0 * 1000), round(b * 1000), round((y0 + w) * 1000))
    shapes = d.cell.shapes(layer)
    for shape in list(shapes.each_overlapping(box)):
        shapes.erase(shape)
    x0 = r((a + b - lic) / 2) if x is None else x
    d.rect("licon", x0, y_new, r(x0 + lic), r(y_new + lic))


def lef(d):
    return leflib.macro(d, "CORE", pins={
        "WWL": ("INPUT", "SIGNAL"), "RWL": ("INPUT", "SIGNAL"), "WBL": ("INOUT", "SIGNAL"),
        "WBLB": ("INOUT", "SIGNAL"), "RBL": ("INOUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"), "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND"),
        "Q": ("INOUT", "SIGNAL"), "QB": ("INOUT", "SIGNAL")})
