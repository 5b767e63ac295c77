"""Connected metal of one cell of a GDS file, for the own layout checks (taps.py, straps.py; rings.py
reads its cells with read_cell).

Reads the GDS with gdstk and shares no code with motif_bank's generators. The cell is flattened and
each layer's shapes are merged first, so that abutting pieces (the rails of a flattened array) are one
shape; conductors li1, met1, met2 and met3 are joined where a cut (mcon, via, via2) overlaps both.
Labels count only in the cell itself: they are its ports, while labels inside its instances are not.
"""
import json
import sys
from pathlib import Path

import gdstk

# sky130 GDS (layer, datatype); written here again on purpose, apart from motif_bank.tech
NWELL, TAP, NSDM, PSDM = (64, 20), (65, 44), (93, 44), (94, 20)
LICON, LI1, MCON, MET1, VIA, MET2, VIA2, MET3 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
CONDUCTORS = (LI1, MET1, MET2, MET3)
CUTS = {MCON: (LI1, MET1), VIA: (MET1, MET2), VIA2: (MET2, MET3)}
EPS = 1e-6  # um: coordinates are on a 5 nm grid, so this tells inside from outside


class Unreadable(Exception):
    pass


def read_json(path, keys):
    """The object in the JSON file PATH, which must hold each of KEYS; Unreadable if it can't be read."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such declaration file")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise Unreadable(f"{path}: not readable JSON ({error})")
    if not isinstance(data, dict):
        raise Unreadable(f"{path}: not a JSON object")
    for key in keys:
        if key not in data:
            raise Unreadable(f"{path}: no key {key!r}")
    return data


def read_cell(gds, cell):
    """The gdstk cell CELL of the GDS file GDS; Unreadable if the file is missing, broken or lacks it."""
    path = Path(gds)
    if not path.is_file():
        raise Unreadable(f"{gds}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises RuntimeError or others on a broken stream
        raise Unreadable(f"{gds}: not a readable GDS ({error})")
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise Unreadable(f"{gds}: no cell {cell}")
    return found[0]


def cli(prog, check, argv, usage, clean):
    """main() of a check whose check(A, B) returns a list of problems: exit 0 clean, 1 problems, 2 can't check."""
    if len(argv) != 2:
        print(usage, file=sys.stderr)
        return 2
    try:
        problems = check(*argv)
    except Unreadable as error:
        print(f"{prog}: cannot check: {error}")
        return 2
    for problem in problems:
        print(f"{prog}: {problem}")
    print(f"{prog}: {argv[1]}: {clean if not problems else f'{len(problems)} problems'}")
    return 1 if problems else 0


