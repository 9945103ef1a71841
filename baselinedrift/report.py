"""Short committed reports from a finished run."""

import dataclasses
import json
import math
import re
import subprocess
from pathlib import Path

from . import characterise, checks, config as configs, kit as kits, leftout, liberty, playback
from .config import Config
from .errors import BaselinedriftError


class ReportError(BaselinedriftError):
    pass


def commit(folder: Path | None = None) -> str:
    """The short name of the checkout's commit at `folder`, the current folder by default."""
    folder = Path.cwd() if folder is None else Path(folder).resolve()
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReportError("cannot name the commit: git is not installed") from None
    if result.returncode != 0:
        if not any((place / ".git").exists() for place in (folder, *folder.parents)):
            raise ReportError(f"cannot name the commit: {folder} is not a git checkout")
        reason = result.stderr.strip().splitlines()
        raise ReportError(f"cannot name the commit: git rev-parse failed in {folder}"
                          + (f" ({reason[0]})" if reason else ""))
    name = result.stdout.strip()
    # the reports and samples being written are no change to the code that writes them
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!reports",
                            ":!samples"], cwd=folder, capture_output=True, text=True)
    if dirty.returncode != 0:
        raise ReportError(f"cannot tell whether {folder} holds uncommitted changes (git status failed)")
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def read_json(path: Path, what: str) -> dict:
    try:
        return json.loads(path.read_text())
    except OSError:
        raise ReportError(f"{path}: no {what} to report") from None
    except ValueError as error:
        raise ReportError(f"{path}: garbled {what} ({error})") from None


def kit_medians(signoff: dict, corners: list[str]) -> dict[str, float]:
    figures = signoff.get("figures") or {}
    medians = {}
    for corner in corners:
        name = f"kit_median_error_{corner}_plain_pct"
        if name not in figures:
            raise ReportError(f"the sign-off report has no {name}")
        medians[corner] = float(figures[name])
    return medians


