"""Where the kit's delay tables with a flat guard-band miss our aged delays, one entry per arc and output edge.

Every figure is taken at the nodes of the shipped grid, which our tables hold whether refined or not, so
nothing here is interpolated.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import config as configs, kit as kits, leftout, liberty, logic, tables
from .report import median
from .config import Config
from .errors import BaselinedriftError

PREFIX = "baselinedrift-own:findings"
FLOOR_PS = 1.0
BIN_PERCENT = 2.5
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
QUANTITIES = ("delay", "transition")
CLASSES = tuple(f"{quantity} {edge}" for quantity in QUANTITIES for edge in EDGES)


class FindingsError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Point:
    slew: float
    load: float

    def text(self) -> str:
        return f"{self.slew:g} ps, {self.load:g} fF"


@dataclass(frozen=True)
class Grid:
    """Values of one table at the shipped nodes, by (slew, load)."""
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def points(self):
        for row, slew in enumerate(self.index_1):
            for column, load in enumerate(self.index_2):
                yield Point(slew, load), self.values[row][column]


@dataclass
class Spread:
    """Signed differences over a grid: the median and the largest by magnitude, in ps and in percent."""
    median_ps: float
    worst_ps: float
    worst_ps_at: Point
    median_pct: float | None
    worst_pct: float | None
    worst_pct_at: Point | None


@dataclass
class Increase:
    """The largest aged-over-fresh increase, in ps and in percent where the fresh value is at least 1 ps."""
    worst_ps: float
    worst_ps_at: Point
    worst_pct: float | None
    worst_pct_at: Point | None


@dataclass
class Shortfall:
    at: Point
    aged: float
    shipped: float
    allowed: float

    @property
    def ps(self) -> float:
        return self.aged - self.allowed


@dataclass
class Cover:
    guard_band_percent: float
    worst: Shortfall
    smallest_percent: float | None
    smallest_at: Point | None
    apart: list[Shortfall]

    @property
    def covered(self) -> bool:
        return self.worst.ps <= 0


@dataclass
class Entry:
    key: str
    corner: str
    flavour: str
    cell: str
    arc: str
    edge: str
    reference: str
    kit: dict[str, Spread]
    aged: list[tuple[float, dict[str, Increase]]]
    cover: Cover
    source: str = ""
    kit_percents: dict[str, list[float]] = field(default_factory=dict)
    aged_percents: dict[float, dict[str, list[float]]] = field(default_factory=dict)


@dataclass
class Difference:
    key: str
    text: str


@dataclass
class Findings:
    guard_band_percent: float
    entries: list[Entry]
    differences: list[Difference]
    notes: list[str]


# figures over a grid

def largest_magnitude(pairs: list[tuple[Point, float]]) -> tuple[Point, float]:
    return max(pairs, key=lambda pair: abs(pair[1]))


def kit_error(ours: Grid, kit: Grid) -> Spread:
    """Our fresh values against the kit's, positive where ours are larger."""
    differences, percents = [], []
    for (point, value), (_, shipped) in zip(ours.points(), kit.points()):
        differences.append((point, value - shipped))
        if abs(shipped) >= FLOOR_PS:
            percents.append((point, 100.0 * (value - shipped) / abs(shipped)))
    at, worst = largest_magnitude(differences)
    middle_pct = median([value for _, value in percents]) if percents else None
    pct_at, worst_pct = largest_magnitude(percents) if percents else (None, None)
    return Spread(median([value for _, value in differences]), worst, at, middle_pct, worst_pct, pct_at)


def increase(fresh: Grid, aged: Grid) -> Increase:
    differences, percents = [], []
    for (point, before), (_, after) in zip(fresh.points(), aged.points()):
        differences.append((point, after - before))
        if before >= FLOOR_PS:
            percents.append((point, 100.0 * (after - before) / abs(before)))
    at, worst = max(differences, key=lambda pair: pair[1])
    pct_at, worst_pct = max(percents, key=lambda pair: pair[1]) if percents else (None, None)
    return Increase(worst, at, worst_pct, pct_at)


