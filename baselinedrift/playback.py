"""ECSM playback: a receiver driven by the interpolated ECSM waveform against the same receiver on the real driver."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import arcs, cache, characterise, decks, ecsm, kit as kits, limits, liberty, measure, spice, tables
from .errors import BaselinedriftError
from .logic import State
from .spice import Job, Point, Unsettled

RECEIVER = "INVx1"
EDGES = ("rise", "fall")            # the driver's output edge
FIGURES = ("delay", "arrival")      # receiver delay, and receiver output arrival from the driver input
WINDOW_FLOOR_PS = 50.0
ZERO_TOLERANCE_PS = 0.01            # the driver input's measured threshold crossing against time zero


class PlaybackError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    reference_ps: float
    playback_ps: float
    error_ps: float
    error_pct: float
    allowed_ps: float
    passed: bool


def compare(name: str, reference_ps: float, playback_ps: float, percent: float = limits.CHECK_PERCENT,
            floor: float = limits.CHECK_FLOOR_PS) -> Figure:
    """Playback against the reference run, within `percent` of the reference or `floor` ps, the larger."""
    reference_ps = measure.check_number(reference_ps, f"reference {name}")
    playback_ps = measure.check_number(playback_ps, f"playback {name}")
    error = playback_ps - reference_ps
    allowed = max(percent / 100.0 * abs(reference_ps), floor)
    error_pct = 100.0 * error / abs(reference_ps) if reference_ps != 0.0 else math.copysign(math.inf, error)
    return Figure(name, reference_ps, playback_ps, error, error_pct, allowed, abs(error) <= allowed)


def miss(figure: Figure) -> float:
    """How far a figure uses its bound: 1 is at the bound."""
    return abs(figure.error_ps) / figure.allowed_ps


def worst(figures: list[Figure]) -> Figure:
    """The figure that uses most of its bound; the first of equal ones."""
    if not figures:
        raise PlaybackError("no playback figure to judge")
    chosen = figures[0]
    for figure in figures[1:]:
        if miss(figure) > miss(chosen):
            chosen = figure
    return chosen


def points(index_1, index_2) -> list[tuple[str, float, float]]:
    """The two off-grid points: inside the grid cell below the middle node, and inside the last grid cell.

    Each is the geometric centre of its cell in both axes.
    """
    chosen = []
    for name, pick in (("inner", lambda axis: len(axis) // 2), ("last", lambda axis: len(axis) - 1)):
        coordinates = []
        for axis_name, axis in (("index_1", index_1), ("index_2", index_2)):
            if len(axis) < 3:
                raise PlaybackError(f"{axis_name} {list(axis)} has fewer than three values")
            upper = pick(axis)
            coordinates.append(math.sqrt(axis[upper - 1] * axis[upper]))
        chosen.append((name, coordinates[0], coordinates[1]))
    return chosen


def first_cell(least_load: float):
    """A point picker for probes: the centre of the first grid cell.

    Where the first load interval centres below `least_load` (fF), which must exceed the receiver's own
    input capacitance, the first load interval above it is taken instead.
    """
    def where(index_1, index_2):
        loads = [math.sqrt(low * high) for low, high in zip(index_2, index_2[1:])]
        load = next((load for load in loads if load >= least_load), None)
        if load is None:
            raise PlaybackError(f"no load interval of {list(index_2)} centres above {least_load:g} fF")
        return [("first", math.sqrt(index_1[0] * index_1[1]), load)]
    return where


def shape_time(shape: arcs.Shape, share: float) -> float:
    """The time, in units of the slew, at which the rising driver waveform reaches `share` of the supply."""
    if not 0.0 < share < 1.0:
        raise PlaybackError(f"share {share} of the supply lies outside (0, 1)")
    return float(np.interp(share, shape.voltages, shape.times))


def input_direction(state: State, edge: str) -> str:
    """The input edge that makes the output edge `edge` in this state."""
    if state.sense == "positive_unate":
        return edge
    if state.sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise PlaybackError(f"state {state.label()} has sense {state.sense}")


def other(edge: str) -> str:
    return "fall" if measure.check_direction(edge) == "rise" else "rise"


# The receiver

@dataclass(frozen=True)
class Receiver:
    cell: str
    netlist: Path
    ports: object
    rise_capacitance: float     # fF, of its input pin as our Liberty writes it
    fall_capacitance: float
    load: float                 # fF, the smallest load of its grid

    def capacitance(self, edge: str) -> float:
        return self.rise_capacitance if measure.check_direction(edge) == "rise" else self.fall_capacitance


def receiver(config, item) -> Receiver:
    """The INVx1 of the flavour and corner, with its pin capacitance and grid from our own Liberty file."""
    path = config.build_dir / "cells" / item.setting.corner / item.setting.flavour / f"{item.cell}.lib"
    if not path.is_file():
        raise PlaybackError(f"{path}: no Liberty of the receiver {item.cell}, whose pin capacitance playback needs")
    cell = liberty.cell(liberty.read(path), item.cell, str(path))
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise PlaybackError(f"{item.cell}: a receiver needs one input and one output")
    pin = cell.inputs[0]
    if pin not in cell.rise_capacitance or pin not in cell.fall_capacitance:
        raise PlaybackError(f"{path}: pin {pin} has no rise_capacitance or fall_capacitance")
    grids = {tuple(table.index_2) for arc in cell.arcs for table in arc.tables.values()}
    if len(grids) != 1:
        raise PlaybackError(f"{path}: the receiver's tables use {len(grids)} load grids, expected one")
    return Receiver(item.cell, item.netlist, item.ports, cell.rise_capacitance[pin], cell.fall_capacitance[pin],
                    grids.pop()[0])


# One deck per arc, corner and edge

@dataclass
class Case:
    """One off-grid point of a deck, with the state that sets the arc's delay there."""
    name: str
    state: State
    slew: float                 # ps
    load: float                 # fF, the whole load of the driver output
    times: list[float]          # ps, the interpolated waveform from the input's threshold crossing
    window: float               # ps, after the driver input's threshold crossing


