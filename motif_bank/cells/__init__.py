"""The project's cells: each module gives layout() (a klayout.db cell) and schematic() (SPICE text)."""
from pathlib import Path

from motif_bank.cells import bit8t, bit8t_tile, tap

# name: module; python -m motif_bank build writes each of these.
REGISTRY = {
    "mb_bit8t": bit8t,
    "mb_tap": tap,
    "mb_bit8t_2x2": bit8t_tile,
}


def write(name, out):
    """Write OUT/gds/NAME.gds, OUT/spice/NAME.spice and, for a row cell, OUT/lef/NAME.lef."""
    module = REGISTRY[name]
    out = Path(out)
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds = out / "gds" / f"{name}.gds"
    spice = out / "spice" / f"{name}.spice"
    layout = module.layout()
    layout.write(gds)
    spice.write_text(module.schematic())
    if hasattr(module, "lef"):
        (out / "lef" / f"{name}.lef").write_text(module.lef(layout))
        from motif_bank import lef as lefmod
        (out / "lef" / "mb_site.lef").write_text(lefmod.site_lef())
    return gds, spice