def percents(base: Grid, other: Grid, signed_base: bool = False) -> list[float]:
    """Percentages of the change over the base; a negative base counts only when `signed_base` is false."""
    return [100.0 * (value - before) / abs(before)
            for (_, before), (_, value) in zip(base.points(), other.points())
            if (before if signed_base else abs(before)) >= FLOOR_PS]


def cover(aged: Grid, shipped: Grid, guard_band_percent: float) -> Cover:
    """Our aged delay against the shipped delay derated late by the guard-band, at every shipped node."""
    factor = 1.0 + guard_band_percent / 100.0
    shortfalls = [Shortfall(point, value, kit, kit * factor)
                  for (point, value), (_, kit) in zip(aged.points(), shipped.points())]
    worst = max(shortfalls, key=lambda item: item.ps)
    # a multiplicative guard-band cannot lift a shipped delay near zero or below it (design review R13)
    ratios = [(item.at, 100.0 * (item.aged / item.shipped - 1.0)) for item in shortfalls
              if item.shipped >= FLOOR_PS]
    smallest_at, smallest = max(ratios, key=lambda pair: pair[1]) if ratios else (None, None)
    apart = [item for item in shortfalls if item.shipped < FLOOR_PS and item.ps > 0]
    return Cover(guard_band_percent, worst, smallest, smallest_at, apart)


# tables at the shipped nodes

def position(index: list[float], value: float, what: str) -> int:
    for number, item in enumerate(index):
        if math.isclose(item, value, rel_tol=1e-9, abs_tol=1e-12):
            return number
    raise FindingsError(f"{what} has no node at {value:g}")


def at_nodes(table: liberty.Table, index_1: list[float], index_2: list[float], what: str) -> Grid:
    rows = [position(table.index_1, slew, f"{what} (index_1)") for slew in index_1]
    columns = [position(table.index_2, load, f"{what} (index_2)") for load in index_2]
    return Grid(tuple(index_1), tuple(index_2),
                tuple(tuple(table.values[row][column] for column in columns) for row in rows))


def slowest(grids: list[Grid]) -> Grid:
    values = tables.pointwise_max([grid.values for grid in grids])
    return Grid(grids[0].index_1, grids[0].index_2, tuple(tuple(row) for row in values))


# inputs

ARC_LINE = re.compile(r"arc (?P<arc>\S+->\S+ \S+ (?:default|when .+)): reference (?P<reference>.+)\Z")
DIFFERENCE_LINE = re.compile(r"difference (?P<cell>\S+): (?P<text>.+)\Z")
ONLY = re.compile(r"(?P<side>derived|shipped) only: (?P<pin>\S+)->(?P<output>\S+) (?P<sense>\S+) "
                  r"(?P<when>default|when .+)\Z")


def read_logic(path: Path) -> tuple[list[tuple[str, str]], list[str]]:
    """The arcs with their reference descriptions, and the difference lines, of one logic report."""
    try:
        text = path.read_text()
    except OSError:
        raise FindingsError(f"{path}: no logic report") from None
    arcs, differences = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("arc "):
            match = ARC_LINE.match(line)
            if not match:
                raise FindingsError(f"{path}:{number}: unparsed arc line {line!r}")
            arcs.append((match["arc"], match["reference"]))
        elif line.startswith("difference "):
            match = DIFFERENCE_LINE.match(line)
            if not match:
                raise FindingsError(f"{path}:{number}: unparsed difference line {line!r}")
            differences.append(match["text"])
    if not arcs:
        raise FindingsError(f"{path}: the logic report names no arc")
    return arcs, differences


