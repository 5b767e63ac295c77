"""Grid router: signal wires over placed cells on met3 (vertical) and met4 (horizontal).

The cells below use met1 and met2 (gate rows: met2 tracks between the n and p rows; the array: met2 bit
lines), so met3 and met4 are free over them but for a few known shapes (word-line side exits, supply
spines), which the router takes as obstacles. A net is a list of terminals; a terminal is a list of
candidate accesses (Access: the grid node where the wire starts, and the via and pad shapes that join the
node to the cell's own pin metal), any one of which serves. The router joins a net's terminals one by
one, nearest first, by a shortest path on the grid (met3 moves in y, met4 in x, a via3 between them at
a node), and draws the wires. Spacing is kept by blocking: every node within KEEP of another net's shape
on a layer is closed to this net on that layer, KEEP = spacing + the largest half-size of a shape at a
node (a via's pad), so that a wire drawn at any open node keeps m3.2 / m4.2 (both 0.3 um).

All sizes are the kit's (motif_bank.tech) but the grid STEP, which is 2 x (WIRE / 2 + PAD_HALF) + spacing
/ 2 rounded up: two nodes apart, two pads keep the spacing; one node apart, they do not (so it is closed).
"""
import heapq
import math

from motif_bank import tech

R = tech.rule
WIRE = 0.34          # met3 and met4 wires: m3.1 / m4.1 (0.3) and a via's enclosure across (0.2 + 2 x 0.065)
PAD_HALF = 0.19      # a via3 pad along its wire: 0.1 + via3.5 (0.09) in met3
STEP = 0.35          # node pitch in x and y: 2 x STEP - 2 x PAD_HALF = 0.32 >= m3.2, m4.2
SPACE = max(R("m3.2"), R("m4.2"))
KEEP = round(SPACE + PAD_HALF, 4)
VIA_COST = 6         # a via3 costs as much as this many steps of wire
FINE = 0.05          # where a via may sit along a pin's track
TURN_LAYERS = (3, 4)


def r(v):
    return round(v, 4)


def snap(v):
    return round(round(v / tech.GRID_UM) * tech.GRID_UM, 4)


class RouteError(RuntimeError):
    pass


