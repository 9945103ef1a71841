"""NLDM pin capacitance: the capacitor that gives a pin's own arrival at the receiving cell's output at fan-out one.

An INVx1 of the same flavour and corner drives the pin at the transition it produces at fan-out one. The cell sits
in one sensitising state and drives one copy of the same pin in the same state. In one transient, nine copies of
the INVx1 drive plain capacitors, each copied by an ideal buffer onto a copy of the cell, and the capacitor whose
arrival equals the pin's own is interpolated from the sweep.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, decks, measure
from .errors import BaselinedriftError
from .logic import State
from .spice import Job, Point, Unsettled

DRIVER = "INVx1"
SWEEP = 9
LOW, HIGH = 0.5, 2.0            # the first sweep, as multiples of the pin's charge at a 1 ps input
MATCH_PERCENT = 0.1             # the matched capacitor's own interpolation error
MATCH_ROUNDS = 3                # sweeps per pin, state and edge, each across the last one's bracket
FANOUT_TOLERANCE_PS = 0.1       # the driver's input and output transitions agree within this
FANOUT_ROUNDS = 8
START_SLEW_PS = 20.0

# result names of a fan-out-one point and of a sweep, by the edge named
FANOUT = {"rise": "fanout_rise", "fall": "fanout_fall"}
OTHER = {"rise": "fall", "fall": "rise"}


class MatchError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Match:
    """The matched capacitor (F) and its interpolation error as a share of it, in percent."""
    capacitance: float
    error_percent: float
    bracket: tuple[float, float]


def finite(value) -> bool:
    """Whether a value is a finite number and not a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def sweep(centre: float) -> list[float]:
    """Nine capacitors (F), spaced evenly in ratio from LOW to HIGH times `centre`."""
    if not (finite(centre) and centre > 0.0):
        raise MatchError(f"sweep centre {centre!r} is not a positive capacitance")
    step = (HIGH / LOW) ** (1.0 / (SWEEP - 1))
    return [centre * LOW * step ** number for number in range(SWEEP)]


def across(bracket: tuple[float, float]) -> list[float]:
    """Nine capacitors (F) spaced evenly across a bracket, both ends included."""
    low, high = bracket
    if not (finite(low) and finite(high) and 0.0 < low < high):
        raise MatchError(f"bracket {low!r} to {high!r} F is empty or not positive")
    return [low + (high - low) * number / (SWEEP - 1) for number in range(SWEEP)]


def quadratic(xs, ys, target):
    """The x at which the parabola through three (x, y) points reaches `target`, by Lagrange in y."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (x0 * (target - y1) * (target - y2) / ((y0 - y1) * (y0 - y2))
            + x1 * (target - y0) * (target - y2) / ((y1 - y0) * (y1 - y2))
            + x2 * (target - y0) * (target - y1) / ((y2 - y0) * (y2 - y1)))


def match(capacitors, arrivals, target, name: str = "pin") -> Match:
    """The capacitor whose arrival equals `target`, linear between the two that bracket it.

    The error is the largest difference from a parabola through the bracket and either neighbour, as a share of
    the linear value. Arrivals must grow with the capacitor, and the target must lie inside the sweep.
    """
    if len(capacitors) != len(arrivals) or len(capacitors) < 3:
        raise MatchError(f"{name}: {len(capacitors)} capacitors and {len(arrivals)} arrivals, need three or more "
                         "of each")
    if not all(finite(value) for value in [*capacitors, *arrivals, target]):
        raise MatchError(f"{name}: the sweep holds a value that is not a finite number")
    if any(high <= low for low, high in zip(capacitors, capacitors[1:])) or capacitors[0] <= 0.0:
        raise MatchError(f"{name}: the capacitors are not positive and rising")
    if any(late <= early for early, late in zip(arrivals, arrivals[1:])):
        raise MatchError(f"{name}: the arrival does not grow with the capacitor ({arrivals})")
    if not arrivals[0] <= target <= arrivals[-1]:
        raise MatchError(f"{name}: its own arrival {target:.6g} s lies outside the sweep's {arrivals[0]:.6g} to "
                         f"{arrivals[-1]:.6g} s ({capacitors[0]:.6g} to {capacitors[-1]:.6g} F)")

    low = max(number for number in range(len(arrivals) - 1) if arrivals[number] <= target)
    share = (target - arrivals[low]) / (arrivals[low + 1] - arrivals[low])
    linear = capacitors[low] + share * (capacitors[low + 1] - capacitors[low])
    error = 0.0
    for first in (low - 1, low):
        if 0 <= first and first + 2 < len(arrivals):
            points = range(first, first + 3)
            curved = quadratic([capacitors[i] for i in points], [arrivals[i] for i in points], target)
            error = max(error, abs(curved - linear) / linear * 100.0)
    return Match(linear, error, (capacitors[low], capacitors[low + 1]))


def nets(port_order: list[str], named: dict[str, str]) -> str:
    missing = [port for port in port_order if port not in named]
    if missing:
        raise MatchError(f"port {missing[0]} is neither supply, input nor output")
    return " ".join(named[port] for port in port_order)


def supplies() -> dict[str, str]:
    return {"VDD": "vdd", "VSS": "vss"}


@dataclass
class Part:
    """A cell as a deck places it: its netlist and ports."""
    cell: str
    netlist: Path
    port_order: list[str]
    inputs: list[str]
    outputs: list[str]


def includes(*parts: Part) -> str:
    paths = []
    for part in parts:
        if part.netlist.resolve() not in paths:
            paths.append(part.netlist.resolve())
    return "\n".join(f'.include "{path}"' for path in paths)


def driver_line(name: str, driver: Part, source: str, output: str) -> str:
    return f"{name} {nets(driver.port_order, supplies() | {driver.inputs[0]: source, driver.outputs[0]: output})} " \
           f"{driver.cell}"


def cell_line(name: str, part: Part, state: State, source: str, output: str) -> str:
    named = supplies() | {pin: ("vdd" if bit else "vss") for pin, bit in state.side}
    named |= {state.pin: source, state.output: output}
    return f"{name} {nets(part.port_order, named)} {part.cell}"


def base(direction: str) -> dict[str, float]:
    """The driver input's PWL levels for an edge in `direction`."""
    return {"base_a": 0.0, "toggle_a": 1.0} if direction == "rise" else {"base_a": 1.0, "toggle_a": -1.0}


