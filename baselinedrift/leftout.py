"""The left-out rule: a model that misses an accuracy check is left out of what is written and listed."""

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits
from .errors import BaselinedriftError

PREFIX = "baselinedrift-own:left-out"
CHECKS = ("check-points", "playback")


class LeftOutError(BaselinedriftError):
    pass


def model_name(corner: str, flavour: str, cell: str, group: str | None = None) -> str:
    """A cell at one flavour and corner, or one of its timing groups and edges, as a pending key names it."""
    name = f"{corner}/{flavour}/{cell}"
    return name if group is None else f"{name}/{group}"


def key(check: str, name: str) -> str:
    if check not in CHECKS:
        raise LeftOutError(f"{check!r} is not a check whose models can be left out ({', '.join(CHECKS)})")
    return f"{PREFIX}:{check}:{name}"


def rows(pending: dict[str, str], check: str) -> dict[str, str]:
    """The left-out rows of one check, by the model they name."""
    head = key(check, "")
    return {row[len(head):]: reason for row, reason in pending.items() if row.startswith(head)}


def parts(name: str) -> tuple[str, str, str, str | None]:
    """Corner, flavour, cell and group of a model name; a name of fewer than three parts fails."""
    fields = name.split("/", 3)
    if len(fields) < 3 or not all(fields):
        raise LeftOutError(f"{name!r} is not corner/flavour/cell[/group]")
    return fields[0], fields[1], fields[2], fields[3] if len(fields) == 4 else None


# Sign-off's own keys

def read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError:
        raise LeftOutError(f"{path}: the sign-off configuration cannot be read") from None
    except tomllib.TOMLDecodeError as error:
        raise LeftOutError(f"{path}: not valid TOML ({error})") from None


def signoff_listing(path: Path) -> tuple[str, set[str], set[str]]:
    """The name of a sign-off configuration, and the cells and corners it lists, its included files too."""
    data = read_toml(path)
    name = data.get("name", Path(path).stem)
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
        raise LeftOutError(f"{path}: name {name!r} is not a plain name")
    cells, corners = set(), set()
    todo, seen = [(Path(path), data)], set()
    while todo:
        source, content = todo.pop()
        seen.add(source)
        library = content.get("library", {})
        listed = library.get("cells", []) if isinstance(library, dict) else None
        if not isinstance(listed, list) or not all(isinstance(cell, str) for cell in listed):
            raise LeftOutError(f"{source}: [library] cells is not a list of names")
        cells.update(listed)
        found = content.get("corner", [])
        if not isinstance(found, list) or not all(isinstance(corner, dict) and isinstance(corner.get("name"), str)
                                                  for corner in found):
            raise LeftOutError(f"{source}: a [[corner]] has no name")
        corners.update(corner["name"] for corner in found)
        included = content.get("include", [])
        for entry in [included] if isinstance(included, str) else included:
            if Path(entry) not in seen:
                todo.append((Path(entry), read_toml(Path(entry))))
    if not cells or not corners:
        raise LeftOutError(f"{path}: lists no cell or no corner")
    return name, cells, corners


def present_keys(signoff: list[str], cell: str, corner: str) -> list[str]:
    """Sign-off's key for a missing cell, in every sign-off configuration that lists the cell and corner."""
    found = []
    for path in signoff:
        name, cells, corners = signoff_listing(Path(path))
        if cell in cells and corner in corners:
            found.append(f"{name}:liberty:{cell}/{corner}/present")
    return found


# The rule

@dataclass(frozen=True)
class Model:
    check: str
    corner: str
    flavour: str
    cell: str
    group: str | None       # a timing group and output edge, or None for the whole cell
    missed: bool            # it missed its check
    written: bool           # what was written holds it
    error: str              # the measured error
    charged: str = ""       # "receiver" where playback charges a point to the receiver's ECSM receiver model

    @property
    def name(self) -> str:
        return model_name(self.corner, self.flavour, self.cell, self.group)


def support(config) -> set[str]:
    return {kits.full_name(base, flavour) for base in config.support_cells for flavour in config.flavours}


def judge(config, pending: dict[str, str], check: str, models: list[Model], report=print) -> int:
    """The problems the left-out rule finds among the models of one check, each reported on its own line.

    A written model may not miss nor stand on the list. A model that is not written needs its row, and a
    whole cell also sign-off's key in every sign-off configuration that lists it. A support cell may not be
    left out, and a playback point charged to the receiver's ECSM receiver model fails, written or not. A
    row that names a model of this build that the check did not judge fails too.
    """
    own = rows(pending, check)
    needed_support = support(config)
    failures = 0
    judged = set()

    def fail(line: str) -> None:
        nonlocal failures
        report(f"FAIL {line}")
        failures += 1

    for model in models:
        if model.check != check:
            raise LeftOutError(f"{model.name}: a model of {model.check} judged under {check}")
        judged.add(model.name)
        row = key(check, model.name)
        signoff = present_keys(config.signoff, model.cell, model.corner) if model.group is None else []
        if model.charged == "receiver":
            fail(f"{model.name}: the miss is charged to the receiver (a receiver part outside its bound, or the "
                 "larger share of a missed figure), a miss of the receiver's ECSM receiver model")
        if model.written:
            if model.missed:
                fail(f"{model.name}: misses {check} ({model.error}) but is written")
            listed = [name for name in [row] + signoff if name in pending]
            if listed:
                fail(f"{model.name}: is written but stands on the pending list as {', '.join(listed)}")
            continue
        lacking = [name for name in [row] + signoff if name not in pending]
        if lacking:
            fail(f"{model.name}: is left out but the pending list lacks {', '.join(lacking)}")
        if model.cell in needed_support:
            fail(f"{model.name}: {model.cell} is a support cell that other checks need, so it may not be left out")
        if not lacking:
            why = model.error if model.missed else own.get(model.name, "")
            report(f"left out {model.name}: {why}")

    for name in sorted(own):
        corner, flavour, cell, _ = parts(name)
        ours = (corner in config.corners and flavour in config.flavours
                and cell in {kits.full_name(base, flavour) for base in config.cells})
        if ours and name not in judged:
            fail(f"{key(check, name)} names no model that {check} judged in this build")
    return failures


def listed_cells(pending: dict[str, str], corner: str, flavour: str) -> set[str]:
    """The cells that a check-points row leaves out at one corner and flavour."""
    found = set()
    for name in rows(pending, "check-points"):
        row_corner, row_flavour, cell, group = parts(name)
        if group is not None:
            raise LeftOutError(f"{key('check-points', name)}: names a timing group, where a check-points row names "
                               "a whole cell")
        if (row_corner, row_flavour) == (corner, flavour):
            found.add(cell)
    return found


def listed_groups(pending: dict[str, str], corner: str, flavour: str, cell: str) -> set[str]:
    """The timing groups and edges of one cell that a playback row leaves out."""
    found = set()
    for name in rows(pending, "playback"):
        row_corner, row_flavour, row_cell, group = parts(name)
        if group is None:
            raise LeftOutError(f"{key('playback', name)}: names a whole cell, where a playback row names a timing "
                               "group and edge")
        if (row_corner, row_flavour, row_cell) == (corner, flavour, cell):
            found.add(group)
    return found
