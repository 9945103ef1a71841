"""Where the ASAP7 kit's files live and what is read from them."""

import gzip
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import liberty
from .errors import BaselinedriftError

FLAVOUR_VT = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNER_NAME = {"tt": "TT", "ff": "FF", "ss": "SS"}


class KitError(BaselinedriftError):
    pass


def full_name(cell: str, flavour: str) -> str:
    return f"{cell}_ASAP7_75t_{flavour}"


def environment(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"${name} names {value}, which is not a folder")
    return path


@dataclass(frozen=True)
class Kit:
    pdk_root: Path
    flow_home: Path

    @classmethod
    def from_environment(cls) -> "Kit":
        return cls(environment("PDK_ROOT"), environment("FLOW_HOME"))

    def netlist(self, flavour: str) -> Path:
        return self.existing(self.pdk_root / "asap7" / "netlist" / f"asap7sc7p5t_28_{flavour}.sp")

    def model_card(self, corner: str) -> Path:
        return self.existing(self.pdk_root / "asap7" / "models" / "ngspice" / f"7nm_{CORNER_NAME[corner]}.pm")

    def osdi(self) -> Path:
        return self.existing(self.pdk_root / "asap7" / "models" / "osdi" / "bsimcmg.osdi")

    def lef(self, flavour: str) -> Path:
        folder = self.flow_home / "platforms" / "asap7" / "lef"
        found = sorted(folder.glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
        if len(found) != 1:
            raise KitError(f"expected one LEF for flavour {flavour} in {folder}, found {len(found)}")
        return found[0]

    def liberty_files(self, flavour: str, corner: str) -> list[Path]:
        folder = self.flow_home / "platforms" / "asap7" / "lib" / "NLDM"
        pattern = f"asap7sc7p5t_*_{FLAVOUR_VT[flavour]}_{CORNER_NAME[corner]}_nldm_*.lib*"
        found = sorted(folder.glob(pattern))
        if not found:
            raise KitError(f"no shipped Liberty matches {folder}/{pattern}")
        return found

    @staticmethod
    def existing(path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file {path} is missing")
        return path


@lru_cache(maxsize=16)
def read_text(path: Path) -> str:
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


@dataclass
class Shipped:
    """The shipped cells and header of one flavour and corner."""
    flavour: str
    corner: str
    header: liberty.Header
    cells: dict[str, liberty.Cell]
    sources: dict[str, Path]


def shipped(kit: Kit, flavour: str, corner: str, cells: list[str]) -> Shipped:
    files = kit.liberty_files(flavour, corner)
    found: dict[str, tuple[str, Path]] = {}
    for path in files:
        text = read_text(path)
        for cell in cells:
            name = full_name(cell, flavour)
            body = liberty.cell_text(text, name)
            if body is None:
                continue
            # the FF SIMPLE file ships twice under two dates with equal content
            if name in found and found[name][0] != body:
                raise KitError(f"{name} differs between {found[name][1].name} and {path.name}")
            found.setdefault(name, (body, path))

    missing = [full_name(cell, flavour) for cell in cells if full_name(cell, flavour) not in found]
    if missing:
        searched = ", ".join(path.name for path in files)
        raise KitError(f"{', '.join(missing)} not found in the shipped Liberty ({searched})")

    headers = {}
    for body, path in found.values():
        if path not in headers:
            text = liberty.header_text(read_text(path))
            headers[path] = liberty.header(liberty.parse(text, str(path)), str(path))
    header = agreed_header(headers)

    parsed = {}
    for name, (body, path) in found.items():
        library = liberty.parse("library (cut) {\n" + body + "\n}\n", str(path))
        parsed[name] = liberty.cell(library, name, str(path))
    return Shipped(flavour, corner, header, parsed, {name: path for name, (body, path) in found.items()})


def agreed_header(headers: dict[Path, liberty.Header]) -> liberty.Header:
    """The headers of the files that hold our cells must agree on all that we take from them."""
    paths = sorted(headers)
    first = headers[paths[0]]
    for path in paths[1:]:
        other = headers[path]
        for attribute in ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
                          "thresholds", "slew_derate", "nom_voltage", "nom_temperature",
                          "nom_process", "voltage_map", "driver_waveform"):
            if getattr(first, attribute) != getattr(other, attribute):
                raise KitError(f"{attribute} differs between {paths[0].name} and {path.name}")
    return first


def netlist_cells(kit: Kit, flavour: str, cells: list[str]) -> None:
    path = kit.netlist(flavour)
    names = set(re.findall(r"^\.subckt\s+(\S+)", read_text(path), re.M | re.I))
    missing = [full_name(cell, flavour) for cell in cells if full_name(cell, flavour) not in names]
    if missing:
        raise KitError(f"{', '.join(missing)} not found in the kit netlist {path}")


def areas(kit: Kit, flavour: str, cells: list[str]) -> dict[str, float]:
    path = kit.lef(flavour)
    text = read_text(path)
    result = {}
    for cell in cells:
        name = full_name(cell, flavour)
        match = re.search(r"^MACRO\s+" + re.escape(name) + r"\s*$(.*?)^END\s+" + re.escape(name),
                          text, re.M | re.S)
        if not match:
            raise KitError(f"{name} not found in {path}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{name} has no SIZE in {path}")
        result[name] = round(float(size.group(1)) * float(size.group(2)), 8)
    return result