def read_cell(path: Path, name: str) -> liberty.Cell:
    if not path.is_file():
        raise FindingsError(f"{path}: missing, no Liberty of {name}")
    try:
        return liberty.cell(liberty.read(path), name, str(path))
    except liberty.LibertyError as error:
        raise FindingsError(f"{path}: garbled Liberty, or no cell {name} in it ({error})") from None


def arcs_by_label(cell: liberty.Cell, source: str) -> dict[str, liberty.Arc]:
    found = {}
    for arc in cell.arcs:
        label = logic.describe(arc)
        if label in found:
            raise FindingsError(f"{source}: two timing groups {label}")
        found[label] = arc
    return found


def reference_arcs(description: str, shipped: dict[str, liberty.Arc], source: str) -> list[liberty.Arc]:
    """The shipped arcs that a logic report's reference names, one or the slowest of several."""
    names = (description[len("slowest of "):].split("; ") if description.startswith("slowest of ")
             else [description])
    missing = [name for name in names if name not in shipped]
    if missing:
        raise FindingsError(f"{source}: the shipped cell has no arc {missing[0]}")
    return [shipped[name] for name in names]


def table(arc: liberty.Arc, kind: str, what: str) -> liberty.Table:
    if kind not in arc.tables:
        raise FindingsError(f"{what} has no {kind} table")
    return arc.tables[kind]


def group_name(arc: liberty.Arc, edge: str) -> str:
    when = (arc.when or "default").replace(" ", "")
    return f"{arc.related_pin}->{arc.output}/{arc.timing_sense}/{when}/{edge}"


def key(corner: str, flavour: str, cell: str, group: str) -> str:
    return f"{PREFIX}:{leftout.model_name(corner, flavour, cell, group)}"


def difference_key(corner: str, flavour: str, cell: str, text: str) -> str:
    match = ONLY.match(text)
    output = re.match(r"(?:function of|output) (\S+)", text)
    if match:
        when = "default" if match["when"] == "default" else match["when"][len("when "):].replace(" ", "")
        group = f"{match['pin']}->{match['output']}/{match['sense']}/{when}/{match['side']}-only"
    elif output:
        group = f"function/{output[1]}"
    else:
        group = "function"
    return key(corner, flavour, cell, group)


# one cell

def cell_entries(corner: str, flavour: str, cell: str, logic_report: tuple[list[tuple[str, str]], list[str]],
                 fresh: liberty.Cell, aged: dict[float, liberty.Cell], shipped: liberty.Cell, shipped_source: str,
                 guard_band_percent: float) -> tuple[list[Entry], list[Difference]]:
    """The entries of one cell at one process corner and flavour, against its aged states."""
    arcs, difference_lines = logic_report
    if not aged:
        raise FindingsError(f"{cell} at {corner}: no aged corner to compare")
    ours = arcs_by_label(fresh, f"{cell} at {corner}")
    theirs = arcs_by_label(shipped, shipped_source)
    olds = {years: arcs_by_label(found, f"{cell} at {corner}_a{years:g}y") for years, found in aged.items()}
    longest = max(aged)

    entries = []
    for label, description in arcs:
        if label not in ours:
            raise FindingsError(f"{cell} at {corner}: our Liberty has no timing group {label}")
        arc = ours[label]
        references = reference_arcs(description, theirs, shipped_source)
        for edge, (delay_kind, transition_kind) in EDGES.items():
            grids = {}
            for quantity, kind in zip(QUANTITIES, (delay_kind, transition_kind)):
                kit_tables = [table(item, kind, f"{shipped_source}: {cell} {logic.describe(item)}")
                              for item in references]
                index_1, index_2 = kit_tables[0].index_1, kit_tables[0].index_2
                kit = slowest([at_nodes(item, index_1, index_2, f"{shipped_source}: {cell} {description} {kind}")
                               for item in kit_tables])
                ours_grid = at_nodes(table(arc, kind, f"{cell} at {corner} {label}"), index_1, index_2,
                                     f"{cell} at {corner} {label} {kind}")
                aged_grids = {}
                for years, found in olds.items():
                    where = f"{cell} at {corner}_a{years:g}y"
                    if label not in found:
                        raise FindingsError(f"{where}: our aged Liberty has no timing group {label}")
                    aged_grids[years] = at_nodes(table(found[label], kind, f"{where} {label}"), index_1, index_2,
                                                 f"{where} {label} {kind}")
                grids[quantity] = (kit, ours_grid, aged_grids)

            kit, fresh_delay, aged_delay = grids["delay"]
            entries.append(Entry(
                key=key(corner, flavour, cell, group_name(arc, edge)), corner=corner, flavour=flavour, cell=cell,
                arc=label, edge=edge, reference=description, source=shipped_source,
                kit={quantity: kit_error(grids[quantity][1], grids[quantity][0]) for quantity in QUANTITIES},
                aged=[(years, {quantity: increase(grids[quantity][1], grids[quantity][2][years])
                               for quantity in QUANTITIES}) for years in sorted(aged)],
                cover=cover(aged_delay[longest], kit, guard_band_percent),
                kit_percents={quantity: percents(grids[quantity][0], grids[quantity][1]) for quantity in QUANTITIES},
                aged_percents={years: {quantity: percents(grids[quantity][1], grids[quantity][2][years], True)
                                       for quantity in QUANTITIES} for years in sorted(aged)}))
    differences = [Difference(difference_key(corner, flavour, cell, text), text) for text in difference_lines]
    return entries, differences


