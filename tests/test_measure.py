"""Tests of crossing, edge, settling and swing-fraction measurement."""

from pathlib import Path

import numpy as np
import pytest

from baselinedrift.measure import (
    Edge,
    MeasureError,
    Thresholds,
    crossing,
    crossings,
    edge,
    fraction_times,
    last_crossing,
    monotonic,
    settled,
)

PS = 1e-12
FF = 1e-15
VDD = 0.7

LIBERTY_PERCENT = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 10.0,
    "slew_upper_threshold_pct_rise": 90.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_fall": 90.0,
}

# Samples fall between the ramp corners, so the crossings need interpolation
TIME = np.arange(0, 1000) * 0.7 * PS


def ramp(begin, end, first, last, time=TIME):
    return np.interp(time, [begin * PS, end * PS], [first, last])


def standard_thresholds(derate=1.0):
    return Thresholds.from_percent(LIBERTY_PERCENT, derate)


# crossing

def test_crossing_rise():
    vin = ramp(100, 150, 0.0, VDD)
    assert crossing(TIME, vin, 0.3, "rise", 0.0) == pytest.approx((100 + 50 * 0.3 / VDD) * PS, abs=1e-18)


def test_crossing_fall():
    vin = ramp(100, 150, VDD, 0.0)
    assert crossing(TIME, vin, 0.3, "fall", 0.0) == pytest.approx((100 + 50 * 0.4 / VDD) * PS, abs=1e-18)


def test_crossing_level_on_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * PS
    assert crossing(time, [0.0, 0.35, 0.7, 0.7], 0.35, "rise", 0.0) == time[1]
    assert crossing(time, [0.7, 0.35, 0.0, 0.0], 0.35, "fall", 0.0) == time[1]


def test_crossing_level_on_the_start_sample():
    time = np.array([0.0, 1.0, 2.0]) * PS
    assert crossing(time, [0.0, 0.35, 0.7], 0.35, "rise", time[1]) == time[1]


def test_crossing_never_reached():
    vin = ramp(100, 150, 0.0, 0.6)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(TIME, vin, 0.65, "rise", 0.0)


def test_crossing_in_the_wrong_direction():
    vin = ramp(100, 150, 0.0, VDD)
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(TIME, vin, 0.35, "fall", 0.0)


def test_crossing_before_start_is_ignored():
    pulses = ramp(50, 60, 0.0, VDD) - ramp(100, 110, 0.0, VDD) + ramp(250, 260, 0.0, VDD)
    assert crossing(TIME, pulses, 0.35, "rise", 0.0) == pytest.approx(55 * PS, abs=1e-18)
    assert crossing(TIME, pulses, 0.35, "rise", 150 * PS) == pytest.approx(255 * PS, abs=1e-18)


def test_crossing_left_bracket_before_start():
    time = np.array([0.0, 10.0]) * PS
    assert crossing(time, [0.0, VDD], 0.35, "rise", 3 * PS) == pytest.approx(5 * PS, abs=1e-18)
    with pytest.raises(MeasureError, match="no rise crossing"):
        crossing(time, [0.0, VDD], 0.35, "rise", 6 * PS)


@pytest.mark.parametrize(
    "time, values, direction, start",
    [
        ([], [], "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.7], "rise", 0.0),
        ([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.5, 0.7], "rise", 0.0),
        ([0.0, 2.0, 1.0, 3.0], [0.0, 0.2, 0.5, 0.7], "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.7], "rise", 0.0),
        ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 0.2], [0.5, 0.7]], "rise", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.35, 0.7], "up", 0.0),
        ([0.0, 1.0, 2.0], [0.0, 0.35, 0.7], "rise", 3.0),
        ([0.0, 1.0, 2.0], [0.0, 0.35, 0.7], "rise", "soon"),
    ],
)
def test_crossing_garbled_input(time, values, direction, start):
    with pytest.raises(MeasureError):
        crossing(time, values, 0.3, direction, start)


# edge