@dataclass
class PlaybackJob(Job):
    name: str
    setting: arcs.Setting
    cell: str
    netlist: Path
    port_order: list[str]
    inputs: list[str]
    output: str
    edge: str
    fractions: list[float]
    receiver: Receiver
    cases: list[Case]
    points: list[Point] = field(default_factory=list)

    def __post_init__(self):
        self.includes = [self.setting.model_card, self.netlist, self.setting.osdi]
        if self.receiver.netlist.resolve() != self.netlist.resolve():
            self.includes.insert(2, self.receiver.netlist)
        self.init = [f"osdi {self.setting.osdi}", "set num_threads=1"]
        pins = {case.state.pin for case in self.cases}
        if len(pins) != 1:
            raise PlaybackError(f"{self.name}: cases toggle {sorted(pins)}, expected one pin")
        self.pin = pins.pop()
        self.points = [self.point(index) for index in range(len(self.cases))]

    def timing(self, case: Case) -> dict[str, float]:
        """Times (s) of one case: the driver input's start, its threshold crossing, the wave's start and the stop."""
        state = case.state
        direction = input_direction(state, self.edge)
        level = self.setting.thresholds.input_level(direction)
        share = level if direction == "rise" else 1.0 - level
        crossing = case.slew * shape_time(self.setting.shape, share)
        window = case.window
        # the played wave may start ahead of the driver input's crossing, but never before the run
        start = ecsm.pwl(self.fractions, case.times, self.edge, self.setting.vdd, 0.0)[0][0] / arcs.PICO
        t1 = max(0.1 * window, 0.05 * window - start - crossing)
        zero = t1 + crossing
        # every wave sits at its rail until `quiet`
        quiet = 0.5 * min(t1, zero + start)
        return {"t1": t1 * arcs.PICO, "zero": zero * arcs.PICO, "stop": (zero + window) * arcs.PICO,
                "step": window / self.setting.window_steps * arcs.PICO, "quiet": quiet * arcs.PICO}

    def point(self, index: int, attempt: int = 0) -> Point:
        case = self.cases[index]
        timing = self.timing(case)
        extra = case.load - self.receiver.capacitance(self.edge)
        if not extra > 0.0:
            raise PlaybackError(f"{self.name} {case.name}: load {case.load:g} fF is not above the receiver's "
                                f"{self.receiver.capacitance(self.edge):g} fF")
        params = {"slew": case.slew * arcs.PICO, "t1": timing["t1"], "cextra": extra * arcs.FEMTO}
        direction = input_direction(case.state, self.edge)
        side = dict(case.state.side)
        for pin in self.inputs:
            name = pin.lower()
            if pin == self.pin:
                params[f"base_{name}"], params[f"toggle_{name}"] = (0.0, 1.0) if direction == "rise" else (1.0, -1.0)
            else:
                params[f"base_{name}"], params[f"toggle_{name}"] = float(side[pin]), 0.0
        pairs = ecsm.pwl(self.fractions, case.times, self.edge, self.setting.vdd, timing["zero"])
        for position, (time, _) in enumerate(pairs):
            params[f"tp{position}"] = time
        step, stop = timing["step"], timing["stop"]
        return Point(index=index, params=params, analysis=[f"tran {step!r} {stop!r} 0 {step!r}"],
                     vectors=self.vectors(), stop=stop, attempt=attempt)

    def vectors(self) -> list[str]:
        return [f"v({self.pin.lower()})", f"v({self.output.lower()})", "v(play_in)", "v(ref_out)", "v(play_out)"]

    def retry(self, point: Point) -> Point:
        self.cases[point.index].window *= 2
        return self.point(point.index, point.attempt + 1)

    def circuit(self) -> str:
        setting = self.setting
        count = len(self.fractions) + 2
        playback = ["VPLAY play_in 0 pwl("]
        levels = [0.0] + list(self.fractions) + [1.0]
        for position, level in enumerate(levels):
            share = level if self.edge == "rise" else 1.0 - level
            playback.append(f"+ {{tp{position}}} {{vdd*{share:.9g}}}")
        playback.append("+ )")
        includes = [f'.include "{path.resolve()}"' for path in self.includes[1:-1]]
        return decks.template("playback").substitute(
            cell=self.cell, corner=f"{setting.corner} {setting.flavour}", edge=self.edge,
            model_card=setting.model_card, includes="\n".join(includes), temperature=f"{setting.temperature:g}",
            vdd=f"{setting.vdd:g}", creceiver=f"{self.receiver.load * arcs.FEMTO!r}",
            levels=" ".join(f"base_{pin.lower()}=0 toggle_{pin.lower()}=0" for pin in self.inputs),
            times=" ".join(f"tp{position}={position + 1}e-12" for position in range(count)),
            sources="\n".join(arcs.source(pin, setting.shape) for pin in self.inputs),
            nodes=" ".join(port.lower() for port in self.port_order), output=self.output.lower(),
            reference_receiver=instance("XR1", self.receiver, self.output.lower(), "ref_out"),
            playback_source="\n".join(playback),
            playback_receiver=instance("XR2", self.receiver, "play_in", "play_out"))

    def measure(self, point: Point, vectors: dict) -> dict:
        setting = self.setting
        case = self.cases[point.index]
        timing = self.timing(case)
        time = vectors["time"]
        vdd = setting.vdd
        stop = float(time[-1])
        driven, driver_out = vectors[f"v({self.pin.lower()})"], vectors[f"v({self.output.lower()})"]
        played, reference_out, playback_out = vectors["v(play_in)"], vectors["v(ref_out)"], vectors["v(play_out)"]

        # time zero is where the driver input crosses its threshold, and the run must agree
        direction = input_direction(case.state, self.edge)
        crossing = measure.crossing(time, driven, setting.thresholds.input_level(direction) * vdd, direction, 0.0)
        if abs(crossing - timing["zero"]) > ZERO_TOLERANCE_PS * arcs.PICO:
            raise measure.MeasureError(f"{self.name} {case.name}: the driver input crosses its threshold at "
                                       f"{crossing:.6g} s, not at time zero {timing['zero']:.6g} s")

        start_rail = 0.0 if self.edge == "rise" else vdd
        tolerance = setting.settle_tolerance
        for name, vector, rail in (("driver output", driver_out, start_rail), ("played wave", played, start_rail),
                                   ("reference receiver", reference_out, vdd - start_rail),
                                   ("playback receiver", playback_out, vdd - start_rail)):
            if not measure.settled(time, vector, timing["quiet"], rail, vdd, tolerance):
                raise measure.MeasureError(f"{self.name} {case.name}: {name} is not at its rail before the edge")
            if not measure.settled(time, vector, stop, vdd - rail, vdd, tolerance):
                raise Unsettled(f"{name} not within {tolerance:.0%} of its rail at the end")

        result = {"zero": crossing}
        for run, wave, out in (("reference", driver_out, reference_out), ("playback", played, playback_out)):
            result[f"{run}_delay"], result[f"{run}_arrival"] = receiver_figures(
                time, wave, out, zero=crossing, edge=self.edge, vdd=vdd, thresholds=setting.thresholds, end=stop)
        return result