# a whole build

def stress_corners(config: Config) -> dict[str, list[tuple[float, str]]]:
    """Per process corner in the configuration, its aged corners by stress time."""
    found = {}
    for corner in config.corners:
        years = configs.corner_age(corner)
        if years is None:
            continue
        base = configs.base_corner(corner)
        if base not in config.corners:
            raise FindingsError(f"{config.source}: {corner} is listed without its fresh corner {base}")
        found.setdefault(base, []).append((years, corner))
    if not found:
        raise FindingsError(f"{config.source}: library.corners names no aged corner")
    return {corner: sorted(found[corner]) for corner in config.corners if corner in found}


def collect(config: Config, kit: kits.Kit, pending: dict[str, str]) -> Findings:
    left = leftout.rows(pending, "check-points")
    entries, differences, notes = [], [], []
    plan = stress_corners(config)
    for corner in config.corners:
        if configs.corner_age(corner) is None and corner not in plan:
            notes.append(f"{corner} is not in the findings, because the configuration lists no aged corner at it")
    for corner, aged_corners in plan.items():
        for flavour in config.flavours:
            try:
                shipped = kits.shipped(kit, flavour, corner, config.cells)
            except kits.KitError as error:
                raise FindingsError(f"shipped Liberty of {flavour} at {corner}: {error}") from None
            for base in config.cells:
                cell = kits.full_name(base, flavour)
                out = [name for name in [corner] + [aged for _, aged in aged_corners]
                       if leftout.model_name(name, flavour, cell) in left]
                if out:
                    notes.append(f"{cell} at {corner} is not in the findings, because it is left out at "
                                 f"{', '.join(out)} (signoff/pending)")
                    continue
                logic_report = read_logic(config.build_dir / "logic" / corner / flavour / f"{cell}.txt")
                fresh = read_cell(config.build_dir / "cells" / corner / flavour / f"{cell}.lib", cell)
                aged = {years: read_cell(config.build_dir / "cells" / name / flavour / f"{cell}.lib", cell)
                        for years, name in aged_corners}
                found, changed = cell_entries(corner, flavour, cell, logic_report, fresh, aged, shipped.cells[cell],
                                              shipped.sources[cell].name, config.guard_band_percent)
                entries += found
                differences += changed
    return Findings(config.guard_band_percent, entries, differences, notes)


# summary and histograms

