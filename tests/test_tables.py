"""Tests of table interpolation, check points and selection."""

import math

import pytest

from baselinedrift.tables import (
    CheckResult,
    TableError,
    allowance,
    centres,
    check,
    check_points,
    interpolate,
    interpolate_1d,
    off_grid,
    pointwise_max,
    refine,
    worst,
)

# Corners all differ and the table is not bilinear
SLEW = [5.0, 10.0, 40.0]
LOAD = [1.0, 2.0, 4.0, 8.0]
DELAY = [
    [10.0, 13.0, 19.0, 30.0],
    [14.0, 18.0, 27.0, 45.0],
    [30.0, 37.0, 52.0, 80.0],
]

# ASAP7 grids in ps and fF
SLEW_7 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOAD_7 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


# interpolate

def test_interpolate_grid_nodes_are_exact():
    for row, slew in enumerate(SLEW):
        for column, load in enumerate(LOAD):
            assert interpolate(SLEW, LOAD, DELAY, slew, load) == DELAY[row][column]


def test_interpolate_off_grid_in_both_axes():
    # slew 7 is 0.4 into 5..10, load 3 is 0.5 into 2..4
    expected = 0.6 * 0.5 * 13.0 + 0.4 * 0.5 * 18.0 + 0.4 * 0.5 * 27.0 + 0.6 * 0.5 * 19.0
    assert expected == pytest.approx(18.6)
    assert interpolate(SLEW, LOAD, DELAY, 7.0, 3.0) == pytest.approx(expected, rel=1e-14)


def test_interpolate_last_interval_of_each_axis():
    # slew 25 is 0.5 into 10..40, load 6 is 0.5 into 4..8
    expected = 0.25 * (27.0 + 45.0 + 52.0 + 80.0)
    assert interpolate(SLEW, LOAD, DELAY, 25.0, 6.0) == pytest.approx(expected, rel=1e-14)


def test_interpolate_extrapolates_from_the_end_intervals():
    # slew 50 is 4/3 into 10..40, load 0.5 is -1/2 into 1..2
    step_1, step_2 = 4.0 / 3.0, -0.5
    expected = (
        (1 - step_1) * (1 - step_2) * 14.0
        + step_1 * (1 - step_2) * 30.0
        + step_1 * step_2 * 37.0
        + (1 - step_1) * step_2 * 18.0
    )
    assert expected == pytest.approx(31.0 + 1.0 / 3.0)
    assert interpolate(SLEW, LOAD, DELAY, 50.0, 0.5) == pytest.approx(expected, rel=1e-14)

    # below the first slew along a grid load
    assert interpolate(SLEW, LOAD, DELAY, 2.5, 8.0) == pytest.approx(30.0 - 0.5 * 15.0, rel=1e-14)


def test_interpolate_one_row():
    values = [[3.0, 5.0, 9.0]]
    assert interpolate([20.0], [1.0, 2.0, 4.0], values, 7.0, 3.0) == pytest.approx(7.0)
    assert interpolate([20.0], [1.0, 2.0, 4.0], values, 500.0, 8.0) == pytest.approx(17.0)


def test_interpolate_one_point():
    assert interpolate([20.0], [2.0], [[6.5]], 1.0, 100.0) == 6.5


@pytest.mark.parametrize(
    "index_1, index_2",
    [
        ([5.0, 5.0, 40.0], LOAD),
        ([5.0, 40.0, 10.0], LOAD),
        (SLEW, [1.0, 2.0, 2.0, 8.0]),
        (SLEW, [8.0, 4.0, 2.0, 1.0]),
        ([], LOAD),
        (SLEW, [1.0, float("nan"), 4.0, 8.0]),
    ],
)
def test_interpolate_bad_index(index_1, index_2):
    with pytest.raises(TableError):
        interpolate(index_1, index_2, DELAY, 7.0, 3.0)


@pytest.mark.parametrize(
    "values",
    [
        [row[:3] for row in DELAY],
        DELAY[:2],
        [DELAY[0], DELAY[1], DELAY[2][:3]],
        [list(reversed(row)) for row in zip(*DELAY)],
        [DELAY[0], DELAY[1], [30.0, 37.0, float("inf"), 80.0]],
        [DELAY[0], DELAY[1], [30.0, 37.0, "fast", 80.0]],
    ],
)
def test_interpolate_wrong_shape_or_garbled(values):
    with pytest.raises(TableError):
        interpolate(SLEW, LOAD, values, 7.0, 3.0)


@pytest.mark.parametrize("x, y", [(float("nan"), 3.0), (7.0, None)])
def test_interpolate_bad_point(x, y):
    with pytest.raises(TableError):
        interpolate(SLEW, LOAD, DELAY, x, y)


# interpolate_1d

# every interval has its own slope: 0.2, 0.4 and 0.05
TRANSITION = [5.0, 10.0, 20.0, 40.0]
PART = [2.0, 3.0, 7.0, 8.0]


