"""Two builds of the same library, before and after a change of method."""

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path

from . import characterise, checks, kit as kits, liberty, playback, report
from .config import Config
from .errors import BaselinedriftError

EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
TABLE_NAMES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
               "fall_transition": "transition"}
CLASSES = ("delay rise", "delay fall", "transition rise", "transition fall")
STILL_PS = 0.005
PERCENT_FLOOR_PS = 1.0
TIMING_KEYS = ("arc_points_ran", "arc_points_cached", "arc_cpu_seconds", "arc_wall_seconds", "workers")


class CompareError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Node:
    where: str
    before: float
    after: float

    @property
    def change(self) -> float:
        return self.after - self.before

    @property
    def percent(self) -> float | None:
        # a percentage of a value near zero says nothing
        if abs(self.before) < PERCENT_FLOOR_PS:
            return None
        return 100 * self.change / abs(self.before)


@dataclass
class Pair:
    where: str
    before_path: Path
    after_path: Path
    before: dict[tuple, liberty.Arc]
    after: dict[tuple, liberty.Arc]


def moved(change: float) -> bool:
    # Rounded first, so that a written step of exactly 0.005 ps counts as 0.005 whichever way the
    # subtraction of the two parsed numbers happens to round.
    return round(abs(change), 6) > STILL_PS


def largest_change(nodes: list[Node]) -> Node:
    if not nodes:
        raise CompareError("no node to compare")
    return max(nodes, key=lambda node: abs(node.change))


def largest_percent(nodes: list[Node]) -> Node | None:
    found = [node for node in nodes if node.percent is not None]
    return max(found, key=lambda node: abs(node.percent)) if found else None


def escaped(text: str) -> str:
    return text.replace("|", "\\|")


# grids

def common_nodes(before: liberty.Table, after: liberty.Table, where: str) -> list[Node]:
    """One node per grid point that both tables hold, which after refinement need not be all of either."""
    nodes = []
    for row, slew in enumerate(before.index_1):
        for column, load in enumerate(before.index_2):
            if slew in after.index_1 and load in after.index_2:
                value = after.values[after.index_1.index(slew)][after.index_2.index(load)]
                nodes.append(Node(f"{where}, {slew:g} ps, {load:g} fF", before.values[row][column], value))
    if not nodes:
        raise CompareError(f"{where}: the before and after grids share no node")
    return nodes


