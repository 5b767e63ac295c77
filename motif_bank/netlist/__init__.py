"""SPICE subcircuits rendered from jinja2 templates: the schematic path, apart from the layout code."""
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                          undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(cell, **params):
    """The SPICE text of CELL from templates/CELL.spice.j2; a missing parameter is an error."""
    return _env.get_template(f"{cell}.spice.j2").render(**params)
