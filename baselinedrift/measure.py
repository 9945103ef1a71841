"""Delay, transition, crossings and settling from ngspice transient vectors, in seconds and volts."""

import math
from dataclasses import dataclass

import numpy as np

from .errors import BaselinedriftError

DIRECTIONS = ("rise", "fall")

# field name, Liberty attribute
THRESHOLD_KEYS = (
    ("input_rise", "input_threshold_pct_rise"),
    ("input_fall", "input_threshold_pct_fall"),
    ("output_rise", "output_threshold_pct_rise"),
    ("output_fall", "output_threshold_pct_fall"),
    ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
    ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
    ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
    ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
)


class MeasureError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def __post_init__(self):
        for field, key in THRESHOLD_KEYS:
            value = getattr(self, field)
            if not 0.0 < value < 1.0:
                raise MeasureError(f"{key} is {100.0 * value:g} %, outside (0, 100)")

        for edge_name in DIRECTIONS:
            lower = getattr(self, f"slew_lower_{edge_name}")
            upper = getattr(self, f"slew_upper_{edge_name}")
            if lower >= upper:
                raise MeasureError(
                    f"slew_lower_threshold_pct_{edge_name} ({100.0 * lower:g} %) is not below "
                    f"slew_upper_threshold_pct_{edge_name} ({100.0 * upper:g} %)"
                )

        if not (math.isfinite(self.derate) and self.derate > 0.0):
            raise MeasureError(f"slew_derate_from_library is {self.derate}, must be above 0")

    @classmethod
    def from_percent(cls, values, derate):
        fractions = {}
        for field, key in THRESHOLD_KEYS:
            if key not in values:
                raise MeasureError(f"{key} is missing")
            fractions[field] = check_number(values[key], key) / 100.0
        return cls(**fractions, derate=check_number(derate, "slew_derate_from_library"))

    def input_level(self, direction):
        return self.input_rise if check_direction(direction) == "rise" else self.input_fall

    def output_level(self, direction):
        return self.output_rise if check_direction(direction) == "rise" else self.output_fall

    def slew_levels(self, direction):
        if check_direction(direction) == "rise":
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall


@dataclass
class Edge:
    """One measured edge. Times are in seconds of the run, delay and transition in seconds."""
    delay: float
    transition: float
    input_time: float
    output_time: float


def crossing(time, values, level, direction, start):
    """Time (s) of the first crossing of `level` (V) in `direction` at or after `start` (s).

    The crossing is interpolated linearly between the two samples that bracket the level. A sample
    exactly at the level counts as reaching it.
    """
    found = bracketed(time, values, level, direction, start)
    if not found:
        raise MeasureError(f"no {direction} crossing of {float(level):.6g} V at or after {float(start):.6g} s")
    return found[0]


def last_crossing(time, values, level, direction, start, stop):
    """Time (s) of the last crossing of `level` (V) in `direction` between `start` and `stop` (s)."""
    stop = check_number(stop, "stop")
    found = [at for at in bracketed(time, values, level, direction, start) if at <= stop]
    if not found:
        raise MeasureError(f"no {direction} crossing of {float(level):.6g} V between {float(start):.6g} and "
                           f"{stop:.6g} s")
    return found[-1]


def bracketed(time, values, level, direction, start) -> list[float]:
    """Times (s) of every crossing of `level` (V) in `direction` at or after `start` (s), in order."""
    time, values = check_vectors(time, values)
    direction = check_direction(direction)
    level = check_number(level, "level")
    start = check_number(start, "start")

    # The last sample before start may serve as the left bracket only.
    first = int(np.searchsorted(time, start, side="left"))
    if first == len(time):
        raise MeasureError(f"start {start:.6g} s is after the last sample at {time[-1]:.6g} s")
    left = max(first - 1, 0)
    t0, t1 = time[left:-1], time[left + 1:]
    v0, v1 = values[left:-1], values[left + 1:]

    if direction == "rise":
        bracket = (v0 < level) & (level <= v1)
    else:
        bracket = (v0 > level) & (level >= v1)

    found = []
    for index in np.flatnonzero(bracket):
        fraction = (level - v0[index]) / (v1[index] - v0[index])
        at = (1.0 - fraction) * t0[index] + fraction * t1[index]
        if at >= start:
            found.append(float(at))
    return found


def crossings(time, values, level, start, end):
    """How often `values` crosses `level` (V), in either direction, between `start` and `end` (s).

    Samples exactly at the level are passed over, so a vector that only touches the level does not cross it.
    """
    time, values = check_vectors(time, values)
    level = check_number(level, "level")
    start = check_number(start, "start")
    end = check_number(end, "end")
    if not start < end:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s is empty")

    first = max(int(np.searchsorted(time, start, side="left")) - 1, 0)
    last = int(np.searchsorted(time, end, side="right"))
    side = np.sign(values[first:last] - level)
    side = side[side != 0.0]
    return int(np.count_nonzero(side[1:] != side[:-1]))


