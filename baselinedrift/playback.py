"""ECSM playback: a receiver driven by the interpolated ECSM waveform against the same receiver on the real driver."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import arcs, cache, characterise, decks, ecsm, kit as kits, leftout, limits, liberty, measure, spice, tables
from .errors import BaselinedriftError
from .logic import State
from .spice import Job, Point, Unsettled

RECEIVER = "INVx1"
EDGES = ("rise", "fall")            # the driver's output edge
FIGURES = ("delay", "arrival")      # receiver delay, and receiver output arrival from the driver input
WINDOW_FLOOR_PS = 50.0
ZERO_TOLERANCE_PS = 0.01            # the driver input's measured threshold crossing against time zero
# the reader's upper load and the moved points settle when a round changes them by less than this share
LOAD_TOLERANCE = 1e-3
LOAD_ROUNDS = 20
NLDM_KEY = "baselinedrift-own:unmet:nldm-receiver"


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


def centre(axis, upper: int) -> float:
    """The geometric centre of the interval of `axis` that ends at position `upper`."""
    return math.sqrt(axis[upper - 1] * axis[upper])


def points(index_1, index_2, first_value) -> list[tuple[str, float, float]]:
    """The three gated off-grid points, each the geometric centre of its grid cell in both axes.

    The first lies in the first slew and the first load interval, the inner one in the grid cell below the
    middle node, the last one in the last grid cell. `first_value(slew, load)` is the receiver's first
    ECSM value (fF) at a point, and where the first load interval centres below it the first point moves
    to the centre of the part of the interval above it, so that the interval that holds one receiver pin is
    always played.
    """
    for axis_name, axis in (("index_1", index_1), ("index_2", index_2)):
        if len(axis) < 3:
            raise PlaybackError(f"{axis_name} {list(axis)} has fewer than three values")
    slew = centre(index_1, 1)
    chosen = [("first", slew, playable_load(index_2, 1, slew, first_value, "first"))]
    for name, pick in (("inner", lambda axis: len(axis) // 2), ("last", lambda axis: len(axis) - 1)):
        chosen.append((name, centre(index_1, pick(index_1)), centre(index_2, pick(index_2))))
    return chosen


def playable_load(index_2, upper: int, slew: float, first_value, name: str) -> float:
    """The load of a point in the load interval that ends at position `upper`: its geometric centre, or
    where that lies at or below the receiver's first value, the centre of the part of the interval above
    that value, which stays inside the same grid cell.

    The first value depends on the load through the transition that reaches the receiver, so a moved point
    is found again from its own first value until it moves by less than LOAD_TOLERANCE.
    """
    top = index_2[upper]
    load = centre(index_2, upper)
    value = first_value(slew, load)
    if load > value:
        return load
    for _ in range(LOAD_ROUNDS):
        if not top > value:
            raise PlaybackError(f"{name}: the load interval up to {top:g} fF lies below the receiver's first "
                                f"value {value:g} fF, so no point of it can be played")
        moved = math.sqrt(value * top)
        value = first_value(slew, moved)
        if abs(moved - load) <= LOAD_TOLERANCE * moved and moved > value:
            return moved
        load = moved
    raise PlaybackError(f"{name}: the point above the receiver's first value did not settle in {LOAD_ROUNDS} rounds")


def change_cells(index_1, index_2, state_tables) -> list[tuple[str, float, float]]:
    """The centre of every grid cell whose four nodes do not all take their waveform from the same state.

    `state_tables` holds each state's delay table on the grid; a node takes the waveform of the state
    whose delay is largest there, the first of equal ones, as the ECSM writer does.
    """
    if len(state_tables) < 2:
        raise PlaybackError(f"{len(state_tables)} state tables, a default arc of several states needs two or more")
    stacked = [np.asarray(table, dtype=float) for table in state_tables]
    for table in stacked:
        if table.shape != (len(index_1), len(index_2)):
            raise PlaybackError(f"state table of shape {table.shape} on a {len(index_1)} by {len(index_2)} grid")
        if not np.all(np.isfinite(table)):
            raise PlaybackError("a state table holds a value that is not a finite number")
    chosen = [[ecsm.slowest([(state, float(table[row, column])) for state, table in enumerate(stacked)])
               for column in range(len(index_2))] for row in range(len(index_1))]
    found = []
    for row in range(1, len(index_1)):
        for column in range(1, len(index_2)):
            corners = {chosen[row - 1][column - 1], chosen[row - 1][column], chosen[row][column - 1],
                       chosen[row][column]}
            if len(corners) > 1:
                found.append((f"change {row - 1}/{column - 1}", centre(index_1, row), centre(index_2, column)))
    return found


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
    rise_capacitance: float     # fF, of its input pin as our NLDM Liberty writes it
    fall_capacitance: float
    load: float                 # fF, the smallest load of its grid
    models: dict                # ECSM's receiver model of its input pin by edge, from our ECSM file

    def capacitance(self, edge: str) -> float:
        return self.rise_capacitance if measure.check_direction(edge) == "rise" else self.fall_capacitance

    def parts(self, edge: str, transition: float) -> tuple[float, float]:
        """The first and second ECSM value (fF) of an input edge at the transition (ps) that reaches the pin."""
        model = self.models[measure.check_direction(edge)]
        first, second = (tables.interpolate_1d(model.index_1, row, transition) for row in model.values)
        if not first > 0.0 or not second > 0.0:
            raise PlaybackError(f"{self.cell}: the {edge} receiver model at {transition:g} ps gives {first:g} and "
                                f"{second:g} fF, not two positive capacitances")
        return first, second

    def share(self, edge: str) -> float:
        """The share of the swing at which the first part ends, the receiver's delay threshold."""
        return self.models[measure.check_direction(edge)].thresholds[0] / 100.0


