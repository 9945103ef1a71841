"""Transient jobs for arc tables and check points; the input capacitance job in capacitance.py shares the deck."""

import copy
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, measure, tables
from .errors import BaselinedriftError
from .liberty import Header
from .logic import State
from .spice import Job, Point, Unsettled

PICO = 1e-12
FEMTO = 1e-15

# result names of one point, by output edge
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
WAVEFORMS = {"rise": "ecsm_waveform_rise", "fall": "ecsm_waveform_fall"}


class WaveformError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Shape:
    """The driver waveform for a slew of one unit: voltage fractions at time multiples."""
    times: tuple[float, ...]
    voltages: tuple[float, ...]

    @property
    def length(self) -> float:
        return self.times[-1]


def shape(header: Header) -> Shape:
    """Normalises the shipped driver waveform, whose rows must all be one shape scaled by slew."""
    waveform = header.driver_waveform
    rows = [tuple(time / slew for time in row) for slew, row in zip(waveform.slews, waveform.times)]
    first = rows[0]
    for slew, row in zip(waveform.slews, rows):
        if any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(row, first)):
            raise WaveformError(f"{header.library}: driver waveform row for slew {slew} is not the "
                                "row for the first slew scaled, so it cannot be scaled to off-grid slews")
    if any(b <= a for a, b in zip(first, first[1:])):
        raise WaveformError(f"{header.library}: driver waveform times do not rise")
    if first[0] != 0 or waveform.voltages[0] != 0 or waveform.voltages[-1] != 1:
        raise WaveformError(f"{header.library}: driver waveform must run from 0 at time 0 to 1")
    return Shape(first, tuple(waveform.voltages))


@dataclass
class Setting:
    """What every deck of one flavour at one library corner shares."""
    corner: str
    flavour: str
    vdd: float
    temperature: float
    model_card: Path
    osdi: Path
    shape: Shape
    thresholds: measure.Thresholds
    settle_tolerance: float
    window_steps: int
    fractions: tuple[float, ...] = ()


@dataclass
class Sweep:
    """A state driven at one slew into one load: a rising and a falling input point."""
    state: State
    slew: float                 # ps
    load: float                 # fF
    window: float               # ps, one edge


@dataclass
class ArcJob(Job):
    """Each input edge of a sweep is its own point, a transient from the operating point of the state.

    A transient holding both edges would start its second edge while the internal nodes of a series stack
    still carry the charge of the first, which they lose only by leakage over about 100 ns. NOR3x1_R pin C,
    output rising at ss_a10y, 7.07 ps and 1.018 fF, gave 22.64 ps that way against 24.65 ps from rest.
    """
    name: str
    setting: Setting
    cell: str
    netlist: Path
    port_order: list[str]
    inputs: list[str]
    kind: str                   # arc-grid, arc-check or capacitance (capacitance.CapacitanceJob)
    sweeps: dict[int, Sweep] = field(default_factory=dict)
    directions: dict[int, str] = field(default_factory=dict)    # the input edge of each point
    points: list[Point] = field(default_factory=list)

    def __post_init__(self):
        self.includes = [self.setting.model_card, self.netlist, self.setting.osdi]
        self.init = [f"osdi {self.setting.osdi}", "set num_threads=1"]

    def add(self, sweep: Sweep) -> None:
        for direction in measure.DIRECTIONS:
            index = len(self.points)
            # each edge widens its own window on a retry
            self.sweeps[index] = copy.copy(sweep)
            self.directions[index] = direction
            self.points.append(self.point(index, self.sweeps[index]))

    def point(self, index: int, sweep: Sweep, attempt: int = 0) -> Point:
        window = sweep.window * PICO
        t1 = 0.1 * window
        stop = t1 + window
        step = window / self.setting.window_steps
        params = {"slew": sweep.slew * PICO, "cload": sweep.load * FEMTO, "t1": t1}
        side = dict(sweep.state.side)
        for pin in self.inputs:
            name = pin.lower()
            if pin != sweep.state.pin:
                params[f"base_{name}"], params[f"toggle_{name}"] = float(side[pin]), 0.0
            elif self.directions[index] == "rise":
                params[f"base_{name}"], params[f"toggle_{name}"] = 0.0, 1.0
            else:
                params[f"base_{name}"], params[f"toggle_{name}"] = 1.0, -1.0
        return Point(index=index, params=params, analysis=[f"tran {step!r} {stop!r} 0 {step!r}"],
                     vectors=self.vectors(sweep.state), stop=stop, attempt=attempt)

    def vectors(self, state: State) -> list[str]:
        return [f"v({state.pin.lower()})", f"v({state.output.lower()})"]

    def retry(self, point: Point) -> Point:
        sweep = self.sweeps[point.index]
        sweep.window *= 2
        return self.point(point.index, sweep, point.attempt + 1)

    def circuit(self) -> str:
        setting = self.setting
        levels = []
        sources = []
        for pin in self.inputs:
            name = pin.lower()
            levels.append(f"base_{name}=0 toggle_{name}=0")
            sources.append(source(pin, setting.shape))
        template = decks.template("arc")
        return template.substitute(
            kind=self.kind, cell=self.cell, corner=f"{setting.corner} {setting.flavour}",
            model_card=setting.model_card, netlist=self.netlist.resolve(),
            temperature=f"{setting.temperature:g}", vdd=f"{setting.vdd:g}",
            slew="1e-11", cload="1e-15", t1="1e-11",
            levels=" ".join(levels), sources="\n".join(sources),
            nodes=" ".join(port.lower() for port in self.port_order), output=self.outputs()[0])

    def outputs(self) -> list[str]:
        return sorted({sweep.state.output.lower() for sweep in self.sweeps.values()})

    def edge(self, point: Point, vectors: dict) -> tuple[float, float, str, str]:
        """The point's edge as (start, end, input direction, output direction).

        The output must sit at its starting rail when the input leaves its own, and at the other rail at
        the end of the run.
        """
        state = self.sweeps[point.index].state
        time = vectors["time"]
        vout = vectors[f"v({state.output.lower()})"]
        start = point.params["t1"]
        # the runner has checked the plot reaches its stop time; its last sample may sit an ulp short
        end = float(time[-1])
        vdd = self.setting.vdd
        tolerance = self.setting.settle_tolerance

        input_direction = self.directions[point.index]
        output_direction = output_edge(state, input_direction)
        start_rail = 0.0 if output_direction == "rise" else vdd
        if not measure.settled(time, vout, start, start_rail, vdd, tolerance):
            raise measure.MeasureError(f"{self.cell} {state.label()}: output is not at its rail before the "
                                       f"{input_direction} input edge")
        if not measure.settled(time, vout, end, vdd - start_rail, vdd, tolerance):
            raise Unsettled(f"output not within {tolerance:.0%} of its rail at the end")
        return start, end, input_direction, output_direction

    def measure(self, point: Point, vectors: dict) -> dict:
        setting = self.setting
        state = self.sweeps[point.index].state
        time = vectors["time"]
        vin = vectors[f"v({state.pin.lower()})"]
        vout = vectors[f"v({state.output.lower()})"]
        vdd = setting.vdd

        start, end, input_direction, output_direction = self.edge(point, vectors)
        found = measure.edge(time, vin, vout, vdd=vdd, start=start, end=end, input_direction=input_direction,
                             output_direction=output_direction, thresholds=setting.thresholds)
        delay, transition = TABLES[output_direction]

        # crossing times of the swing fractions, from the same run, for the ECSM waveforms
        times = measure.fraction_times(time, vout, vdd=vdd, start=start, output_direction=output_direction,
                                       fractions=setting.fractions, reference=found.input_time)
        return {delay: found.delay, transition: found.transition, WAVEFORMS[output_direction]: times}