@pytest.mark.parametrize("derate, transition", [(1.0, 64 * PS), (0.5, 128 * PS)])
def test_edge_falling_output(derate, transition):
    vin = ramp(100, 150, 0.0, VDD)
    vout = ramp(110, 190, VDD, 0.0)
    result = edge(
        TIME, vin, vout, vdd=VDD, start=100 * PS, input_direction="rise",
        output_direction="fall", thresholds=standard_thresholds(derate),
    )

    # 50 % at 125 ps and 150 ps, 90 % to 10 % from 118 ps to 182 ps
    assert result.input_time == pytest.approx(125 * PS, abs=1e-15)
    assert result.output_time == pytest.approx(150 * PS, abs=1e-15)
    assert result.delay == pytest.approx(25 * PS, abs=1e-15)
    assert result.transition == pytest.approx(transition, abs=1e-15)


@pytest.mark.parametrize("derate, transition", [(1.0, 32 * PS), (0.5, 64 * PS)])
def test_edge_rising_output(derate, transition):
    vin = ramp(200, 240, VDD, 0.0)
    vout = ramp(210, 250, 0.0, VDD)
    result = edge(
        TIME, vin, vout, vdd=VDD, start=200 * PS, input_direction="fall",
        output_direction="rise", thresholds=standard_thresholds(derate),
    )

    # 50 % at 220 ps and 230 ps, 10 % to 90 % from 214 ps to 246 ps
    assert result.delay == pytest.approx(10 * PS, abs=1e-15)
    assert result.transition == pytest.approx(transition, abs=1e-15)


def test_edge_uses_the_threshold_of_each_direction():
    percent = {
        "input_threshold_pct_rise": 40.0,
        "input_threshold_pct_fall": 60.0,
        "output_threshold_pct_rise": 45.0,
        "output_threshold_pct_fall": 55.0,
        "slew_lower_threshold_pct_rise": 20.0,
        "slew_upper_threshold_pct_rise": 80.0,
        "slew_lower_threshold_pct_fall": 30.0,
        "slew_upper_threshold_pct_fall": 70.0,
    }
    thresholds = Thresholds.from_percent(percent, 1.0)
    vin = ramp(100, 150, 0.0, VDD) - ramp(200, 260, 0.0, VDD)
    vout = ramp(110, 190, VDD, 0.0) + ramp(210, 250, 0.0, VDD)

    # input 40 % at 120 ps, output 55 % at 146 ps, 70 % to 30 % from 134 ps to 166 ps
    falling = edge(
        TIME, vin, vout, vdd=VDD, start=100 * PS, end=200 * PS, input_direction="rise",
        output_direction="fall", thresholds=thresholds,
    )
    assert falling.delay == pytest.approx(26 * PS, abs=1e-15)
    assert falling.transition == pytest.approx(32 * PS, abs=1e-15)

    # input 60 % at 224 ps, output 45 % at 228 ps, 20 % to 80 % from 218 ps to 242 ps
    rising = edge(
        TIME, vin, vout, vdd=VDD, start=200 * PS, input_direction="fall",
        output_direction="rise", thresholds=thresholds,
    )
    assert rising.delay == pytest.approx(4 * PS, abs=1e-15)
    assert rising.transition == pytest.approx(24 * PS, abs=1e-15)


def test_negative_delay_falling_output():
    vin = ramp(100, 420, 0.0, VDD)
    vout = ramp(150, 200, VDD, 0.0)
    result = edge(
        TIME, vin, vout, vdd=VDD, start=100 * PS, input_direction="rise",
        output_direction="fall", thresholds=standard_thresholds(),
    )
    assert result.delay == pytest.approx(-85 * PS, abs=1e-15)
    assert result.transition == pytest.approx(40 * PS, abs=1e-15)

    # From the input's 50 % point the output has nothing left to cross
    with pytest.raises(MeasureError, match="no fall crossing"):
        edge(
            TIME, vin, vout, vdd=VDD, start=result.input_time, input_direction="rise",
            output_direction="fall", thresholds=standard_thresholds(),
        )