def receiver(config, item) -> Receiver:
    """The INVx1 of the flavour and corner: its NLDM pin capacitance and grid from our own Liberty file, and its
    ECSM receiver model from our own ECSM file."""
    corner, flavour = item.setting.corner, item.setting.flavour
    path = config.build_dir / "cells" / corner / flavour / f"{item.cell}.lib"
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

    ecsm_file = characterise.ecsm_path(config, corner, flavour, item.cell)
    if not ecsm_file.is_file():
        raise PlaybackError(f"{ecsm_file}: no ECSM file of the receiver {item.cell}, whose receiver model playback "
                            "needs")
    models = liberty.cell(liberty.read(ecsm_file), item.cell, str(ecsm_file)).receivers.get(pin, {})
    for edge in EDGES:
        if edge not in models or len(models[edge].thresholds) != 2:
            raise PlaybackError(f"{ecsm_file}: pin {pin} of the receiver {item.cell} has no {edge} ecsm_capacitance "
                                "of two parts")
    return Receiver(item.cell, item.netlist, item.ports, cell.rise_capacitance[pin], cell.fall_capacitance[pin],
                    grids.pop()[0], models)


@dataclass(frozen=True)
class Loads:
    """What an ECSM reader makes of one point's load with its receiver, in fF and ps.

    The make-up capacitor is the point's load less the receiver's first value, so the fractions up to the
    receiver's delay threshold are read at the point's load itself, and those above it at the make-up
    capacitor plus the receiver's second value.
    """
    transition: float           # arriving at the point's load
    first: float
    makeup: float
    second: float
    upper: float
    upper_transition: float     # arriving at the upper load


def reader_loads(transition_at, receiver: Receiver, edge: str, load: float, where: str) -> Loads:
    """The loads an ECSM reader takes at one point; `transition_at(load)` is the driver's output transition (ps).

    The upper load is found again from the transition it gives until it moves by less than LOAD_TOLERANCE.
    """
    arriving = transition_at(load)
    first, second = receiver.parts(edge, arriving)
    makeup = load - first
    if not makeup > 0.0:
        raise PlaybackError(f"{where}: load {load:g} fF is not above the receiver's first value {first:g} fF, so the "
                            "reader's load would fall below its receiver")
    upper = makeup + second
    for _ in range(LOAD_ROUNDS):
        transition = transition_at(upper)
        second = receiver.parts(edge, transition)[1]
        moved = makeup + second
        if abs(moved - upper) <= LOAD_TOLERANCE * moved:
            return Loads(arriving, first, makeup, second, moved, transition)
        upper = moved
    raise PlaybackError(f"{where}: the reader's upper load did not settle within {LOAD_TOLERANCE:.1%} in "
                        f"{LOAD_ROUNDS} rounds")


def join(fractions, lower: list[float], upper: list[float], share: float) -> list[float]:
    """The waveform an ECSM reader plays: the times (ps) up to the receiver's delay threshold from the lower load,
    and those above it from the upper load, shifted to meet the lower part at the threshold."""
    matched = [position for position, fraction in enumerate(fractions) if math.isclose(fraction, share, abs_tol=1e-9)]
    if len(matched) != 1:
        raise PlaybackError(f"the fractions {list(fractions)} do not hold the receiver's delay threshold {share:g} "
                            "once")
    if not len(lower) == len(upper) == len(fractions):
        raise PlaybackError(f"{len(lower)} and {len(upper)} times for {len(fractions)} fractions")
    middle = matched[0]
    shift = lower[middle] - upper[middle]
    return list(lower[:middle + 1]) + [time + shift for time in upper[middle + 1:]]


