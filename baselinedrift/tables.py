"""NLDM table interpolation, check points and grid refinement."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from . import limits
from .errors import BaselinedriftError


class TableError(BaselinedriftError):
    pass


def interpolate(index_1, index_2, values, x, y):
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    grid = _table(values, (len(axis_1), len(axis_2)), "values")
    x = _number(x, "x")
    y = _number(y, "y")

    lower_1, step_1 = _position(axis_1, x)
    lower_2, step_2 = _position(axis_2, y)
    upper_1 = min(lower_1 + 1, len(axis_1) - 1)
    upper_2 = min(lower_2 + 1, len(axis_2) - 1)

    return float(
        (1.0 - step_1) * (1.0 - step_2) * grid[lower_1, lower_2]
        + step_1 * (1.0 - step_2) * grid[upper_1, lower_2]
        + step_1 * step_2 * grid[upper_1, upper_2]
        + (1.0 - step_1) * step_2 * grid[lower_1, upper_2]
    )


def interpolate_1d(index, values, x):
    """A table of one variable, linear between its points and extrapolated from its end intervals, by the same
    rule as `interpolate`."""
    row = _table([values], None, "values")[0]
    return interpolate(index, [0.0], [[value] for value in row], x, 0.0)


def _position(axis, value):
    # Intervals are clamped to the first and last as OpenSTA does, so outside points extrapolate.
    if len(axis) == 1:
        return 0, 0.0
    lower = min(max(bisect.bisect_right(axis.tolist(), value) - 1, 0), len(axis) - 2)
    return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])


def centres(index):
    axis = _index(index, "index")
    if len(axis) < 2:
        raise TableError(f"index {list(axis)} has no interval")
    if axis[0] <= 0.0:
        raise TableError(f"index starts at {axis[0]:g}, a geometric centre needs positive values")

    points = []
    for lower, upper in zip(axis[:-1], axis[1:]):
        centre = math.sqrt(lower * upper)
        if not lower < centre < upper:
            raise TableError(f"interval {lower:g} to {upper:g} is too narrow for a centre")
        points.append(centre)
    return points


def check_points(index_1, index_2):
    return [(x, y) for x in centres(index_1) for y in centres(index_2)]


def allowance(simulated, percent=limits.CHECK_PERCENT, floor=limits.CHECK_FLOOR_PS):
    simulated = _number(simulated, "simulated")
    return max(_number(percent, "percent") / 100.0 * abs(simulated), _number(floor, "floor"))


@dataclass
class CheckResult:
    x: float
    y: float
    table: float
    simulated: float
    error: float
    error_pct: float
    allowed: float
    passed: bool


def check(index_1, index_2, values, x, y, simulated, percent=limits.CHECK_PERCENT,
          floor=limits.CHECK_FLOOR_PS):
    table = interpolate(index_1, index_2, values, x, y)
    simulated = _number(simulated, "simulated")
    error = table - simulated

    if simulated != 0.0:
        error_pct = 100.0 * error / abs(simulated)
    elif error != 0.0:
        error_pct = math.copysign(math.inf, error)
    else:
        error_pct = 0.0

    allowed = allowance(simulated, percent, floor)
    return CheckResult(
        x=float(x),
        y=float(y),
        table=table,
        simulated=simulated,
        error=error,
        error_pct=error_pct,
        allowed=allowed,
        passed=abs(error) <= allowed,
    )


def worst(results):
    results = list(results)
    if not results:
        raise TableError("no check results")

    def miss(result):
        if result.allowed > 0.0:
            return abs(result.error) / result.allowed
        return math.inf if result.error != 0.0 else 0.0

    chosen = results[0]
    for result in results[1:]:
        if miss(result) > miss(chosen):
            chosen = result
    return chosen


def pointwise_max(tables):
    stack = _stack(tables, "tables")
    return np.max(stack, axis=0).tolist()


# Input checks

def _index(index, name):
    try:
        axis = np.asarray(index, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a list of numbers") from None
    if axis.ndim != 1 or len(axis) == 0:
        raise TableError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise TableError(f"{name} holds a value that is not finite")
    if np.any(np.diff(axis) <= 0.0):
        raise TableError(f"{name} {axis.tolist()} does not increase")
    return axis


def _table(values, shape, name):
    try:
        grid = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a rectangular table of numbers") from None
    if grid.ndim != 2 or (shape is not None and grid.shape != shape):
        expected = "two dimensions" if shape is None else str(shape)
        raise TableError(f"{name} has shape {grid.shape}, expected {expected}")
    if not np.all(np.isfinite(grid)):
        raise TableError(f"{name} holds a value that is not finite")
    return grid


def _stack(tables, name):
    tables = list(tables)
    if not tables:
        raise TableError(f"no {name}")
    first = _table(tables[0], None, f"{name}[0]")
    for position, table in enumerate(tables[1:], start=1):
        _table(table, first.shape, f"{name}[{position}]")
    return np.asarray(tables, dtype=float)


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise TableError(f"{name} is {number}, not a finite number")
    return number


# Refinement

def refine(index_1, index_2, failing):
    """Grid and new check points after one round of refinement.

    Each failing check point adds the geometric midpoints of its slew and its load interval, which
    are its own coordinates, so that it becomes a grid node. Every grid cell with a new interval
    gets a check point at its geometric centre, as in the first round, because that is where a smooth
    curve strays furthest from the straight line between two nodes.
    """
    if not failing:
        raise TableError("refinement needs at least one failing check point")
    old_1, old_2 = _index(index_1, "index_1").tolist(), _index(index_2, "index_2").tolist()
    for x, y in failing:
        if not old_1[0] < x < old_1[-1] or not old_2[0] < y < old_2[-1]:
            raise TableError(f"check point ({x}, {y}) lies outside the grid")
    new_1 = sorted(set(old_1) | {x for x, _ in failing})
    new_2 = sorted(set(old_2) | {y for _, y in failing})

    old_intervals_1 = set(zip(old_1, old_1[1:]))
    old_intervals_2 = set(zip(old_2, old_2[1:]))
    checks = []
    for low_1, high_1 in zip(new_1, new_1[1:]):
        fresh_1 = (low_1, high_1) not in old_intervals_1
        for low_2, high_2 in zip(new_2, new_2[1:]):
            fresh_2 = (low_2, high_2) not in old_intervals_2
            if not fresh_1 and not fresh_2:
                continue
            checks.append((math.sqrt(low_1 * high_1), math.sqrt(low_2 * high_2)))
    return new_1, new_2, checks


def off_grid(points, index_1, index_2):
    """The check points that are not grid nodes, which stay judged after a refinement."""
    nodes_1, nodes_2 = set(index_1), set(index_2)
    return [(x, y) for x, y in points if not (x in nodes_1 and y in nodes_2)]
