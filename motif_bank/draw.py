"""A thin layer over klayout.db: rectangles and labels in um on the 5 nm grid."""
import klayout.db as db

from motif_bank import tech


def _nm(value_um):
    nm = round(value_um * 1000)
    if nm % round(tech.GRID_UM * 1000):
        raise ValueError(f"{value_um} um is off the {tech.GRID_UM} um grid")
    return nm


class Drawing:
    """One top cell in a fresh layout; every coordinate in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.pins = {}  # port name: [(layer name, (x0, y0, x1, y1))]
        # what the own layout checks (motif_bank/checks) must find drawn; written to build/checks/NAME.json
        self.declared = {"rings": [], "straps": []}

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}; {x1}, {y1}) in {self.name}")
        self.cell.shapes(self.layer(layer)).insert(db.Box(_nm(x0), _nm(y0), _nm(x1), _nm(y1)))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(db.Point(_nm(x), _nm(y)))))

    def pin(self, name, metal, box):
        """Label port NAME on METAL (li1, met1, met2, nwell, pwell) over BOX, with the pin purpose."""
        x0, y0, x1, y1 = box
        self.rect(f"{metal}.pin", *box)
        grid = tech.GRID_UM
        self.label(f"{metal}.label", name, round(round((x0 + x1) / 2 / grid) * grid, 3),
                   round(round((y0 + y1) / 2 / grid) * grid, 3))
        self.pins.setdefault(name, []).append((metal, box))

    def declare_ring(self, name, kind, net, around):
        """A guard ring NAME of KIND 'p' (p+ tap to VSS) or 'n' (n+ tap in n-well to VDD) on NET,
        closed around the box AROUND (x0, y0, x1, y1, um), in tap and in its met1."""
        if kind not in ("p", "n"):
            raise ValueError(f"ring kind {kind!r}: 'p' or 'n'")
        self.declared["rings"].append({"name": name, "kind": kind, "net": net, "around": list(around)})

    def declare_strap(self, name, box):
        """A tap strap NAME inside BOX (x0, y0, x1, y1, um): n+ and p+ taps, contacted to VDD and VSS."""
        self.declared["straps"].append({"name": name, "box": list(box)})

    def boundary(self, width, height):
        self.rect("boundary", 0, 0, width, height)
        self.width, self.height = width, height

    def write(self, path):
        self.layout.write(str(path))