# One deck per arc, corner and edge

@dataclass
class Case:
    """One off-grid point of a deck, with the state that sets the arc's delay there."""
    name: str
    state: State
    slew: float                 # ps
    load: float                 # fF, the whole load of the driver output
    times: list[float]          # ps, the waveform the reader plays, from the input's threshold crossing
    window: float               # ps, after the driver input's threshold crossing
    loads: Loads
    moved: bool = False         # moved off its grid cell's centre to lie above the receiver's first value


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
        loads = case.loads
        params = {"slew": case.slew * arcs.PICO, "t1": timing["t1"], "cextra": loads.makeup * arcs.FEMTO,
                  "cfirst": loads.first * arcs.FEMTO, "csecond": loads.second * arcs.FEMTO,
                  "cnldm": self.receiver.capacitance(self.edge) * arcs.FEMTO}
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
        return [f"v({self.pin.lower()})", f"v({self.output.lower()})", "v(play_in)", "v(ref_out)", "v(play_out)",
                "v(cap_in)", "v(cap_out)", "v(nldm_in)", "v(nldm_out)"]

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
        # the receiver model: the first value on the side of the delay threshold that the edge leaves
        share = self.receiver.share(self.edge)
        threshold = setting.vdd * (share if self.edge == "rise" else 1.0 - share)
        below, above = ("cfirst", "csecond") if self.edge == "rise" else ("csecond", "cfirst")
        return decks.template("playback").substitute(
            cell=self.cell, corner=f"{setting.corner} {setting.flavour}", edge=self.edge,
            model_card=setting.model_card, includes="\n".join(includes), temperature=f"{setting.temperature:g}",
            vdd=f"{setting.vdd:g}", creceiver=f"{self.receiver.load * arcs.FEMTO!r}",
            levels=" ".join(f"base_{pin.lower()}=0 toggle_{pin.lower()}=0" for pin in self.inputs),
            times=" ".join(f"tp{position}={position + 1}e-12" for position in range(count)),
            sources="\n".join(arcs.source(pin, setting.shape) for pin in self.inputs),
            nodes=" ".join(port.lower() for port in self.port_order), output=self.output.lower(),
            capacitor_nodes=" ".join("cap_drive" if port == self.output else port.lower() for port in self.port_order),
            capacitor_receiver=instance("XR3", self.receiver, "cap_in", "cap_out"), below=below, above=above,
            threshold=repr(threshold),
            nldm_nodes=" ".join("nldm_drive" if port == self.output else port.lower() for port in self.port_order),
            nldm_receiver=instance("XR4", self.receiver, "nldm_in", "nldm_out"),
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
        copied, capacitor_out = vectors["v(cap_in)"], vectors["v(cap_out)"]
        nldm_copied, nldm_out = vectors["v(nldm_in)"], vectors["v(nldm_out)"]

        # time zero is where the driver input crosses its threshold, and the run must agree
        direction = input_direction(case.state, self.edge)
        crossing = measure.crossing(time, driven, setting.thresholds.input_level(direction) * vdd, direction, 0.0)
        if abs(crossing - timing["zero"]) > ZERO_TOLERANCE_PS * arcs.PICO:
            raise measure.MeasureError(f"{self.name} {case.name}: the driver input crosses its threshold at "
                                       f"{crossing:.6g} s, not at time zero {timing['zero']:.6g} s")

        start_rail = 0.0 if self.edge == "rise" else vdd
        tolerance = setting.settle_tolerance
        for name, vector, rail in (("driver output", driver_out, start_rail), ("played wave", played, start_rail),
                                   ("driver into the receiver model", copied, start_rail),
                                   ("driver into the NLDM capacitance", nldm_copied, start_rail),
                                   ("reference receiver", reference_out, vdd - start_rail),
                                   ("playback receiver", playback_out, vdd - start_rail),
                                   ("capacitor run's receiver", capacitor_out, vdd - start_rail),
                                   ("NLDM run's receiver", nldm_out, vdd - start_rail)):
            if not measure.settled(time, vector, timing["quiet"], rail, vdd, tolerance):
                raise measure.MeasureError(f"{self.name} {case.name}: {name} is not at its rail before the edge")
            if not measure.settled(time, vector, stop, vdd - rail, vdd, tolerance):
                raise Unsettled(f"{name} not within {tolerance:.0%} of its rail at the end")

        result = {"zero": crossing}
        for run, wave, out in (("reference", driver_out, reference_out), ("playback", played, playback_out),
                               ("capacitor", copied, capacitor_out), ("nldm", nldm_copied, nldm_out)):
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

def group_name(arc, edge: str) -> str:
    """A timing group and output edge without spaces, as the pending list's keys need."""
    when = (arc.when or "default").replace(" ", "")
    return f"{arc.related_pin}->{arc.output}/{arc.timing_sense}/{when}/{edge}"


def group_key(item, arc, edge: str) -> str:
    return leftout.model_name(item.setting.corner, item.setting.flavour, item.cell, group_name(arc, edge))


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


def state_group(item, written, state: State) -> liberty.Arc:
    group = written.get((state.pin, state.sense, state.when()))
    if group is None:
        raise PlaybackError(f"{item.key}: the ECSM file has no timing group for state {state.label()}")
    return group


def chosen_points(item, arc, written, edge: str, first_value) -> list[tuple[str, float, float]]:
    """The three gated points, and for a default arc of several states the centres of its state-change cells."""
    table = written[(arc.related_pin, arc.timing_sense, arc.when)].tables[ecsm.TRANSITIONS[edge]]
    found = points(table.index_1, table.index_2, first_value)
    if len(arc.states) > 1:
        delays = []
        for state in arc.states:
            own = state_group(item, written, state).tables[ecsm.DELAYS[edge]]
            if (own.index_1, own.index_2) != (table.index_1, table.index_2):
                raise PlaybackError(f"{item.key}: state {state.label()} has a grid of its own")
            delays.append(own.values)
        # a gated point that is also a state-change cell is played once
        gated = {(slew, load) for _, slew, load in found}
        for name, slew, load in change_cells(table.index_1, table.index_2, delays):
            upper = next(position for position, value in enumerate(table.index_2) if value > load)
            load = playable_load(table.index_2, upper, slew, first_value, name)
            if (slew, load) not in gated:
                found.append((name, slew, load))
    return found


def cases(item, arc, written: dict[tuple, liberty.Arc], edge: str, receiver: Receiver,
          where=None) -> tuple[list[float], list[Case]]:
    """The fractions and the cases of one arc and edge, from the ECSM file.

    The points are the gated ones, or those that `where` picks from the grid. Each plays the waveform an ECSM
    reader builds for the receiver (`reader_loads`, `join`).
    """
    group = written.get((arc.related_pin, arc.timing_sense, arc.when))
    if group is None:
        raise PlaybackError(f"{item.key}: the ECSM file has no timing group {arc.label()}")
    kind = ecsm.TRANSITIONS[edge]
    waveforms = group.waveforms.get(kind)
    if waveforms is None:
        raise PlaybackError(f"{item.key} {arc.label()}: {kind} has no ECSM waveform set")
    table = group.tables[kind]

    def transition_at(slew):
        return lambda load: tables.interpolate(table.index_1, table.index_2, table.values, slew, load)

    def first_value(slew, load):
        return receiver.parts(edge, transition_at(slew)(load))[0]

    if where is None:
        picked = chosen_points(item, arc, written, edge, first_value)
    else:
        picked = where(table.index_1, table.index_2)
    found = []
    for name, slew, load in picked:
        state = arc.states[0]
        if len(arc.states) > 1:
            state = ecsm.slowest([(state, state_delay(item, written, state, edge, slew, load))
                                  for state in arc.states])
        loads = reader_loads(transition_at(slew), receiver, edge, load, f"{item.key} {arc.label()} {edge} {name}")
        lower = ecsm.interpolate(waveforms, table.index_1, table.index_2, slew, load)
        upper = ecsm.interpolate(waveforms, table.index_1, table.index_2, slew, loads.upper)
        times = join(waveforms.fractions, lower, upper, receiver.share(edge))
        span = ecsm.pwl(waveforms.fractions, times, edge, 1.0, 0.0)
        window = max(2.0 * span[-1][0] / arcs.PICO, 0.0) + WINDOW_FLOOR_PS
        upper_position = next((position for position, value in enumerate(table.index_2) if value > load), None)
        moved = where is None and upper_position not in (None, 0) \
            and not math.isclose(load, centre(table.index_2, upper_position), rel_tol=1e-9)
        found.append(Case(name, state, slew, load, times, window, loads, moved))
    return waveforms.fractions, found


def state_delay(item, written, state: State, edge: str, slew: float, load: float) -> float:
    """A state's delay (ps) at an off-grid point, from its own timing group in the file."""
    table = state_group(item, written, state).tables[ecsm.DELAYS[edge]]
    return tables.interpolate(table.index_1, table.index_2, table.values, slew, load)


def jobs(config, plans, where=None) -> list[tuple[object, object, str, PlaybackJob]]:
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
        chosen = receivers[(corner, flavour)]
        by_group = file_arcs(characterise.ecsm_path(config, corner, flavour, item.cell), item.cell)
        for position, arc in enumerate(item.arcs):
            for edge in EDGES:
                fractions, found_cases = cases(item, arc, by_group, edge, chosen, where)
                job = PlaybackJob(f"{item.key}/playback/a{position}/{edge}", item.setting, item.cell, item.netlist,
                                  item.ports.order, item.ports.inputs, arc.output, edge, fractions, chosen,
                                  found_cases)
                found.append((item, arc, edge, job))
    return found


def digest(config, plans) -> str:
    definition = {"thresholds": {item.key: vars(item.setting.thresholds) for item in plans},
                  "settle_tolerance": config.settle_tolerance, "window_steps": config.window_steps}
    sources = [Path(__file__), Path(ecsm.__file__), Path(measure.__file__), Path(tables.__file__)]
    return cache.definition_digest(definition, sources)


RUNS = ("reference", "playback", "capacitor", "nldm")


def split(value: dict, where: str) -> dict[str, list[Figure]]:
    """The figures of one point: playback against the reference, that error in two parts, and the NLDM
    capacitance's own receiver part.

    The waveform's part is playback against the capacitor run, the driver into the make-up capacitor and the
    receiver model. The receiver's part is that run against the reference, and the two add up to the whole.
    The NLDM part is the reference against the driver into the make-up capacitor and INVx1's NLDM pin
    capacitance, which is reported and gates nothing.
    """
    missing = [f"{run}_{name}" for run in RUNS for name in FIGURES if f"{run}_{name}" not in value]
    if missing:
        raise PlaybackError(f"{where} lacks {missing[0]}")
    ps = {f"{run}_{name}": value[f"{run}_{name}"] / arcs.PICO for run in RUNS for name in FIGURES}
    return {"figures": [compare(name, ps[f"reference_{name}"], ps[f"playback_{name}"]) for name in FIGURES],
            "waveform": [compare(name, ps[f"capacitor_{name}"], ps[f"playback_{name}"]) for name in FIGURES],
            "receiver": [compare(name, ps[f"reference_{name}"], ps[f"capacitor_{name}"]) for name in FIGURES],
            "nldm": [compare(name, ps[f"reference_{name}"], ps[f"nldm_{name}"]) for name in FIGURES]}


def charge(figures: dict[str, list[Figure]]) -> str:
    """Which model a point's error is charged to, "" where nothing is.

    A receiver's part outside its bound is a miss of the ECSM receiver model, whatever the whole
    error. A figure that misses is the receiver's where its receiver part uses at least as much of its
    bound as its waveform part, and the waveform's otherwise; the receiver is charged if any figure is.
    """
    if not all(figure.passed for figure in figures["receiver"]):
        return "receiver"
    missed = [position for position, figure in enumerate(figures["figures"]) if not figure.passed]
    if not missed:
        return ""
    if any(miss(figures["receiver"][position]) >= miss(figures["waveform"][position]) for position in missed):
        return "receiver"
    return "waveform"


def point_kind(name: str) -> str:
    return "change" if name.startswith("change") else name


def judge(item, arc, edge, job, values) -> dict:
    """The figures of one arc and edge at each of its points, with the parts of each error."""
    rows = []
    for index, case in enumerate(job.cases):
        value = values.get(index)
        if value is None:
            raise PlaybackError(f"{job.name}: no result for point {index}")
        figures = split(value, f"{job.name}: point {index}")
        rows.append({"point": case.name, "kind": point_kind(case.name), "slew": case.slew, "load": case.load,
                     "state": case.state.label(), "reader": asdict(case.loads), "moved": case.moved,
                     **{part: [asdict(figure) for figure in found] for part, found in figures.items()},
                     "passed": all(figure.passed for figure in figures["figures"]), "charge": charge(figures),
                     "own_state": None})
    charges = {row["charge"] for row in rows}
    return {"arc": arc.label(), "related_pin": arc.related_pin, "timing_sense": arc.timing_sense, "when": arc.when,
            "edge": edge, "group": group_name(arc, edge), "key": group_key(item, arc, edge), "points": rows,
            "passed": all(row["passed"] for row in rows),
            "charge": "receiver" if "receiver" in charges else "waveform" if "waveform" in charges else ""}


def change_misses(group: dict) -> list[tuple[float, float]]:
    """The slew and load of each state-change cell where the group missed and so did its state's own group.

    Where the state's own group passes, the miss is the blend of two states' waveforms, which a finer
    grid does not mend.
    """
    found = []
    for row in group["points"]:
        if row["kind"] != "change" or row["passed"]:
            continue
        if not row.get("own_state"):
            raise PlaybackError(f"{group.get('key')}: {row['point']} missed, and its state's own group was not played")
        if not row["own_state"]["passed"]:
            found.append((row["slew"], row["load"]))
    return found


def run_found(config, plans, found, report) -> dict:
    return spice.run_jobs([job for _, _, _, job in found], workers=config.worker_count(),
                          cache_dir=config.cache_dir, digest=digest(config, plans), keep_raw=config.keep_raw,
                          settle_retries=config.settle_retries, report=report)


def own_states(config, plans, played, report) -> None:
    """Plays each state-change cell that a default arc missed with the timing group of the state that sets
    its delay there, and notes in the row whether that group passes."""
    found = []
    written = {}
    for item, arc, edge, job, group in played:
        missed = [row for row in group["points"] if row["kind"] == "change" and not row["passed"]]
        if missed and item.key not in written:
            written[item.key] = file_arcs(characterise.ecsm_path(config, item.setting.corner, item.setting.flavour,
                                                                 item.cell), item.cell)
        by_state = {}
        for row in missed:
            by_state.setdefault(row["state"], []).append(row)
        for label, rows in by_state.items():
            state = next((state for state in arc.states if state.label() == label), None)
            position, own = next(((position, other) for position, other in enumerate(item.arcs)
                                  if state is not None and other.states == [state]), (None, None))
            if own is None:
                raise PlaybackError(f"{item.key} {arc.label()}: no timing group of its own for state {label}")
            picked = [(row["point"], row["slew"], row["load"]) for row in rows]
            fractions, own_cases = cases(item, own, written[item.key], edge, job.receiver,
                                         lambda index_1, index_2: picked)
            own_job = PlaybackJob(f"{item.key}/playback/a{position}/{edge}/for-default", item.setting, item.cell,
                                  item.netlist, item.ports.order, item.ports.inputs, own.output, edge, fractions,
                                  job.receiver, own_cases)
            found.append((item, own, edge, own_job, rows))
    results = run_found(config, plans, [entry[:4] for entry in found], report) if found else {}
    for item, own, edge, own_job, rows in found:
        judged = judge(item, own, edge, own_job, results[own_job.name])
        for row, own_row in zip(rows, judged["points"]):
            row["own_state"] = {"group": judged["group"], "passed": own_row["passed"], "figures": own_row["figures"]}


def play(config, plans, report, where=None) -> dict[str, tuple[object, list[dict]]]:
    """Every arc and edge of every written cell, judged, by cell."""
    found = jobs(config, plans, where)
    results = run_found(config, plans, found, report)
    played = [(item, arc, edge, job, judge(item, arc, edge, job, results[job.name])) for item, arc, edge, job in found]
    if where is None:
        own_states(config, plans, played, report)
    by_cell = {}
    for item, _, _, _, group in played:
        by_cell.setdefault(item.key, (item, []))[1].append(group)
    return by_cell


def run(config, kit: kits.Kit, report=print, where=None, write=True, refine=True) -> list[dict]:
    """Plays back every arc and edge of every written cell, and writes one result file per cell.

    A default arc that misses in a state-change cell where the timing group of the state that sets its
    delay misses too has that cell's slew and load added to its cell's grid, at most twice in all with
    the refinement by check points. The cell is characterised again from the cache and every point is
    played again.
    """
    plans = characterise.plan(config, kit)
    characterise.run_logic(plans, config, characterise.digest(config, plans), lambda line: None)
    for _ in range(characterise.REFINE_ROUNDS + 1):
        by_cell = play(config, plans, report, where)
        again = {}
        for key, (item, groups) in by_cell.items():
            misses = sorted({point for group in groups for point in change_misses(group)})
            lines = characterise.read_extra_lines(config, item)
            if misses and refine and where is None and len(lines) < characterise.REFINE_ROUNDS:
                again[key] = (item, lines + [misses])
        if not again:
            break
        for key, (item, lines) in again.items():
            report(f"{key}: {len(lines[-1])} state-change cells miss playback, with the state's own group too, "
                   f"and their slews and loads become grid lines (playback round {len(lines)})")
            characterise.write_extra_lines(config, item, lines)
        characterise.run(config, kit, report, cells=list(again))
    summaries = []
    for key, (item, groups) in by_cell.items():
        summary = {"cell": item.cell, "corner": item.setting.corner, "flavour": item.setting.flavour,
                   "passed": all(group["passed"] for group in groups), "groups": groups,
                   "playback_rounds": len(characterise.read_extra_lines(config, item))}
        if write:
            path = result_path(config, item.setting.corner, item.setting.flavour, item.cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(summary, indent=1) + "\n")
        summaries.append(summary)
    return summaries


def result_path(config, corner: str, flavour: str, cell: str) -> Path:
    return config.build_dir / "playback" / corner / flavour / f"{cell}.json"


# Verdict lines

def describe(figure: dict) -> str:
    name = "receiver delay" if figure["name"] == "delay" else "arrival"
    return (f"{name} {figure['reference_ps']:.2f}/{figure['playback_ps']:.2f} ps ({figure['error_ps']:+.2f} ps, "
            f"allowed {figure['allowed_ps']:.2f})")


def group_line(group: dict, written: bool = True) -> str:
    """A group's figures at every point; a miss of a group that is not written is marked as left out."""
    parts = []
    for row in group["points"]:
        parts += [f"{row['point']} {describe(figure)}" for figure in row["figures"]]
    verdict = "pass" if group["passed"] else "FAIL" if written else "left out, missed"
    line = f"{verdict} {group['key']}: " + ", ".join(parts)
    if group["passed"]:
        return line
    missed = []
    for row in group["points"]:
        for figure, waveform, receiver_part in zip(row["figures"], row["waveform"], row["receiver"]):
            if not figure["passed"]:
                missed.append(f"{row['point']} {figure['name']} waveform part {waveform['error_ps']:+.2f} ps, "
                              f"receiver part {receiver_part['error_ps']:+.2f} ps")
    return f"{line}; a figure lies outside its bound ({'; '.join(missed)})"


def worst_miss(group: dict) -> str:
    """The measured error of a group, as its pending row gives it."""
    rows = [(Figure(**figure), row) for row in group["points"] for figure in row["figures"]]
    chosen = worst([figure for figure, _ in rows])
    row = next(row for figure, row in rows if figure is chosen)
    return f"{row['point']} point at {row['slew']:.4g} ps, {row['load']:.4g} fF, {describe(asdict(chosen))}"


def written_sets(path: Path) -> dict[str, set[tuple]]:
    """The waveform sets of a merged ECSM library, as (related pin, sense, when, transition table) by cell."""
    if not path.is_file():
        raise PlaybackError(f"{path}: no merged ECSM library to find the written waveform sets in")
    library = liberty.read(path)
    found = {}
    for group in library.all("cell"):
        cell = liberty.cell(library, group.args[0], str(path))
        found[cell.name] = {(arc.related_pin, arc.timing_sense, arc.when, kind)
                            for arc in cell.arcs for kind in arc.waveforms}
    return found


def verdict(config, summaries: list[dict], pending: dict[str, str], report=print) -> bool:
    """One line per timing group and edge, the worst figure, and whether the left-out rule holds.

    A group that missed must be left out of the merged ECSM library and stand on the pending list, a
    group that stands there must be left out, and a miss charged to the receiver fails.
    """
    figures = []
    models = []
    libraries = {}
    for summary in summaries:
        corner, flavour = summary["corner"], summary["flavour"]
        if (corner, flavour) not in libraries:
            libraries[(corner, flavour)] = written_sets(characterise.merged_path(config, corner, flavour, "ecsm"))
        written = libraries[(corner, flavour)].get(summary["cell"], set())
        if summary["cell"] in leftout.listed_cells(pending, corner, flavour):
            # its check-points row covers every group of a cell that is left out whole
            report(f"left out {corner}/{flavour}/{summary['cell']}: the whole cell, by its check-points row")
            continue
        for group in summary["groups"]:
            present = (group["related_pin"], group["timing_sense"], group["when"],
                       ecsm.TRANSITIONS[group["edge"]]) in written
            report(group_line(group, present))
            for row in group["points"]:
                figures += [(Figure(**figure), group["key"], row["point"]) for figure in row["figures"]]
            models.append(leftout.Model("playback", corner, flavour, summary["cell"], group["group"],
                                        not group["passed"], present, worst_miss(group), group["charge"]))
    if not figures:
        report("FAIL no playback figure was read")
        return False
    failures = leftout.judge(config, pending, "playback", models, report)
    failures += nldm_verdict(summaries, pending, report)
    chosen = worst([figure for figure, _, _ in figures])
    key, point = next((key, point) for figure, key, point in figures if figure is chosen)
    name = "receiver delay" if chosen.name == "delay" else "receiver output arrival"
    report(f"worst playback error: {key} {point} point, {name} {chosen.error_ps:+.3f} ps "
           f"({chosen.error_pct:+.2f}%), allowed {chosen.allowed_ps:.3f} ps")
    missed = sum(model.missed for model in models)
    left = sum(not model.written for model in models)
    report(f"playback: {'FAIL' if failures else 'pass'}, {len(models) - missed} of {len(models)} timing groups and "
           f"edges within {limits.CHECK_PERCENT:g}% or {limits.CHECK_FLOOR_PS:g} ps, {left} left out, "
           f"{failures} problems")
    return failures == 0


def nldm_verdict(summaries: list[dict], pending: dict[str, str], report=print) -> int:
    """The NLDM capacitance's own receiver part, worst per corner and flavour, and the problems it finds.

    The figure gates nothing, because the NLDM capacitance is gated on whole timed paths, but where it lies
    outside its bound at a corner it is an unmet figure of the NLDM format and must stand on the pending list
    under its corner's row.
    """
    found = {}
    for summary in summaries:
        place = (summary["corner"], summary["flavour"])
        for group in summary["groups"]:
            for row in group["points"]:
                if not isinstance(row.get("nldm"), list) or not row["nldm"]:
                    raise PlaybackError(f"{group['key']}: the {row['point']} point has no NLDM figures")
                found.setdefault(place, []).extend((Figure(**figure), group["key"], row) for figure in row["nldm"])
    missed = set()
    for (corner, flavour), entries in found.items():
        chosen = worst([figure for figure, _, _ in entries])
        key, row = next((key, row) for figure, key, row in entries if figure is chosen)
        report(f"NLDM receiver part {corner}/{flavour}: worst {key} {row['point']} point at {row['slew']:.4g} ps, "
               f"{row['load']:.4g} fF, {describe(asdict(chosen))}, "
               f"{'within its bound' if chosen.passed else 'outside its bound'}")
        if not chosen.passed:
            missed.add(corner)
    failures = 0
    for corner in sorted(missed):
        row_key = f"{NLDM_KEY}:{corner}"
        if row_key in pending:
            report(f"unmet {row_key}: {pending[row_key]}")
        else:
            report(f"FAIL the NLDM capacitance's receiver part lies outside its bound at {corner}, and the pending list "
                   f"lacks {row_key}")
            failures += 1
    return failures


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
        for name in ("arc", "related_pin", "timing_sense", "when", "edge", "group", "key", "points", "passed",
                     "charge"):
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


def missed_groups(config, corner: str, flavour: str, cell: str, pending: dict[str, str]) -> set[tuple]:
    """(related pin, sense, when, transition table) of each timing group and edge of a cell to leave out.

    These are the groups that missed playback and those that a pending row leaves out.
    """
    listed = leftout.listed_groups(pending, corner, flavour, cell)
    found = set()
    for group in read_results(config, corner, flavour, cell)["groups"]:
        if not group["passed"] or group["group"] in listed:
            found.add((group["related_pin"], group["timing_sense"], group["when"], ecsm.TRANSITIONS[group["edge"]]))
            listed.discard(group["group"])
    if listed:
        name = leftout.model_name(corner, flavour, cell, sorted(listed)[0])
        raise PlaybackError(f"{leftout.key('playback', name)} names no timing group of the playback results")
    return found


def leave_out_missed(config, corner: str, flavour: str, cells: list[str], pending: dict[str, str]):
    """The edit for liberty.merge of the cells' ECSM files that drops each waveform set to leave out.

    Every cell's results are read here, ahead of the merge. Gives the edit and the number of sets it drops.
    """
    missed = {cell: missed_groups(config, corner, flavour, cell, pending) for cell in cells}

    def edit(path: Path, text: str) -> str:
        if path.stem not in missed:
            raise PlaybackError(f"{path}: no playback results were read for {path.stem}")
        return ecsm.leave_out(text, path.stem, missed[path.stem], str(path)) if missed[path.stem] else text

    return edit, sum(len(groups) for groups in missed.values())
