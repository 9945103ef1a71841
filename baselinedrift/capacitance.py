"""Input capacitance: the charge a pin draws while its input moves between the slew thresholds."""

from dataclasses import dataclass

import numpy as np

from . import arcs, measure
from .logic import State
from .measure import MeasureError
from .spice import Point

# A near-step input, so that the cell's output has hardly moved while its input crosses the thresholds.
# The charge between the thresholds grows with the slew, because more of the cell's Miller charge falls
# inside the window, and a receiver draws that charge only after the driver's output has crossed. At the
# grid's smallest slew (5 ps) OpenSTA timed the INVx1_SL chain at ff 11% slow; at 1 ps every chain probed
# lies within 7% (reports/capacitance.md).
SLEW_PS = 1.0

# result names of one point, by input edge
CAPACITANCES = {"rise": "rise_capacitance", "fall": "fall_capacitance"}
WHOLE_EDGE = {"rise": "rise_capacitance_whole_edge", "fall": "fall_capacitance_whole_edge"}


@dataclass(frozen=True)
class Window:
    """The charge window of one input edge: seconds, coulombs and farads."""
    start: float
    stop: float
    charge: float
    capacitance: float


def charge(time, current, start, stop):
    """Trapezoidal integral (C) of a current (A) from `start` to `stop` (s)."""
    time, current = measure.check_vectors(time, current)
    start = measure.check_number(start, "start")
    stop = measure.check_number(stop, "stop")
    if not start < stop:
        raise MeasureError(f"charge window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"charge window {start:.6g} to {stop:.6g} s is outside the run "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(
        ([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)])
    )
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(window)))


def delivered(time, source_current, start, stop, direction):
    """Charge (C) that the input source delivers into the pin, positive on both edges.

    ngspice counts source current from the + node through the source, so a rising edge reads negative.
    """
    value = charge(time, source_current, start, stop)
    return -value if measure.check_direction(direction) == "rise" else value


def positive(capacitance, direction, start, stop):
    if not capacitance > 0.0:
        raise MeasureError(f"{direction} edge from {start:.6g} to {stop:.6g} s gives {capacitance:.6g} F, "
                           "not a positive capacitance")
    return capacitance


def whole_edge(time, source_current, start, stop, vdd, direction):
    """Charge over the whole window from `start` to `stop` (s), over vdd, in farads."""
    vdd = measure.check_supply(vdd)
    return positive(delivered(time, source_current, start, stop, direction) / vdd, direction, start, stop)


def between_thresholds(time, vin, source_current, *, vdd, start, end, direction, thresholds) -> Window:
    """Charge from the input's first to its second slew threshold crossing, over the voltage between them.

    On a rising input the window runs from the lower to the upper threshold, on a falling input from the
    upper to the lower. Both crossings must lie between `start` and `end` (s).
    """
    vdd = measure.check_supply(vdd)
    end = measure.check_number(end, "end")
    lower, upper = thresholds.slew_levels(direction)
    first, second = (lower, upper) if direction == "rise" else (upper, lower)
    opened = measure.crossing(time, vin, first * vdd, direction, start)
    closed = measure.crossing(time, vin, second * vdd, direction, opened)
    if closed > end:
        raise MeasureError(f"{direction} input crosses {second * vdd:.6g} V at {closed:.6g} s, after the edge's "
                           f"end at {end:.6g} s")
    value = delivered(time, source_current, opened, closed, direction)
    capacitance = positive(value / ((upper - lower) * vdd), direction, opened, closed)
    return Window(opened, closed, value, capacitance)


@dataclass
class CapacitanceJob(arcs.ArcJob):
    """The arc deck's points, one per input edge from the operating point of its state, read for the charge."""

    def vectors(self, state: State) -> list[str]:
        return super().vectors(state) + [f"i(v{state.pin.lower()})"]

    def measure(self, point: Point, vectors: dict) -> dict:
        state = self.sweeps[point.index].state
        time = vectors["time"]
        vin = vectors[f"v({state.pin.lower()})"]
        current = vectors[f"i(v{state.pin.lower()})"]
        start, end, direction, _ = self.edge(point, vectors)
        vdd = self.setting.vdd
        window = between_thresholds(time, vin, current, vdd=vdd, start=start, end=end, direction=direction,
                                    thresholds=self.setting.thresholds)
        return {CAPACITANCES[direction]: window.capacitance,
                WHOLE_EDGE[direction]: whole_edge(time, current, start, end, vdd, direction)}


def job(name, setting, cell, netlist, ports, state, references, slew, load) -> CapacitanceJob:
    """One deck per sensitising state, at one slew and load."""
    return arcs.grid_job(name, setting, cell, netlist, ports, "capacitance", [state], references,
                         [(slew, load)], job_class=CapacitanceJob)