def bbox(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def overlaps_box(a, b):
    """Boxes A and B share area (not just an edge)."""
    return a[0] < b[2] - EPS and b[0] < a[2] - EPS and a[1] < b[3] - EPS and b[1] < a[3] - EPS


def box_inside(inner, outer):
    return (inner[0] >= outer[0] - EPS and inner[1] >= outer[1] - EPS
            and inner[2] <= outer[2] + EPS and inner[3] <= outer[3] + EPS)


class Grid:
    """Shapes with their bounding boxes, bucketed on a square grid, to find those near a box quickly."""

    STEP = 2.0  # um

    def __init__(self, shapes):
        self.items = [(shape, bbox(shape)) for shape in shapes]
        self.buckets = {}
        for index, (_, box) in enumerate(self.items):
            for key in self._keys(box):
                self.buckets.setdefault(key, []).append(index)

    def _keys(self, box):
        step = self.STEP
        for i in range(int(box[0] // step), int(box[2] // step) + 1):
            for j in range(int(box[1] // step), int(box[3] // step) + 1):
                yield i, j

    def near(self, box):
        """Indices of the shapes whose bounding box shares area with BOX."""
        found = {i for key in self._keys(box) for i in self.buckets.get(key, ())}
        return sorted(i for i in found if overlaps_box(box, self.items[i][1]))


class Flat:
    """One cell of a GDS file, flattened: its shapes by layer, merged on demand, and its own labels."""

    def __init__(self, gds, cell):
        found = read_cell(gds, cell)
        self.cell = cell
        # the cell's own labels: its ports (labels inside instances name the instances' nets, not these)
        self.labels = [(label.text, (label.layer, label.texttype), tuple(label.origin)) for label in found.labels]
        top = found.copy(cell + "_flat").flatten()
        self.raw = {}
        for polygon in top.polygons:
            self.raw.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self._merged = {}
        self._raw_grid = {}
        self._nets = None

    def shapes(self, layer):
        return self.raw.get(layer, [])

    def _grid(self, layer):
        if layer not in self._merged:
            shapes = self.shapes(layer)
            self._merged[layer] = Grid(gdstk.boolean(shapes, [], "or") if shapes else [])
        return self._merged[layer]

    def merged(self, layer):
        """LAYER's shapes merged into disjoint polygons, each with its bounding box: [(polygon, box)]."""
        return self._grid(layer).items

    def shapes_near(self, box, layer):
        """LAYER's shapes as drawn (not merged) whose bounding box shares area with BOX."""
        if layer not in self._raw_grid:
            self._raw_grid[layer] = Grid(self.shapes(layer))
        grid = self._raw_grid[layer]
        return [grid.items[i][0] for i in grid.near(box)]

    def touching(self, polygon, layer):
        """Indices of LAYER's merged shapes that share area with POLYGON."""
        grid = self._grid(layer)
        return [i for i in grid.near(bbox(polygon)) if gdstk.boolean(polygon, grid.items[i][0], "and")]

    def inside(self, polygon, layer):
        """POLYGON lies wholly inside LAYER (merged)."""
        grid = self._grid(layer)
        near = [grid.items[i][0] for i in grid.near(bbox(polygon))]
        return bool(near) and not gdstk.boolean(polygon, near, "not")

    def meets(self, polygon, layer):
        """POLYGON shares area with LAYER."""
        return bool(self.touching(polygon, layer))

    def _build_nets(self):
        parent = {}

        def find(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for layer in CONDUCTORS:
            for index in range(len(self.merged(layer))):
                find((layer, index))
        for cut, (lower, upper) in CUTS.items():
            for shape in self.shapes(cut):
                ends = [(lower, i) for i in self.touching(shape, lower)] + [(upper, i) for i in self.touching(shape, upper)]
                for a, b in zip(ends, ends[1:]):
                    parent[find(a)] = find(b)
        names = {}
        for text, label_layer, origin in self.labels:
            for layer in CONDUCTORS:
                if LABEL[layer] != label_layer:
                    continue
                grid = self._grid(layer)
                point = (origin[0] - EPS, origin[1] - EPS, origin[0] + EPS, origin[1] + EPS)
                for index in grid.near(point):
                    if gdstk.inside([origin], [grid.items[index][0]])[0]:
                        names.setdefault(find((layer, index)), set()).add((text, label_layer))
        self._nets = (find, names)

    def names(self, layer, index, label_layer=LABEL[MET1]):
        """Texts of the cell's labels on LABEL_LAYER that lie on the net of LAYER's merged shape INDEX."""
        if self._nets is None:
            self._build_nets()
        find, names = self._nets
        return {text for text, on in names.get(find((layer, index)), ()) if on == label_layer}


def tie(flat, tap):
    """Follow TAP (a polygon) through licon, li1, mcon and met1 to the cell's met1 labels.

    Returns (names, broken): the label texts its met1 reaches, and where the chain breaks (None if whole).
    """
    box = bbox(tap)
    licons = [c for c in flat.shapes_near(box, LICON) if box_inside(bbox(c), box) and not gdstk.boolean(c, tap, "not")]
    if not licons:
        return set(), "no licon"
    li = {i for c in licons for i in flat.touching(c, LI1)}
    if not li:
        return set(), "no li1 on its licon"
    near = {id(m): m for i in li for m in flat.shapes_near(flat.merged(LI1)[i][1], MCON)}
    cuts = [m for m in near.values() if any(i in li for i in flat.touching(m, LI1))]
    if not cuts:
        return set(), "no mcon on its li1"
    metal = {i for m in cuts for i in flat.touching(m, MET1)}
    if not metal:
        return set(), "no met1 on its mcon"
    return set().union(*(flat.names(MET1, i) for i in metal)), None
