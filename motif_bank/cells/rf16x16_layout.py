"""Layout of mb_rf16x16 (architecture, section 3): the register file laid out whole, one GDS.

Floorplan, in the array's coordinates (the array at x 0..71.4, y 0..39.28), then moved so that the
macro's lower left corner is at the origin:
- the array mb_array16x16 in the middle; word-line drivers in two columns of eight pairs beside it, a
  nwell.2a gap away, their word lines bridged to the array's on met1: mb_wwldrv2 (WWL) at the left,
  mb_wldrv2 (RWL) mirrored in X at the right; pairs alternate in Y so that neighbours share a rail;
- above the array, pitch-matched to its columns (odd columns mirrored in X, as the bitcells are):
  mb_rbl (RBL meets the array's at the edge), then mb_rdlat mirrored in Y (SB meets mb_rbl's), with
  fillers at the two inner strap columns carrying the rails, wells, taps and the through lines PHLB, RE
  and REB; above them the read decoder, a strip of mb_clkd and mb_rdctl, and the five mb_latch (REN, RA),
  abutted, so that their CLK and CLKD tracks run through the strip;
- below the array: a channel whose VDD rail takes the array's VDD from its strap columns, two strips of
  mb_wrdrv, three strips of mb_dff (WD, then WEN and WA) and the write decoder;
- strips abut in Y, mirrored in turn, so that each shares its rails with the next; every rail runs out on
  met1 to two supply spines on met3 at each side (VDD inner, VSS outer); VSS rails go on to the p+ guard
  ring, and met3 fingers join the VDD spine to the n-well ring;
- every signal between the cells is routed on met3 (vertical) and met4 (horizontal) by
  motif_bank/primitives/router.py; the ports are met3 stubs at the top and bottom edges, labelled there,
  and VDD and VSS are labelled on their spines.
"""
import klayout.db as db

from motif_bank import tech
from motif_bank.cells import module
from motif_bank.draw import Drawing
from motif_bank.primitives import guard_ring as gring
from motif_bank.primitives import router as rt

NAME = "mb_rf16x16"
GAP_X = 1.4          # array to word-line drivers: nwell.2a (1.27) between their n-wells
CHANNEL = 0.5        # array's bottom edge to the first write strip: bit lines step down to met3 here
ROW_GAP = 0.5        # array's top edge to the mb_rbl row: the bitcells' edge contacts keep li.3, ct.2 and
                     # difftap.3 from the row's tap; RBL and the VSS rail are bridged across
SPINE_W = 1.2        # supply spines, met3
SPINE_GAP = 0.8      # between the core and a spine, and between the two spines
RING_GAP = 0.8       # outer spine to the p+ ring
FEW_WAYS = 120       # pins with this many ways in or fewer get theirs chosen together, before any wire
ROUTE_TRIES = 30     # routing attempts, each with the nets that failed before moved to the front


def r(v):
    return round(v, 4)


def _nm(v):
    return round(v * 1000)


def _mirror_box(box, width, height, fx, fy):
    x0, y0, x1, y1 = box
    if fx:
        x0, x1 = width - x1, width - x0
    if fy:
        y0, y1 = height - y1, height - y0
    return x0, y0, x1, y1


class Placed:
    """An instance: its cell Drawing, origin and mirrors; pins and shapes in the top cell's coordinates."""

    def __init__(self, cell, x, y, fx, fy):
        self.cell, self.x, self.y, self.fx, self.fy = cell, r(x), r(y), fx, fy

    def box(self, box):
        x0, y0, x1, y1 = _mirror_box(box, self.cell.width, self.cell.height, self.fx, self.fy)
        return (r(self.x + x0), r(self.y + y0), r(self.x + x1), r(self.y + y1))

    def pin(self, name):
        """Every (metal, box) of pin NAME."""
        return [(metal, self.box(box)) for metal, box in self.cell.pins[name]]

    def track(self, name):
        (metal, box), = [p for p in self.pin(name) if p[0] == "met2"][:1]
        return box

    @property
    def top(self):
        return r(self.y + self.cell.height)

    @property
    def right(self):
        return r(self.x + self.cell.width)


