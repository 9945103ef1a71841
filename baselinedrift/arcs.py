"""Transient jobs for arc tables and check points; the input capacitance job in capacitance.py shares the deck."""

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
    """One transient point: a state driven at one slew into one load."""
    state: State
    slew: float                 # ps
    load: float                 # fF
    window: float               # ps, one edge


@dataclass
class ArcJob(Job):
    name: str
    setting: Setting
    cell: str
    netlist: Path
    port_order: list[str]
    inputs: list[str]
    kind: str                   # arc-grid, arc-check or capacitance (capacitance.CapacitanceJob)
    sweeps: dict[int, Sweep] = field(default_factory=dict)
    points: list[Point] = field(default_factory=list)

    def __post_init__(self):
        self.includes = [self.setting.model_card, self.netlist, self.setting.osdi]
        self.init = [f"osdi {self.setting.osdi}", "set num_threads=1"]

    def add(self, sweep: Sweep) -> None:
        index = len(self.points)
        self.sweeps[index] = sweep
        self.points.append(self.point(index, sweep))

    def point(self, index: int, sweep: Sweep, attempt: int = 0) -> Point:
        window = sweep.window * PICO
        t1 = 0.1 * window
        t2 = t1 + window
        stop = t2 + window
        step = window / self.setting.window_steps
        params = {"slew": sweep.slew * PICO, "cload": sweep.load * FEMTO, "t1": t1, "t2": t2}
        side = dict(sweep.state.side)
        for pin in self.inputs:
            toggling = pin == sweep.state.pin
            params[f"base_{pin.lower()}"] = 0.0 if toggling else float(side[pin])
            params[f"toggle_{pin.lower()}"] = 1.0 if toggling else 0.0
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
            slew="1e-11", cload="1e-15", t1="1e-11", t2="1e-10",
            levels=" ".join(levels), sources="\n".join(sources),
            nodes=" ".join(port.lower() for port in self.port_order), output=self.outputs()[0])

    def outputs(self) -> list[str]:
        return sorted({sweep.state.output.lower() for sweep in self.sweeps.values()})

    def edges(self, point: Point, vectors: dict) -> list[tuple[float, float, str, str]]:
        """The run's two input edges as (start, end, input direction, output direction).

        The output must sit at its rail before each edge and at the end of the run.
        """
        state = self.sweeps[point.index].state
        time = vectors["time"]
        vout = vectors[f"v({state.output.lower()})"]
        t1, t2 = point.params["t1"], point.params["t2"]
        # the runner has checked the plot reaches its stop time; its last sample may sit an ulp short
        stop = float(time[-1])
        vdd = self.setting.vdd
        tolerance = self.setting.settle_tolerance

        first = "rise" if state.sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        start_rail = 0.0 if first == "rise" else vdd
        end_rail = vdd - start_rail
        if not measure.settled(time, vout, t1, start_rail, vdd, tolerance):
            raise measure.MeasureError(f"{self.cell} {state.label()}: output is not at its rail before the first edge")
        if not measure.settled(time, vout, t2, end_rail, vdd, tolerance):
            raise Unsettled(f"output not within {tolerance:.0%} of its rail before the second edge")
        if not measure.settled(time, vout, stop, start_rail, vdd, tolerance):
            raise Unsettled(f"output not within {tolerance:.0%} of its rail at the end")
        return [(t1, t2, "rise", first), (t2, stop, "fall", second)]

    def measure(self, point: Point, vectors: dict) -> dict:
        setting = self.setting
        state = self.sweeps[point.index].state
        time = vectors["time"]
        vin = vectors[f"v({state.pin.lower()})"]
        vout = vectors[f"v({state.output.lower()})"]
        vdd = setting.vdd

        result = {}
        for start, end, input_direction, output_direction in self.edges(point, vectors):
            edge = measure.edge(time, vin, vout, vdd=vdd, start=start, end=end, input_direction=input_direction,
                                output_direction=output_direction, thresholds=setting.thresholds)
            delay, transition = TABLES[output_direction]
            result[delay] = edge.delay
            result[transition] = edge.transition

            # crossing times of the swing fractions, from the same run, for the ECSM waveforms
            result[WAVEFORMS[output_direction]] = measure.fraction_times(
                time, vout, vdd=vdd, start=start, output_direction=output_direction,
                fractions=setting.fractions, reference=edge.input_time)
        return result


def source(pin: str, shape: Shape) -> str:
    """A PWL input that makes the rising then the falling driver waveform edge."""
    name = pin.lower()
    base, toggle = f"base_{name}", f"toggle_{name}"
    pairs = [f"0 {{vdd*{base}}}"]
    for edge, start in (("rise", "t1"), ("fall", "t2")):
        for time, voltage in zip(shape.times, shape.voltages):
            level = voltage if edge == "rise" else 1 - voltage
            pairs.append(f"{{{start}+slew*{time:.9g}}} {{vdd*({base}+{toggle}*{level:.9g})}}")
    lines = [f"V{pin} {name} 0 pwl("]
    lines.extend("+ " + pair for pair in pairs)
    lines.append("+ )")
    return "\n".join(lines)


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
