"""ECSM's receiver model: the charge an input pin draws up to its delay threshold, and from there to its upper
slew threshold, by input transition."""

from dataclasses import dataclass

from . import arcs, capacitance, measure
from .measure import MeasureError
from .spice import Point

# result names of one point, by input edge: the capacitance of the first and of the second part, in farads
RESULTS = {"rise": "ecsm_capacitance_rise", "fall": "ecsm_capacitance_fall"}


@dataclass(frozen=True)
class Parts:
    """The two charge windows of one input edge, from the edge's start to the delay threshold and on to the
    upper slew threshold."""
    first: capacitance.Window
    second: capacitance.Window


def ends(thresholds: measure.Thresholds, direction: str) -> tuple[float, float]:
    """The shares of the swing (0 to 1) at which the two parts end: the delay threshold, then the upper slew
    threshold, both counted from the rail the edge leaves."""
    lower, upper = thresholds.slew_levels(direction)
    level = thresholds.input_level(direction)
    first, second = (level, upper) if direction == "rise" else (1.0 - level, 1.0 - lower)
    if not 0.0 < first < second < 1.0:
        raise MeasureError(f"{direction} input: the delay threshold at {first:.0%} of the swing is not below the "
                           f"upper slew threshold at {second:.0%}")
    return first, second


def parts(time, vin, source_current, *, vdd, start, end, direction, thresholds) -> Parts:
    """The charge from `start` (s), where the input leaves its rail, to its delay threshold crossing, and from
    there to the crossing that completes the upper slew threshold's share of the swing, each over the voltage
    the input moved through. The second crossing must come before `end` (s)."""
    vdd = measure.check_supply(vdd)
    direction = measure.check_direction(direction)
    start = measure.check_number(start, "start")
    end = measure.check_number(end, "end")
    first_share, second_share = ends(thresholds, direction)

    def level(share):
        return share * vdd if direction == "rise" else (1.0 - share) * vdd

    middle = measure.crossing(time, vin, level(first_share), direction, start)
    closed = measure.crossing(time, vin, level(second_share), direction, middle)
    if closed > end:
        raise MeasureError(f"{direction} input crosses {level(second_share):.6g} V at {closed:.6g} s, after the "
                           f"edge's end at {end:.6g} s")

    windows = []
    for opened, shut, swing in ((start, middle, first_share), (middle, closed, second_share - first_share)):
        charge = capacitance.delivered(time, source_current, opened, shut, direction)
        value = capacitance.positive(charge / (swing * vdd), direction, opened, shut)
        windows.append(capacitance.Window(opened, shut, charge, value))
    return Parts(*windows)


@dataclass
class ReceiverJob(arcs.ArcJob):
    """The arc deck's points at the smallest load of the grid, one per input edge from the operating point of
    its state, read for the charge the input source delivers."""

    def vectors(self, state) -> list[str]:
        return super().vectors(state) + [f"i(v{state.pin.lower()})"]

    def measure(self, point: Point, vectors: dict) -> dict:
        state = self.sweeps[point.index].state
        pin = state.pin.lower()
        start, end, direction, _ = self.edge(point, vectors)
        found = parts(vectors["time"], vectors[f"v({pin})"], vectors[f"i(v{pin})"], vdd=self.setting.vdd,
                      start=start, end=end, direction=direction, thresholds=self.setting.thresholds)
        return {RESULTS[direction]: [found.first.capacitance, found.second.capacitance]}


def job(name, setting, cell, netlist, ports, state, references, slews, load) -> ReceiverJob:
    """One deck per sensitising state, at every slew of the cell's grid and one load."""
    return arcs.grid_job(name, setting, cell, netlist, ports, "receiver", [state], references,
                         [(slew, load) for slew in slews], job_class=ReceiverJob)