def receiver_figures(time, wave, out, *, zero: float, edge: str, vdd: float, thresholds: measure.Thresholds,
                     end: float) -> tuple[float, float]:
    """Receiver delay and receiver output arrival (s) of one run.

    The receiver's input `wave` makes the edge `edge` and its inverting output `out` the other one. The
    delay runs from the input's threshold crossing to the output's, the arrival from time zero, the
    driver input's crossing, to the output's.
    """
    found = measure.edge(time, wave, out, vdd=vdd, start=0.0, end=end, input_direction=edge,
                         output_direction=other(edge), thresholds=thresholds)
    return found.delay, found.output_time - measure.check_number(zero, "zero")


def instance(name: str, receiver: Receiver, into: str, out: str) -> str:
    nets = {"VDD": "vdd", "VSS": "vss", receiver.ports.inputs[0]: into, receiver.ports.outputs[0]: out}
    missing = [port for port in receiver.ports.order if port not in nets]
    if missing:
        raise PlaybackError(f"{receiver.cell}: port {missing[0]} is neither supply, input nor output")
    return f"{name} {' '.join(nets[port] for port in receiver.ports.order)} {receiver.cell}"


# Jobs of a whole build

def group_key(item, arc, edge: str) -> str:
    """A timing group and output edge without spaces, as the pending list's keys need."""
    when = (arc.when or "default").replace(" ", "")
    return (f"{item.setting.corner}/{item.setting.flavour}/{item.cell}/{arc.related_pin}->{arc.output}/"
            f"{arc.timing_sense}/{when}/{edge}")


