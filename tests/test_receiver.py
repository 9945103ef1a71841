"""Tests of the receiver model's two charge windows and its job."""

from pathlib import Path

import numpy as np
import pytest

from baselinedrift import arcs, logic, netlist, receiver
from baselinedrift.measure import MeasureError, Thresholds

PS = 1e-12
VDD = 0.7

# unequal levels, so that a swapped edge or threshold gives another window: the rising part ends at 40% and
# 80% of the swing, the falling part at 30% and 85% (input_fall 70% and slew_lower_fall 15% of vdd)
def thresholds(**changes):
    values = dict(input_rise=0.4, input_fall=0.7, output_rise=0.45, output_fall=0.55, slew_lower_rise=0.1,
                  slew_upper_rise=0.8, slew_lower_fall=0.15, slew_upper_fall=0.9, derate=1.0)
    values.update(changes)
    return Thresholds(**values)


THRESHOLDS = thresholds()


# ends

def test_ends_of_both_edges():
    assert receiver.ends(THRESHOLDS, "rise") == pytest.approx((0.4, 0.8), abs=1e-15)
    assert receiver.ends(THRESHOLDS, "fall") == pytest.approx((0.3, 0.85), abs=1e-15)


@pytest.mark.parametrize("direction, changes, fails", [
    ("rise", {"input_rise": 0.8}, True),
    ("rise", {"input_rise": 0.79}, False),
    ("fall", {"input_fall": 0.15}, True),
    ("fall", {"input_fall": 0.16}, False),
])
def test_delay_threshold_at_the_upper_slew_threshold(direction, changes, fails):
    if fails:
        with pytest.raises(MeasureError, match="not below the upper slew threshold"):
            receiver.ends(thresholds(**changes), direction)
    else:
        first, second = receiver.ends(thresholds(**changes), direction)
        assert first < second


def test_ends_of_an_unknown_edge_fail():
    with pytest.raises(MeasureError, match="neither 'rise' nor 'fall'"):
        receiver.ends(THRESHOLDS, "sideways")


# parts

def made_up_edges():
    """A 1 V input rising from 5 to 15 s and falling from 25 to 35 s, with a current that changes in time.

    The current is -t up to 20 s and 2 (t - 20) after, also before each edge starts, so a window placed
    anywhere else gives another charge.
    """
    time = np.linspace(0.0, 50.0, 5001)
    vin = np.interp(time, [0.0, 5.0, 15.0, 25.0, 35.0, 50.0], [0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    current = np.where(time < 20.0, -time, 2.0 * (time - 20.0))
    return time, vin, current


def test_parts_of_a_rising_input():
    # 40% at 9 s and 80% at 13 s; the integral of t from 5 to 9 is 28 C, from 9 to 13 is 44 C, each over 0.4 V
    time, vin, current = made_up_edges()
    found = receiver.parts(time, vin, current, vdd=1.0, start=5.0, end=20.0, direction="rise",
                           thresholds=THRESHOLDS)
    assert (found.first.start, found.first.stop) == pytest.approx((5.0, 9.0), abs=1e-9)
    assert (found.second.start, found.second.stop) == pytest.approx((9.0, 13.0), abs=1e-9)
    assert (found.first.charge, found.second.charge) == pytest.approx((28.0, 44.0), rel=1e-9)
    assert (found.first.capacitance, found.second.capacitance) == pytest.approx((70.0, 110.0), rel=1e-9)


def test_parts_of_a_falling_input():
    # 0.7 V at 28 s and 0.15 V at 33.5 s; the integral of 2 (t - 20) from 25 to 28 is 64 - 25 = 39 C over
    # 0.3 V, from 28 to 33.5 is 182.25 - 64 = 118.25 C over 0.55 V
    time, vin, current = made_up_edges()
    found = receiver.parts(time, vin, current, vdd=1.0, start=25.0, end=50.0, direction="fall",
                           thresholds=THRESHOLDS)
    assert (found.first.start, found.first.stop) == pytest.approx((25.0, 28.0), abs=1e-9)
    assert (found.second.start, found.second.stop) == pytest.approx((28.0, 33.5), abs=1e-9)
    assert (found.first.charge, found.second.charge) == pytest.approx((39.0, 118.25), rel=1e-9)
    assert (found.first.capacitance, found.second.capacitance) == pytest.approx((130.0, 215.0), rel=1e-9)


def test_parts_scale_with_the_supply():
    time, vin, current = made_up_edges()
    found = receiver.parts(time, VDD * vin, current, vdd=VDD, start=5.0, end=20.0, direction="rise",
                           thresholds=THRESHOLDS)
    assert (found.first.stop, found.second.stop) == pytest.approx((9.0, 13.0), abs=1e-9)
    assert (found.first.capacitance, found.second.capacitance) == pytest.approx((28.0 / (0.4 * VDD),
                                                                                 44.0 / (0.4 * VDD)), rel=1e-9)


def test_parts_without_the_upper_crossing_fail():
    # the input stops at 75%, short of 80%
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="no rise crossing of 0.8 V"):
        receiver.parts(time, 0.75 * vin, current, vdd=1.0, start=5.0, end=20.0, direction="rise",
                       thresholds=THRESHOLDS)


def test_parts_without_the_delay_crossing_fail():
    # the falling edge searched for after the input has fallen
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="no fall crossing of 0.7 V"):
        receiver.parts(time, vin, current, vdd=1.0, start=36.0, end=50.0, direction="fall",
                       thresholds=THRESHOLDS)