def first_cells(config: Config, signoff_path: Path, command: str, note: str = "", run_commit: str | None = None) -> str:
    signoff = read_json(signoff_path, "sign-off report")
    timing = read_json(characterise.timing_path(config), "run timing")
    if not timing.get("arc_points_ran"):
        raise ReportError("the run took every point from the cache, so it gives no CPU time per point")
    fresh = [corner for corner in config.corners if configs.corner_age(corner) is None]
    medians = kit_medians(signoff, fresh)

    entries, left_out = [], []
    for corner in config.corners:
        for flavour in config.flavours:
            for base in config.cells:
                cell = kits.full_name(base, flavour)
                summary = checks.load_summary(config.build_dir / "checks" / corner / flavour / f"{cell}.json")
                if not summary["passed"]:
                    left_out.append(f"{cell} at {corner}")
                entries.extend(dict(entry, corner=corner, cell=cell) for entry in summary["tables"])

    lines = [
        "## Kit median error",
        "",
        "Sign-off's median error of our delay and slew tables against the kit's tables of the same corner "
        "(bound 25% for plain netlists).",
        "",
        "| corner | median error |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {medians[corner]:.2f}% |" if corner in medians else
              f"| {corner} | not compared, an aged corner is unlike the kit |" for corner in config.corners]
    lines += [
        "",
        "## Worst check-point error per arc class",
        "",
        "Each table against direct ngspice at the geometric centre of every grid cell (36 points a table). "
        "The bound is 5% or 2 ps, whichever is larger. Left-out cells are included.",
        "",
        "| corner | arc class | cell | arc | error | at slew, load | allowed |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in config.corners:
        for name in ("delay rise", "delay fall", "transition rise", "transition fall"):
            own = [entry for entry in entries if entry["corner"] == corner and entry["class"] == name]
            if not own:
                raise ReportError(f"no {name} table at {corner}")
            worst = checks.worst_entry(own)
            percent = "" if worst.get("error_pct") is None else f" ({worst['error_pct']:+.2f}%)"
            lines.append(f"| {corner} | {name} | {worst['cell']} | {worst['arc']} | {worst['error_ps']:+.3f} ps"
                         f"{percent} | {worst['slew']:.4g} ps, {worst['load']:.4g} fF | {worst['allowed_ps']:.3f} ps |")
    lines += ["", "Left out of the written library: " + (", ".join(left_out) if left_out else "none") + ".", ""]

    per_point = timing["arc_cpu_seconds"] / timing["arc_points_ran"]
    lines += [
        "## Cost",
        "",
        "A benchmark of this one run, not a timed test. The CPU time is that of every ngspice process of the arc, "
        "check-point and capacitance decks, including settle retries, divided by the points simulated.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| arc points simulated | {timing['arc_points_ran']} |",
        f"| ngspice CPU | {timing['arc_cpu_seconds']:.1f} s |",
        f"| CPU per point | {per_point:.3f} s |",
        f"| wall time | {timing['arc_wall_seconds']:.1f} s on {timing['workers']} workers |",
        "",
    ]
    if note:
        lines += [note, ""]
    head = [
        "# First cells: accuracy and cost",
        "",
        f"Generated by `python3 -m baselinedrift.cli report` at commit {commit()} from the run `{command}`"
        + (f" at {run_commit}" if run_commit else "")
        + ", with the sign-off report of `signoff run signoff/baselinedrift.toml` on the same build. "
        f"The cells are {', '.join(config.cells)} in the {', '.join(config.flavours)} flavour.",
        "",
    ]
    return "\n".join(head + lines)


# whole-library reports

CLASSES = ("delay rise", "delay fall", "transition rise", "transition fall")


def median(values: list[float]) -> float:
    if not values:
        raise ReportError("no value to take a median of")
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def kit_median(found: list[dict], corner: str, flavour: str) -> float:
    """Our median error (%) against the kit over every table of one flavour at one corner."""
    values = [abs(value) for summary in found if summary["corner"] == corner and summary["flavour"] == flavour
              for row in summary["kit"] for value in row["percents"]]
    if not values:
        raise ReportError(f"no kit percentage at {corner}/{flavour}")
    return median(values)


def summaries(config: Config) -> list[dict]:
    found = []
    for corner in config.corners:
        for flavour in config.flavours:
            for base in config.cells:
                cell = kits.full_name(base, flavour)
                summary = checks.load_summary(config.build_dir / "checks" / corner / flavour / f"{cell}.json")
                if "kit" not in summary:
                    raise ReportError(f"{cell} at {corner}: the check results hold no kit comparison")
                found.append(dict(summary, base=base))
    return found


def heading(title: str, command: str, signoff_command: str | None, generator: str = "library-reports",
            run_commit: str | None = None) -> list[str]:
    source = (f"Generated by `python3 -m baselinedrift.cli {generator}` at commit {commit()} from the run "
              f"`{command}`" + (f" at {run_commit}" if run_commit else ""))
    if signoff_command:
        source += f", with the sign-off report of `{signoff_command}` on the same build"
    return [f"# {title}", "", source + ".", ""]


def kit_accuracy(config: Config, signoff_path: Path, command: str, run_commit: str | None = None) -> str:
    signoff = read_json(signoff_path, "sign-off report")
    medians = kit_medians(signoff, config.corners)
    found = summaries(config)

    lines = ["## Median error against the kit", "",
             "Sign-off's figure is the median error of all delay and slew tables of a corner against the kit's "
             "(bound 25% for plain netlists). Ours is the median of |our value - kit value| / |kit value| at the "
             "kit's grid nodes, against each arc's reference arc, over every table of the flavour at that corner "
             "(kit values under 1 ps are left out of the percentages).", "",
             "| corner | sign-off median | " + " | ".join(f"ours, {flavour}" for flavour in config.flavours) + " |",
             "|---|---|" + "---|" * len(config.flavours)]
    for corner in config.corners:
        cells = []
        for flavour in config.flavours:
            cells.append(f"{kit_median(found, corner, flavour):.2f}%")
        lines.append(f"| {corner} | {medians[corner]:.2f}% | " + " | ".join(cells) + " |")

    lines += ["", "## Error against the kit per cell kind and arc class", "",
              "Over every flavour and corner. The worst entry names where it is.", "",
              "| cell | arc class | median | worst | worst in ps | where the worst percentage is |",
              "|---|---|---|---|---|---|"]
    for base in config.cells:
        for name in CLASSES:
            rows = [(summary, row) for summary in found if summary["base"] == base
                    for row in summary["kit"] if row["class"] == name]
            if not rows:
                raise ReportError(f"no {name} table of {base}")
            values = [abs(value) for _, row in rows for value in row["percents"]]
            summary, row = max(rows, key=lambda pair: abs(pair[1]["worst_pct"]))
            worst_ps = max((pair[1]["worst_ps"] for pair in rows), key=abs)
            lines.append(f"| {base} | {name} | {median(values):.2f}% | {row['worst_pct']:+.1f}% | {worst_ps:+.2f} ps | "
                         f"{summary['corner']}/{summary['flavour']} {row['arc']} {row['table']} against "
                         f"{row['reference']} |")

    lines += ["", "## Worst check-point error per cell kind and arc class", "",
              "Each table against direct ngspice at points it was not built from, over every flavour and corner "
              "(bound 5% or 2 ps, whichever is larger). Rounds are the refinement rounds the cell needed at that "
              "corner.", "",
              "| cell | arc class | error | at slew, load | allowed | where | rounds |", "|---|---|---|---|---|---|---|"]
    for base in config.cells:
        for name in CLASSES:
            entries = [dict(entry, where=f"{summary['corner']}/{summary['flavour']}", rounds=summary["grid"]["rounds"])
                       for summary in found if summary["base"] == base
                       for entry in summary["tables"] if entry["class"] == name]
            worst = checks.worst_entry(entries)
            percent = "" if worst.get("error_pct") is None else f" ({worst['error_pct']:+.2f}%)"
            lines.append(f"| {base} | {name} | {worst['error_ps']:+.3f} ps{percent} | {worst['slew']:.4g} ps, "
                         f"{worst['load']:.4g} fF | {worst['allowed_ps']:.3f} ps | {worst['where']} {worst['arc']} | "
                         f"{worst['rounds']} |")

    left = [f"{summary['cell']} at {summary['corner']}" for summary in found if not summary["passed"]]
    refined = sorted({f"{summary['cell']} at {summary['corner']} ({summary['grid']['rounds']})"
                      for summary in found if summary["grid"]["rounds"]})
    lines += ["", "Refined (rounds): " + (", ".join(refined) if refined else "none") + ".",
              "Left out of the written library: " + (", ".join(left) if left else "none") + ".", ""]
    return "\n".join(heading("Kit accuracy of the fresh library", command, "signoff run signoff/library.toml",
                             run_commit=run_commit) + lines)


def arc_report(config: Config, command: str, run_commit: str | None = None) -> str:
    lines = ["The function and arcs are derived from the netlist's truth table. Each line below is a difference "
             "from the shipped cell: an arc only we derive, or one only the kit ships, compared as (related pin, "
             "sense, type, `when` as a Boolean function). Where the lines differ between corners, the kit's files "
             "of those corners ship different arcs, because the derived arcs are the same at every corner.", ""]
    for base in config.cells:
        per_corner = {}
        counts = None
        for corner in config.corners:
            for flavour in config.flavours:
                cell = kits.full_name(base, flavour)
                path = config.build_dir / "logic" / corner / flavour / f"{cell}.txt"
                try:
                    text = path.read_text()
                except OSError:
                    raise ReportError(f"{path}: no logic report") from None
                found = [line.removeprefix("difference ").replace(cell, base) for line in text.splitlines()
                         if line.startswith("difference ")]
                per_corner.setdefault(corner, {})[flavour] = found
                for line in text.splitlines():
                    if line.startswith("sensitising states"):
                        counts = line
        lines += [f"## {base}", "", f"{counts}.", ""]
        for corner in config.corners:
            flavours = per_corner[corner]
            groups = {}
            for flavour, found in flavours.items():
                groups.setdefault(tuple(found), []).append(flavour)
            for found, names in groups.items():
                lines.append(f"- {corner} ({', '.join(names)}): " + ("no difference" if not found else f"{len(found)} differences"))
                lines += [f"  - {line.split(': ', 1)[1]}" for line in found]
        lines.append("")
    return "\n".join(heading("Derived arcs against the shipped arcs", command, None, run_commit=run_commit) + lines)


# the receiver model's share of the full library's budget, 2.5 CPU h over nine library corners
RECEIVER_BUDGET_S = 2.5 * 3600 / 9
PINCAP_BUDGET_S = 2.4 * 3600 / 9


def corner_timing(config: Config, corner: str, folders: list[Path], kind: str) -> tuple[dict, Path]:
    """The timing of the first run of a corner, in the folders given, whose `kind` decks (arc, receiver or pincap)
    were simulated and not all taken from the cache, and the file it came from."""
    for folder in folders:
        path = folder / characterise.timing_path(dataclasses.replace(config, corners=[corner])).name
        if path.is_file():
            timing = read_json(path, "run timing")
            if timing.get(f"{kind}_points_ran"):
                return timing, path
    raise ReportError(f"no run of {corner} in {', '.join(map(str, folders))} simulated its {kind} decks; every "
                      "one took them from the cache or is missing")


def deck_rows(config: Config, folders: list[Path], kind: str, budget: float) -> list[str]:
    """The table of one kind of deck per library corner, each from its first run that simulated them, against a
    budget in CPU seconds a corner."""
    lines = ["| corner | transients simulated | ngspice CPU | CPU per point | budget used | timing file |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for corner in config.corners:
        timing, path = corner_timing(config, corner, folders, kind)
        seconds, points = timing[f"{kind}_cpu_seconds"], timing[f"{kind}_points_ran"]
        total += seconds
        lines.append(f"| {corner} | {points} | {seconds:.0f} s | {seconds / points:.3f} s | {seconds / budget:.0%} | "
                     f"`{path}` |")
    lines.append(f"| total | | {total:.0f} s | | {total / (budget * len(config.corners)):.0%} | |")
    return lines


def performance(config: Config, bench_rows: list[dict], cache_dir: Path, command: str, note: str = "",
                run_commit: str | None = None, timings: list[Path] | None = None) -> str:
    lines = ["## CPU time per point at the grid corners", "",
             "One state of each cell at tt in the R flavour. A point is one slew and load, a rising and a falling "
             "input transient. Each figure is the CPU time of an ngspice run of four equal points less that of one "
             "point, over three, so that start-up and model loading drop out.", "",
             "| cell | state | slew | load | CPU per point |", "|---|---|---|---|---|"]
    for row in bench_rows:
        lines.append(f"| {row['cell']} | {row['state']} | {row['slew']:g} ps | {row['load']:g} fF | "
                     f"{row['cpu_per_point']:.3f} s |")
    lines += ["", "## Library corners", "",
              "Each row is the first characterisation of one library corner whose arc decks were simulated "
              "(`make library CORNER=<corner>`, or `characterise --corners <corner>`). The CPU time covers every "
              "ngspice process of its arc, check-point and capacitance decks, refinement included. Each input edge "
              "counts as a point.", "",
              "| corner | transients simulated | ngspice CPU | CPU per point | wall time | workers |",
              "|---|---|---|---|---|---|"]
    folders = timings or [config.build_dir]
    for corner in config.corners:
        timing, _ = corner_timing(config, corner, folders, "arc")
        lines.append(f"| {corner} | {timing['arc_points_ran']} | {timing['arc_cpu_seconds']:.0f} s | "
                     f"{timing['arc_cpu_seconds'] / timing['arc_points_ran']:.3f} s | "
                     f"{timing['arc_wall_seconds'] / 60:.1f} min | {timing['workers']} |")
    lines += ["", "## Receiver decks", "",
              "The decks of ECSM's receiver model, one per sensitising state and refinement round, at the shipped "
              "slews and the check slews of each round and the smallest load, each input edge a transient, in the "
              "same run as the arcs or in a later one where the arcs came from the cache. The budget is 2.5 CPU h "
              f"for the full library, "
              f"{RECEIVER_BUDGET_S:.0f} s a library corner.", ""] + deck_rows(config, folders, "receiver", RECEIVER_BUDGET_S)
    lines += ["", "## Pin capacitance decks", "",
              "The fan-out-one decks of the INVx1 driver and the capacitor sweep decks of the NLDM pin capacitance, one "
              "per pin, sensitising state, edge and sweep, in the same run as the arcs or in a later one where the arcs "
              "came from the cache. A point is one transient, which in a sweep deck holds the pin's own circuit and "
              f"nine capacitor copies. The budget is 2.4 CPU h for the full library, {PINCAP_BUDGET_S:.0f} s a library "
              "corner.", ""] + deck_rows(config, folders, "pincap", PINCAP_BUDGET_S)
    size = sum(path.stat().st_size for path in cache_dir.rglob("*") if path.is_file())
    entries = sum(1 for _ in cache_dir.glob("??/*.json"))
    lines += ["", f"The cache in `{cache_dir}` holds {entries} entries in {size / 1e6:.1f} MB "
              "(measurements and log tails, no raw files).", ""]
    if note:
        lines += [note, ""]
    return "\n".join(heading("Performance", command, None, run_commit=run_commit) + lines)


def samples(config: Config, cells: list[str], flavour: str, folder: Path, pending: dict[str, str],
            run_commit: str | None = None, kind: str = "cells", generator: str = "library-reports") -> list[Path]:
    """A small merged library per corner, from the per-cell NLDM files of the run, or its ECSM files.

    The ECSM files lose the waveform sets that missed playback or that a pending row leaves out, as in
    merge-ecsm, and a cell that a pending row leaves out fails.
    """
    if kind not in ("cells", "ecsm"):
        raise ReportError(f"no per-cell files of kind {kind!r}")
    suffix = "_ecsm" if kind == "ecsm" else ""
    names = [kits.full_name(base, flavour) for base in cells]
    merges = []
    for corner in config.corners:
        paths = [config.build_dir / kind / corner / flavour / f"{name}.lib" for name in names]
        missing = [str(path) for path in paths if not path.is_file()]
        listed = sorted(leftout.listed_cells(pending, corner, flavour) & set(names))
        if missing or listed:
            raise ReportError(f"cannot sample {corner}: {', '.join(missing + listed)} not written or left out")
        edit, left = playback.leave_out_missed(config, corner, flavour, names, pending) if kind == "ecsm" else (None, 0)
        merges.append((corner, paths, edit, left))

    named = commit()
    written = []
    for corner, paths, edit, left in merges:
        out = folder / f"baselinedrift_{flavour}_{corner}{suffix}.lib"
        liberty.merge(paths, out, f"baselinedrift_{flavour}_{corner}{suffix}", edit)
        dropped = f" {left} waveform sets are left out, as in merge-ecsm." if kind == "ecsm" else ""
        note = (f"/* Sample of the library written by make library ({run_commit or 'commit ' + named}); "
                f"merged by python3 -m baselinedrift.cli {generator} at commit {named} from "
                f"{', '.join(cells)}.{dropped} */\n")
        out.write_text(note + out.read_text())
        written.append(out)
    return written


# ageing

CLASS_TABLES = dict(zip(CLASSES, ("cell_rise", "cell_fall", "rise_transition", "fall_transition")))


def arc_name(key: tuple) -> str:
    pin, related, sense, when = key
    return f"{related}->{pin}/{sense}/{when or 'default'}"


def cell_tables(path: Path) -> dict[tuple, dict[str, tuple[list[float], list[float], list[list[float]]]]]:
    """Every timing table of a one-cell library, by (output pin, related pin, sense, when)."""
    group = liberty.read(path)
    cells = group.all("cell")
    if len(cells) != 1:
        raise ReportError(f"{path}: expected one cell, found {len(cells)}")
    found = {}
    for pin in cells[0].all("pin"):
        for timing in pin.all("timing"):
            key = (" ".join(pin.args), timing.attribute("related_pin"), timing.attribute("timing_sense"),
                   timing.attribute("when"))
            if key in found:
                raise ReportError(f"{path}: two timing groups of {arc_name(key)}")
            found[key] = {}
            for kind in characterise.TABLE_KINDS:
                tables = timing.all(kind)
                if len(tables) != 1:
                    raise ReportError(f"{path}: {arc_name(key)} holds {len(tables)} {kind} tables")
                index_1, index_2 = (liberty.numbers(tables[0].attribute(name)) for name in ("index_1", "index_2"))
                values = [liberty.numbers(row) for row in tables[0].attribute("values") or []]
                if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
                    raise ReportError(f"{path}: the {kind} table of {arc_name(key)} does not fit its indices")
                found[key][kind] = (index_1, index_2, values)
    return found


def increase(fresh, aged) -> tuple[float, float, float]:
    """Median and worst percentage and worst ps increase of aged over fresh, at the nodes both grids hold."""
    index_1, index_2, values = fresh
    aged_1, aged_2, aged_values = aged
    percents, differences = [], []
    for row, slew in enumerate(index_1):
        for column, load in enumerate(index_2):
            if slew in aged_1 and load in aged_2:
                value = aged_values[aged_1.index(slew)][aged_2.index(load)]
                differences.append(value - values[row][column])
                if abs(values[row][column]) >= 1.0:
                    percents.append(100 * (value - values[row][column]) / abs(values[row][column]))
    if not differences:
        raise ReportError("the fresh and aged grids share no node")
    if not percents:
        raise ReportError("every fresh value at the nodes both grids hold is under 1 ps")
    return median(percents), max(percents, key=abs), max(differences, key=abs)


def aged_corners(config: Config) -> list[str]:
    """The aged corners by process corner as the configuration lists them, then by stress time."""
    processes = list(dict.fromkeys(configs.base_corner(corner) for corner in config.corners))
    aged = [corner for corner in config.corners if configs.corner_age(corner) is not None]
    return sorted(aged, key=lambda corner: (processes.index(configs.base_corner(corner)), configs.corner_age(corner)))


def class_entries(config: Config, corner: str, flavour: str, base: str) -> list[str]:
    """Median %, worst % and worst ps of every arc class of one aged cell, or "not written"."""
    cell = kits.full_name(base, flavour)
    fresh_path = config.build_dir / "cells" / configs.base_corner(corner) / flavour / f"{cell}.lib"
    aged_path = config.build_dir / "cells" / corner / flavour / f"{cell}.lib"
    if not fresh_path.is_file() or not aged_path.is_file():
        return ["not written"] * len(CLASSES)
    fresh, aged = cell_tables(fresh_path), cell_tables(aged_path)
    if set(fresh) != set(aged):
        raise ReportError(f"{cell} at {corner}: the fresh and aged arcs differ")
    if not fresh:
        raise ReportError(f"{cell} at {corner}: no timing arc to compare")

    entries = []
    for kind in CLASS_TABLES.values():
        figures = []
        for key in fresh:
            try:
                figures.append(increase(fresh[key][kind], aged[key][kind]))
            except ReportError as error:
                raise ReportError(f"{cell} at {corner}, {kind} of {arc_name(key)}: {error}") from None
        middle = median([figure[0] for figure in figures])
        worst = max((figure[1] for figure in figures), key=abs)
        worst_ps = max((figure[2] for figure in figures), key=abs)
        entries.append(f"{middle:+.2f}% / {worst:+.2f}% / {worst_ps:+.2f} ps")
    return entries


def ageing_report(config: Config, command: str, run_commit: str | None = None) -> str:
    lines = ["Every pMOS threshold of the cell is raised by the NBTI power law, ΔVth = A (t / 1 year)^n with "
             f"A = {config.amplitude_mv:g} mV and n = {config.exponent:g}, the static-stress worst case. Each row "
             "compares the aged tables of one cell kind with our fresh ones at the same process corner, over every "
             "arc of the cell at the grid nodes both tables hold. The entry of each arc class holds three figures, "
             "the median and the worst increase in percent and the worst increase in ps, in that order. The median "
             "is that of the arcs' own medians, fresh values under 1 ps are left out of the percentages, and a worst "
             "is the change of largest magnitude with its sign.", "",
             "| corner | stress | shift | flavour | cell | " + " | ".join(CLASSES) + " |",
             "|---|---|---|---|---|" + "---|" * len(CLASSES)]
    corners = aged_corners(config)
    if not corners:
        raise ReportError(f"{config.source} names no aged corner")
    for corner in corners:
        years = configs.corner_age(corner)
        shift = f"{configs.shift_mv(config, years):.2f} mV"
        for flavour in config.flavours:
            for base in config.cells:
                entries = class_entries(config, corner, flavour, base)
                lines.append(f"| {configs.base_corner(corner)} | {years:g} y | {shift} | {flavour} | {base} | "
                             + " | ".join(entries) + " |")
    lines.append("")
    return "\n".join(heading("Aged delay increase", command, None, "ageing-report", run_commit) + lines)


def proof_report(config: Config, command: str, run_commit: str | None = None) -> str:
    """The verdict line of every card of the shift proof, per corner."""
    lines = ["Each card that the built netlists name, swept against the kit card of the same device and flavour "
             "at 13 currents and two drain voltages (`python3 -m baselinedrift.cli proof`). A pMOS offset must "
             "equal the requested shift within 0.2 mV or 1%, whichever is larger, and an nMOS offset must be "
             "within 0.2 mV of zero. The offsets themselves are in `build/proof/<corner>.txt` of the run.", "",
             "| corner | card | against | requested | worst deviation | bound | verdict |",
             "|---|---|---|---|---|---|---|"]
    pattern = re.compile(r"^(pass|FAIL) (\S+) against (\S+) \(from .*\): worst deviation (\S+) mV from (\S+) mV, "
                         r"bound (\S+) mV$")
    for corner in config.corners:
        path = config.build_dir / "proof" / f"{corner}.txt"
        try:
            text = path.read_text().splitlines()
        except OSError:
            raise ReportError(f"{path}: no shift proof of {corner}") from None
        rows = [match for line in text if (match := pattern.match(line))]
        if not rows or not text[-1].startswith(("pass shift proof", "FAIL shift proof")):
            raise ReportError(f"{path}: no card verdicts or no final line")
        for match in rows:
            verdict, card, kit, worst, requested, bound = match.groups()
            lines.append(f"| {corner} | {card} | {kit} | {requested} mV | {worst} mV | {bound} mV | {verdict} |")
        lines.append(f"| {corner} | all | | | | | {text[-1].split()[0]} |")
    lines.append("")
    return "\n".join(heading("Shift proof", command, None, "proof-report", run_commit) + lines)


def chain_name(row: dict) -> str:
    """A chain row's cell kind, pin and ties, as `NAND2xp5 B (A=1)`; rows written before the pin was chosen are
    INVx1 chains through A."""
    base = row["cell"].split("_ASAP7")[0]
    ties = row.get("ties", {})
    tied = " (" + ", ".join(f"{name}={value}" for name, value in sorted(ties.items())) + ")" if ties else ""
    return f"{base} {row.get('pin', 'A')}{tied}"


def chain_rows(label: str, path: Path) -> list[str]:
    rows = read_json(path, "chain results")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{path}: no chain rows")
    lines = []
    for row in rows:
        try:
            errors = {comparison["edge"]: comparison for comparison in row["comparisons"]}
            lines.append(f"| {label} | {chain_name(row)} | {row['corner']} | {row['flavour']} | "
                         + " | ".join(f"{errors[edge]['sta_ps']:.2f} / {errors[edge]['ngspice_ps']:.2f} ps, "
                                      f"{errors[edge]['error_pct']:+.2f}%" for edge in ("rise", "fall"))
                         + f" | {'pass' if row['passed'] else 'FAIL'} |")
        except (KeyError, TypeError, AttributeError) as error:
            raise ReportError(f"{path}: garbled chain row ({error})") from None
    return lines


def capacitance_figures(config: Config, kit: kits.Kit, corner: str, flavour: str) -> list[dict]:
    """Per cell kind, pin and edge: the matched capacitance that is written, the charge between the thresholds at
    1 ps, the whole-edge charge and the kit's value.

    An aged corner is set beside the kit's value of its process corner, as the kit ships no aged tables."""
    shipped = kits.shipped(kit, flavour, configs.base_corner(corner), config.cells)
    rows = []
    for base in config.cells:
        cell = kits.full_name(base, flavour)
        summary = checks.load_summary(config.build_dir / "checks" / corner / flavour / f"{cell}.json")
        try:
            ours, charge = summary["capacitance"], summary["capacitance_1ps"]
            whole = summary["capacitance_whole_edge"]
        except KeyError as error:
            raise ReportError(f"{cell} at {corner}: the check results hold no {error}") from None
        kit_cell = shipped.cells[cell]
        for pin in kit_cell.inputs:
            for edge, kit_values in (("rise", kit_cell.rise_capacitance), ("fall", kit_cell.fall_capacitance)):
                if pin not in kit_values or pin not in ours or pin not in charge:
                    raise ReportError(f"{cell} at {corner}: no {edge}_capacitance of pin {pin}")
                rows.append({"cell": base, "pin": pin, "edge": edge, "matched": ours[pin][edge],
                             "charge": charge[pin][edge], "whole_edge": whole[pin][edge], "kit": kit_values[pin]})
    return rows


def fanout_rows(config: Config, corner: str) -> list[str]:
    """The driver's fan-out-one transitions of each flavour, from its INVx1's check results."""
    lines = []
    for flavour in config.flavours:
        cell = kits.full_name("INVx1", flavour)
        summary = checks.load_summary(config.build_dir / "checks" / corner / flavour / f"{cell}.json")
        try:
            slews = summary["fanout_slew"]
            matches = [row for pin in summary["capacitance_match"].values() for rows in pin.values() for row in rows]
            lines.append(f"| {flavour} | {slews['rise']:.2f} | {slews['fall']:.2f} |")
        except (KeyError, TypeError) as error:
            raise ReportError(f"{cell} at {corner}: the check results hold no fan-out-one slews ({error})") from None
        if not matches:
            raise ReportError(f"{cell} at {corner}: no matched capacitance")
    return lines


def match_spread(config: Config, corner: str, flavour: str) -> tuple[float, int, int]:
    """The largest interpolation error (%) of the matches at one corner and flavour, the sweeps that needed a
    second round, and the number of sweeps."""
    errors, again = [], 0
    for base in config.cells:
        cell = kits.full_name(base, flavour)
        summary = checks.load_summary(config.build_dir / "checks" / corner / flavour / f"{cell}.json")
        try:
            for pin in summary["capacitance_match"].values():
                for rows in pin.values():
                    for row in rows:
                        errors.append(float(row["error_percent"]))
                        again += row["rounds"] > 1
        except (KeyError, TypeError, AttributeError) as error:
            raise ReportError(f"{cell} at {corner}: garbled matched capacitance ({error})") from None
    if not errors:
        raise ReportError(f"{corner} {flavour}: no matched capacitance")
    return max(errors), again, len(errors)


def slew_rows(path: Path) -> list[str]:
    rows = read_json(path, "slew sweep")
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{path}: no slew sweep rows")
    slews = sorted({row["slew"] for row in rows})
    by_place = {}
    for row in rows:
        by_place.setdefault((row["corner"], row["flavour"]), {})[row["slew"]] = row
    lines = ["| corner | flavour | " + " | ".join(f"{slew:g} ps" for slew in slews) + " |",
             "|---|---|" + "---|" * len(slews)]
    for (corner, flavour), found in by_place.items():
        if set(found) != set(slews):
            raise ReportError(f"{path}: {corner} {flavour} lacks a slew of the sweep")
        lines.append(f"| {corner} | {flavour} | " + " | ".join(
            f"{found[slew]['rise_capacitance']:.3f}/{found[slew]['fall_capacitance']:.3f} fF, "
            f"{found[slew]['rise_launched_pct']:+.1f}/{found[slew]['fall_launched_pct']:+.1f}%" for slew in slews) + " |")
    return lines


def ratio_extremes(rows: list[dict], key: str, ours: str = "matched") -> tuple[dict, dict]:
    """The rows with the least and the greatest ratio of the figure under `ours` to the figure under `key`."""
    if not rows:
        raise ReportError("no capacitance rows to compare")
    return (min(rows, key=lambda row: row[ours] / row[key]), max(rows, key=lambda row: row[ours] / row[key]))


def capacitance_report(config: Config, kit: kits.Kit, chains: list[tuple[str, Path]], command: str,
                       run_commit: str | None = None, sweeps: list[tuple[str, Path]] = (),
                       receiver_corners: list[str] | None = None) -> str:
    lines = ["Each pin's `rise_capacitance` and `fall_capacitance` is the capacitor that gives the same arrival at "
             "the receiving cell's output as the pin does at fan-out one (design review R41). An INVx1 of the same "
             "flavour and corner drives the pin on the shipped driver waveform, at the transition it produces at "
             "fan-out one. The cell sits in each sensitising state and drives one copy of the same pin. In the "
             "same transient nine copies of the INVx1 drive plain capacitors, each copied by an ideal buffer onto a "
             "copy of the cell, and the capacitor whose arrival (driver input 50% to cell output 50%) equals the "
             "pin's own is interpolated from the sweep, the largest over the pin's states. The 1 ps figure is the "
             "charge between the input's slew thresholds at a 1 ps input from each state's operating point, the "
             "value written before, and still measured to centre the sweep. The whole-edge figure is the charge "
             "over the whole edge in the same decks. The kit's figure is the shipped `rise_capacitance` or "
             "`fall_capacitance` of the same flavour and process corner.", "",
             "## Chains", "",
             "OpenSTA on the library against ngspice on the cell netlists, seven stages, the input transition set "
             "to the output's, side inputs tied (`python3 -m baselinedrift.cli chain`). Each entry is OpenSTA / "
             "ngspice and the error, for a rising and a falling input; the bound is 10%.", "",
             "| libraries | chain | corner | flavour | rise-launched | fall-launched | verdict |",
             "|---|---|---|---|---|---|---|"]
    for label, path in chains:
        lines += chain_rows(label, path)

    if sweeps:
        lines += ["", "## Input slew of the 1 ps decks", "",
                  "The charge between the thresholds grows with the input slew, as more of the cell's Miller charge "
                  "falls inside the window. Each entry is the INVx1 capacitance (rise/fall) measured at that slew and "
                  "the chain error (rising/falling input) when it replaces the library's own in a copy of the "
                  "library (`scripts/capacitance_slew.py`). No fixed slew serves every corner, which led to the "
                  "matched value.", ""]
        for label, path in sweeps:
            lines += [f"{label}:", ""] + slew_rows(path) + [""]

    for corner in config.corners:
        figures = {flavour: capacitance_figures(config, kit, corner, flavour) for flavour in config.flavours}
        first = config.flavours[0]
        others = config.flavours[1:]
        lines += ["", f"## {corner}", "",
                  "The driver's transition at fan-out one (ps), by edge:", "",
                  "| flavour | rise | fall |", "|---|---|---|"] + fanout_rows(config, corner)
        lines += ["", f"In fF, {first} flavour; the last columns give the ratio of the matched value to the kit's in "
                  "the other flavours.",
                  "", "| cell | pin | edge | matched | 1 ps | whole edge | kit | matched / kit | matched / 1 ps |"
                  + "".join(f" {flavour} matched / kit |" for flavour in others),
                  "|---|---|---|---|---|---|---|---|---|" + "---|" * len(others)]
        for index, row in enumerate(figures[first]):
            ratios = []
            for flavour in others:
                other = figures[flavour][index]
                if (other["cell"], other["pin"], other["edge"]) != (row["cell"], row["pin"], row["edge"]):
                    raise ReportError(f"{corner}: the pins of flavour {flavour} differ from {first}")
                ratios.append(f"{other['matched'] / other['kit']:.3f}")
            lines.append(f"| {row['cell']} | {row['pin']} | {row['edge']} | {row['matched']:.4f} | "
                         f"{row['charge']:.4f} | {row['whole_edge']:.4f} | {row['kit']:.4f} | "
                         f"{row['matched'] / row['kit']:.3f} | {row['matched'] / row['charge']:.3f} |"
                         + "".join(f" {ratio} |" for ratio in ratios))

        lines += ["", "| flavour | matched / kit, least | greatest | matched / 1 ps, least | greatest | "
                  "largest interpolation error | second sweeps |", "|---|---|---|---|---|---|---|"]
        for flavour in config.flavours:
            rows = figures[flavour]
            cells = []
            for key in ("kit", "charge"):
                cells += [f"{row['matched'] / row[key]:.3f} ({row['cell']} {row['pin']} {row['edge']})"
                          for row in ratio_extremes(rows, key)]
            spread, again, count = match_spread(config, corner, flavour)
            cells += [f"{spread:.3f}%", f"{again} of {count}"]
            lines.append(f"| {flavour} | " + " | ".join(cells) + " |")
    lines += receiver_section(dataclasses.replace(config, corners=receiver_corners or config.corners))
    lines.append("")
    return "\n".join(heading("NLDM pin capacitance matched at fan-out one", command, None, "capacitance-report",
                             run_commit) + lines)


def receiver_pins(config: Config, corner: str, flavour: str) -> list[dict]:
    """Per cell kind, the ECSM receiver model of the pin whose second value is largest at the middle slew."""
    rows = []
    for base in config.cells:
        cell = kits.full_name(base, flavour)
        summary = checks.load_summary(config.build_dir / "checks" / corner / flavour / f"{cell}.json")
        try:
            pins = summary["receiver"]["pins"]
            middle = len(next(iter(next(iter(pins.values())).values()))["slews"]) // 2

            def second(pin):
                return max(pins[pin][edge]["values"][1][middle] for edge in ("rise", "fall"))

            pin = max(sorted(pins), key=second)
            for edge in ("rise", "fall"):
                model = pins[pin][edge]
                if len(model["values"]) != 2 or any(len(row) != len(model["slews"]) for row in model["values"]):
                    raise ReportError(f"{cell} at {corner}: garbled {edge} receiver model of pin {pin}")
                rows.append({"cell": base, "pin": pin, "edge": edge, "slews": model["slews"],
                             "values": model["values"]})
        except (KeyError, TypeError, StopIteration, IndexError):
            raise ReportError(f"{cell} at {corner}: the check results hold no receiver model") from None
    return rows


def receiver_section(config: Config) -> list[str]:
    lines = ["", "## ECSM receiver model", "",
             "The `ecsm_capacitance` of the ECSM files: for each input edge from the operating point of each "
             "sensitising state, at every slew of the cell's shipped grid and the smallest load of its grid, the "
             "charge from the start of the edge to the input's 50% crossing over that voltage (first value) and "
             "from there to 90% of the swing over that voltage (second value), the largest over the states. Each "
             "entry is first / second in fF, for the pin of the cell kind whose second value is largest at the "
             "middle slew."]
    for corner in config.corners:
        rows = [dict(row, flavour=flavour) for flavour in config.flavours
                for row in receiver_pins(config, corner, flavour)]
        slews = rows[0]["slews"]
        lines += ["", f"### {corner}", "",
                  "| cell | pin | edge | flavour | " + " | ".join(f"{slew:g} ps" for slew in slews) + " |",
                  "|---|---|---|---|" + "---|" * len(slews)]
        for row in sorted(rows, key=lambda row: (config.cells.index(row["cell"]), row["edge"] != "rise",
                                                 config.flavours.index(row["flavour"]))):
            if row["slews"] != slews:
                lines.append(f"| {row['cell']} | {row['pin']} | {row['edge']} | {row['flavour']} | " + " | ".join(
                    f"{slew:g} ps: {first:.3f} / {second:.3f}" for slew, first, second in
                    zip(row["slews"], *row["values"])) + " |")
                continue
            lines.append(f"| {row['cell']} | {row['pin']} | {row['edge']} | {row['flavour']} | " + " | ".join(
                f"{first:.3f} / {second:.3f}" for first, second in zip(*row["values"])) + " |")
    return lines


POINT_KINDS = ("first", "inner", "last", "change")
PLAYBACK_PARTS = ("figures", "waveform", "receiver", "nldm")
CHARGES = ("", "waveform", "receiver")
SUM_TOLERANCE_PS = 1e-6


def finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def table_text(text: str) -> str:
    return text.replace("|", "\\|")


def played_figures(found, where: str) -> dict[str, playback.Figure]:
    """One part of a point row, its receiver delay and arrival by name; a garbled figure fails."""
    if not isinstance(found, list) or len(found) != len(playback.FIGURES):
        raise ReportError(f"{where} does not hold a receiver delay and an arrival")
    figures = {}
    for entry in found:
        try:
            figure = playback.Figure(**entry)
        except TypeError:
            raise ReportError(f"{where}: a figure is not a table of its seven fields") from None
        numbers = (figure.reference_ps, figure.playback_ps, figure.error_ps, figure.allowed_ps)
        if not all(finite(number) for number in numbers) or figure.allowed_ps <= 0.0 \
                or figure.passed is not (abs(figure.error_ps) <= figure.allowed_ps) \
                or abs(figure.playback_ps - figure.reference_ps - figure.error_ps) > SUM_TOLERANCE_PS:
            raise ReportError(f"{where}: garbled {figure.name} figure")
        figures[figure.name] = figure
    if sorted(figures) != sorted(playback.FIGURES):
        raise ReportError(f"{where} names the figures {', '.join(map(str, figures))}")
    return figures


def played_row(row, where: str) -> dict[str, dict[str, playback.Figure]]:
    """The three parts of one point row; a missing or garbled field, or parts that do not add up, fail."""
    try:
        where = f"{where} {row['point']} point"
        parts = {part: played_figures(row[part], f"{where} {part}") for part in PLAYBACK_PARTS}
        kind, slew, load, passed, charge = row["kind"], row["slew"], row["load"], row["passed"], row["charge"]
        moved = row["moved"]
    except (KeyError, TypeError):
        raise ReportError(f"{where}: a point row lacks a field") from None
    if kind not in POINT_KINDS or not finite(slew) or not finite(load) or charge not in CHARGES \
            or (moved is not True and moved is not False) \
            or passed is not all(figure.passed for figure in parts["figures"].values()) \
            or charge != playback.charge({part: list(found.values()) for part, found in parts.items()}):
        raise ReportError(f"{where}: garbled point row")
    for name, figure in parts["figures"].items():
        if abs(parts["waveform"][name].error_ps + parts["receiver"][name].error_ps - figure.error_ps) \
                > SUM_TOLERANCE_PS:
            raise ReportError(f"{where}: the two parts of the {name} error do not add up to it")
    return parts


def played_points(label: str, summaries: list[dict]) -> list[dict]:
    """Every point row of a run with its cell, group and figures; a missing or garbled field fails."""
    if not summaries:
        raise ReportError(f"{label}: no playback results")
    found = []
    for summary in summaries:
        try:
            cell, corner, flavour, groups = summary["cell"], summary["corner"], summary["flavour"], summary["groups"]
            rounds = summary["playback_rounds"]
        except (KeyError, TypeError):
            raise ReportError(f"{label}: a cell's playback results lack a field") from None
        suffix = f"_ASAP7_75t_{flavour}"
        if not isinstance(cell, str) or not cell.endswith(suffix):
            raise ReportError(f"{label}: cell {cell!r} is not of flavour {flavour}")
        where = f"{label}: {cell} at {corner}"
        if not isinstance(rounds, int) or isinstance(rounds, bool) or rounds < 0:
            raise ReportError(f"{where} has playback_rounds {rounds!r}")
        if not isinstance(groups, list) or not groups:
            raise ReportError(f"{where} holds no timing group")

        for group in groups:
            try:
                fields = {name: group[name] for name in ("group", "related_pin", "timing_sense", "when", "edge",
                                                         "points", "passed", "charge")}
            except (KeyError, TypeError):
                raise ReportError(f"{where}: a timing group lacks a field") from None
            named = f"{where} {fields['group']}"
            if fields["edge"] not in playback.EDGES or (fields["passed"] is not True and fields["passed"] is not False) \
                    or fields["charge"] not in CHARGES or not isinstance(fields["points"], list):
                raise ReportError(f"{named}: garbled timing group")
            rows = [(row, played_row(row, named)) for row in fields["points"]]
            if fields["passed"] is not all(row["passed"] for row, _ in rows):
                raise ReportError(f"{named}: 'passed' disagrees with its points")
            charges = {row["charge"] for row, _ in rows}
            if fields["charge"] != ("receiver" if "receiver" in charges else "waveform" if "waveform" in charges
                                    else ""):
                raise ReportError(f"{named}: 'charge' disagrees with its points")
            lacking = [kind for kind in POINT_KINDS[:3] if kind not in {row["kind"] for row, _ in rows}]
            if lacking:
                raise ReportError(f"{named} has no {lacking[0]} point")
            found += [{"cell": cell, "base": cell[:-len(suffix)], "corner": corner, "flavour": flavour,
                       "group": group, "row": row, "parts": parts} for row, parts in rows]
    return found


def worst_played(points: list[dict], part: str = "figures") -> tuple[playback.Figure, dict]:
    """The figure of one part that uses most of its bound, as the playback verdict picks it, and its point."""
    candidates = [(figure, point) for point in points for figure in point["parts"][part].values()]
    chosen = playback.worst([figure for figure, _ in candidates])
    return next((figure, point) for figure, point in candidates if figure is chosen)


def played_entry(figure: playback.Figure, point: dict) -> str:
    parts, row = point["parts"], point["row"]
    when = point["group"]["when"] or "default"
    return table_text(f"{figure.name} {figure.error_ps:+.2f} of {figure.allowed_ps:.2f} ps (waveform "
                      f"{parts['waveform'][figure.name].error_ps:+.2f}, receiver "
                      f"{parts['receiver'][figure.name].error_ps:+.2f}), {point['flavour']} "
                      f"{point['group']['related_pin']} {when}, {row['slew']:.4g} ps, {row['load']:.4g} fF")


def part_entry(figure: playback.Figure, point: dict) -> str:
    """One part's figure with its share of the bound and where it was found."""
    row = point["row"]
    return table_text(f"{figure.name} {figure.error_ps:+.2f} of {figure.allowed_ps:.2f} ps "
                      f"({playback.miss(figure):.0%}), {point['base']} {point['group']['group']}, {row['point']} "
                      f"point, {row['slew']:.4g} ps, {row['load']:.4g} fF")


def ecsm_report(parts: list[tuple[str, list[dict], str, str | None]], note: str = "") -> str:
    """The playback report of each run, `parts` holding its (label, results, command, commit)."""
    if not parts:
        raise ReportError("no playback run to report")
    sections = []
    for label, summaries, command, run_commit in parts:
        sections += ecsm_section(label, summaries, f"The run `{command}`" + (f" at {run_commit}" if run_commit else ""))

    lines = ["# ECSM playback", "",
             f"Generated by `python3 -m baselinedrift.cli ecsm-report` at commit {commit()} from the playback results "
             "of the runs named in each section.", "",
             "Each timing group and output edge of every written cell is played back at three off-grid points, each "
             "the geometric centre of its grid cell in both axes: in the first slew and the first load interval, in "
             "the grid cell below the middle node, and in the last grid cell. A default arc of a pin with more than "
             "one state is also played back at the centre of every grid cell whose four nodes do not all take their "
             "waveform from the same state (the state-change cells). Where the centre of a first or state-change "
             "point's load interval lies at or below the receiver's first ECSM value, the point moves to the centre "
             "of the part of the interval above that value.", "",
             "At each point the waveform an ECSM reader builds for an INVx1 receiver of the same flavour and corner "
             "drives that receiver as a PWL source. The make-up capacitor is the point's load less the receiver's "
             "first `ecsm_capacitance`, so the fractions up to 50% are interpolated at the point's load, and those "
             "above 50% at the make-up capacitor plus the receiver's second value, shifted to join the lower part at "
             "50%. Each value is taken at the transition that the driver's table gives at its load. Beside it the "
             "same receiver is driven by the real driver netlist with the make-up capacitor. The receiver delay "
             "(receiver input to output, 50% to 50%) and the receiver output arrival (driver input to receiver "
             "output) of the two must agree within 5% or 2 ps, whichever is larger.", "",
             "The same transient also runs the driver into the make-up capacitor and the receiver model itself (the "
             "first value up to the receiver's delay threshold and the second past it), which splits each error "
             "into two parts that add up to it. The waveform part is playback against that capacitor run. The "
             "receiver part is the capacitor run against the real receiver, so it shows how well the ECSM receiver "
             "model stands for the receiver. A receiver part outside its bound is a miss of INVx1's receiver model "
             "and fails the check, whatever the whole error, and so is a missed figure whose receiver part uses at "
             "least as much of its bound as its waveform part. Any other miss is charged to the waveform, whose set "
             "is then left out of the merged ECSM library. A fourth circuit drives the make-up capacitor plus "
             "INVx1's NLDM pin capacitance, whose figures against the real receiver are the NLDM part, the receiver "
             "part that the NLDM capacitance alone would give. It is reported and gates nothing, and where it lies "
             "outside its bound the corner stands on `signoff/pending` as an unmet figure of the NLDM format.", "",
             "Where a default arc misses at a state-change cell, the timing group of the state that sets its delay "
             "there is played at the same point. Where that group misses too, the point's slew and load become grid "
             "lines (at most twice, with the refinement by check points), and every point is played again. Where it "
             "passes, the miss is the blend of two states' waveforms, which a finer grid does not mend, and the "
             "group is left out as it stands.", "",
             "Each table entry is the figure that uses most of its bound at its kind of point, over the flavours and "
             "timing groups of the cell kind. It gives the error of playback against the real driver with its "
             "bound, the waveform and receiver parts in ps, and where it was found (flavour, related pin, `when`, "
             "slew and load).", ""]
    if note:
        lines += [note, ""]
    return "\n".join(lines + sections)


def ecsm_section(label: str, summaries: list[dict], run_text: str) -> list[str]:
    points = played_points(label, summaries)
    corners = list(dict.fromkeys(point["corner"] for point in points))
    bases = list(dict.fromkeys(point["base"] for point in points))
    flavours = list(dict.fromkeys(point["flavour"] for point in points))
    groups = [(summary, group) for summary in summaries for group in summary["groups"]]
    missed = [(summary, group) for summary, group in groups if not group["passed"]]
    left_out = {(summary["corner"], summary["cell"], group["related_pin"], group["timing_sense"], group["when"])
                for summary, group in missed}
    kinds = {kind: sum(point["row"]["kind"] == kind for point in points) for kind in POINT_KINDS}
    moved = {kind: sum(point["row"]["kind"] == kind and point["row"]["moved"] for point in points)
             for kind in ("first", "change")}
    rounds = {}
    for summary in summaries:
        if summary["playback_rounds"]:
            rounds[summary["playback_rounds"]] = rounds.get(summary["playback_rounds"], 0) + 1
    refined = str(sum(rounds.values()))
    if rounds:
        refined += " (" + ", ".join(f"{count} in {number} round{'s' if number > 1 else ''}"
                                    for number, count in sorted(rounds.items())) + ")"

    own = [point["row"]["own_state"] for point in points if point["row"]["kind"] == "change"
           and not point["row"]["passed"]]
    if any(not isinstance(verdict, dict) or not isinstance(verdict.get("passed"), bool) for verdict in own):
        raise ReportError(f"{label}: a state-change cell that missed lacks the verdict of its state's own group")
    blends = sum(verdict["passed"] for verdict in own)
    refinable = len(own) - blends

    # counts
    lines = [f"## {label}", "",
             f"{run_text} played back {len(groups)} timing groups and edges of {len(summaries)} cells in "
             f"{', '.join(flavours)} at {', '.join(corners)}.", "",
             "| played | count |", "|---|---|",
             f"| timing groups and edges | {len(groups)} |",
             f"| first points | {kinds['first']} |",
             f"| first points moved above the receiver's first value | {moved['first']} |",
             f"| inner points | {kinds['inner']} |",
             f"| last points | {kinds['last']} |",
             f"| state-change cells | {kinds['change']} |",
             f"| state-change cells moved above the receiver's first value | {moved['change']} |",
             f"| timing groups and edges that missed, whose waveform sets are left out | {len(missed)} |",
             f"| timing groups with a waveform set left out | {len(left_out)} |",
             f"| state-change cells that missed where the state's own group passes (the blend) | {blends} |",
             f"| state-change cells that missed where it misses too (refined) | {refinable} |",
             f"| cells refined by playback | {refined} |", ""]

    # worst receiver parts, with the ECSM receiver model and with the NLDM capacitance
    figure, point = worst_played(points, "receiver")
    lines += [f"The largest receiver part used {playback.miss(figure):.0%} of its bound, the {figure.name} of "
              f"{point['cell']} {point['group']['group']} at {point['corner']} ({point['row']['point']} point, "
              f"{point['row']['slew']:.4g} ps, {point['row']['load']:.4g} fF), {figure.error_ps:+.2f} ps against "
              f"{figure.allowed_ps:.2f} ps.", "",
              "The worst receiver part of each corner and flavour with INVx1's ECSM receiver model, and the worst NLDM "
              "part, which the NLDM pin capacitance alone gives in its place:", "",
              "| corner | flavour | receiver part, ECSM receiver model | NLDM part, NLDM pin capacitance |",
              "|---|---|---|---|"]
    for corner in corners:
        for flavour in flavours:
            chosen = [point for point in points if point["corner"] == corner and point["flavour"] == flavour]
            if chosen:
                lines.append(f"| {corner} | {flavour} | " + " | ".join(
                    part_entry(*worst_played(chosen, part)) for part in ("receiver", "nldm")) + " |")
    lines.append("")

    # worst figure per point kind
    for corner in corners:
        lines += [f"### {corner}", "",
                  "| cell | output edge | first point | inner point | last point | state-change cells |",
                  "|---|---|---|---|---|---|"]
        for base in bases:
            for edge in playback.EDGES:
                chosen = [point for point in points if point["corner"] == corner and point["base"] == base
                          and point["group"]["edge"] == edge]
                if not chosen:
                    raise ReportError(f"{label}: no playback of {base} {edge} at {corner}")
                entries = []
                for kind in POINT_KINDS:
                    of_kind = [point for point in chosen if point["row"]["kind"] == kind]
                    entries.append(played_entry(*worst_played(of_kind)) if of_kind else "none")
                lines.append(f"| {base} | {edge} | " + " | ".join(entries) + " |")
        lines.append("")

    # misses
    lines += ["### Timing groups that missed", ""]
    if not missed:
        return lines + ["Every timing group and edge passed.", ""]
    lines += ["| corner | cell | timing group and edge | worst figure | waveform part | receiver part | charged to |",
              "|---|---|---|---|---|---|---|"]
    for summary, group in missed:
        figure, point = worst_played([point for point in points if point["group"] is group])
        row, parts = point["row"], point["parts"]
        lines.append(f"| {summary['corner']} | {summary['cell']} | {table_text(group['group'])} | "
                     f"{row['point']} {figure.name} {figure.error_ps:+.2f} of {figure.allowed_ps:.2f} ps at "
                     f"{row['slew']:.4g} ps, {row['load']:.4g} fF | {parts['waveform'][figure.name].error_ps:+.2f} ps "
                     f"| {parts['receiver'][figure.name].error_ps:+.2f} ps | {group['charge']} |")
    lines.append("")
    return lines