def monotonic(time, values, levels, start, end):
    """Fails unless the vector crosses each level (V) exactly once between `start` and `end` (s).

    A glitch ahead of the edge or a bounce after it would otherwise give the first crossing of each
    level, and a delay and transition that belong to no real edge.
    """
    for level in levels:
        count = crossings(time, values, level, start, end)
        if count != 1:
            raise MeasureError(f"non-monotonic edge: the output crosses {level:.6g} V {count} times between "
                               f"{start:.6g} and {end:.6g} s")


def edge(time, vin, vout, *, vdd, start, input_direction, output_direction, thresholds, end=None):
    """Delay and transition of one edge, in seconds.

    Both searches start at `start`, where the input leaves its rail, and the output must cross each
    measured level exactly once before `end`, where it has settled (by default the last sample).
    Delay runs from the input's threshold crossing to the output's, so it is negative where the output
    crosses first, as it can at the largest slews. Transition is the time between the output's slew
    thresholds divided by the slew derate.
    """
    vdd = check_supply(vdd)
    end = check_end(time, end)

    # Both searches start where the input leaves its rail, because delays at large slews can be
    # negative.
    input_level = thresholds.input_level(input_direction) * vdd
    output_level = thresholds.output_level(output_direction) * vdd
    input_time = crossing(time, vin, input_level, input_direction, start)
    output_time = crossing(time, vout, output_level, output_direction, start)

    lower, upper = thresholds.slew_levels(output_direction)
    if check_direction(output_direction) == "rise":
        first_level, second_level = lower, upper
    else:
        first_level, second_level = upper, lower
    first_time = crossing(time, vout, first_level * vdd, output_direction, start)
    second_time = crossing(time, vout, second_level * vdd, output_direction, first_time)
    monotonic(time, vout, [output_level, first_level * vdd, second_level * vdd], start, end)

    return Edge(
        delay=output_time - input_time,
        transition=(second_time - first_time) / thresholds.derate,
        input_time=input_time,
        output_time=output_time,
    )


def settled(time, values, at, rail, vdd, tolerance):
    """Whether the vector lies within `tolerance` times vdd of `rail` (V) at time `at` (s)."""
    time, values = check_vectors(time, values)
    at = check_number(at, "at")
    rail = check_number(rail, "rail")
    vdd = check_supply(vdd)
    tolerance = check_number(tolerance, "tolerance")
    if tolerance < 0.0:
        raise MeasureError(f"tolerance {tolerance} is negative")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(
            f"time {at:.6g} s is outside the run ({time[0]:.6g} to {time[-1]:.6g} s)"
        )

    value = float(np.interp(at, time, values))
    return abs(value - rail) <= tolerance * vdd


def fraction_times(time, vout, *, vdd, start, output_direction, fractions, reference):
    """Times (s) at which the output's final transition crosses each fraction of its swing, less `reference`.

    The final transition is the one that crosses half the swing first after `start`. A fraction below one
    half takes its last crossing in the edge's direction before that, a fraction above one half its first
    crossing after it. At the smallest slews an output can move with its input and be kicked past its rail
    before it switches (XOR2xp5), and the first crossing of a low fraction would then time the kick. The
    reference is the input's threshold crossing, so the times are those of the ECSM waveform and can be
    negative.
    """
    vdd = check_supply(vdd)
    direction = check_direction(output_direction)
    reference = check_number(reference, "reference")

    def level(fraction):
        # A falling output counts its fractions down from vdd.
        return fraction * vdd if direction == "rise" else (1.0 - fraction) * vdd

    checked = []
    for fraction in fractions:
        fraction = check_number(fraction, "fraction")
        if not 0.0 < fraction < 1.0:
            raise MeasureError(f"voltage fraction {fraction} is outside (0, 1)")
        checked.append(fraction)

    middle = crossing(time, vout, level(0.5), direction, start)
    times = []
    for fraction in checked:
        if fraction < 0.5:
            at = last_crossing(time, vout, level(fraction), direction, start, middle)
        elif fraction > 0.5:
            at = crossing(time, vout, level(fraction), direction, middle)
        else:
            at = middle
        times.append(at - reference)
    return times


# Input checks

def check_vectors(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasureError("time and values must be one-dimensional")
    if len(time) == 0 or len(values) == 0:
        raise MeasureError("empty vector")
    if len(time) != len(values):
        raise MeasureError(f"time has {len(time)} samples, values {len(values)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("vector holds a value that is not finite")
    if len(time) > 1 and np.any(np.diff(time) <= 0.0):
        where = int(np.flatnonzero(np.diff(time) <= 0.0)[0]) + 1
        raise MeasureError(f"time does not increase at sample {where}")
    return time, values


def check_end(time, end):
    if end is None:
        time, _ = check_vectors(time, time)
        return float(time[-1])
    return check_number(end, "end")


def check_direction(direction):
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    return direction


def check_number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}, not a finite number")
    return number


def check_supply(vdd):
    vdd = check_number(vdd, "vdd")
    if vdd <= 0.0:
        raise MeasureError(f"vdd is {vdd} V, must be above 0")
    return vdd