@dataclass
class Summary:
    corner: str
    flavour: str
    arcs: int
    uncovered: int
    smallest_percent: float | None
    set_by: str | None
    apart: int


def summaries(findings: Findings) -> list[Summary]:
    rows = []
    for corner, flavour in dict.fromkeys((entry.corner, entry.flavour) for entry in findings.entries):
        group = [entry for entry in findings.entries if entry.corner == corner and entry.flavour == flavour]
        candidates = [entry for entry in group if entry.cover.smallest_percent is not None]
        setter = max(candidates, key=lambda entry: entry.cover.smallest_percent) if candidates else None
        rows.append(Summary(corner, flavour, len(group), sum(not entry.cover.covered for entry in group),
                            setter.cover.smallest_percent if setter else None, setter.key if setter else None,
                            sum(len(entry.cover.apart) for entry in group)))
    return rows


def histogram(values: list[float], width: float = BIN_PERCENT) -> list[tuple[float, int]]:
    """(lower edge, count) of every bin from the lowest value's bin to the highest's."""
    if not values:
        return []
    low, high = math.floor(min(values) / width), math.floor(max(values) / width)
    counts = {number: 0 for number in range(low, high + 1)}
    for value in values:
        counts[math.floor(value / width)] += 1
    return [(number * width, count) for number, count in counts.items()]


def class_values(findings: Findings) -> list[tuple[str, str, list[float]]]:
    """(arc class, what, percentages) of every histogram: the kit error, then the increase per stress time."""
    years = sorted({item for entry in findings.entries for item in entry.aged_percents})
    rows = []
    for name in CLASSES:
        quantity, edge = name.split()
        group = [entry for entry in findings.entries if entry.edge == edge]
        rows.append((name, "kit error", [value for entry in group for value in entry.kit_percents[quantity]]))
        # a process corner may lack a stress time that another has
        for stress in years:
            rows.append((name, f"aged {stress:g} y increase",
                         [value for entry in group if stress in entry.aged_percents
                          for value in entry.aged_percents[stress][quantity]]))
    return rows


# the file

def signed(value: float | None, unit: str, digits: int = 2) -> str:
    return "n/a" if value is None else f"{value:+.{digits}f}{unit}"


def spread_text(spread: Spread) -> str:
    if spread.median_pct is None:
        percent = "no value of 1 ps or more"
    else:
        percent = f"worst {signed(spread.worst_pct, '%')} at {spread.worst_pct_at.text()}"
    return (f"median {signed(spread.median_pct, '%')} ({signed(spread.median_ps, ' ps')}), {percent}, "
            f"worst {signed(spread.worst_ps, ' ps')} at {spread.worst_ps_at.text()}")


def increase_text(found: Increase) -> str:
    percent = ("no fresh value of 1 ps or more" if found.worst_pct is None
               else f"{signed(found.worst_pct, '%')} at {found.worst_pct_at.text()}")
    return f"worst {signed(found.worst_ps, ' ps')} at {found.worst_ps_at.text()}, {percent}"


def shortfall_text(item: Shortfall) -> str:
    return (f"{item.ps:+.2f} ps at {item.at.text()} (aged {item.aged:.2f} ps, shipped {item.shipped:.2f} ps, "
            f"allowed {item.allowed:.2f} ps)")


def entry_text(entry: Entry, longest: float) -> list[str]:
    found = entry.cover
    band = f"{found.guard_band_percent:g}%"
    verdict = (f"covered at {band}, smallest margin {-found.worst.ps:.2f} ps at {found.worst.at.text()}"
               if found.covered else f"not covered at {band}, worst shortfall {shortfall_text(found.worst)}")
    smallest = ("no shipped delay of 1 ps or more" if found.smallest_percent is None
                else f"{found.smallest_percent:+.2f}%, set at {found.smallest_at.text()}")
    lines = [entry.key,
             f"  arc          {entry.cell} {entry.arc}, output {entry.edge}, {entry.corner}, {entry.flavour}",
             f"  reference    {entry.reference}, in {entry.source}",
             f"  kit error    delay {spread_text(entry.kit['delay'])}",
             f"               transition {spread_text(entry.kit['transition'])}"]
    for years, found_increase in entry.aged:
        lines += [f"  aged {years:g} y    delay {increase_text(found_increase['delay'])}",
                  f"               transition {increase_text(found_increase['transition'])}"]
    lines += [f"  guard-band   aged {longest:g} y, {verdict}",
              f"               smallest covering guard-band {smallest}"]
    for item in found.apart:
        lines.append(f"               shipped under 1 ps, not covered: {shortfall_text(item)}")
    return lines