def test_negative_delay_rising_output():
    vin = ramp(100, 420, VDD, 0.0)
    vout = ramp(150, 200, 0.0, VDD)
    result = edge(
        TIME, vin, vout, vdd=VDD, start=100 * PS, input_direction="fall",
        output_direction="rise", thresholds=standard_thresholds(),
    )
    assert result == Edge(
        delay=pytest.approx(-85 * PS, abs=1e-15),
        transition=pytest.approx(40 * PS, abs=1e-15),
        input_time=pytest.approx(260 * PS, abs=1e-15),
        output_time=pytest.approx(175 * PS, abs=1e-15),
    )


def test_edge_output_that_never_switches():
    vin = ramp(100, 150, 0.0, VDD)
    vout = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError):
        edge(
            TIME, vin, vout, vdd=VDD, start=100 * PS, input_direction="rise",
            output_direction="fall", thresholds=standard_thresholds(),
        )


# glitch and bounce

def glitch_case(output_points):
    """Input rising through 50 % at 15 ps, output given by its corners in (ps, fraction of vdd)."""
    time = np.arange(0, 1001) * 0.1 * PS
    vin = ramp(10, 20, 0.0, VDD, time)
    times, levels = zip(*output_points)
    vout = np.interp(time, np.array(times) * PS, np.array(levels) * VDD)
    return time, vin, vout


CLEAN = [(0, 1), (40, 1), (60, 0), (100, 0)]
GLITCH = [(0, 1), (18, 1), (21, 0.4), (23, 0.4), (26, 1), (40, 1), (60, 0), (100, 0)]
BOUNCE = [(0, 1), (40, 1), (60, 0), (66, 0.6), (75, 0), (100, 0)]


def falling_edge(case, end=100 * PS):
    time, vin, vout = glitch_case(case)
    return edge(time, vin, vout, vdd=VDD, start=10 * PS, end=end, input_direction="rise",
                output_direction="fall", thresholds=standard_thresholds())


def test_clean_falling_edge():
    result = falling_edge(CLEAN)
    assert result.delay == pytest.approx(35 * PS, abs=1e-15)
    assert result.transition == pytest.approx(16 * PS, abs=1e-15)


def test_glitch_ahead_of_the_edge_fails():
    # the first crossings alone would give a delay of 5.5 ps and a transition of 39.5 ps
    time, vin, vout = glitch_case(GLITCH)
    first_half = crossing(time, vout, 0.5 * VDD, "fall", 10 * PS) - 15 * PS
    assert first_half == pytest.approx(5.5 * PS, abs=1e-15)
    with pytest.raises(MeasureError, match="non-monotonic edge: the output crosses 0.35 V 3 times"):
        falling_edge(GLITCH)


def test_bounce_after_the_edge_fails():
    with pytest.raises(MeasureError, match="non-monotonic edge: the output crosses 0.35 V 3 times"):
        falling_edge(BOUNCE)


def test_bounce_after_the_window_is_not_judged():
    # the window ends where the output has settled, before the bounce
    result = falling_edge(BOUNCE, end=60.5 * PS)
    assert result.delay == pytest.approx(35 * PS, abs=1e-15)


def test_crossings_count_both_directions():
    time, _, vout = glitch_case(GLITCH)
    assert crossings(time, vout, 0.5 * VDD, 0.0, 100 * PS) == 3
    assert crossings(time, vout, 0.3 * VDD, 0.0, 100 * PS) == 1
    assert crossings(time, vout, 0.5 * VDD, 0.0, 30 * PS) == 2


def test_monotonic_just_past_one_crossing():
    time, _, vout = glitch_case(GLITCH)
    monotonic(time, vout, [0.9 * VDD, 0.5 * VDD], 0.0, 22 * PS)
    with pytest.raises(MeasureError, match="crosses 0.35 V 2 times"):
        monotonic(time, vout, [0.5 * VDD], 0.0, 30 * PS)
    with pytest.raises(MeasureError, match="crosses 0.63 V 0 times"):
        monotonic(time, vout, [0.9 * VDD], 30 * PS, 35 * PS)


def test_crossings_of_a_touch_only():
    time = np.array([0.0, 1.0, 2.0]) * PS
    assert crossings(time, np.array([0.0, 0.5, 0.0]), 0.5, 0.0, 2 * PS) == 0
    assert crossings(time, np.array([0.0, 0.5, 1.0]), 0.5, 0.0, 2 * PS) == 1


