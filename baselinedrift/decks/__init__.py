"""SPICE deck templates, one per kind of run."""

import string
from pathlib import Path

FOLDER = Path(__file__).parent


def template(name: str) -> string.Template:
    return string.Template((FOLDER / f"{name}.sp").read_text())
