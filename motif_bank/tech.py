"""SKY130 (sky130A) technology for the layout generators: GDS layers, grid and rule values.

Rule values are read by name from the kit's own KLayout deck, so that no number is retyped here:
each rule line of $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc ends with its value,
e.g. 'poly.2 : min. poly spacing : 0.21um'.
"""
import functools
import os
import re
from pathlib import Path

KIT = "sky130A"
GRID_UM = 0.005
DBU_UM = 0.001

# (GDS layer, datatype) of the sky130 layers that the generators draw.
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "nwell.pin": (64, 16),
    "pwell.label": (64, 59), "pwell.pin": (122, 16),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "poly.label": (66, 5),
    "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20), "met2.label": (69, 5), "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20), "met3.label": (70, 5), "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20), "met4.label": (71, 5), "met4.pin": (71, 16),
    "boundary": (235, 4),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the sky130A kit is needed")
    return Path(root)


def drc_deck():
    deck = pdk_root() / KIT / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    if not deck.is_file():
        raise RuntimeError(f"the kit's KLayout DRC deck is missing: {deck}")
    return deck


_RULE_LINE = re.compile(r'output\("([^"]+)",\s*"([^"]*?)\s*:\s*([0-9.]+)\s*um(?:\u00b2)?"\)')


@functools.lru_cache(maxsize=None)
def rules():
    """{rule name: value in um (an area rule: um2)} for every rule whose message ends in a value."""
    found = {}
    for name, _text, value in _RULE_LINE.findall(drc_deck().read_text()):
        found.setdefault(name, float(value))  # a rule stated twice (periphery, then core) keeps the first
    if not found:
        raise RuntimeError(f"no rule value could be read from {drc_deck()}")
    return found


def rule(name):
    """The value of one named rule of the kit's deck, in um; an unknown name is an error."""
    table = rules()
    if name not in table:
        raise KeyError(f"rule {name} is not in {drc_deck()}")
    return table[name]


def snap(value_um):
    """Round up to the 5 nm manufacturing grid."""
    steps = round(value_um / GRID_UM, 6)
    return round(-(-steps // 1) * GRID_UM, 3)


def magic_tech():
    path = pdk_root() / KIT / "libs.tech" / "magic" / "sky130A.tech"
    if not path.is_file():
        raise RuntimeError(f"the kit's Magic technology file is missing: {path}")
    return path


_MAGIC_RULE = re.compile(r'\s(\d+)\s+(?:touching_ok|touching_illegal|surround_ok|\w+)?\s*\\?\s*\n?\s*"([^"]*)\(([^)]+)\)"')


@functools.lru_cache(maxsize=None)
def magic_rules():
    """{rule name: value in um} of the rules that only Magic's full rule set states (e.g. 'licon.9 + psdm.5a')."""
    found = {}
    for value, _text, name in _MAGIC_RULE.findall(magic_tech().read_text()):
        found.setdefault(name.strip(), int(value) / 1000)
    return found


def magic_rule(name):
    """A rule of Magic's sky130A tech file that the KLayout deck lacks, in um; an unknown name is an error."""
    table = magic_rules()
    if name not in table:
        raise KeyError(f"rule {name} is not in {magic_tech()}")
    return table[name]


def on_grid(value_um):
    """Round to the nearest point of the 5 nm grid (for centring a shape in an odd span)."""
    return round(round(value_um / GRID_UM) * GRID_UM, 3)
