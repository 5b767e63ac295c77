"""Helpers for the tests of the layout primitives: build one cell into a folder, read its views."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
METAL_LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}


def build(out, *cells):
    """Write the views of CELLS into OUT with `python -m motif_bank build --out OUT`."""
    done = subprocess.run([sys.executable, "-m", "motif_bank", "build", "--out", str(out), *cells],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"build failed:\n{done.stdout}\n{done.stderr}"
    return Path(out)


def devices(text, name):
    """(ports, [(instance, d, g, s, b, w, l)]) of subcircuit NAME in SPICE TEXT; any other line fails."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    assert len(heads) == 1, f"{len(heads)} .subckt {name} lines"
    ports, found = lines[heads[0]].split()[2:], []
    for line in lines[heads[0] + 1:]:
        if line.split()[0].lower() == ".ends":
            return ports, found
        words = line.split()
        assert len(words) == 8 and words[5] in MODELS, f"not a device line: {line}"
        size = dict(re.fullmatch(r"(w|l)=([0-9.]+)", word).groups() for word in words[6:])
        found.append((words[0], *words[1:5], float(size["w"]), float(size["l"])))
    raise AssertionError(f".subckt {name} has no .ends")


def top_cell(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    tops = [cell.name for cell in layout.top_cells()]
    assert tops == [name], tops
    return layout, layout.top_cell()


def metal_labels(gds, name):
    """{label text: [metal]} of the labels on metal label layers in the top cell."""
    layout, cell = top_cell(gds, name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = METAL_LABELS.get((info.layer, info.datatype))
        if metal:
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                found.setdefault(shape.text.string, []).append(metal)
    return found


def gates(gds, name):
    """(width, length) in um of every gate (poly over diffusion), from the drawn GDS."""
    layout, cell = top_cell(gds, name)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    out = []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        out.append((box.height() * layout.dbu, box.width() * layout.dbu))
    return sorted((round(w, 3), round(l, 3)) for w, l in out)