def test_interpolate_1d_grid_points_are_exact():
    for x, value in zip(TRANSITION, PART):
        assert interpolate_1d(TRANSITION, PART, x) == value


@pytest.mark.parametrize("x, expected", [
    (7.0, 2.0 + 0.2 * 2.0),
    (15.0, 3.0 + 0.4 * 5.0),
    # last interval
    (30.0, 7.0 + 0.05 * 10.0),
    # beyond both ends, from the end intervals
    (2.5, 2.0 - 0.2 * 2.5),
    (60.0, 8.0 + 0.05 * 20.0),
])
def test_interpolate_1d_off_the_grid(x, expected):
    assert interpolate_1d(TRANSITION, PART, x) == pytest.approx(expected, rel=1e-14)


@pytest.mark.parametrize("index, values", [
    ([5.0, 10.0, 10.0, 40.0], PART),
    ([5.0, 20.0, 10.0, 40.0], PART),
    ([], []),
    ([5.0, float("nan"), 20.0, 40.0], PART),
    (TRANSITION, PART[:3]),
    (TRANSITION, PART + [9.0]),
    (TRANSITION, [2.0, 3.0, float("inf"), 8.0]),
    (TRANSITION, [2.0, 3.0, "fast", 8.0]),
    (TRANSITION, [[2.0, 3.0], [7.0, 8.0]]),
    (TRANSITION, None),
    (TRANSITION, 5.0),
])
def test_interpolate_1d_garbled_table(index, values):
    with pytest.raises(TableError):
        interpolate_1d(index, values, 7.0)


@pytest.mark.parametrize("x", [float("nan"), None, "seven"])
def test_interpolate_1d_bad_point(x):
    with pytest.raises(TableError):
        interpolate_1d(TRANSITION, PART, x)


# centres and check points

def test_centres_are_geometric():
    assert centres([5.0, 20.0, 80.0]) == pytest.approx([10.0, 40.0])


def test_check_points_seven_by_seven():
    points = check_points(SLEW_7, LOAD_7)
    assert len(points) == 36
    assert len(set(points)) == 36

    for x, y in points:
        assert x not in SLEW_7 and y not in LOAD_7
        assert any(lower < x < upper for lower, upper in zip(SLEW_7, SLEW_7[1:]))
        assert any(lower < y < upper for lower, upper in zip(LOAD_7, LOAD_7[1:]))

    # one point in each grid cell
    cells = {
        (sum(x > node for node in SLEW_7), sum(y > node for node in LOAD_7)) for x, y in points
    }
    assert cells == {(row, column) for row in range(1, 7) for column in range(1, 7)}


@pytest.mark.parametrize("index", [[5.0], [0.0, 5.0, 10.0], [-1.0, 5.0], [5.0, 4.0, 10.0]])
def test_centres_bad_index(index):
    with pytest.raises(TableError):
        centres(index)


# allowance and check

def test_allowance():
    assert allowance(100.0) == pytest.approx(5.0)
    assert allowance(-100.0) == pytest.approx(5.0)
    assert allowance(10.0) == 2.0


FLAT_SLEW = [5.0, 10.0]
FLAT_LOAD = [1.0, 2.0]


def flat(value):
    return [[value, value], [value, value]]


@pytest.mark.parametrize(
    "table, simulated, passed",
    [
        (104.9, 100.0, True),
        (105.0, 100.0, True),
        (105.1, 100.0, False),
        (95.1, 100.0, True),
        (94.9, 100.0, False),
        (11.9, 10.0, True),
        (12.0, 10.0, True),
        (12.1, 10.0, False),
        (8.1, 10.0, True),
        (7.9, 10.0, False),
    ],
)
def test_check_limits(table, simulated, passed):
    result = check(FLAT_SLEW, FLAT_LOAD, flat(table), 7.0, 1.5, simulated)
    assert result.passed is passed
    assert result.table == pytest.approx(table, rel=1e-14)
    assert result.error == pytest.approx(table - simulated, rel=1e-12)
    assert result.error_pct == pytest.approx(100.0 * (table - simulated) / simulated, rel=1e-12)
    assert result.allowed == pytest.approx(max(0.05 * simulated, 2.0))
    assert (result.x, result.y) == (7.0, 1.5)


def test_check_negative_simulated_delay():
    result = check(FLAT_SLEW, FLAT_LOAD, flat(-4.0), 7.0, 1.5, -5.63)
    assert result.passed is True
    assert result.error_pct == pytest.approx(100.0 * 1.63 / 5.63)


def test_check_zero_simulated():
    assert check(FLAT_SLEW, FLAT_LOAD, flat(1.0), 7.0, 1.5, 0.0).error_pct == math.inf
    assert check(FLAT_SLEW, FLAT_LOAD, flat(-1.0), 7.0, 1.5, 0.0).error_pct == -math.inf
    assert check(FLAT_SLEW, FLAT_LOAD, flat(0.0), 7.0, 1.5, 0.0).error_pct == 0.0