class Macro:
    def __init__(self):
        self.d = Drawing(NAME)
        self.index = {}
        self.cells = {}
        self.rails = []       # (net, y0, y1, x0, x1, sides): met1 rails to run out to the spines
        self.placed = []

    def cell(self, name):
        if name not in self.cells:
            cell = module(name).layout()
            target = self.d.layout.create_cell(cell.name)
            target.copy_tree(cell.cell)
            self.index[name] = target.cell_index()
            self.cells[name] = cell
        return self.cells[name]

    def place(self, name, x, y, fx=False, fy=False, runout="LR"):
        cell = self.cell(name)
        trans = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                 (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(fx, fy)]
        shift = db.Trans(trans, _nm(x + (cell.width if fx else 0)), _nm(y + (cell.height if fy else 0)))
        self.d.cell.insert(db.CellInstArray(self.index[name], shift))
        p = Placed(cell, x, y, fx, fy)
        self.placed.append(p)
        for net in ("VDD", "VSS"):
            for metal, box in p.pin(net):
                if metal == "met1" and runout:
                    self.rails.append((net, box[1], box[3], box[0], box[2], runout))
        return p

    def strip(self, names, x, y, fy):
        """Cells NAMES abutted left to right from (x, y), all mirrored in Y when FY."""
        out = []
        for name in names:
            p = self.place(name, x, y, False, fy)
            out.append(p)
            x = p.right
        return out


def met3_shapes(placed):
    """met3 of an instance's cell (word-line side exits), in the top cell's coordinates."""
    cell = placed.cell
    layer = cell.layout.layer(*tech.LAYERS["met3"])
    found = []
    for shape in cell.cell.begin_shapes_rec(layer).each():
        b = shape.shape().bbox().transformed(shape.trans())
        found.append(placed.box((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)))
    return found


