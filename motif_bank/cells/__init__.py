"""The project's cells: each module gives layout() (a Drawing) and schematic() (SPICE text).

Modules are imported when a cell is built, so that one cell's generator does not stop another's build.
"""
import importlib
import json
from pathlib import Path

# name: module; python -m motif_bank build writes each of these.
REGISTRY = {
    "mb_bit8t": "motif_bank.cells.bit8t",
    "mb_tap": "motif_bank.cells.tap",
    # the register file's array and write port (architecture, section 3)
    "mb_array16x16": "motif_bank.cells.array16x16",
    "mb_dff": "motif_bank.cells.dff",
    "mb_clkd": "motif_bank.cells.clkd",
    "mb_dec4x16": "motif_bank.cells.decoder",
    "mb_wldrv": "motif_bank.cells.wl_driver",
    "mb_wrdrv": "motif_bank.cells.write_driver",
    # the read port (architecture, section 3)
    "mb_latch": "motif_bank.cells.latch",
    "mb_rdctl": "motif_bank.cells.read_ctl",
    "mb_rbl": "motif_bank.cells.read_bitline",
    "mb_rdlat": "motif_bank.cells.read_latch",
    "mb_wldrv2": "motif_bank.cells.wl_driver2",
    "mb_wwldrv2": "motif_bank.cells.wwl_driver2",
    # the register file laid out whole (architecture, section 3)
    "mb_rf16x16": "motif_bank.cells.rf16x16",
    # layout primitives, each as its default instance (signoff/primitives.toml)
    "mb_pair": "motif_bank.primitives.pair",
    "mb_mirror": "motif_bank.primitives.mirror",
    "mb_switch": "motif_bank.primitives.switch",
    "mb_tapstrap": "motif_bank.primitives.tap_strap",
    "mb_guardring": "motif_bank.primitives.guard_ring",
    "mb_bit8t_4x4": "motif_bank.cells.bit8t_array",
}


def module(name):
    return importlib.import_module(REGISTRY[name])


def write(name, out):
    """Write OUT/gds/NAME.gds, OUT/spice/NAME.spice, for a row cell OUT/lef/NAME.lef and, for a cell
    that declares guard rings or tap straps, OUT/checks/NAME.json (read by motif_bank/checks)."""
    mod = module(name)
    out = Path(out)
    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    gds = out / "gds" / f"{name}.gds"
    spice = out / "spice" / f"{name}.spice"
    layout = mod.layout()
    layout.write(gds)
    spice.write_text(mod.schematic())
    if hasattr(mod, "lef"):
        (out / "lef" / f"{name}.lef").write_text(mod.lef(layout))
        from motif_bank import lef as lefmod
        # the site is as tall as the row cells (mb_bit8t and mb_tap share one height)
        (out / "lef" / "mb_site.lef").write_text(lefmod.site_lef(layout.height))
    declared = out / "checks" / f"{name}.json"
    if any(layout.declared.values()):
        declared.parent.mkdir(parents=True, exist_ok=True)
        declared.write_text(json.dumps({"cell": name, **layout.declared}, indent=1) + "\n")
    elif declared.exists():
        declared.unlink()
    return gds, spice