def _gap(a, b):
    """The spacing between boxes A and B as the router keeps it: the larger of the x and the y gap (0 when
    they touch or overlap); never less than the rules' corner-to-corner distance."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return max(dx, dy)


class Access:
    """One way into a pin: the grid node (layer 3, i, j) where the wire starts, and SHAPES
    [(layer name, (x0, y0, x1, y1))] that join it to the pin (via2, its met2 pad, the met3 to the node)."""

    def __init__(self, node, shapes, label=None):
        self.node = node
        self.shapes = shapes
        self.label = label   # (layer, box) of a port label drawn with this access, or None


class _Index:
    """Shapes of one layer, binned for spacing queries: [(box, net)]."""

    BIN = 2.0

    def __init__(self):
        self.bins = {}

    def _keys(self, box, grow=0.0):
        x0, y0, x1, y1 = box
        for bx in range(math.floor((x0 - grow) / self.BIN), math.floor((x1 + grow) / self.BIN) + 1):
            for by in range(math.floor((y0 - grow) / self.BIN), math.floor((y1 + grow) / self.BIN) + 1):
                yield bx, by

    def add(self, box, net):
        for key in self._keys(box):
            self.bins.setdefault(key, []).append((box, net))

    def clash(self, box, net, space):
        """The first shape of another net closer than SPACE to BOX (touching counts), or None."""
        x0, y0, x1, y1 = box
        for key in self._keys(box, space):
            for other, owner in self.bins.get(key, ()):
                if owner == net:
                    continue
                ox0, oy0, ox1, oy1 = other
                if ox0 < x1 + space - 1e-9 and x0 < ox1 + space - 1e-9 and oy0 < y1 + space - 1e-9 and y0 < oy1 + space - 1e-9:
                    return other, owner
        return None


class Router:
    """Routes nets in BOX (x0, y0, x1, y1, um) of the Drawing D; nodes at (x0 + i STEP, y0 + j STEP)."""

    LAYER = {3: "met3", 4: "met4"}

    def __init__(self, d, box):
        self.d = d
        self.x0, self.y0 = box[0], box[1]
        self.ni = int((box[2] - box[0]) / STEP) + 1
        self.nj = int((box[3] - box[1]) / STEP) + 1
        self.owner = {3: {}, 4: {}}          # node (i, j): the one net that may use it, or "#" (none)
        self.index = {3: _Index(), 4: _Index()}
        self.routed = {}                     # net: [(layer name, box)]
        self.vias = {}                       # net: {(i, j)} of its via3 cuts (via3.2: none one node apart)
        self.labels = {}                     # net: [(layer, box)] of its port labels

    # --- grid
    def x(self, i):
        return r(self.x0 + i * STEP)

    def y(self, j):
        return r(self.y0 + j * STEP)

    def near_i(self, x):
        return round((x - self.x0) / STEP)

    def near_j(self, y):
        return round((y - self.y0) / STEP)

    def node_box(self, layer, i, j, half_along=PAD_HALF):
        x, y = self.x(i), self.y(j)
        if layer == 3:
            return (r(x - WIRE / 2), r(y - half_along), r(x + WIRE / 2), r(y + half_along))
        return (r(x - half_along), r(y - WIRE / 2), r(x + half_along), r(y + WIRE / 2))

    # --- obstacles and blocking
    def add_shape(self, layer, box, net):
        """A met3 (layer 3) or met4 (4) shape of NET (None: of no net, closed to all): closes the nodes
        within KEEP of it to every other net."""
        self.index[layer].add(box, net or "#")
        x0, y0, x1, y1 = box
        owner = self.owner[layer]
        for i in range(max(0, math.ceil((x0 - KEEP - self.x0) / STEP - 1e-9)),
                       min(self.ni - 1, math.floor((x1 + KEEP - self.x0) / STEP + 1e-9)) + 1):
            for j in range(max(0, math.ceil((y0 - KEEP - self.y0) / STEP - 1e-9)),
                           min(self.nj - 1, math.floor((y1 + KEEP - self.y0) / STEP + 1e-9)) + 1):
                # strictly closer than KEEP in both axes' sense: the node's pad would come within SPACE
                dx = max(x0 - self.x(i), 0, self.x(i) - x1)
                dy = max(y0 - self.y(j), 0, self.y(j) - y1)
                if dx >= KEEP - 1e-9 or dy >= KEEP - 1e-9:
                    continue
                was = owner.get((i, j))
                if net is None:
                    owner[(i, j)] = "#"
                elif was is None:
                    owner[(i, j)] = net
                elif was != net:
                    owner[(i, j)] = "#"

    def obstacle(self, layer_name, box):
        self.add_shape({"met3": 3, "met4": 4}[layer_name], box, None)

    def free(self, layer, i, j, net):
        if not (0 <= i < self.ni and 0 <= j < self.nj):
            return False
        return self.owner[layer].get((i, j), net) == net

    def access_ok(self, access, net):
        layer, i, j = access.node
        if not self.free(layer, i, j, net):
            return False
        for name, box in access.shapes:
            if name in ("met3", "met4") and self.index[3 if name == "met3" else 4].clash(box, net, SPACE):
                return False
        return True

    def _near(self, box, keep=KEEP):
        """Nodes (i, j) whose pad would come within SPACE of BOX."""
        x0, y0, x1, y1 = box
        for i in range(max(0, math.ceil((x0 - keep - self.x0) / STEP - 1e-9)),
                       min(self.ni - 1, math.floor((x1 + keep - self.x0) / STEP + 1e-9)) + 1):
            for j in range(max(0, math.ceil((y0 - keep - self.y0) / STEP - 1e-9)),
                           min(self.nj - 1, math.floor((y1 + keep - self.y0) / STEP + 1e-9)) + 1):
                dx = max(x0 - self.x(i), 0, self.x(i) - x1)
                dy = max(y0 - self.y(j), 0, self.y(j) - y1)
                if dx < keep - 1e-9 and dy < keep - 1e-9:
                    yield i, j

    def assign(self, nets, few=12, budget=200000):
        """Choose the way into every pin with FEW ways in or fewer, for all NETS [(net, [terminal, ...])]
        at once, so that no two chosen ways of different nets come within SPACE (their met3) or KEEP (a
        node and the other's met3) of each other: a depth-first search, pins with fewest ways first, that
        undoes earlier choices when a pin is left without a way in. The chosen ways' met3 become shapes
        of their nets (closing the nodes near them to others), and each such terminal keeps its one way.
        Returns NETS with those terminals replaced; raises RouteError after BUDGET steps or when no
        choice serves every pin."""
        items = []
        for n, (net, terminals) in enumerate(nets):
            for k, t in enumerate(terminals):
                if len(t) <= few:
                    items.append((n, k, net, [a for a in t if self.access_ok(a, net)]))
        for n, k, net, ways in items:
            if not ways:
                raise RouteError(f"{net}: terminal {k} has no open way in ({len(nets[n][1][k])} tried)")
        items.sort(key=lambda it: len(it[3]))
        boxes = [[[b for name, b in a.shapes if name == "met3"] for a in it[3]] for it in items]

        def bins(box, grow):
            x0, y0, x1, y1 = box
            for bx in range(math.floor((x0 - grow) / 2.0), math.floor((x1 + grow) / 2.0) + 1):
                for by in range(math.floor((y0 - grow) / 2.0), math.floor((y1 + grow) / 2.0) + 1):
                    yield bx, by

        def apart(u, a, v, b):
            """Ways a of item u and b of item v keep the spacing (or belong to one net)."""
            if items[u][2] == items[v][2]:
                return True
            for ba in boxes[u][a]:
                for bb in boxes[v][b]:
                    if _gap(ba, bb) < SPACE - 1e-9:
                        return False
            for (w, c), others in (((u, a), boxes[v][b]), ((v, b), boxes[u][a])):
                _, i, j = items[w][3][c].node
                node = (self.x(i), self.y(j), self.x(i), self.y(j))
                # as add_shape closes nodes: nearer than KEEP in both x and y
                if any(max(o[0] - node[0], node[0] - o[2], 0.0) < KEEP - 1e-9 and
                       max(o[1] - node[1], node[1] - o[3], 0.0) < KEEP - 1e-9 for o in others):
                    return False
            return True

        # every way's neighbours: the ways of other items near it
        where = {}
        for u in range(len(items)):
            for a in range(len(items[u][3])):
                for box in boxes[u][a]:
                    for key in bins(box, 0.0):
                        where.setdefault(key, set()).add((u, a))
        clash = {}
        for u in range(len(items)):
            for a in range(len(items[u][3])):
                near = {(v, b) for box in boxes[u][a] for key in bins(box, KEEP) for v, b in where.get(key, ())}
                clash[(u, a)] = {(v, b) for v, b in near if v != u and not apart(u, a, v, b)}
        # least constraining first: a way that rules out fewer of the other pins' ways
        order = [sorted(range(len(it[3])), key=lambda a: (len(clash[(u, a)]), a)) for u, it in enumerate(items)]
        choice = [None] * len(items)          # the index into order[u], or None
        taken = {}                            # (v, b) chosen: v

        def blockers(u):
            """The chosen items that rule out every way of item u."""
            found = set()
            for a in order[u]:
                found |= {v for v, b in clash[(u, a)] if taken.get((v, b)) is not None}
            return found

        u, steps, fails = 0, 0, {}
        while u < len(items):
            steps += 1
            if steps > budget:
                worst = max(fails, key=fails.get)
                n, kk, net, _ = items[worst]
                raise RouteError(f"pin access: no choice within {budget} steps (most often left without a way in: "
                                 f"{net} terminal {kk}, {fails[worst]} times)")
            if choice[u] is not None:
                del taken[(u, order[u][choice[u]])]
            k = -1 if choice[u] is None else choice[u]
            k += 1
            while k < len(order[u]) and any((v, b) in taken for v, b in clash[(u, order[u][k])]):
                k += 1
            if k < len(order[u]):
                choice[u] = k
                taken[(u, order[u][k])] = u
                u += 1
                continue
            # no way left: jump back to the latest chosen item that rules this one out
            choice[u] = None
            fails[u] = fails.get(u, 0) + 1
            culprits = [v for v in blockers(u) if v < u]
            if not culprits:
                # every way was tried and given up for a later pin's sake: step back one pin
                culprits = [u - 1] if u > 0 else []
            if not culprits:
                n, kk, net, _ = items[u]
                raise RouteError(f"pin access: no choice serves {net} terminal {kk} and its neighbours")
            back = max(culprits)
            for w in range(u - 1, back, -1):
                if choice[w] is not None:
                    del taken[(w, order[w][choice[w]])]
                    choice[w] = None
            u = back
        choice = [order[u][k] for u, k in enumerate(choice)]
        out = [(net, list(terminals)) for net, terminals in nets]
        for (n, k, net, ways), c in zip(items, choice):
            way = ways[c]
            out[n][1][k] = [way]
            for name, box in way.shapes:
                if name == "met3":
                    self.add_shape(3, box, net)
        return out

    def _search(self, net, sources, targets):
        """Shortest path from any node of SOURCES to any of TARGETS (dict node: terminal index), A*
        with the distance to the targets' bounding box. Returns the node list, source first."""
        if not targets:
            raise RouteError(f"{net}: no open way into a terminal")
        ti = [n[1] for n in targets]
        tj = [n[2] for n in targets]
        bi0, bi1, bj0, bj1 = min(ti), max(ti), min(tj), max(tj)

        def h(i, j):
            return max(bi0 - i, 0, i - bi1) + max(bj0 - j, 0, j - bj1)

        best = {}
        heap = []
        for node in sources:
            best[node] = 0
            heapq.heappush(heap, (h(node[1], node[2]), 0, node, None, False))
        parent = {}
        while heap:
            _, cost, node, prev, done = heapq.heappop(heap)
            if done:
                path = [node]
                while parent[path[-1]] is not None:
                    path.append(parent[path[-1]])
                return path[::-1]
            if cost > best.get(node, math.inf) or node in parent:
                continue
            parent[node] = prev
            if node in targets:
                heapq.heappush(heap, (cost, cost, node, prev, True))
                continue
            layer, i, j = node
            steps = [((layer, i, j + 1), 1), ((layer, i, j - 1), 1)] if layer == 3 else \
                    [((layer, i + 1, j), 1), ((layer, i - 1, j), 1)]
            if not self._via_near(net, i, j):
                steps.append(((7 - layer, i, j), VIA_COST))
            for nxt, extra in steps:
                if nxt in parent or not self.free(nxt[0], nxt[1], nxt[2], net):
                    continue
                c = cost + extra
                if c < best.get(nxt, math.inf):
                    best[nxt] = c
                    heapq.heappush(heap, (c + h(nxt[1], nxt[2]), c, nxt, node, False))
        raise RouteError(f"{net}: no path")

    def _via_near(self, net, i, j):
        held = self.vias.get(net, ())
        return any((i + di, j + dj) in held for di in (-1, 0, 1) for dj in (-1, 0, 1) if di or dj)

    def route(self, net, terminals):
        """Join TERMINALS (each a list of Access) of NET: plans the wires and the chosen accesses (draw()
        draws them)."""
        if len(terminals) < 2:
            raise RouteError(f"{net}: {len(terminals)} terminal(s); a net joins two or more")
        open_ = [[a for a in t if self.access_ok(a, net)] for t in terminals]
        for k, t in enumerate(open_):
            if not t:
                raise RouteError(f"{net}: terminal {k} has no open way in ({len(terminals[k])} tried)")
        shapes = []
        # start from the terminal with the fewest ways in
        first = min(range(len(open_)), key=lambda k: len(open_[k]))
        left = [k for k in range(len(open_)) if k != first]
        tree = set()
        chosen = {}
        starts = {}
        for a in open_[first]:
            starts.setdefault(a.node, a)
        while left:
            targets = {}
            for k in left:
                for a in open_[k]:
                    targets.setdefault(a.node, (k, a))
            sources = tree if tree else set(starts)
            path = self._search(net, sources, targets)
            if not tree:
                chosen[first] = starts[path[0]]
            k, a = targets[path[-1]]
            chosen[k] = a
            left.remove(k)
            tree.update(path)
            wires, cuts = self._wires(path)
            shapes += wires
            self.vias.setdefault(net, set()).update(cuts)
        for a in chosen.values():
            shapes += a.shapes
        for name, box in shapes:
            if name in ("met3", "met4"):
                self.add_shape(3 if name == "met3" else 4, box, net)
        shapes += self._close_notches(net, shapes)
        self.routed[net] = shapes
        self.labels[net] = [a.label for a in chosen.values() if a.label]
        return chosen

    def draw(self):
        """Draw every routed net's shapes and port labels into the Drawing (route() only plans them, so
        that a failed attempt leaves the Drawing as it was)."""
        for net, shapes in self.routed.items():
            for name, box in shapes:
                self.d.rect(name, *box)
            for label in self.labels[net]:
                self.d.pin(net, *label)

    def _wires(self, path):
        """(shapes, via3 nodes) along PATH: each run on one layer as one rectangle, PAD_HALF beyond its end
        nodes, a via3 where the path changes layer; a run of one step between two layer changes is drawn on
        the layer of its neighbours instead (two via3 one node apart would break via3.2)."""
        runs = [[path[0]]]
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                runs.append([b])
            else:
                runs[-1].append(b)
        # a one-step run between two runs of the other layer joins them on that layer
        k = 1
        while k < len(runs) - 1:
            if len(runs[k]) == 2 and runs[k - 1][0][0] == runs[k + 1][0][0]:
                layer = runs[k - 1][0][0]
                runs[k - 1] = runs[k - 1] + [(layer,) + n[1:] for n in runs[k]] + runs[k + 1]
                del runs[k:k + 2]
            else:
                k += 1
        shapes, cuts = [], []
        via = R("via3.1a")
        for k, run in enumerate(runs):
            shapes += self._run(run)
            if k:
                i, j = run[0][1], run[0][2]
                x, y = self.x(i), self.y(j)
                shapes.append(("via3", (r(x - via / 2), r(y - via / 2), r(x + via / 2), r(y + via / 2))))
                cuts.append((i, j))
        return shapes, cuts

    def _run(self, run):
        """Rectangles of a run of nodes on one layer: one per straight piece (a joined jog has three)."""
        layer = self.LAYER[run[0][0]]
        out, piece = [], [run[0]]
        for a, b in zip(run, run[1:]):
            straight = (a[1] == b[1]) if len(piece) < 2 else ((piece[0][1] == piece[1][1]) == (a[1] == b[1]))
            if straight:
                piece.append(b)
            else:
                out.append(piece)
                piece = [a, b]
        out.append(piece)
        boxes = []
        for piece in out:
            xs = [self.x(n[1]) for n in piece]
            ys = [self.y(n[2]) for n in piece]
            if len(set(xs)) == 1 and (len(set(ys)) > 1 or layer == "met3"):
                box = (r(xs[0] - WIRE / 2), r(min(ys) - PAD_HALF), r(xs[0] + WIRE / 2), r(max(ys) + PAD_HALF))
            else:
                box = (r(min(xs) - PAD_HALF), r(ys[0] - WIRE / 2), r(max(xs) + PAD_HALF), r(ys[0] + WIRE / 2))
            boxes.append((layer, box))
        return boxes

    def _close_notches(self, net, shapes):
        """Fill the gaps narrower than SPACE between NET's own met3 or met4 shapes (two wires of one net
        side by side, a wire beside a pin's pad): the spacing rules do not know nets. Returns the fills."""
        import klayout.db as kdb
        fills = []
        for name, num in (("met3", 3), ("met4", 4)):
            region = kdb.Region()
            for layer, box in shapes:
                if layer == name:
                    region.insert(kdb.Box(*[round(v * 1000) for v in box]))
            region.merge()
            grow = round(SPACE * 1000 / 2) + 5
            closed = region.sized(grow, grow, 2).sized(-grow, -grow, 2)
            for poly in (closed - region).merged().each():
                for piece in poly.decompose_trapezoids() if not poly.is_box() else [poly]:
                    b = piece.bbox()
                    box = (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                    if box[2] > box[0] and box[3] > box[1]:
                        self.add_shape(num, box, net)
                        fills.append((name, box))
        return fills

    # --- ways into pins
    def via2_shapes(self, xc, yc, along):
        """A via2 at (xc, yc) with its met2 pad (0.04 across, 0.085 along ALONG, 'x' or 'y') and the met3
        pad (0.07 across, 0.085 along y)."""
        v = R("via2.1a")
        e_in, e_long = R("via2.4"), R("via2.5")
        if along == "x":
            m2 = (r(xc - v / 2 - e_long), r(yc - v / 2 - e_in), r(xc + v / 2 + e_long), r(yc + v / 2 + e_in))
        else:
            m2 = (r(xc - v / 2 - e_in), r(yc - v / 2 - e_long), r(xc + v / 2 + e_in), r(yc + v / 2 + e_long))
        cut = (r(xc - v / 2), r(yc - v / 2), r(xc + v / 2), r(yc + v / 2))
        return [("via2", cut), ("met2", m2)]

    def _join(self, xc, yc, i, j):
        """The met3 from a via2 at (xc, yc) to node (i, j): straight on from the via to the node's height,
        then across to the node (an L, so that a sideways step stays away from the via's neighbours)."""
        nx, ny = self.x(i), self.y(j)
        down = (r(min(yc, ny) - PAD_HALF), r(max(yc, ny) + PAD_HALF))
        shapes = [("met3", (r(xc - WIRE / 2), down[0], r(xc + WIRE / 2), down[1]))]
        if abs(nx - xc) > 1e-9:
            shapes.append(("met3", (r(min(xc, nx) - WIRE / 2), r(ny - PAD_HALF), r(max(xc, nx) + WIRE / 2),
                                    r(ny + PAD_HALF))))
        return shapes

    def track_accesses(self, box, step_away=(1, -1)):
        """Ways into a horizontal met2 track BOX: a via2 on the track, at a grid x where the met2 pad fits
        inside the track's length, else at the track's centre; the wire starts one node above or below."""
        x0, y0, x1, y1 = box
        yc = r((y0 + y1) / 2)
        half = R("via2.1a") / 2 + R("via2.5")
        ways = []
        # the via anywhere along the track on the 0.05 um raster (a gap between two neighbouring pads may be
        # narrower than a node step), the wire at a node within half a step
        lo, hi = math.ceil((x0 + half) / FINE - 1e-9), math.floor((x1 - half) / FINE + 1e-9)
        xs = [snap(k * FINE) for k in range(lo, hi + 1)] or [snap((x0 + x1) / 2)]
        # on a short track the wire may start up to a step and a half to either side, so that two short
        # tracks side by side can each step away from the other
        reach = STEP / 2 if xs[-1] - xs[0] >= STEP else 1.5 * STEP
        # the wire starts at the first node at least STEP beyond the via: its met3 then holds m3.6
        above = math.ceil((yc + STEP - self.y0) / STEP - 1e-9)
        below = math.floor((yc - STEP - self.y0) / STEP + 1e-9)
        for xc in xs:
            for i in range(self.near_i(xc - reach) - 1, self.near_i(xc + reach) + 2):
                if abs(self.x(i) - xc) > reach + 1e-9:
                    continue
                for away in step_away:
                    j = above if away > 0 else below
                    shapes = self.via2_shapes(xc, yc, "x") + self._join(xc, yc, i, j)
                    ways.append(Access((3, i, j), shapes))
        return ways

    def column_accesses(self, xc, y_from, down=True, rows=(0, 1, 2), jogs=(-1, 0, 1)):
        """Ways into a vertical met2 line at xc that ends at Y_FROM: the line runs on in met2 to a via2 at
        the grid y ROWS nodes beyond it (0: the first), and the wire starts one node further on, at the
        column JOGS nodes left (-1) or right of the line's nearest."""
        ways = []
        sign = -1 if down else 1
        j0 = self.near_j(y_from) + sign
        w2 = R("via2.1a") + 2 * R("via2.4")
        base = self.near_i(xc)
        for k in rows:
            j = j0 + sign * k
            yc = self.y(j)
            line = ("met2", (r(xc - w2 / 2), r(min(y_from, yc)), r(xc + w2 / 2), r(max(y_from, yc))))
            for jog in jogs:
                i = base + jog
                shapes = [line] + self.via2_shapes(xc, yc, "y") + self._join(xc, yc, i, j + sign)
                ways.append(Access((3, i, j + sign), shapes))
        return ways

    def edge_accesses(self, y_edge, x_lo, x_hi, top, pin_len=0.5):
        """Ways in from the block's top or bottom edge: a met3 stub from the edge to a node, labelled as
        the port on met3 (the label's box is the stub's last PIN_LEN um)."""
        ways = []
        j = self.near_j(y_edge) + (-1 if top else 1)
        ny = self.y(j)
        for i in range(self.ni):
            x = self.x(i)
            if not (x_lo <= x <= x_hi):
                continue
            if top:
                stub = (r(x - WIRE / 2), r(ny - PAD_HALF), r(x + WIRE / 2), r(y_edge))
                pin = (stub[0], r(y_edge - pin_len), stub[2], r(y_edge))
            else:
                stub = (r(x - WIRE / 2), r(y_edge), r(x + WIRE / 2), r(ny + PAD_HALF))
                pin = (stub[0], r(y_edge), stub[2], r(y_edge + pin_len))
            ways.append(Access((3, i, j), [("met3", stub)], label=("met3", pin)))
        return ways
