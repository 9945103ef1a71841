"""Liberty reading, writing and merging."""

from .errors import LibertyError
from .expressions import Expr, equivalent, expression
from .merging import merge
from .reader import (Arc, Cell, DriverWaveform, Header, Receiver, Table, WaveformSet, cell, cell_text, header,
                     header_text)
from .syntax import Group, numbers, parse, read, read_text
from .writer import ArcModel, CellModel, PinModel, write_library

__all__ = [
    "Arc", "ArcModel", "Cell", "CellModel", "DriverWaveform", "Expr", "Group", "Header", "LibertyError",
    "PinModel", "Receiver", "Table", "cell", "cell_text", "equivalent", "expression", "header", "header_text",
    "merge", "WaveformSet", "numbers", "parse", "read", "read_text", "write_library",
]
