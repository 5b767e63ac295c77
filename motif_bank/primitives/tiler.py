"""Tiler: a cell placed rows x columns as instances, mirrored, with tap strap columns between.

The pitch is the cell's boundary (Drawing.width, Drawing.height; layer 235/4): cells abut. Odd columns
are mirrored in X and odd rows in Y (architecture, section 3: the array is mirrored in X and Y, so that
neighbours share rails and contacts). A strap column (a Drawing of the cell's height, one instance
per row, mirrored in Y with its row) goes before column 0, after every EVERY columns and after the last.

Ports, labelled in the top cell over an instance's own pin metal (every port on metal, in the top cell):
- row ports: the cell's horizontal met1 pins that run across it (WWL, RWL), one per row, NAME<row>,
  on the row's cell of column 0;
- column ports: the cell's vertical met2 pins that run down it (WBL, WBLB, RBL), one per column,
  NAME<col>, on the column's cell of row 0;
- the supplies (VDD, VSS), once each, on the cell of row 0, column 0;
any other pin of the cell (Q, QB, VPB, VNB) stays internal. Each strap instance is declared
(Drawing.declare_strap) for the own strap check, motif_bank/checks/straps.py.
"""
import klayout.db as db

from motif_bank.draw import Drawing

SUPPLIES = ("VDD", "VSS")


def r(v):
    return round(v, 4)


def _nm(v):
    return round(v * 1000)


def classify(cell, supplies=SUPPLIES):
    """(row ports, column ports) of CELL: met1 pins across its whole width, met2 pins down its whole height."""
    row_ports, col_ports = [], []
    for name, shapes in cell.pins.items():
        if name in supplies:
            continue
        for metal, (x0, y0, x1, y1) in shapes:
            if metal == "met1" and x0 <= 0 and x1 >= cell.width:
                row_ports.append(name)
                break
            if metal == "met2" and y0 <= 0 and y1 >= cell.height:
                col_ports.append(name)
                break
    return row_ports, col_ports


def ports(rows, cols, row_ports, col_ports, supplies=SUPPLIES):
    """Port names of the tiled block in order: row ports row by row, column ports column by column, supplies."""
    names = [f"{port}{row}" for row in range(rows) for port in row_ports]
    names += [f"{port}{col}" for col in range(cols) for port in col_ports]
    return names + list(supplies)


def strap_slots(cols, every):
    """The column indices before which a strap column stands: 0, every N columns, and after the last (cols)."""
    if every < 1:
        raise ValueError(f"every = {every}: a strap column every 1 or more columns")
    return sorted(set(range(0, cols, every)) | {cols})


def _transform(flip_x, flip_y):
    return {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
            (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(flip_x, flip_y)]


def _box(box, x0, y0, width, height, flip_x, flip_y):
    """BOX of a cell WIDTH x HEIGHT placed at (x0, y0) with the given mirrors, in the top cell."""
    bx0, by0, bx1, by1 = box
    if flip_x:
        bx0, bx1 = width - bx1, width - bx0
    if flip_y:
        by0, by1 = height - by1, height - by0
    return (r(x0 + bx0), r(y0 + by0), r(x0 + bx1), r(y0 + by1))


def tile(name, cell, rows, cols, mirror_x=True, mirror_y=True, strap=None, every=None,
         row_ports=None, col_ports=None, supplies=SUPPLIES):
    """A Drawing NAME holding CELL (a Drawing) ROWS x COLS times, with STRAP columns every EVERY columns.

    row_ports, col_ports: default classify(cell). The result's .placed lists each instance as
    (kind, row, column, x0, y0, flip_x, flip_y), kind 'cell' or 'strap' (column: the strap's slot).
    """
    if rows < 1 or cols < 1:
        raise ValueError(f"{name}: {rows} x {cols} cells")
    if not hasattr(cell, "width"):
        raise ValueError(f"{cell.name} has no boundary: the tiler takes its pitch from it")
    W, H = cell.width, cell.height
    if strap is not None:
        if not hasattr(strap, "width") or abs(strap.height - H) > 1e-9:
            raise ValueError(f"{name}: the strap {strap.name} must have a boundary of the cell's height {H} um")
        if every is None:
            raise ValueError(f"{name}: a strap needs every = N columns")
    found_rows, found_cols = classify(cell, supplies)
    row_ports = found_rows if row_ports is None else list(row_ports)
    col_ports = found_cols if col_ports is None else list(col_ports)
    for port in list(row_ports) + list(col_ports) + list(supplies):
        if port not in cell.pins:
            raise ValueError(f"{name}: {cell.name} has no pin {port}")

    d = Drawing(name)
    index = {}
    for sub in [cell] + ([strap] if strap is not None else []):
        target = d.layout.create_cell(sub.name)
        target.copy_tree(sub.cell)
        index[sub.name] = target.cell_index()

    def place(sub, x0, y0, flip_x, flip_y):
        shift = db.Trans(_transform(flip_x, flip_y), _nm(x0 + (sub.width if flip_x else 0)),
                         _nm(y0 + (sub.height if flip_y else 0)))
        d.cell.insert(db.CellInstArray(index[sub.name], shift))

    slots = strap_slots(cols, every) if strap is not None else []
    d.placed = []
    col_x = []
    x = 0.0
    for col in range(cols + 1):
        if col in slots:
            for row in range(rows):
                y0, flip_y = r(row * H), mirror_y and row % 2 == 1
                place(strap, x, y0, False, flip_y)
                d.placed.append(("strap", row, slots.index(col), x, y0, False, flip_y))
                d.declare_strap(f"strap{slots.index(col)}_row{row}", (x, y0, r(x + strap.width), r(y0 + H)))
            x = r(x + strap.width)
        if col == cols:
            break
        col_x.append(x)
        for row in range(rows):
            y0 = r(row * H)
            flip_x, flip_y = mirror_x and col % 2 == 1, mirror_y and row % 2 == 1
            place(cell, x, y0, flip_x, flip_y)
            d.placed.append(("cell", row, col, x, y0, flip_x, flip_y))
        x = r(x + W)
    width, height = x, r(rows * H)

    # labels over the instances' own pin metal: a row port on its row's column 0, a column port on its
    # column's row 0, the supplies on row 0's column 0
    for row in range(rows):
        flip_y = mirror_y and row % 2 == 1
        for port in row_ports:
            metal, box = _pin_on(cell, port, "met1")
            d.pin(f"{port}{row}", metal, _box(box, col_x[0], r(row * H), W, H, False, flip_y))
    for col in range(cols):
        flip_x = mirror_x and col % 2 == 1
        for port in col_ports:
            metal, box = _pin_on(cell, port, "met2")
            d.pin(f"{port}{col}", metal, _box(box, col_x[col], 0, W, H, flip_x, False))
    for port in supplies:
        metal, box = _pin_on(cell, port, None)
        d.pin(port, metal, _box(box, col_x[0], 0, W, H, False, False))
    d.boundary(width, height)
    d.row_ports, d.col_ports, d.supplies = row_ports, col_ports, list(supplies)
    return d


def _pin_on(cell, port, metal):
    """The first (metal, box) of CELL's pin PORT on METAL (any metal if None)."""
    for found, box in cell.pins[port]:
        if metal is None or found == metal:
            return found, box
    raise ValueError(f"{cell.name}: pin {port} is not on {metal}")