@pytest.mark.parametrize("end, fails", [(13.0 - 1e-6, True), (13.0 + 1e-6, False)])
def test_upper_crossing_at_the_edge_end(end, fails):
    time, vin, current = made_up_edges()
    arguments = dict(vdd=1.0, start=5.0, end=end, direction="rise", thresholds=THRESHOLDS)
    if fails:
        with pytest.raises(MeasureError, match="after the edge's end"):
            receiver.parts(time, vin, current, **arguments)
    else:
        assert receiver.parts(time, vin, current, **arguments).second.stop == pytest.approx(13.0, abs=1e-9)


@pytest.mark.parametrize("part, scale, window", [(0, 0.0, "from 5 to 9 s"), (1, -1.0, "from 9 to 13 s")])
def test_part_that_is_not_positive_fails(part, scale, window):
    time, vin, current = made_up_edges()
    inside = (time >= 5.0) & (time <= 9.0) if part == 0 else (time >= 9.0) & (time <= 13.0)
    current = np.where(inside, scale * current, current)
    with pytest.raises(MeasureError, match=f"{window} gives .* not a positive capacitance"):
        receiver.parts(time, vin, current, vdd=1.0, start=5.0, end=20.0, direction="rise",
                       thresholds=THRESHOLDS)


@pytest.mark.parametrize("vdd", [0.0, -1.0, float("nan"), "high"])
def test_supply_must_be_positive(vdd):
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="vdd is"):
        receiver.parts(time, vin, current, vdd=vdd, start=5.0, end=20.0, direction="rise",
                       thresholds=THRESHOLDS)


def test_garbled_vectors_fail():
    time, vin, current = made_up_edges()
    current[700] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        receiver.parts(time, vin, current, vdd=1.0, start=5.0, end=20.0, direction="rise",
                       thresholds=THRESHOLDS)
    with pytest.raises(MeasureError, match="samples"):
        receiver.parts(time, vin, current[:-1], vdd=1.0, start=5.0, end=20.0, direction="rise",
                       thresholds=THRESHOLDS)


# the job

STATE = logic.State("B", "Y", (("A", 1),), "negative_unate")
# windows of 25 and 50 ps, which hold the made-up 20 ps edges
SLEWS = [20.0, 40.0]
LOAD = 0.72


def receiver_job():
    shape = arcs.Shape((0.0, 1.25), (0.0, 1.0))
    setting = arcs.Setting("tt", "R", VDD, 25.0, Path("model.pm"), Path("bsimcmg.osdi"), shape, THRESHOLDS, 0.01,
                           500, (0.1, 0.5, 0.9))
    ports = netlist.Ports(["VSS", "VDD", "A", "B", "Y"], ["A", "B"], ["Y"])
    return receiver.job("case/NAND2/receiver/s0", setting, "NAND2xp5_ASAP7_75t_R", Path("nand.sp"), ports, STATE,
                        {STATE: logic.Reference([], "none")}, SLEWS, LOAD)


def test_job_points_read_the_source_current_of_the_toggled_pin():
    job = receiver_job()
    assert isinstance(job, receiver.ReceiverJob) and job.kind == "receiver"
    # a rising and a falling point at each slew, all at the one load
    assert [(job.sweeps[point.index].slew, job.directions[point.index]) for point in job.points] == [
        (20.0, "rise"), (20.0, "fall"), (40.0, "rise"), (40.0, "fall")]
    assert {job.sweeps[point.index].load for point in job.points} == {LOAD}
    assert all(point.vectors == ["v(b)", "v(y)", "i(vb)"] for point in job.points)


def made_up_point(job, point):
    """Vectors of one point: the input ramps over 20 ps from t1, the output switches 10 to 20 ps after t1, and
    the source current is 1 uA per ps after t1, negative on a rising input."""
    start = point.params["t1"]
    time = np.linspace(0.0, point.stop, 2001)
    after = np.clip((time - start) / (20 * PS), 0.0, 1.0)
    switched = np.clip((time - start - 10 * PS) / (10 * PS), 0.0, 1.0)
    rising = job.directions[point.index] == "rise"
    vin = VDD * (after if rising else 1.0 - after)
    vout = VDD * (1.0 - switched if rising else switched)
    current = np.maximum(time - start, 0.0) / PS * 1e-6
    return {"time": time, "v(b)": vin, "v(y)": vout, "i(vb)": -current if rising else current}


def test_job_measures_both_parts_in_farads():
    # rising: 40% at 8 ps and 80% at 16 ps; 32 and 96 (1e-18 C) over 0.28 V
    # falling: 30% at 6 ps and 85% at 17 ps; 18 and 126.5 (1e-18 C) over 0.21 and 0.385 V
    job = receiver_job()
    expected = {"rise": [32e-18 / 0.28, 96e-18 / 0.28], "fall": [18e-18 / 0.21, 126.5e-18 / 0.385]}
    for point in job.points:
        direction = job.directions[point.index]
        value = job.measure(point, made_up_point(job, point))
        assert list(value) == [receiver.RESULTS[direction]]
        assert value[receiver.RESULTS[direction]] == pytest.approx(expected[direction], rel=1e-6)