def ordered(entries: list[Entry]) -> tuple[list[Entry], list[Entry]]:
    """The uncovered entries, largest shortfall first, then the covered ones, least margin first."""
    ranked = sorted(entries, key=lambda entry: (-entry.cover.worst.ps, entry.key))
    return ([entry for entry in ranked if not entry.cover.covered], [entry for entry in ranked if entry.cover.covered])


def text(findings: Findings, header: list[str]) -> str:
    band = f"{findings.guard_band_percent:g}%"
    lines = [f"# {line}" for line in header] + [""]
    lines += [f"summary, guard-band {band} at the longest stress time",
              "corner  flavour  arcs  not covered  smallest guard-band  uncovered points under 1 ps  set by"]
    for row in summaries(findings):
        smallest = "n/a" if row.smallest_percent is None else f"{row.smallest_percent:+.2f}%"
        lines.append(f"{row.corner:<7} {row.flavour:<8} {row.arcs:>4}  {row.uncovered:>11}  {smallest:>19}  "
                     f"{row.apart:>27}  {row.set_by or 'n/a'}")
    lines += [""] + [f"note: {note}" for note in findings.notes] + ([""] if findings.notes else [])

    lines += [f"differences from the logic comparison: {len(findings.differences)}"]
    for item in findings.differences:
        lines += [item.key, f"  difference   {item.text}"]
    uncovered, covered = ordered(findings.entries)
    longest = {entry.key: entry.aged[-1][0] for entry in findings.entries}
    lines += ["", f"arcs not covered at {band}: {len(uncovered)}, largest shortfall first"]
    for entry in uncovered:
        lines += entry_text(entry, longest[entry.key])
    lines += ["", f"arcs covered at {band}: {len(covered)}, least margin first"]
    for entry in covered:
        lines += entry_text(entry, longest[entry.key])

    lines += ["", f"histograms in percent, bins of {BIN_PERCENT:g}% by their lower edge, over the nodes whose base "
              f"value is at least {FLOOR_PS:g} ps"]
    for name, what, values in class_values(findings):
        lines += [f"{name}, {what}, {len(values)} nodes", "  bin      count"]
        lines += [f"  {edge:+7.1f}  {count}" for edge, count in histogram(values)]
    return "\n".join(lines) + "\n"


