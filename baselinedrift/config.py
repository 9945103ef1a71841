"""Project configuration read from config/*.toml."""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import limits
from .errors import BaselinedriftError

FLAVOURS = ("R", "L", "SL")
CORNERS = ("tt", "ff", "ss")
AGED_CORNER = re.compile(r"^(tt|ff|ss)_a(\d+(?:\.\d+)?)y$")
LARGEST_SHIFT_MV = 100.0


class ConfigError(BaselinedriftError):
    pass


@dataclass
class Config:
    source: str
    cells: list[str]
    flavours: list[str]
    corners: list[str]
    workers: int = 0
    build_dir: Path = Path("build")
    netlist_dir: Path = Path("build/netlist")
    cache_dir: Path = Path("build/cache")
    keep_raw: bool = False
    check_percent: float = limits.CHECK_PERCENT
    check_floor_ps: float = limits.CHECK_FLOOR_PS
    settle_tolerance: float = 0.01
    settle_retries: int = 3
    window_steps: int = 500
    fractions: list[float] = field(default_factory=lambda: [
        0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98])
    amplitude_mv: float = 25.0
    exponent: float = 0.16
    stress_years: list[float] = field(default_factory=lambda: [1.0, 10.0])
    # cells that other checks need, which may not be left out
    support_cells: list[str] = field(default_factory=list)
    # the sign-off configurations that judge what this configuration writes
    signoff: list[str] = field(default_factory=list)
    # the flat late derate that today's sign-off puts on the kit's delays for ageing
    guard_band_percent: float = 10.0

    def worker_count(self) -> int:
        # the cores this process may run on, which taskset can narrow below os.cpu_count()
        return self.workers or len(os.sched_getaffinity(0)) or 1


SECTIONS = {
    "library": {"cells": list, "flavours": list, "corners": list, "support_cells": list},
    "run": {"workers": int, "build_dir": str, "netlist_dir": str, "cache_dir": str, "keep_raw": bool,
            "signoff": list},
    "ageing": {"amplitude_mv": (int, float), "exponent": (int, float), "stress_years": list},
    "findings": {"guard_band_percent": (int, float)},
    "measure": {"check_percent": (int, float), "check_floor_ps": (int, float),
                "settle_tolerance": (int, float), "settle_retries": int,
                "window_steps": int, "fractions": list},
}