def settled_outputs(time, vectors, names, start, end, direction, vdd, tolerance, what) -> None:
    """Each output at its starting rail when the edge starts, and at the other rail at the end."""
    start_rail = 0.0 if direction == "rise" else vdd
    for name in names:
        if not measure.settled(time, vectors[name], start, start_rail, vdd, tolerance):
            raise measure.MeasureError(f"{what}: {name} is not at its rail before the edge")
        if not measure.settled(time, vectors[name], end, vdd - start_rail, vdd, tolerance):
            raise Unsettled(f"{name} not within {tolerance:.0%} of its rail at the end")


# The driver's transition at fan-out one

@dataclass
class FanoutJob(Job):
    """INVx1 driving INVx1, which drives a third, at one input slew per edge, each edge from the operating point."""
    name: str
    setting: arcs.Setting
    driver: Part
    slews: dict[str, float]         # ps, the input transition of each input edge
    window: float                   # ps
    points: list[Point] = field(default_factory=list)

    def __post_init__(self):
        self.includes = [self.setting.model_card, self.driver.netlist, self.setting.osdi]
        self.init = [f"osdi {self.setting.osdi}", "set num_threads=1"]
        self.windows = {direction: self.window for direction in measure.DIRECTIONS}
        self.points = [self.point(index, direction) for index, direction in enumerate(measure.DIRECTIONS)]

    def point(self, index: int, direction: str, attempt: int = 0) -> Point:
        window = self.windows[direction] * arcs.PICO
        t1 = 0.1 * window
        stop = t1 + window
        step = window / self.setting.window_steps
        params = {"slew": self.slews[direction] * arcs.PICO, "t1": t1} | base(direction)
        return Point(index=index, params=params, analysis=[f"tran {step!r} {stop!r} 0 {step!r}"],
                     vectors=["v(a)", "v(b)", "v(c)"], stop=stop, attempt=attempt)

    def retry(self, point: Point) -> Point:
        direction = measure.DIRECTIONS[point.index]
        self.windows[direction] *= 2
        return self.point(point.index, direction, point.attempt + 1)

    def circuit(self) -> str:
        setting = self.setting
        stages = [driver_line("X1", self.driver, "a", "b"), driver_line("X2", self.driver, "b", "c"),
                  driver_line("X3", self.driver, "c", "d")]
        return decks.template("pincap").substitute(
            kind="fanout", cell=self.driver.cell, corner=f"{setting.corner} {setting.flavour}", label="",
            model_card=setting.model_card, includes=includes(self.driver), temperature=f"{setting.temperature:g}",
            vdd=f"{setting.vdd:g}", capacitors="", source=arcs.source("A", setting.shape),
            stages="\n".join(stages))

    def measure(self, point: Point, vectors: dict) -> dict:
        setting = self.setting
        direction = measure.DIRECTIONS[point.index]
        time = vectors["time"]
        start, end = point.params["t1"], float(time[-1])
        settled_outputs(time, vectors, ["v(b)"], start, end, OTHER[direction], setting.vdd,
                        setting.settle_tolerance, f"{self.driver.cell} at fan-out one")
        found = measure.edge(time, vectors["v(a)"], vectors["v(b)"], vdd=setting.vdd, start=start, end=end,
                             input_direction=direction, output_direction=OTHER[direction],
                             thresholds=setting.thresholds)
        return {FANOUT[OTHER[direction]]: found.transition, "delay": found.delay}


