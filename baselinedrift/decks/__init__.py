"""SPICE deck templates, one per kind of run, and the Tcl templates for OpenSTA."""

import string
from pathlib import Path

FOLDER = Path(__file__).parent


class TclTemplate(string.Template):
    """Tcl uses $ for its own variables, so the fields of a Tcl template are written @{name}."""
    delimiter = "@"


def template(name: str) -> string.Template:
    return string.Template((FOLDER / f"{name}.sp").read_text())


def tcl_template(name: str) -> TclTemplate:
    return TclTemplate((FOLDER / f"{name}.tcl").read_text())