def plots(findings: Findings, folder: Path) -> list[Path]:
    """One PNG per arc class, the kit error above the aged increase at each stress time."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    rows = class_values(findings)
    written = []
    for name in CLASSES:
        panels = [(what, values) for item, what, values in rows if item == name]
        figure, axes = pyplot.subplots(len(panels), 1, figsize=(6, 2.4 * len(panels)), squeeze=False)
        for axis, (what, values) in zip(axes[:, 0], panels):
            bins = histogram(values)
            if bins:
                edges = [edge for edge, _ in bins] + [bins[-1][0] + BIN_PERCENT]
                axis.hist(values, bins=edges, color="0.35")
            axis.set_title(f"{name}, {what} ({len(values)} nodes)", fontsize=9)
            axis.set_xlabel("percent")
            axis.set_ylabel("nodes")
        figure.tight_layout()
        path = folder / f"{name.replace(' ', '_')}.png"
        figure.savefig(path, dpi=100, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)
    return written


# the committed report

REPORT_LOW = -50.0
REPORT_HIGH = 100.0


def report_bins(values: list[float]) -> list[tuple[str, int]]:
    """The non-empty bins, with the tails below REPORT_LOW and from REPORT_HIGH up in one row each."""
    low = sum(value < REPORT_LOW for value in values)
    high = sum(value >= REPORT_HIGH for value in values)
    rows = [(f"{edge:+.1f}%", count) for edge, count in histogram(values)
            if count and REPORT_LOW <= edge < REPORT_HIGH]
    return ([(f"below {REPORT_LOW:+g}%", low)] if low else []) + rows + (
        [(f"{REPORT_HIGH:+g}% and up", high)] if high else [])

def report(findings: Findings, heading: list[str], largest: int = 20) -> str:
    band = f"{findings.guard_band_percent:g}%"
    lines = list(heading)
    lines += [f"Each arc and output edge of the library is compared at the nodes of the shipped grid. An arc is "
              f"covered when our delay at the longest stress time is at most the shipped delay times (1 + {band}) "
              "at every node, as STA applies a late derate. The smallest covering guard-band is taken over the "
              f"nodes whose shipped delay is {FLOOR_PS:g} ps or more. Nodes under that which are not covered "
              "are counted apart, because no multiplicative guard-band covers them.", "",
              "## Smallest flat guard-band per corner and flavour", "",
              f"| corner | flavour | arcs and edges | not covered at {band} | smallest guard-band | set by | "
              "uncovered nodes under 1 ps |", "|---|---|---|---|---|---|---|"]
    for row in summaries(findings):
        smallest = "n/a" if row.smallest_percent is None else f"{row.smallest_percent:+.2f}%"
        setter = row.set_by[len(PREFIX) + 1:] if row.set_by else "n/a"
        lines.append(f"| {row.corner} | {row.flavour} | {row.arcs} | {row.uncovered} | {smallest} | `{setter}` | "
                     f"{row.apart} |")
    for note in findings.notes:
        lines += ["", f"Note: {note}."]

    uncovered, _ = ordered(findings.entries)
    lines += ["", f"## The {largest} largest shortfalls at {band}", "",
              "| arc and edge | reference | shortfall | at slew, load | aged | shipped | allowed | smallest guard-band |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in uncovered[:largest]:
        worst = entry.cover.worst
        smallest = "n/a" if entry.cover.smallest_percent is None else f"{entry.cover.smallest_percent:+.2f}%"
        lines.append(f"| `{entry.key[len(PREFIX) + 1:]}` | `{entry.reference}` | {worst.ps:+.2f} ps | {worst.at.text()} | "
                     f"{worst.aged:.2f} ps | {worst.shipped:.2f} ps | {worst.allowed:.2f} ps | {smallest} |")
    if not uncovered:
        lines.append("| none | | | | | | | |")

    lines += ["", "## Differences from the logic comparison", ""]
    lines += [f"- `{item.key[len(PREFIX) + 1:]}`: {item.text.replace('*', chr(92) + '*')}"
              for item in findings.differences] or ["None."]

    lines += ["", "## Histograms", "",
              f"Percentages over every node of every arc, in bins of {BIN_PERCENT:g}% named by their lower edge, "
              f"over the nodes whose base value (shipped for the kit error, fresh for the increase) is {FLOOR_PS:g} "
              f"ps or more. Empty bins are left out, and the nodes below {REPORT_LOW:+g}% and from "
              f"{REPORT_HIGH:+g}% up are counted in one row each. `build/findings/findings.txt` holds every bin."]
    for name, what, values in class_values(findings):
        lines += ["", f"### {name}, {what} ({len(values)} nodes)", "", "| bin | nodes |", "|---|---|"]
        lines += [f"| {label} | {count} |" for label, count in report_bins(values)]
    lines.append("")
    return "\n".join(lines)