def load(path) -> Config:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(f"{path}: cannot read the configuration ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None
    return parse(data, str(path))


def parse(data: dict, source: str) -> Config:
    values = {}
    for section, content in data.items():
        if section not in SECTIONS:
            raise ConfigError(f"{source}: unknown section [{section}]")
        if not isinstance(content, dict):
            raise ConfigError(f"{source}: [{section}] must be a table")
        for key, value in content.items():
            kinds = SECTIONS[section].get(key)
            if kinds is None:
                raise ConfigError(f"{source}: unknown key {section}.{key}")
            if isinstance(value, bool) and kinds is not bool:
                raise ConfigError(f"{source}: {section}.{key} has the wrong type")
            if not isinstance(value, kinds):
                raise ConfigError(f"{source}: {section}.{key} has the wrong type")
            values[key] = value

    for key in ("cells", "flavours", "corners"):
        if key not in values:
            raise ConfigError(f"{source}: library.{key} is missing")
        if not values[key] or not all(isinstance(item, str) and item for item in values[key]):
            raise ConfigError(f"{source}: library.{key} must be a list of names")
        if len(set(values[key])) != len(values[key]):
            raise ConfigError(f"{source}: library.{key} names an entry twice")

    for section, key in (("library", "support_cells"), ("run", "signoff")):
        if key in values and not all(isinstance(item, str) and item for item in values[key]):
            raise ConfigError(f"{source}: {section}.{key} must be a list of names")
    unknown = [cell for cell in values.get("support_cells", []) if cell not in values["cells"]]
    if unknown:
        raise ConfigError(f"{source}: library.support_cells names {', '.join(unknown)}, which library.cells lacks")

    for flavour in values["flavours"]:
        if flavour not in FLAVOURS:
            raise ConfigError(f"{source}: library.flavours: unknown flavour {flavour!r} (known: {', '.join(FLAVOURS)})")
    for corner in values["corners"]:
        if corner not in CORNERS and not AGED_CORNER.match(corner):
            raise ConfigError(f"{source}: library.corners: unknown corner {corner!r} (known: {', '.join(CORNERS)}, "
                              "or one of them aged as in tt_a10y)")

    config = Config(source=source, cells=values.pop("cells"), flavours=values.pop("flavours"),
                    corners=values.pop("corners"))
    for key in ("build_dir", "netlist_dir", "cache_dir"):
        if key in values:
            values[key] = Path(values[key])
    for key, value in values.items():
        setattr(config, key, value)
    if "cache_dir" not in values and "build_dir" in values:
        config.cache_dir = config.build_dir / "cache"
    check(config)
    return config


def check(config: Config) -> None:
    source = config.source
    if config.workers < 0:
        raise ConfigError(f"{source}: run.workers must be 0 (one per core) or more")

    # a configuration may tighten the check-point bound, never loosen it
    if not 0 < config.check_percent <= limits.CHECK_PERCENT:
        raise ConfigError(f"{source}: measure.check_percent must lie in (0, {limits.CHECK_PERCENT:g}], "
                          f"the specification's bound")
    if not 0 <= config.check_floor_ps <= limits.CHECK_FLOOR_PS:
        raise ConfigError(f"{source}: measure.check_floor_ps must lie in [0, {limits.CHECK_FLOOR_PS:g}] ps, "
                          f"the specification's bound")
    if not 0 < config.settle_tolerance < 0.1:
        raise ConfigError(f"{source}: measure.settle_tolerance must lie in (0, 0.1)")
    if not 0 <= config.settle_retries <= 10:
        raise ConfigError(f"{source}: measure.settle_retries must lie in 0 to 10")
    if config.window_steps < 50:
        raise ConfigError(f"{source}: measure.window_steps must be at least 50")
    check_ageing(config)
    if not 0 <= config.guard_band_percent <= 100:
        raise ConfigError(f"{source}: findings.guard_band_percent must lie in [0, 100]")
    fractions = config.fractions
    if not fractions or any(not isinstance(value, (int, float)) or not 0 < value < 1 for value in fractions):
        raise ConfigError(f"{source}: measure.fractions must be numbers in (0, 1)")
    if any(b <= a for a, b in zip(fractions, fractions[1:])):
        raise ConfigError(f"{source}: measure.fractions must rise")


def check_ageing(config: Config) -> None:
    source = config.source
    if not config.amplitude_mv > 0:
        raise ConfigError(f"{source}: ageing.amplitude_mv must be positive (the shift after one year, in mV)")
    if not 0 < config.exponent < 1:
        raise ConfigError(f"{source}: ageing.exponent must lie in (0, 1)")
    years = config.stress_years
    if not years or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0
                        for value in years):
        raise ConfigError(f"{source}: ageing.stress_years must be positive numbers of years")
    for corner in config.corners:
        match = AGED_CORNER.match(corner)
        if match and float(match.group(2)) not in [float(value) for value in years]:
            raise ConfigError(f"{source}: library.corners names {corner}, but ageing.stress_years has no "
                              f"{match.group(2)}")
    largest = config.amplitude_mv * max(years) ** config.exponent
    if largest > LARGEST_SHIFT_MV:
        raise ConfigError(f"{source}: ageing.amplitude_mv gives a largest shift of {largest:.1f} mV, above the "
                          f"{LARGEST_SHIFT_MV:g} mV that the shift proof and the cells' logic levels are built for")


def shift_mv(config: Config, years: float) -> float:
    """The pMOS threshold shift after `years` of stress, by the NBTI power law."""
    return config.amplitude_mv * years ** config.exponent


def base_corner(corner: str) -> str:
    match = AGED_CORNER.match(corner)
    return match.group(1) if match else corner


def corner_age(corner: str) -> float | None:
    match = AGED_CORNER.match(corner)
    return float(match.group(2)) if match else None