def pending_key(key: str) -> str:
    return f"baselinedrift-own:check:playback:{key}"


def file_arcs(path: Path, cell: str) -> dict[tuple, liberty.Arc]:
    """The timing groups of one cell's ECSM file by (related pin, sense, when)."""
    if not path.is_file():
        raise PlaybackError(f"{path}: no ECSM file of {cell}")
    found = {}
    for arc in liberty.cell(liberty.read(path), cell, str(path)).arcs:
        key = (arc.related_pin, arc.timing_sense, arc.when)
        if key in found:
            raise PlaybackError(f"{path}: two timing groups {key}")
        found[key] = arc
    return found


def cases(item, arc, written: dict[tuple, liberty.Arc], edge: str, where=points) -> tuple[list[float], list[Case]]:
    """The fractions and the cases of one arc and edge, from the ECSM file, at the points that `where` picks."""
    group = written.get((arc.related_pin, arc.timing_sense, arc.when))
    if group is None:
        raise PlaybackError(f"{item.key}: the ECSM file has no timing group {arc.label()}")
    kind = ecsm.TRANSITIONS[edge]
    waveforms = group.waveforms.get(kind)
    if waveforms is None:
        raise PlaybackError(f"{item.key} {arc.label()}: {kind} has no ECSM waveform set")
    table = group.tables[kind]
    found = []
    for name, slew, load in where(table.index_1, table.index_2):
        state = arc.states[0]
        if len(arc.states) > 1:
            state = ecsm.slowest([(state, state_delay(item, written, state, edge, slew, load))
                                  for state in arc.states])
        times = ecsm.interpolate(waveforms, table.index_1, table.index_2, slew, load)
        span = ecsm.pwl(waveforms.fractions, times, edge, 1.0, 0.0)
        window = max(2.0 * span[-1][0] / arcs.PICO, 0.0) + WINDOW_FLOOR_PS
        found.append(Case(name, state, slew, load, times, window))
    return waveforms.fractions, found


def state_delay(item, written, state: State, edge: str, slew: float, load: float) -> float:
    """A state's delay (ps) at an off-grid point, from its own timing group in the file."""
    group = written.get((state.pin, state.sense, state.when()))
    if group is None:
        raise PlaybackError(f"{item.key}: the ECSM file has no timing group for state {state.label()}")
    table = group.tables[ecsm.DELAYS[edge]]
    return tables.interpolate(table.index_1, table.index_2, table.values, slew, load)