def edge_fill(m, left, right, layers=("nwell", "nsdm", "psdm", "tap", "li1", "met1", "met2")):
    """Carry across the gap between two abutting cells of a pitch-matched row what touches both facing
    edges at the same height: wells, implants, the tap rows, the rails and the through lines."""
    x0, x1 = left.right, right.x

    def touching(p, edge_x):
        cell = p.cell
        found = {}
        for name in layers:
            layer = cell.layout.layer(*tech.LAYERS[name])
            region = db.Region(cell.cell.begin_shapes_rec(layer)).merged()
            for poly in region.each():
                b = poly.bbox()
                box = p.box((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
                if abs(box[0] - edge_x) < 1e-6 or abs(box[2] - edge_x) < 1e-6:
                    found.setdefault(name, []).append((box[1], box[3]))
        return found

    a, b = touching(left, x0), touching(right, x1)
    for name in layers:
        for ya0, ya1 in a.get(name, []):
            for yb0, yb1 in b.get(name, []):
                lo, hi = max(ya0, yb0), min(ya1, yb1)
                if hi > lo + 1e-6:
                    m.d.rect(name, x0, lo, x1, hi)


def layout():
    m = Macro()
    d = m.d
    array = m.place("mb_array16x16", 0, 0, runout="")
    aw, ah = array.cell.width, array.cell.height
    # the array's tap straps, declared again in the macro so that the strap check judges them in its GDS
    for strap in array.cell.declared["straps"]:
        d.declare_strap(f"array_{strap['name']}", strap["box"])
    bit = module("mb_bit8t").layout()
    row_h = bit.height

    # the array's columns and strap columns, as its tiler placed them (row 0)
    col_x = [x for kind, row, col, x, _, _, _ in sorted(array.cell.placed, key=lambda q: q[2])
             if kind == "cell" and row == 0]
    strap_x = [x for kind, row, _, x, _, _, _ in array.cell.placed if kind == "strap" and row == 0]

    # --- word-line drivers, a pair every two rows, bridged on met1 to the array's word lines
    wl_pins = {name: bit.pins[name][0][1] for name in ("WWL", "RWL")}
    drivers = {"WWL": [], "RWL": []}
    for k in range(8):
        fy = k % 2 == 1
        y = r(2 * k * row_h)
        w = m.place("mb_wwldrv2", r(-GAP_X - m.cell("mb_wwldrv2").width), y, False, fy, runout="L")
        rd = m.place("mb_wldrv2", r(aw + GAP_X), y, True, fy, runout="R")
        drivers["WWL"].append(w)
        drivers["RWL"].append(rd)
    for row in range(16):
        for name, (x0, x1) in (("WWL", (-GAP_X, 0.0)), ("RWL", (aw, r(aw + GAP_X)))):
            _, y0, _, y1 = wl_pins[name]
            if row % 2:
                y0, y1 = row_h - y1, row_h - y0
            d.rect("met1", x0, r(row * row_h + y0), x1, r(row * row_h + y1))
    # the array's bottom and top VSS rails join the driver columns' end rails across the gaps
    vss = bit.pins["VSS"][0][1]
    drv_rail = drivers["WWL"][0].pin("VSS")[0][1]
    # the drivers' end rails are taller than the array's: the tall part stops short of the array's strap
    # column, whose via pads stand beside its rail (m1.2)
    for x0, x1, xa, xb in ((-GAP_X, 0.0, -GAP_X, -0.2), (aw, r(aw + GAP_X), r(aw + 0.2), r(aw + GAP_X))):
        d.rect("met1", x0, r(vss[1]), x1, r(vss[3]))
        d.rect("met1", xa, r(vss[1]), xb, r(drv_rail[3]))
        d.rect("met1", x0, r(ah - vss[3]), x1, r(ah + ROW_GAP + 0.1))
        d.rect("met1", xa, r(ah - (drv_rail[3] - drv_rail[1])), xb, r(ah + ROW_GAP + 0.1))
    d.rect("met1", 0.0, r(ah + vss[1]), aw, r(ah + ROW_GAP + 0.1))

    # --- above the array: mb_rbl, mb_rdlat mirrored in Y, column by column
    rbl, rdlat = [], []
    y_rbl = r(ah + ROW_GAP)
    y_lat = r(y_rbl + m.cell("mb_rbl").height)
    # each column's mb_rbl stands where its RBL exit meets the array's RBL; mb_rdlat above it
    rbl_cell = m.cell("mb_rbl")
    exit_x = _exit_x(Placed(rbl_cell, 0.0, 0.0, False, True), "RBL")
    for c in range(16):
        fx = c % 2 == 1
        (_, box), = array.pin(f"RBL{c}")
        x = r((box[0] + box[2]) / 2 - (rbl_cell.width - exit_x if fx else exit_x))
        rbl.append(m.place("mb_rbl", x, y_rbl, fx, False))
        rdlat.append(m.place("mb_rdlat", x, y_lat, fx, True))
    for c in range(16):
        (_, box), = array.pin(f"RBL{c}")
        d.rect("met2", box[0], r(ah - 0.1), box[2], r(y_rbl + 0.1))
    for c in range(1, 16):
        if rbl[c].x - rbl[c - 1].right > 1e-6:
            edge_fill(m, rbl[c - 1], rbl[c])
            edge_fill(m, rdlat[c - 1], rdlat[c])
    y = rdlat[0].top
    rdec = m.place("mb_dec4x16", -1.8, y, False, False)
    y = rdec.top
    clk_row = m.strip(["mb_clkd", "mb_rdctl"], 20.0, y, True)
    clkd, rdctl = clk_row
    y = clkd.top
    latches = m.strip(["mb_latch"] * 5, 18.0, y, False)
    top = latches[0].top

    # --- below the array: the channel's VDD rail is the first write strip's top rail
    wr_h = m.cell("mb_wrdrv").height
    ff_h = m.cell("mb_dff").height
    # write drivers under their columns: even columns in the first strip, odd ones in the second, each
    # centred under its pair of columns, the gaps between filled as in the rows above the array
    y = r(-CHANNEL - wr_h)
    wr_w = m.cell("mb_wrdrv").width
    wrdrv = [None] * 16
    for strip, (yy, fy) in enumerate(((y, False), (r(y - wr_h), True))):
        row = []
        for c in range(strip, 16, 2):
            pair_x = col_x[c - strip]
            row.append(m.place("mb_wrdrv", rt.snap(pair_x + (2 * bit.width - wr_w) / 2), yy, False, fy))
            wrdrv[c] = row[-1]
        for left, right in zip(row, row[1:]):
            edge_fill(m, left, right)
    y = r(y - wr_h)
    y = r(y - ff_h)
    dff_wd = m.strip(["mb_dff"] * 8, -3.06, y, False)
    y = r(y - ff_h)
    dff_wd += m.strip(["mb_dff"] * 8, r(-3.06 + m.cell("mb_dff").width / 2), y, True)
    y = r(y - ff_h)
    dff_ctl = m.strip(["mb_dff"] * 5, 0.0, y, False)
    y = r(y - m.cell("mb_dec4x16").height)
    wdec = m.place("mb_dec4x16", -1.8, y, False, True)
    bottom = wdec.y
    # the array's VDD: each strap column's VDD met2 runs down to the channel rail (the strips' top VDD rail)
    vdd_rail = wrdrv[0].pin("VDD")[0][1]
    via = tech.rule("via.1a")
    # the VDD met2 strap stands right of each strap column's centre (motif_bank/primitives/tap_strap.py)
    from motif_bank.primitives import tap_strap
    m2_w = tap_strap.via_pad()[3]
    vdd_off = r(module("mb_tapstrap").layout().width / 2 + tech.rule("m2.2") / 2 + m2_w / 2)
    for x_strap in strap_x:
        xc = r(x_strap + vdd_off)
        d.rect("met2", r(xc - m2_w / 2), r(vdd_rail[1] + 0.05), r(xc + m2_w / 2), 0.0)
        yc = r((vdd_rail[1] + vdd_rail[3]) / 2)
        d.rect("via", r(xc - via / 2), r(yc - via / 2), r(xc + via / 2), r(yc + via / 2))

    # --- supply: every rail out to the spines (met3), VSS on to the p+ ring
    core_x0 = min(p.x for p in m.placed)
    core_x1 = max(p.right for p in m.placed)
    # VSS inner, VDD outer: VDD's met3 fingers to the n-well ring then cross no other spine
    spines = {"VSS": [(r(core_x0 - SPINE_GAP - SPINE_W), r(core_x0 - SPINE_GAP)),
                      (r(core_x1 + SPINE_GAP), r(core_x1 + SPINE_GAP + SPINE_W))]}
    spines["VDD"] = [(r(spines["VSS"][0][0] - SPINE_GAP - SPINE_W), r(spines["VSS"][0][0] - SPINE_GAP)),
                     (r(spines["VSS"][1][1] + SPINE_GAP), r(spines["VSS"][1][1] + SPINE_GAP + SPINE_W))]
    around = (r(spines["VDD"][0][0] - RING_GAP), r(bottom - RING_GAP), r(spines["VDD"][1][1] + RING_GAP),
              r(top + RING_GAP))
    g = gring.widths("p")
    ring_m1 = (r(around[0] - g["centre"] - g["m1_w"] / 2), r(around[2] + g["centre"] + g["m1_w"] / 2))
    for net, (xa0, xa1) in spines.items():
        for x0, x1 in (xa0, xa1):
            d.rect("met3", x0, r(bottom), x1, r(top))
    # each rail runs out on met1 to its side's spines (VSS on into the p+ ring's met1), with a via stack
    # up to its own spine
    ends = {"VSS": (ring_m1[0], ring_m1[1]), "VDD": (spines["VDD"][0][0], spines["VDD"][1][1])}
    for net, y0, y1, x0, x1, sides in m.rails:
        if "L" in sides:
            d.rect("met1", ends[net][0], y0, x0, y1)
        if "R" in sides:
            d.rect("met1", x1, y0, ends[net][1], y1)
    for net, side, y0, y1 in _merge_rails(m.rails):
        x0, x1 = spines[net][0 if side == "L" else 1]
        _stack(d, x0, y0, x1, y1)
    _tap_junctions(m)
    inner = gring.guard_ring(d, "p", around, "VSS", name="p_ring")
    outer = gring.guard_ring(d, "n", inner, "VDD", name="n_ring")
    gn = gring.widths("n")
    # met3 fingers from the VDD spines over the p+ ring to the n-well ring's met1, at the top and bottom
    n_m1 = (r(inner[0] - gn["centre"] - gn["m1_w"] / 2), r(inner[0] - gn["centre"] + gn["m1_w"] / 2),
            r(inner[2] + gn["centre"] - gn["m1_w"] / 2), r(inner[2] + gn["centre"] + gn["m1_w"] / 2))
    for yc in (r(bottom + 1.0), r(top - 1.0)):
        for (x0, x1), (m0, m1_), out in ((spines["VDD"][0], (n_m1[0], n_m1[1]), -1),
                                         (spines["VDD"][1], (n_m1[2], n_m1[3]), 1)):
            xc = rt.snap((m0 + m1_) / 2)
            lo, hi = (r(xc - 0.4), x1) if out < 0 else (x0, r(xc + 0.4))
            d.rect("met3", lo, r(yc - 0.3), hi, r(yc + 0.3))
            _via_stack(d, xc, yc)
    for net in ("VDD", "VSS"):
        x0, x1 = spines[net][0]
        d.pin(net, "met3", (x0, r(top - 1.0), x1, r(top)))

    # --- signals
    box = (r(spines["VSS"][0][1] + 0.6), outer[1], r(spines["VSS"][1][0] - 0.6), outer[3])
    obstacles = [box for p in m.placed for box in met3_shapes(p)]
    obstacles += [(x0, r(bottom), x1, r(top)) for pair in spines.values() for x0, x1 in pair]
    args = (m, array, col_x, drivers, rbl, rdlat, rdec, clkd, rdctl, latches, wrdrv, dff_wd, dff_ctl, wdec, outer)
    route_all(d, box, obstacles, args).draw()

    # --- the macro's box, moved to the origin
    d.cell.transform(db.Trans(-_nm(outer[0]), -_nm(outer[1])))
    d.pins = {k: [(metal, (r(b[0] - outer[0]), r(b[1] - outer[1]), r(b[2] - outer[0]), r(b[3] - outer[1])))
                  for metal, b in v] for k, v in d.pins.items()}
    for ring in d.declared["rings"]:
        a = ring["around"]
        ring["around"] = [r(a[0] - outer[0]), r(a[1] - outer[1]), r(a[2] - outer[0]), r(a[3] - outer[1])]
    for strap in d.declared["straps"]:
        b = strap["box"]
        strap["box"] = [r(b[0] - outer[0]), r(b[1] - outer[1]), r(b[2] - outer[0]), r(b[3] - outer[1])]
    d.boundary(r(outer[2] - outer[0]), r(outer[3] - outer[1]))
    return d


def route_all(d, box, obstacles, args, tries=ROUTE_TRIES):
    """Route every signal net in BOX: long nets first; when a net can't be routed, it moves to the front
    and the whole routing starts again (a fixed rule, so the result is the same on every run). Returns
    the Router of the attempt that routed every net; raises RouteError after TRIES attempts."""
    first = []
    for attempt in range(tries):
        router = rt.Router(d, box)
        for obstacle in obstacles:
            router.obstacle("met3", obstacle)
        # pins with few ways in get theirs first, all together
        nets = router.assign(_nets(router, *args), FEW_WAYS)
        rank = {net: k for k, net in enumerate(first)}
        order = sorted(nets, key=lambda n: (rank.get(n[0], len(first)), -_span(router, n[1])))
        try:
            for net, terminals in order:
                failed = net
                router.route(net, terminals)
            return router
        except rt.RouteError as exc:
            error = exc
            if failed in first:
                first.remove(failed)
            first.insert(0, failed)
    raise rt.RouteError(f"{tries} attempts; the last: {error}")


def _span(router, terminals):
    xs = [router.x(a.node[1]) for t in terminals for a in t[:1]]
    ys = [router.y(a.node[2]) for t in terminals for a in t[:1]]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def _merge_rails(rails):
    """(net, side, y0, y1): the rails that run out to each side, those of one net that touch merged
    (one via stack each: two pads a few nm apart would break m2.2)."""
    out = []
    for net in ("VDD", "VSS"):
        for side in "LR":
            spans = sorted((y0, y1) for n, y0, y1, _, _, sides in rails if n == net and side in sides)
            merged = []
            for y0, y1 in spans:
                if merged and y0 <= merged[-1][1] + 1e-6:
                    merged[-1][1] = max(merged[-1][1], y1)
                else:
                    merged.append([y0, y1])
            out += [(net, side, r(a), r(b)) for a, b in merged]
    return out


def _tap_junctions(m):
    """Where two gate rows abut in Y on a shared VSS rail, their p+ tap rows stand 2 x 0.125 um apart
    (under difftap.3): join them with tap over the x that both rows' taps cover."""
    taps = {}
    for p in m.placed:
        if p.cell.name == "mb_array16x16":
            continue
        if p.cell.name not in taps:
            layer = p.cell.layout.layer(*tech.LAYERS["tap"])
            boxes = [b for b in (s.bbox() for s in db.Region(p.cell.cell.begin_shapes_rec(layer)).merged().each())]
            low = [b for b in boxes if b.bottom < 1000]
            taps[p.cell.name] = [(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in low]
    for lower in m.placed:
        if lower.cell.name not in taps or not lower.fy:
            continue
        for upper in m.placed:
            if upper.cell.name not in taps or upper.fy or abs(upper.y - lower.top) > 1e-6:
                continue
            for ta in taps[lower.cell.name]:
                for tb in taps[upper.cell.name]:
                    a, b = lower.box(ta), upper.box(tb)
                    x0, x1 = max(a[0], b[0]), min(a[2], b[2])
                    if x1 > x0 + 1e-6:
                        m.d.rect("tap", x0, a[1], x1, b[3])


def _via_stack(d, xc, yc):
    """A via1 and a via2 at (xc, yc) with a met2 pad that encloses both (a met3 above, a met1 below)."""
    R = tech.rule
    v1, v2 = R("via.1a"), R("via2.1a")
    h = r(v2 / 2 + R("via2.5"))
    d.rect("met2", r(xc - h), r(yc - h), r(xc + h), r(yc + h))
    d.rect("via", r(xc - v1 / 2), r(yc - v1 / 2), r(xc + v1 / 2), r(yc + v1 / 2))
    d.rect("via2", r(xc - v2 / 2), r(yc - v2 / 2), r(xc + v2 / 2), r(yc + v2 / 2))


def _stack(d, x0, y0, x1, y1, vias_x=None):
    """met1 to met3 over the box (x0, y0, x1, y1): via1 and via2 cuts in a row along x, a met2 pad."""
    R = tech.rule
    v1, v2 = R("via.1a"), R("via2.1a")
    yc = rt.snap((y0 + y1) / 2)
    m2 = (r(x0 + 0.05), r(max(y0, yc - 0.25)), r(x1 - 0.05), r(min(y1, yc + 0.25)))
    d.rect("met2", *m2)
    width = x1 - x0
    n = vias_x or max(1, int((width - 0.3) / 0.45))
    for k in range(n):
        xc = rt.snap(x0 + width * (k + 0.5) / n)
        d.rect("via", r(xc - v1 / 2), r(yc - v1 / 2), r(xc + v1 / 2), r(yc + v1 / 2))
        d.rect("via2", r(xc - v2 / 2), r(yc - v2 / 2), r(xc + v2 / 2), r(yc + v2 / 2))


def _nets(router, m, array, col_x, drivers, rbl, rdlat, rdec, clkd, rdctl, latches, wrdrv, dff_wd, dff_ctl,
          wdec, outer):
    """[(net, [terminal, ...])]: each terminal a list of router Accesses."""
    tr = router.track_accesses
    bit_w = module("mb_bit8t").layout().width
    nets = {}

    def add(net, ways):
        nets.setdefault(net, []).append(ways)

    bottom_edge, top_edge = outer[1], outer[3]
    xlo, xhi = router.x(0), router.x(router.ni - 1)
    # ports: inputs at the bottom edge but REN and RA (top), RD at the top edge
    for net in ["CLK", "WEN"] + [f"WA{k}" for k in range(4)] + [f"WD{c}" for c in range(16)]:
        add(net, router.edge_accesses(bottom_edge, xlo, xhi, top=False))
    for net in ["REN"] + [f"RA{k}" for k in range(4)] + [f"RD{c}" for c in range(16)]:
        add(net, router.edge_accesses(top_edge, xlo, xhi, top=True))
    # clock
    for p in dff_wd + dff_ctl:
        add("CLK", tr(p.track("CLK")))
    add("CLK", tr(clkd.track("CLK")))
    add("CLK", tr(rdctl.track("CLK")))
    for p in drivers["RWL"]:
        add("CLK", tr(p.track("EN2")))
    add("clkd", tr(clkd.track("CLKD")))
    add("clkd", tr(rdctl.track("CLKD")))
    # the latches' CLK and CLKD tracks meet at their abutted edges: one way into the strip each
    add("clkd", tr(latches[2].track("CLKD")))
    add("phl", tr(clkd.track("PHL")))
    for p in drivers["WWL"]:
        add("phl", tr(p.track("EN2")))
    add("CLK", tr(latches[2].track("CLK")))
    # write port
    names = ["WEN"] + [f"WA{k}" for k in range(4)]
    for p, net in zip(dff_ctl, names):
        add(net, tr(p.track("D")))
    add("wen_q", tr(dff_ctl[0].track("Q")))
    for p in drivers["WWL"]:
        add("wen_q", tr(p.track("EN1")))
    for k in range(4):
        add(f"wa_q{k}", tr(dff_ctl[k + 1].track("Q")))
        add(f"wa_q{k}", tr(wdec.track(f"A{k}")))
    for c in range(16):
        add(f"WD{c}", tr(dff_wd[c].track("D")))
        add(f"wd_q{c}", tr(dff_wd[c].track("Q")))
        add(f"wd_q{c}", tr(wrdrv[c].track("D")))
        for name in ("WBL", "WBLB"):
            (_, box), = array.pin(f"{name}{c}")
            xc = r((box[0] + box[2]) / 2)
            ways = {}
            if name == "WBL":
                # a mirrored column's WBL is 0.56 um from the next column's where no strap stands between:
                # the left one steps down at once and moves left, the right one goes deeper and moves right
                if c % 2 == 1 and c + 1 < 16 and abs(col_x[c + 1] - col_x[c] - bit_w) < 1e-6:
                    ways = {"rows": (0,), "jogs": (-1, -2)}
                elif c % 2 == 0 and c > 0 and abs(col_x[c] - col_x[c - 1] - bit_w) < 1e-6:
                    ways = {"rows": (3, 4), "jogs": (1, 2)}
            add(f"{name.lower()}{c}", router.column_accesses(xc, 0.0, down=True, **ways))
            add(f"{name.lower()}{c}", tr(wrdrv[c].track(name)))
    for side, dec, prefix in (("WWL", wdec, "wdec"), ("RWL", rdec, "rdec")):
        for k, p in enumerate(drivers[side]):
            rows = (2 * k, 2 * k + 1) if not p.fy else (2 * k + 1, 2 * k)
            for sel, row in zip(("SEL0", "SEL1"), rows):
                add(f"{prefix}{row}", tr(p.track(sel)))
                add(f"{prefix}{row}", tr(dec.track(f"DEC{row}")))
    # read port
    for p, (d_net, q_net) in zip(latches, [("REN", "ren_l")] + [(f"RA{k}", f"ra_l{k}") for k in range(4)]):
        add(d_net, tr(p.track("D")))
        add(q_net, tr(p.track("Q")))
    for k in range(4):
        add(f"ra_l{k}", tr(rdec.track(f"A{k}")))
    for p in drivers["RWL"]:
        add("ren_l", tr(p.track("EN1")))
    add("ren_l", tr(rdctl.track("REN_L")))
    add("phlb", tr(rdctl.track("PHLB")))
    add("phlb", [a for p in rbl for a in tr(p.track("PHLB"))])
    for net in ("RE", "REB"):
        add(net.lower(), tr(rdctl.track(net)))
        add(net.lower(), [a for p in rdlat for a in tr(p.track(net))])
    for c, p in enumerate(rdlat):
        exit_x = _exit_x(p, "RD")
        add(f"RD{c}", router.column_accesses(exit_x, p.top, down=False))
    return list(nets.items())


def _exit_x(p, net):
    """x of the met2 stub that takes NET out of instance P's top edge (mb_rdlat's RD, mirrored in Y)."""
    cell = p.cell
    layer = cell.layout.layer(*tech.LAYERS["met2"])
    edge = cell.height if not p.fy else 0.0
    (_, pin), = [q for q in cell.pins[net] if q[0] == "met2"]
    for shape in cell.cell.begin_shapes_rec(layer).each():
        b = shape.shape().bbox().transformed(shape.trans())
        box = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
        touches = abs(box[1] - edge) < 1e-6 or abs(box[3] - edge) < 1e-6
        if touches and box[0] >= pin[0] - 1e-6 and box[2] <= pin[2] + 1e-6:
            x0, _, x1, _ = p.box(box)
            return r((x0 + x1) / 2)
    raise ValueError(f"{cell.name}: no met2 stub of {net} at its edge")