def waveform_rows(before_table: liberty.Table, before_set: liberty.WaveformSet, after_table: liberty.Table,
                  after_set: liberty.WaveformSet, where: str) -> list[list[Node]]:
    """Per grid point that both sets hold, one node per fraction."""
    if before_set.fractions != after_set.fractions:
        raise CompareError(f"{where}: the before and after waveform sets have different fractions")
    width, after_width = len(before_table.index_2), len(after_table.index_2)
    rows = []
    for position, times in enumerate(before_set.values):
        slew, load = before_table.index_1[position // width], before_table.index_2[position % width]
        if slew not in after_table.index_1 or load not in after_table.index_2:
            continue
        other = after_set.values[after_table.index_1.index(slew) * after_width + after_table.index_2.index(load)]
        rows.append([Node(f"{where}, {slew:g} ps, {load:g} fF, fraction {fraction:g}", old, new)
                     for fraction, old, new in zip(before_set.fractions, times, other)])
    if not rows:
        raise CompareError(f"{where}: the before and after grids share no node")
    return rows


def changed_rows(rows: list[list[Node]]) -> int:
    return sum(any(moved(node.change) for node in row) for row in rows)


# builds

def same_library(before: Config, after: Config) -> None:
    for name in ("cells", "flavours", "corners"):
        if getattr(before, name) != getattr(after, name):
            raise CompareError(f"the builds in {before.build_dir} and {after.build_dir} are of different "
                               f"libraries ({name} {getattr(before, name)} and {getattr(after, name)})")


def summary(config: Config, corner: str, flavour: str, base: str) -> dict:
    cell = kits.full_name(base, flavour)
    path = config.build_dir / "checks" / corner / flavour / f"{cell}.json"
    try:
        found = checks.load_summary(path)
    except checks.CheckError as error:
        raise CompareError(str(error)) from None
    if found["passed"] is not True and found["passed"] is not False:
        raise CompareError(f"{path}: 'passed' is {found['passed']!r}, not true or false")
    return dict(found, base=base, corner=corner, flavour=flavour)


def built_cell(config: Config, folder: str, corner: str, flavour: str, base: str) -> Path | None:
    """The per-cell file of one build, or None where the cell was left out because a table missed."""
    cell = kits.full_name(base, flavour)
    path = config.build_dir / folder / corner / flavour / f"{cell}.lib"
    if not summary(config, corner, flavour, base)["passed"]:
        return None
    if not path.is_file():
        raise CompareError(f"{path}: missing, although {cell} passed its checks at {corner}")
    return path


def pairs(before: Config, after: Config, folder: str, base: str,
          labels: tuple[str, str]) -> tuple[list[Pair], list[str]]:
    """The files of one cell kind that both builds wrote, and a note for each that a build left out."""
    found, left_out = [], []
    for corner in after.corners:
        for flavour in after.flavours:
            cell = kits.full_name(base, flavour)
            paths = [built_cell(config, folder, corner, flavour, base) for config in (before, after)]
            if None in paths:
                runs = " and ".join(label for label, path in zip(labels, paths) if path is None)
                left_out.append(f"{cell} at {corner} (left out by {runs})")
                continue
            # both builds are read as playback reads an ECSM file, by (related pin, sense, when)
            old, new = playback.file_arcs(paths[0], cell), playback.file_arcs(paths[1], cell)
            if set(old) != set(new):
                raise CompareError(f"{paths[0]} and {paths[1]} hold different timing groups")
            found.append(Pair(f"{corner}/{flavour}", paths[0], paths[1], old, new))
    return found, left_out


def group_name(when: str | None) -> str:
    return f"when {when}" if when is not None else "default"


def group_label(pin: str, when: str | None) -> str:
    return f"{pin} when {when}" if when is not None else pin


def table_of(arc: liberty.Arc, kind: str, path: Path) -> liberty.Table:
    if kind not in arc.tables:
        raise CompareError(f"{path}: the timing group of {group_label(arc.related_pin, arc.when)} has no {kind}")
    return arc.tables[kind]


def waveforms_of(arc: liberty.Arc, kind: str, path: Path) -> liberty.WaveformSet:
    if kind not in arc.waveforms:
        raise CompareError(f"{path}: the {kind} of {group_label(arc.related_pin, arc.when)} has no ECSM "
                           "waveform set")
    return arc.waveforms[kind]


def read_timing(config: Config, corner: str) -> dict:
    path = characterise.timing_path(dataclasses.replace(config, corners=[corner]))
    try:
        timing = json.loads(path.read_text())
    except OSError:
        raise CompareError(f"{path}: no run timing of {corner}") from None
    except ValueError as error:
        raise CompareError(f"{path}: garbled run timing ({error})") from None
    if not isinstance(timing, dict):
        raise CompareError(f"{path}: garbled run timing (not an object)")
    for key in TIMING_KEYS:
        value = timing.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CompareError(f"{path}: garbled run timing ({key} is {value!r})")
    if not timing["arc_points_ran"]:
        raise CompareError(f"{path}: the {corner} run took every point from the cache")
    return timing


# sections

def table_changes(before: Config, after: Config, before_label: str, after_label: str) -> list[str]:
    """The largest change of the delay and transition tables per cell kind, related pin and output edge."""
    same_library(before, after)
    lines = ["## Table changes from the new arc measurement", "",
             f"Every NLDM table written by {after_label} against the same table written by {before_label}, at the "
             "grid nodes both hold, over every flavour, corner and timing group of the pin. A change is the new "
             f"value less the old one, and a percentage is taken only where the old value is {PERCENT_FLOOR_PS:g} "
             f"ps or more. A table has moved when some node changed by more than {STILL_PS:g} ps.", "",
             "| cell | pin | output edge | table | largest change | where | largest in percent | where |",
             "|---|---|---|---|---|---|---|---|"]
    notes = []
    for base in after.cells:
        found, left_out = pairs(before, after, "cells", base, (before_label, after_label))
        notes += left_out
        if not found:
            lines.append(f"| {base} | | | | not compared | left out of a build at every corner and flavour | | |")
            continue
        rows = []
        for pin in dict.fromkeys(key[0] for pair in found for key in pair.before):
            for edge, kinds in EDGES.items():
                for kind in kinds:
                    nodes = [node for pair in found for key in pair.before if key[0] == pin
                             for node in common_nodes(table_of(pair.before[key], kind, pair.before_path),
                                                      table_of(pair.after[key], kind, pair.after_path),
                                                      f"{pair.where}, {group_name(key[2])}")]
                    rows.append((pin, edge, TABLE_NAMES[kind], nodes))
        if not any(moved(node.change) for *_, nodes in rows for node in nodes):
            lines.append(f"| {base} | every pin | both | both | none above {STILL_PS:g} ps | | | |")
            continue
        for pin, edge, name, nodes in rows:
            worst = largest_change(nodes)
            if not moved(worst.change):
                lines.append(f"| {base} | {pin} | {edge} | {name} | none above {STILL_PS:g} ps | | | |")
                continue
            percent = largest_percent(nodes)
            share = ("n/a | every old value under 1 ps" if percent is None
                     else f"{percent.percent:+.2f}% | {escaped(percent.where)}")
            lines.append(f"| {base} | {pin} | {edge} | {name} | {worst.change:+.3f} ps | {escaped(worst.where)} | "
                         f"{share} |")
    lines += ["", "Not compared, left out of a build: " + (", ".join(notes) if notes else "none") + ".", ""]
    return lines


def ecsm_changes(before: Config, after: Config, before_label: str, after_label: str) -> list[str]:
    """Per cell kind and output edge, the ECSM grid points whose fraction times changed, and the largest change."""
    same_library(before, after)
    lines = ["## ECSM changes from the new arc measurement", "",
             f"Every ECSM waveform set written by {after_label} against the same set written by {before_label}, at "
             "the grid points both hold, over every flavour, corner and timing group. A point has changed when the "
             f"crossing time at some fraction moved by more than {STILL_PS:g} ps.", "",
             "| cell | output edge | points changed | largest change | where |", "|---|---|---|---|---|"]
    notes = []
    for base in after.cells:
        found, left_out = pairs(before, after, "ecsm", base, (before_label, after_label))
        notes += left_out
        if not found:
            lines.append(f"| {base} | | not compared | | left out of a build at every corner and flavour |")
            continue
        for edge, (_, kind) in EDGES.items():
            rows = [row for pair in found for key in pair.before
                    for row in waveform_rows(table_of(pair.before[key], kind, pair.before_path),
                                             waveforms_of(pair.before[key], kind, pair.before_path),
                                             table_of(pair.after[key], kind, pair.after_path),
                                             waveforms_of(pair.after[key], kind, pair.after_path),
                                             f"{pair.where}, {group_label(key[0], key[2])}")]
            worst = largest_change([node for row in rows for node in row])
            figure = (f"{worst.change:+.3f} ps | {escaped(worst.where)}" if moved(worst.change)
                      else f"none above {STILL_PS:g} ps |")
            lines.append(f"| {base} | {edge} | {changed_rows(rows)} of {len(rows)} | {figure} |")
    lines += ["", "Not compared, left out of a build: " + (", ".join(notes) if notes else "none") + ".", ""]
    return lines


def all_summaries(config: Config) -> list[dict]:
    found = []
    for corner in config.corners:
        for flavour in config.flavours:
            for base in config.cells:
                entry = summary(config, corner, flavour, base)
                if "kit" not in entry:
                    raise CompareError(f"{entry['cell']} at {corner} in {config.build_dir}: the check results hold "
                                       "no kit comparison")
                if "grid" not in entry or "rounds" not in entry["grid"]:
                    raise CompareError(f"{entry['cell']} at {corner} in {config.build_dir}: the check results hold "
                                       "no refinement rounds")
                found.append(entry)
    return found


def kit_medians(before: Config, after: Config, before_label: str, after_label: str) -> list[str]:
    """Our median error against the kit per corner and flavour, before and after."""
    same_library(before, after)
    old, new = all_summaries(before), all_summaries(after)
    lines = ["## Median error against the kit, before and after", "",
             "The median of |our value - kit value| / |kit value| at the kit's grid nodes over every table of the "
             f"flavour at that corner, for the library of {before_label} and that of {after_label}.", "",
             "| corner | flavour | before | after |", "|---|---|---|---|"]
    for corner in after.corners:
        for flavour in after.flavours:
            lines.append(f"| {corner} | {flavour} | {report.kit_median(old, corner, flavour):.2f}% | "
                         f"{report.kit_median(new, corner, flavour):.2f}% |")
    lines.append("")
    return lines


def worst_check(found: list[dict], base: str, name: str, label: str) -> dict:
    entries = [dict(entry, where=f"{item['corner']}/{item['flavour']}", rounds=item["grid"]["rounds"])
               for item in found if item["base"] == base for entry in item["tables"] if entry["class"] == name]
    if not entries:
        raise CompareError(f"{label}: no {name} check point of {base}")
    return checks.worst_entry(entries)


def check_points(before: Config, after: Config, before_label: str, after_label: str) -> list[str]:
    """The worst check point per cell kind and arc class, before and after."""
    same_library(before, after)
    runs = (("before", all_summaries(before), before_label), ("after", all_summaries(after), after_label))
    lines = ["## Worst check-point error before and after", "",
             f"The worst check point of each cell kind and arc class over every flavour and corner, for the library "
             f"of {before_label} (before) and that of {after_label} (after). Rounds are the refinement rounds the "
             "cell needed at that corner.", "",
             "| cell | arc class | run | error | at slew, load | allowed | where | rounds |",
             "|---|---|---|---|---|---|---|---|"]
    for base in after.cells:
        for name in CLASSES:
            for run, found, label in runs:
                worst = worst_check(found, base, name, label)
                percent = "" if worst.get("error_pct") is None else f" ({worst['error_pct']:+.2f}%)"
                lines.append(f"| {base} | {name} | {run} | {worst['error_ps']:+.3f} ps{percent} | "
                             f"{worst['slew']:.4g} ps, {worst['load']:.4g} fF | {worst['allowed_ps']:.3f} ps | "
                             f"{worst['where']} {escaped(worst['arc'])} | {worst['rounds']} |")
    lines.append("")
    return lines


def ratio(after: float, before: float) -> str:
    return f"{after / before:.2f}" if before else "n/a"


def run_cost(before: Config, after: Config, before_label: str, after_label: str) -> list[str]:
    """CPU and wall time of each library corner, before and after."""
    same_library(before, after)
    old = {corner: read_timing(before, corner) for corner in after.corners}
    new = {corner: read_timing(after, corner) for corner in after.corners}
    lines = ["## Cost against the earlier run", "",
             f"Each row compares one corner's run of {after_label} with that of {before_label}. The CPU time is "
             "that of every ngspice process of the arc, check-point and capacitance decks, refinement included. "
             "Note that the later runs count each input edge of an arc point as a point of its own, two transients "
             "per slew and load, where the earlier runs counted one transient per slew and load that held both "
             "edges. The point counts are therefore not comparable one to one, and the totals are what to compare.",
             "", "| corner | CPU before | CPU after | ratio | wall before | wall after | ratio | points before | "
             "points after |", "|---|---|---|---|---|---|---|---|---|"]
    totals = {key: (sum(timing[key] for timing in old.values()), sum(timing[key] for timing in new.values()))
              for key in ("arc_cpu_seconds", "arc_wall_seconds", "arc_points_ran")}
    for corner in after.corners:
        first, second = old[corner], new[corner]
        lines.append(f"| {corner} | {first['arc_cpu_seconds']:.0f} s | {second['arc_cpu_seconds']:.0f} s | "
                     f"{ratio(second['arc_cpu_seconds'], first['arc_cpu_seconds'])} | "
                     f"{first['arc_wall_seconds'] / 60:.1f} min on {first['workers']} | "
                     f"{second['arc_wall_seconds'] / 60:.1f} min on {second['workers']} | "
                     f"{ratio(second['arc_wall_seconds'], first['arc_wall_seconds'])} | "
                     f"{first['arc_points_ran']} | {second['arc_points_ran']} |")
    cpu, wall, points = totals["arc_cpu_seconds"], totals["arc_wall_seconds"], totals["arc_points_ran"]
    lines.append(f"| total | {cpu[0]:.0f} s | {cpu[1]:.0f} s | {ratio(cpu[1], cpu[0])} | {wall[0] / 60:.1f} min | "
                 f"{wall[1] / 60:.1f} min | {ratio(wall[1], wall[0])} | {points[0]} | {points[1]} |")
    cached = [f"{corner} {run} ({timing['arc_points_cached']})" for run, runs in (("before", old), ("after", new))
              for corner, timing in runs.items() if timing["arc_points_cached"]]
    lines += ["", "Points taken from the cache, whose CPU time is not counted: "
              + (", ".join(cached) if cached else "none") + ".", ""]
    return lines