def jobs(config, plans, where=points) -> list[tuple[object, object, str, PlaybackJob]]:
    """(plan, arc, edge, job) for every arc and edge of every cell that passed its checks."""
    receiver_plans = {(item.setting.corner, item.setting.flavour): item for item in plans
                      if item.cell == kits.full_name(RECEIVER, item.setting.flavour)}
    receivers = {}
    found = []
    for item in plans:
        corner, flavour = item.setting.corner, item.setting.flavour
        if not characterise.passed_checks(config, corner, flavour, item.cell):
            continue
        if (corner, flavour) not in receiver_plans:
            raise PlaybackError(f"playback needs {RECEIVER} of flavour {flavour} at {corner} as its receiver, "
                                "and it is not configured")
        if (corner, flavour) not in receivers:
            receivers[(corner, flavour)] = receiver(config, receiver_plans[(corner, flavour)])
        by_group = file_arcs(characterise.ecsm_path(config, corner, flavour, item.cell), item.cell)
        for position, arc in enumerate(item.arcs):
            for edge in EDGES:
                fractions, chosen = cases(item, arc, by_group, edge, where)
                job = PlaybackJob(f"{item.key}/playback/a{position}/{edge}", item.setting, item.cell, item.netlist,
                                  item.ports.order, item.ports.inputs, arc.output, edge, fractions,
                                  receivers[(corner, flavour)], chosen)
                found.append((item, arc, edge, job))
    return found


def digest(config, plans) -> str:
    definition = {"thresholds": {item.key: vars(item.setting.thresholds) for item in plans},
                  "settle_tolerance": config.settle_tolerance, "window_steps": config.window_steps}
    sources = [Path(__file__), Path(ecsm.__file__), Path(measure.__file__), Path(tables.__file__)]
    return cache.definition_digest(definition, sources)


def judge(item, arc, edge, job, values) -> dict:
    """The figures of one arc and edge at both points."""
    rows = []
    for index, case in enumerate(job.cases):
        value = values.get(index)
        if value is None:
            raise PlaybackError(f"{job.name}: no result for point {index}")
        missing = [f"{run}_{name}" for run in ("reference", "playback") for name in FIGURES
                   if f"{run}_{name}" not in value]
        if missing:
            raise PlaybackError(f"{job.name}: point {index} lacks {missing[0]}")
        figures = [compare(name, value[f"reference_{name}"] / arcs.PICO, value[f"playback_{name}"] / arcs.PICO)
                   for name in FIGURES]
        rows.append({"point": case.name, "slew": case.slew, "load": case.load, "state": case.state.label(),
                     "figures": [asdict(figure) for figure in figures],
                     "passed": all(figure.passed for figure in figures)})
    return {"arc": arc.label(), "related_pin": arc.related_pin, "timing_sense": arc.timing_sense, "when": arc.when,
            "edge": edge, "key": group_key(item, arc, edge), "points": rows,
            "passed": all(row["passed"] for row in rows)}


def run(config, kit: kits.Kit, report=print, where=points, write=True) -> list[dict]:
    """Plays back every arc and edge of every written cell, and writes one result file per cell."""
    plans = characterise.plan(config, kit)
    characterise.run_logic(plans, config, characterise.digest(config, plans), lambda line: None)
    found = jobs(config, plans, where)
    results = spice.run_jobs([job for _, _, _, job in found], workers=config.worker_count(),
                             cache_dir=config.cache_dir, digest=digest(config, plans), keep_raw=config.keep_raw,
                             settle_retries=config.settle_retries, report=report)
    by_cell = {}
    for item, arc, edge, job in found:
        by_cell.setdefault(item.key, (item, []))[1].append(judge(item, arc, edge, job, results[job.name]))
    summaries = []
    for key, (item, groups) in by_cell.items():
        summary = {"cell": item.cell, "corner": item.setting.corner, "flavour": item.setting.flavour,
                   "passed": all(group["passed"] for group in groups), "groups": groups}
        if write:
            path = result_path(config, item.setting.corner, item.setting.flavour, item.cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(summary, indent=1) + "\n")
        summaries.append(summary)
    return summaries


def result_path(config, corner: str, flavour: str, cell: str) -> Path:
    return config.build_dir / "playback" / corner / flavour / f"{cell}.json"


# Verdict lines

def group_line(group: dict) -> str:
    parts = []
    for row in group["points"]:
        for figure in row["figures"]:
            name = "receiver delay" if figure["name"] == "delay" else "arrival"
            parts.append(f"{row['point']} {name} {figure['reference_ps']:.2f}/{figure['playback_ps']:.2f} ps "
                         f"({figure['error_ps']:+.2f} ps, allowed {figure['allowed_ps']:.2f})")
    line = f"{'pass' if group['passed'] else 'FAIL'} {group['key']}: " + ", ".join(parts)
    return line if group["passed"] else line + "; a figure lies outside its bound"