def fanout_next(slews: dict[str, float], found: dict[str, float]) -> tuple[dict[str, float], bool]:
    """The next input transitions (ps) of a fan-out-one iteration and whether these ones agree.

    `found` holds the output transitions (ps) by output edge. A falling output feeds the next stage's falling
    input, so each edge's next input is its own edge's output.
    """
    for direction in measure.DIRECTIONS:
        value = found.get(direction)
        if not (finite(value) and value > 0.0):
            raise MatchError(f"fan-out-one {direction} transition {value!r} is not a positive number")
    agreed = all(abs(found[direction] - slews[direction]) <= FANOUT_TOLERANCE_PS for direction in slews)
    return {direction: found[direction] for direction in measure.DIRECTIONS}, agreed


# The capacitor sweep of one pin, state and edge

@dataclass
class MatchJob(Job):
    """The pin's own fan-out-one arrival beside nine capacitor runs, in one transient from the operating point."""
    name: str
    setting: arcs.Setting
    driver: Part
    part: Part
    state: State
    direction: str                  # the pin's edge
    slew: float                     # ps, the driver's input transition
    capacitors: list[float]         # F
    window: float                   # ps
    points: list[Point] = field(default_factory=list)

    def __post_init__(self):
        self.includes = [self.setting.model_card, self.driver.netlist, self.part.netlist, self.setting.osdi]
        self.init = [f"osdi {self.setting.osdi}", "set num_threads=1"]
        if len(self.capacitors) != SWEEP:
            raise MatchError(f"{self.name}: {len(self.capacitors)} capacitors, the deck holds {SWEEP}")
        self.points = [self.point(0)]

    def point(self, attempt: int) -> Point:
        window = self.window * arcs.PICO
        t1 = 0.1 * window
        stop = t1 + window
        step = window / self.setting.window_steps
        params = {"slew": self.slew * arcs.PICO, "t1": t1} | base(OTHER[self.direction])
        params |= {f"c{number}": value for number, value in enumerate(self.capacitors, 1)}
        vectors = ["v(a)"] + [f"v(y{number})" for number in range(SWEEP + 1)]
        return Point(index=0, params=params, analysis=[f"tran {step!r} {stop!r} 0 {step!r}"], vectors=vectors,
                     stop=stop, attempt=attempt)

    def retry(self, point: Point) -> Point:
        self.window *= 2
        return self.point(point.attempt + 1)

    def circuit(self) -> str:
        setting, state = self.setting, self.state
        defaults = ".param " + " ".join(f"c{number}=1e-15" for number in range(1, SWEEP + 1))
        lines = ["* the pin's own arrival: the driver on the pin, the cell loaded by a copy of the same pin",
                 driver_line("XD0", self.driver, "a", "p0"), cell_line("XC0", self.part, state, "p0", "y0"),
                 cell_line("XL0", self.part, state, "y0", "z0"),
                 "* capacitor runs: the driver on a capacitor, copied by an ideal buffer onto the cell"]
        for number in range(1, SWEEP + 1):
            lines += [driver_line(f"XD{number}", self.driver, "a", f"p{number}"),
                      f"C{number} p{number} 0 {{c{number}}}", f"E{number} q{number} 0 p{number} 0 1",
                      cell_line(f"XC{number}", self.part, state, f"q{number}", f"y{number}"),
                      cell_line(f"XL{number}", self.part, state, f"y{number}", f"z{number}")]
        return decks.template("pincap").substitute(
            kind="pincap", cell=self.part.cell, corner=f"{setting.corner} {setting.flavour}",
            label=f"{state.label()} {self.direction}", model_card=setting.model_card,
            includes=includes(self.driver, self.part), temperature=f"{setting.temperature:g}",
            vdd=f"{setting.vdd:g}", capacitors=defaults,
            source=arcs.source("A", setting.shape), stages="\n".join(lines))

    def measure(self, point: Point, vectors: dict) -> dict:
        setting = self.setting
        time = vectors["time"]
        start, end = point.params["t1"], float(time[-1])
        output = arcs.output_edge(self.state, self.direction)
        names = [f"v(y{number})" for number in range(SWEEP + 1)]
        settled_outputs(time, vectors, names, start, end, output, setting.vdd, setting.settle_tolerance,
                        f"{self.part.cell} {self.state.label()}")

        source = OTHER[self.direction]
        launched = measure.crossing(time, vectors["v(a)"], setting.thresholds.input_level(source) * setting.vdd,
                                    source, start)
        level = setting.thresholds.output_level(output) * setting.vdd
        arrivals = []
        for name in names:
            measure.monotonic(time, vectors[name], [level], start, end)
            arrivals.append(measure.crossing(time, vectors[name], level, output, start) - launched)
        return {"arrival": arrivals[0], "arrivals": arrivals[1:], "capacitors": list(self.capacitors)}
