"""Yosys maps the 4-bit adder with one written library."""

import json
import os
import subprocess
from collections import Counter
from pathlib import Path

from . import liberty
from .errors import BaselinedriftError

SCRIPT = Path(__file__).resolve().parent.parent / "yosys" / "map.tcl"


class MappingError(BaselinedriftError):
    pass


def library_cells(path: Path) -> set[str]:
    library = liberty.read(path)
    return {group.args[0] for group in library.all("cell")}


def mapped_cells(netlist: Path, top: str = "adder4") -> Counter:
    try:
        design = json.loads(netlist.read_text())
        cells = design["modules"][top]["cells"]
    except (OSError, ValueError, KeyError) as error:
        raise MappingError(f"{netlist}: no mapped {top} to read ({error})") from None
    return Counter(cell["type"] for cell in cells.values())


def check(counts: Counter, allowed: set[str], library: Path) -> list[str]:
    """Names every cell type of the mapped netlist that the library does not hold."""
    if not counts:
        return ["the mapped adder has no cell"]
    return [f"{name} ({count}) is not a cell of {library.name}" for name, count in sorted(counts.items())
            if name not in allowed]


def run(library: Path, work: Path) -> Counter:
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{library.stem}.json"
    if netlist.exists():
        netlist.unlink()
    environment = dict(os.environ, BASELINEDRIFT_LIB=str(library.resolve()),
                       BASELINEDRIFT_NETLIST=str(netlist.resolve()), TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-l", str(work / f"{library.stem}.yosys.log"), "-c", str(SCRIPT)],
                                capture_output=True, text=True, env=environment, timeout=600)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish mapping with {library}") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise MappingError(f"yosys failed mapping with {library} (exit {result.returncode}):\n{tail}")
    return mapped_cells(netlist)


def main(library: Path, work: Path) -> int:
    if not library.is_file():
        raise MappingError(f"{library} does not exist")
    counts = run(library, work)
    for name, count in sorted(counts.items()):
        print(f"{library.name}: {count} x {name}")
    problems = check(counts, library_cells(library), library)
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"{library.name}: {sum(counts.values())} cells of {len(counts)} kinds, "
          + ("all from the library" if not problems else f"{len(problems)} kinds not from the library"))
    return 1 if problems else 0