def verdict(summaries: list[dict], pending: dict[str, str], report=print) -> bool:
    """One line per timing group and edge, the worst figure, and whether every group passed.

    A group that misses must also stand on the pending list, and it fails either way.
    """
    figures = []
    passed = True
    for summary in summaries:
        for group in summary["groups"]:
            report(group_line(group))
            for row in group["points"]:
                figures += [(Figure(**figure), group["key"], row["point"]) for figure in row["figures"]]
            if not group["passed"]:
                passed = False
                if pending_key(group["key"]) not in pending:
                    report(f"FAIL {group['key']}: its ECSM is left out, but it is not on the pending list as "
                           f"{pending_key(group['key'])}")
    if not figures:
        report("FAIL no playback figure was read")
        return False
    chosen = worst([figure for figure, _, _ in figures])
    key, point = next((key, point) for figure, key, point in figures if figure is chosen)
    name = "receiver delay" if chosen.name == "delay" else "receiver output arrival"
    report(f"worst playback error: {key} {point} point, {name} {chosen.error_ps:+.3f} ps "
           f"({chosen.error_pct:+.2f}%), allowed {chosen.allowed_ps:.3f} ps")
    groups = sum(len(summary["groups"]) for summary in summaries)
    failed = sum(not group["passed"] for summary in summaries for group in summary["groups"])
    report(f"playback: {'pass' if passed else 'FAIL'}, {groups - failed} of {groups} timing groups and edges "
           f"within {limits.CHECK_PERCENT:g}% or {limits.CHECK_FLOOR_PS:g} ps")
    return passed


def read_results(config, corner: str, flavour: str, cell: str) -> dict:
    """One cell's playback results; a missing or garbled file, or a group without its fields, fails."""
    path = result_path(config, corner, flavour, cell)
    try:
        summary = json.loads(path.read_text())
    except OSError:
        raise PlaybackError(f"{path}: no playback results for {cell} at {corner}") from None
    except ValueError as error:
        raise PlaybackError(f"{path}: garbled playback results ({error})") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("groups"), list) or not summary["groups"]:
        raise PlaybackError(f"{path}: playback results hold no timing group")
    for group in summary["groups"]:
        if not isinstance(group, dict):
            raise PlaybackError(f"{path}: a timing group is not a table of fields")
        for name in ("arc", "related_pin", "timing_sense", "when", "edge", "key", "points", "passed"):
            if name not in group:
                raise PlaybackError(f"{path}: a timing group lacks {name!r}")
        if group["passed"] is not True and group["passed"] is not False:
            raise PlaybackError(f"{path}: 'passed' is {group['passed']!r}")
        if group["edge"] not in EDGES:
            raise PlaybackError(f"{path}: edge {group['edge']!r} is neither rise nor fall")
    return summary


def load_results(config) -> list[dict]:
    """The result files of every configured corner, flavour and written cell; a missing one fails."""
    cells = [(corner, flavour, kits.full_name(base, flavour)) for corner in config.corners
             for flavour in config.flavours for base in config.cells]
    summaries = []
    for corner, flavour, cell in cells:
        if not characterise.passed_checks(config, corner, flavour, cell):
            continue
        summary = read_results(config, corner, flavour, cell)
        summaries.append(summary)
    return summaries


def missed_groups(config, corner: str, flavour: str, cell: str) -> set[tuple]:
    """(related pin, sense, when, transition table) of each timing group and edge of a cell that missed playback."""
    return {(group["related_pin"], group["timing_sense"], group["when"], ecsm.TRANSITIONS[group["edge"]])
            for group in read_results(config, corner, flavour, cell)["groups"] if not group["passed"]}


def leave_out_missed(config, corner: str, flavour: str, cells: list[str]):
    """The edit for liberty.merge of the cells' ECSM files that drops each waveform set that missed playback.

    Every cell's results are read here, ahead of the merge. Gives the edit and the number of sets it drops.
    """
    missed = {cell: missed_groups(config, corner, flavour, cell) for cell in cells}

    def edit(path: Path, text: str) -> str:
        if path.stem not in missed:
            raise PlaybackError(f"{path}: no playback results were read for {path.stem}")
        return ecsm.leave_out(text, path.stem, missed[path.stem], str(path)) if missed[path.stem] else text

    return edit, sum(len(groups) for groups in missed.values())