def test_crossings_empty_or_garbled_window():
    time, _, vout = glitch_case(CLEAN)
    with pytest.raises(MeasureError, match="window"):
        crossings(time, vout, 0.5 * VDD, 50 * PS, 50 * PS)
    with pytest.raises(MeasureError, match="not finite"):
        crossings(time, np.where(time > 50 * PS, np.nan, vout), 0.5 * VDD, 0.0, 100 * PS)


# Thresholds

def test_thresholds_from_percent():
    thresholds = standard_thresholds(0.5)
    assert thresholds.input_rise == 0.5
    assert thresholds.slew_lower_fall == 0.1
    assert thresholds.slew_upper_rise == 0.9
    assert thresholds.derate == 0.5


@pytest.mark.parametrize("key", sorted(LIBERTY_PERCENT))
def test_thresholds_missing_key(key):
    values = {name: value for name, value in LIBERTY_PERCENT.items() if name != key}
    with pytest.raises(MeasureError, match=key):
        Thresholds.from_percent(values, 1.0)


@pytest.mark.parametrize("key", ["input_threshold_pct_rise", "output_threshold_pct_fall"])
@pytest.mark.parametrize("percent", [0.0, 100.0, -5.0, 105.0, float("nan"), "fifty"])
def test_thresholds_outside_range(key, percent):
    values = dict(LIBERTY_PERCENT, **{key: percent})
    with pytest.raises(MeasureError, match=key):
        Thresholds.from_percent(values, 1.0)


@pytest.mark.parametrize("edge_name", ["rise", "fall"])
@pytest.mark.parametrize("lower, upper", [(50.0, 50.0), (90.0, 10.0)])
def test_thresholds_lower_not_below_upper(edge_name, lower, upper):
    values = dict(LIBERTY_PERCENT)
    values[f"slew_lower_threshold_pct_{edge_name}"] = lower
    values[f"slew_upper_threshold_pct_{edge_name}"] = upper
    with pytest.raises(MeasureError, match=f"slew_lower_threshold_pct_{edge_name}"):
        Thresholds.from_percent(values, 1.0)


@pytest.mark.parametrize("derate", [0.0, -1.0, float("inf"), None])
def test_thresholds_bad_derate(derate):
    with pytest.raises(MeasureError, match="slew_derate_from_library"):
        Thresholds.from_percent(LIBERTY_PERCENT, derate)


# settled

@pytest.mark.parametrize(
    "rail, value, expected",
    [
        (0.0, 0.0069, True),
        (0.0, 0.0071, False),
        (0.0, -0.0069, True),
        (0.0, -0.0071, False),
        (VDD, VDD - 0.0069, True),
        (VDD, VDD - 0.0071, False),
        (VDD, VDD + 0.0069, True),
        (VDD, VDD + 0.0071, False),
    ],
)
def test_settled_tolerance(rail, value, expected):
    time = np.array([0.0, 100.0, 200.0]) * PS
    values = [VDD - rail, value, value]
    assert settled(time, values, 150 * PS, rail, VDD, 0.01) is expected


def test_settled_interpolates_between_samples():
    time = np.array([0.0, 100.0]) * PS
    values = [0.0, 0.02]
    assert settled(time, values, 30 * PS, 0.0, VDD, 0.01) is True
    assert settled(time, values, 40 * PS, 0.0, VDD, 0.01) is False


@pytest.mark.parametrize("at", [-1 * PS, 201 * PS])
def test_settled_outside_the_run(at):
    time = np.array([0.0, 100.0, 200.0]) * PS
    with pytest.raises(MeasureError, match="outside the run"):
        settled(time, [0.0, 0.0, 0.0], at, 0.0, VDD, 0.01)


# fraction_times

def test_fraction_times_falling_output():
    vout = ramp(110, 190, VDD, 0.0)
    times = fraction_times(
        TIME, vout, vdd=VDD, start=100 * PS, output_direction="fall",
        fractions=[0.1, 0.5, 0.9], reference=125 * PS,
    )

    # 90 %, 50 % and 10 % of vdd at 118, 150 and 182 ps
    assert times == pytest.approx([-7 * PS, 25 * PS, 57 * PS], abs=1e-15)