def output_edge(state: State, input_direction: str) -> str:
    """The output edge that an input edge makes in a unate state."""
    if state.sense == "positive_unate":
        return input_direction
    if state.sense == "negative_unate":
        return "fall" if input_direction == "rise" else "rise"
    raise measure.MeasureError(f"state {state.label()} has sense {state.sense}, not a unate one")


def source(pin: str, shape: Shape) -> str:
    """A PWL input that holds base, or makes one driver waveform edge at t1 in the sense of toggle."""
    name = pin.lower()
    base, toggle = f"base_{name}", f"toggle_{name}"
    pairs = [f"0 {{vdd*{base}}}"]
    for time, voltage in zip(shape.times, shape.voltages):
        pairs.append(f"{{t1+slew*{time:.9g}}} {{vdd*({base}+{toggle}*{voltage:.9g})}}")
    return "\n".join([f"V{pin} {name} 0 pwl("] + ["+ " + pair for pair in pairs] + ["+ )"])


def expected(reference_arcs, slew: float, load: float) -> tuple[float, float]:
    """Delay and transition (ps) that size a point's window, from the shipped reference tables."""
    delay = transition = 0.0
    for arc in reference_arcs:
        for kind in ("cell_rise", "cell_fall"):
            if kind in arc.tables:
                table = arc.tables[kind]
                delay = max(delay, tables.interpolate(table.index_1, table.index_2, table.values, slew, load))
        for kind in ("rise_transition", "fall_transition"):
            if kind in arc.tables:
                table = arc.tables[kind]
                transition = max(transition,
                                 tables.interpolate(table.index_1, table.index_2, table.values, slew, load))
    return delay, transition


def window(shape: Shape, slew: float, delay: float, transition: float) -> float:
    """One edge's window in ps: the input ramp plus twice the expected delay and transition."""
    return max(shape.length * slew + 2 * (max(delay, 0.0) + max(transition, 0.0)), 10.0)


def grid_job(name, setting, cell, netlist, ports, kind, states, references, points, job_class=ArcJob) -> ArcJob:
    job = job_class(name=name, setting=setting, cell=cell, netlist=netlist, port_order=ports.order,
                    inputs=ports.inputs, kind=kind)
    for state in states:
        for slew, load in points:
            delay, transition = expected(references[state].arcs, slew, load)
            job.add(Sweep(state, slew, load, window(setting.shape, slew, delay, transition)))
    return job