def test_check_garbled_simulated():
    with pytest.raises(TableError):
        check(FLAT_SLEW, FLAT_LOAD, flat(1.0), 7.0, 1.5, float("nan"))


# worst

def result(error, allowed, x=0.0):
    return CheckResult(
        x=x, y=0.0, table=100.0 + error, simulated=100.0, error=error,
        error_pct=error, allowed=allowed, passed=abs(error) <= allowed,
    )


def test_worst_picks_the_largest_miss_in_both_orders():
    # 3 of 5 misses less than 3 of 2 although its error is larger in absolute terms
    small = result(-3.0, 2.0)
    large = result(4.0, 5.0)
    assert worst([small, large]) is small
    assert worst([large, small]) is small


def test_worst_tie_keeps_the_first():
    first = result(2.0, 4.0, x=1.0)
    second = result(-2.0, 4.0, x=2.0)
    assert worst([first, second]) is first
    assert worst([second, first]) is second


def test_worst_zero_allowance():
    missed = result(0.5, 0.0)
    exact = result(0.0, 0.0)
    assert worst([exact, missed]) is missed


def test_worst_empty():
    with pytest.raises(TableError):
        worst([])


# pointwise_max

def test_pointwise_max_both_orders():
    first = [[1.0, 5.0], [3.0, -2.0]]
    second = [[2.0, 4.0], [3.0, -1.0]]
    assert pointwise_max([first, second]) == [[2.0, 5.0], [3.0, -1.0]]
    assert pointwise_max([second, first]) == [[2.0, 5.0], [3.0, -1.0]]


@pytest.mark.parametrize(
    "tables",
    [
        [],
        [[[1.0, 2.0]], [[1.0, 2.0, 3.0]]],
        [[[1.0, 2.0]], [[1.0], [2.0]]],
        [[1.0, 2.0]],
        [[[1.0, 2.0]], [[1.0, float("nan")]]],
    ],
)
def test_pointwise_max_bad_input(tables):
    with pytest.raises(TableError):
        pointwise_max(tables)


# refinement

GRID_1 = [5.0, 10.0, 20.0]
GRID_2 = [1.0, 4.0, 16.0]


def test_refine_makes_the_failing_point_a_node():
    x, y = check_points(GRID_1, GRID_2)[0]
    index_1, index_2, fresh = refine(GRID_1, GRID_2, [(x, y)])
    assert index_1 == [5.0, x, 10.0, 20.0] and index_2 == [1.0, y, 4.0, 16.0]
    # cells with a new slew interval: 2 x 3, with a new load interval: 3 x 2, both: 2 x 2
    assert len(fresh) == 8
    for fx, fy in fresh:
        assert fx not in index_1 and fy not in index_2
    assert (math.sqrt(5.0 * x), math.sqrt(1.0 * y)) in fresh
    assert (math.sqrt(x * 10.0), math.sqrt(4.0 * 16.0)) in fresh


def test_refined_check_point_sees_the_middle_of_a_new_interval():
    # between the new slew nodes 40 and 56.57 ps the true delay bulges by up to 6.2 ps
    def delay(slew):
        return 100.0 + 0.09034 * (slew - 40.0) * (56.57 - slew) if 40.0 <= slew <= 56.57 else 100.0

    loads = [1.0, 4.0]
    failing = (math.sqrt(40.0 * 80.0), 2.0)
    index_1, index_2, fresh = refine([20.0, 40.0, 80.0], loads, [failing])
    values = [[delay(slew)] * len(index_2) for slew in index_1]
    middle = [(x, y) for x, y in fresh if 40.0 < x < failing[0]]
    assert middle and all(x == pytest.approx(math.sqrt(40.0 * failing[0])) for x, _ in middle)

    for x, y in middle:
        result = check(index_1, index_2, values, x, y, delay(x))
        assert not result.passed and result.error_pct == pytest.approx(-5.80, abs=0.01)

    # the one-third point of the earlier rule passes, so a table that misses would have been written
    third = 40.0 * (failing[0] / 40.0) ** (1 / 3)
    assert check(index_1, index_2, values, third, 2.0, delay(third)).passed


def test_refine_keeps_judging_old_points_off_the_grid():
    old = check_points(GRID_1, GRID_2)
    failed = old[0]
    index_1, index_2, fresh = refine(GRID_1, GRID_2, [failed])
    active = off_grid(old + fresh, index_1, index_2)
    assert failed not in active
    # same row as the failed point, another load interval: on a grid line but not a node
    assert (failed[0], old[1][1]) in active
    assert len(active) == len(old) - 1 + len(fresh)


def test_refine_two_points_in_one_interval():
    points = check_points(GRID_1, GRID_2)
    index_1, index_2, _ = refine(GRID_1, GRID_2, [points[0], points[1]])
    assert len(index_1) == 4 and len(index_2) == 5


def test_refine_refuses_nothing_and_outside():
    with pytest.raises(TableError):
        refine(GRID_1, GRID_2, [])
    with pytest.raises(TableError, match="outside"):
        refine(GRID_1, GRID_2, [(20.0, 2.0)])