def test_fraction_times_rising_output():
    vout = ramp(210, 250, 0.0, VDD)
    times = fraction_times(
        TIME, vout, vdd=VDD, start=200 * PS, output_direction="rise",
        fractions=[0.02, 0.5, 0.98], reference=220 * PS,
    )
    assert times == pytest.approx([-9.2 * PS, 10 * PS, 29.2 * PS], abs=1e-15)


@pytest.mark.parametrize("fraction", [0.0, 1.0, 1.5, "half"])
def test_fraction_times_bad_fraction(fraction):
    vout = ramp(210, 250, 0.0, VDD)
    with pytest.raises(MeasureError):
        fraction_times(
            TIME, vout, vdd=VDD, start=200 * PS, output_direction="rise",
            fractions=[0.5, fraction], reference=220 * PS,
        )


# the final transition: an output kicked back past its rail before it switches (design review R20)

KICK_TIME = np.arange(0, 5001) * 0.01 * PS
KICK = np.interp(KICK_TIME, np.array([0, 2, 5, 10, 20, 40, 50]) * PS,
                 np.array([0.0, 0.0, 0.06, -0.03, -0.03, 1.0, 1.0]) * VDD)
# 20 ps + 20 ps * (fraction + 0.03) / 1.03, less the input's crossing at 5 ps
KICK_TIMES = [15.970874, 16.553398, 25.291262, 34.611650]


@pytest.mark.parametrize("direction, vout", [("rise", KICK), ("fall", VDD - KICK)])
def test_fraction_times_on_the_final_transition(direction, vout):
    times = fraction_times(KICK_TIME, vout, vdd=VDD, start=0.0, output_direction=direction,
                           fractions=[0.02, 0.05, 0.5, 0.98], reference=5 * PS)
    assert np.array(times) / PS == pytest.approx(KICK_TIMES, abs=1e-5)


def test_the_first_crossings_would_time_the_kick():
    # what the first crossing after the input starts gives, -2.0 and -0.5 ps
    assert (crossing(KICK_TIME, KICK, 0.02 * VDD, "rise", 0.0) - 5 * PS) / PS == pytest.approx(-2.0)
    assert (crossing(KICK_TIME, KICK, 0.05 * VDD, "rise", 0.0) - 5 * PS) / PS == pytest.approx(-0.5)


def test_fraction_above_one_half_takes_the_first_crossing_after_it():
    # an overshoot to 100% at 40 ps, a dip to 95% at 45 ps and a return to 100% at 50 ps
    vout = np.interp(KICK_TIME, np.array([0, 20, 40, 45, 50]) * PS, np.array([0.0, 0.0, 1.0, 0.95, 1.0]) * VDD)
    [time] = fraction_times(KICK_TIME, vout, vdd=VDD, start=0.0, output_direction="rise", fractions=[0.98],
                            reference=0.0)
    assert time / PS == pytest.approx(39.6)


def test_last_crossing_before_its_stop():
    assert last_crossing(KICK_TIME, KICK, 0.02 * VDD, "rise", 0.0, 30 * PS) / PS == pytest.approx(20.970874)
    # just before the final transition crosses 2%, only the kick's crossing is left
    assert last_crossing(KICK_TIME, KICK, 0.02 * VDD, "rise", 0.0, 20.97 * PS) / PS == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="no rise crossing"):
        last_crossing(KICK_TIME, KICK, 0.02 * VDD, "rise", 0.0, 2.99 * PS)
    with pytest.raises(MeasureError, match="stop"):
        last_crossing(KICK_TIME, KICK, 0.02 * VDD, "rise", 0.0, "late")


def test_fraction_times_without_a_final_transition_fail():
    # the kick alone never reaches half the swing
    vout = np.interp(KICK_TIME, np.array([0, 2, 5, 10]) * PS, np.array([0.0, 0.0, 0.06, -0.03]) * VDD)
    with pytest.raises(MeasureError, match="no rise crossing"):
        fraction_times(KICK_TIME, vout, vdd=VDD, start=0.0, output_direction="rise", fractions=[0.02],
                       reference=0.0)
