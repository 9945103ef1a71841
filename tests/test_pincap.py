"""Tests of the delay-matched pin capacitance and its decks."""

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from baselinedrift import arcs, characterise, kit as kits, logic, measure, netlist, pincap, spice
from baselinedrift.measure import MeasureError, Thresholds
from baselinedrift.spice import Unsettled

PS = 1e-12
FF = 1e-15
VDD = 0.7
KIT = Path(os.environ["PDK_ROOT"]) / "asap7"
NAME = "tt/R/NAND2xp5_ASAP7_75t_R pin B B->Y when A rise"


# the first sweep

def test_sweep_runs_from_half_to_twice_the_centre_in_equal_ratios():
    values = pincap.sweep(0.4 * FF)
    assert len(values) == 9
    assert values[0] == pytest.approx(0.2 * FF, rel=1e-12, abs=0)
    assert values[-1] == pytest.approx(0.8 * FF, rel=1e-12, abs=0)
    # four times over eight steps
    ratios = [high / low for low, high in zip(values, values[1:])]
    assert ratios == pytest.approx([2 ** 0.25] * 8, rel=1e-12)


@pytest.mark.parametrize("centre", [
    0.0, -0.4 * FF, math.nan, math.inf, None, "0.4e-15",
    True,
])
def test_sweep_around_a_garbled_centre_fails(centre):
    with pytest.raises(pincap.MatchError, match="sweep centre .* is not a positive capacitance"):
        pincap.sweep(centre)


# the sweep across a bracket

def test_across_spaces_nine_values_evenly_with_both_ends():
    values = pincap.across((0.5 * FF, 0.9 * FF))
    assert values == pytest.approx([(0.5 + 0.05 * number) * FF for number in range(9)], rel=1e-12, abs=0)
    assert values[0] == 0.5 * FF


@pytest.mark.parametrize("bracket", [
    (0.5 * FF, 0.5 * FF),
    (0.9 * FF, 0.5 * FF),
    (0.0, 0.5 * FF),
    (-0.1 * FF, 0.5 * FF),
    (math.nan, 0.5 * FF),
    (0.5 * FF, math.nan),
    (0.5 * FF, math.inf),
])
def test_across_an_empty_reversed_or_garbled_bracket_fails(bracket):
    with pytest.raises(pincap.MatchError, match="is empty or not positive"):
        pincap.across(bracket)


# the parabola through three points

def test_quadratic_by_hand():
    # x = y^2 - y + 3 through (3, 1), (5, 2) and (15, 4): at y = 3 the weights are -1/3, 1 and 1/3, so
    # x = -1 + 5 + 5 = 9
    assert pincap.quadratic([3.0, 5.0, 15.0], [1.0, 2.0, 4.0], 3.0) == pytest.approx(9.0, rel=1e-14)
    assert pincap.quadratic([3.0, 5.0, 15.0], [1.0, 2.0, 4.0], 2.0) == 5.0


# the match

def linear_arrival(capacitor):
    return 10 * PS + 20 * PS * capacitor / FF


def root_arrival(capacitor):
    # the capacitor is a parabola in the arrival, so both parabolas of the match are exact and its error
    # estimate is the error of the linear value
    return 10 * PS + 20 * PS * math.sqrt(capacitor / FF)


@pytest.mark.parametrize("wanted, low", [(0.7, 5), (0.95, 7)])
def test_match_of_a_linear_sweep_is_exact(wanted, low):
    # 0.25 to 1 fF: 0.7 fF lies between 0.5946 and 0.7071 fF, 0.95 fF in the last interval
    capacitors = pincap.sweep(0.5 * FF)
    arrivals = [linear_arrival(value) for value in capacitors]
    found = pincap.match(capacitors, arrivals, linear_arrival(wanted * FF), NAME)
    assert found.capacitance == pytest.approx(wanted * FF, rel=1e-12, abs=0)
    assert found.error_percent == pytest.approx(0.0, abs=1e-9)
    assert found.bracket == (capacitors[low], capacitors[low + 1])


@pytest.mark.parametrize("target, linear, low", [
    # 25 ps is a root of 0.75, so 0.5625 fF, halfway between 24 ps (0.49 fF) and 26 ps (0.64 fF)
    (25.0, 0.565, 2),
    # 35 ps is 1.5625 fF, halfway between 34 ps (1.44 fF) and 36 ps (1.69 fF), the last interval
    (35.0, 1.565, 7),
])
def test_match_of_a_curved_sweep_by_hand(target, linear, low):
    # 0.25 to 1.69 fF, the squares of 0.5 to 1.3, arrive at 20 to 36 ps in steps of 2 ps
    capacitors = [(0.5 + 0.1 * number) ** 2 * FF for number in range(9)]
    arrivals = [root_arrival(value) for value in capacitors]
    exact = ((target - 10.0) / 20.0) ** 2
    found = pincap.match(capacitors, arrivals, target * PS, NAME)
    assert found.capacitance == pytest.approx(linear * FF, rel=1e-9, abs=0)
    # the linear value lies 0.0025 fF above the exact one: 0.4425% of 0.565 fF, 0.1597% of 1.565 fF
    assert found.error_percent == pytest.approx(100.0 * (linear - exact) / linear, rel=1e-6)
    assert found.bracket == (capacitors[low], capacitors[low + 1])


@pytest.mark.parametrize("bends", [{3: 7.0, 6: 14.5}, {3: 7.5, 6: 15.0}])
def test_error_estimate_takes_the_larger_parabola(bends):
    # 1 to 9 fF arrive at 2 to 18 ps with the fourth and seventh arrivals moved. At 11 ps the linear value is
    # 5.5 fF. The parabola through 7, 10 and 12 ps reads 82/15 fF (1/30 below), through 7.5, 10 and 12 ps
    # 5.4778 fF (1/45 below); through 10, 12 and 15 ps it reads 83/15 fF (1/30 above), through 10, 12 and
    # 14.5 ps 5.5222 fF (1/45 above). The larger is 1/30 fF either way, 0.6061% of 5.5 fF.
    capacitors = [number * FF for number in range(1, 10)]
    arrivals = [bends.get(index, 2.0 * (index + 1)) * PS for index in range(9)]
    found = pincap.match(capacitors, arrivals, 11 * PS, NAME)
    assert found.capacitance == pytest.approx(5.5 * FF, rel=1e-12, abs=0)
    assert found.error_percent == pytest.approx(100.0 / 30 / 5.5, rel=1e-9)
    assert found.bracket == (5 * FF, 6 * FF)


@pytest.mark.parametrize("number", [0, 3, 8])
def test_match_on_a_sweep_point(number):
    capacitors = [(0.5 + 0.1 * step) ** 2 * FF for step in range(9)]
    arrivals = [root_arrival(value) for value in capacitors]
    found = pincap.match(capacitors, arrivals, arrivals[number], NAME)
    assert found.capacitance == pytest.approx(capacitors[number], rel=1e-12, abs=0)
    assert found.error_percent == pytest.approx(0.0, abs=1e-9)
    low = min(number, 7)
    assert found.bracket == (capacitors[low], capacitors[low + 1])


def test_match_of_three_points():
    found = pincap.match([1 * FF, 2 * FF, 3 * FF], [10 * PS, 12 * PS, 14 * PS], 13 * PS, NAME)
    assert found.capacitance == pytest.approx(2.5 * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("shift, end", [(-0.001, 0), (0.001, -1)])
def test_arrival_just_outside_the_sweep_fails_with_the_pin(shift, end):
    capacitors = pincap.sweep(0.5 * FF)
    arrivals = [linear_arrival(value) for value in capacitors]
    with pytest.raises(pincap.MatchError, match=re.escape(NAME) + ": its own arrival .* lies outside the sweep"):
        pincap.match(capacitors, arrivals, arrivals[end] + shift * PS, NAME)


def swept():
    capacitors = pincap.sweep(0.5 * FF)
    return capacitors, [linear_arrival(value) for value in capacitors], linear_arrival(0.7 * FF)


def changed(values, number, value):
    values = list(values)
    values[number] = value
    return values


@pytest.mark.parametrize("case, message", [
    (lambda c, a, t: (c, changed(a, 4, a[3]), t), "does not grow"),
    (lambda c, a, t: (c, changed(a, 4, a[3] - PS), t), "does not grow"),
    (lambda c, a, t: (c, a[::-1], t), "does not grow"),
    (lambda c, a, t: (changed(c, 4, c[3]), a, t), "not positive and rising"),
    (lambda c, a, t: (c[::-1], a, t), "not positive and rising"),
    (lambda c, a, t: (changed(c, 0, 0.0), a, t), "not positive and rising"),
    (lambda c, a, t: (changed(c, 0, -0.1 * FF), a, t), "not positive and rising"),
    (lambda c, a, t: (c, a[:-1], t), "9 capacitors and 8 arrivals"),
    (lambda c, a, t: (c[:2], a[:2], t), "2 capacitors and 2 arrivals, need three"),
    (lambda c, a, t: (changed(c, 6, math.nan), a, t), "not a finite number"),
    (lambda c, a, t: (c, changed(a, 2, math.nan), t), "not a finite number"),
    (lambda c, a, t: (c, a, math.nan), "not a finite number"),
    (lambda c, a, t: (c, changed(a, 8, math.inf), t), "not a finite number"),
    (lambda c, a, t: (c, changed(a, 5, None), t), "not a finite number"),
    (lambda c, a, t: (c, changed(a, 5, "2.2e-11"), t), "not a finite number"),
    (lambda c, a, t: (changed(c, 8, True), a, t), "not a finite number"),
])
def test_garbled_sweep_fails_with_the_pin(case, message):
    capacitors, arrivals, target = case(*swept())
    with pytest.raises(pincap.MatchError, match=re.escape(NAME) + ": .*" + message):
        pincap.match(capacitors, arrivals, target, NAME)


# fan-out-one transitions

SLEWS = {"rise": 13.0, "fall": 11.0}


@pytest.mark.parametrize("edge, step, agreed", [
    ("rise", 0.099, True), ("rise", 0.101, False), ("rise", -0.099, True), ("rise", -0.101, False),
    ("fall", 0.099, True), ("fall", 0.101, False), ("fall", -0.099, True), ("fall", -0.101, False),
])
def test_fanout_agreement_just_inside_and_past_the_tolerance(edge, step, agreed):
    found = {"rise": 13.05, "fall": 10.95}
    found[edge] = SLEWS[edge] + step
    following, done = pincap.fanout_next(SLEWS, found)
    assert done is agreed
    assert following == found


def test_each_edge_feeds_its_own_edge():
    # the rising input gave a falling output of 9 ps, which is the next stage's falling input
    following, done = pincap.fanout_next({"rise": 20.0, "fall": 20.0}, {"fall": 9.0, "rise": 12.5})
    assert following == {"rise": 12.5, "fall": 9.0}
    assert not done


@pytest.mark.parametrize("edge", measure.DIRECTIONS)
@pytest.mark.parametrize("value", [
    "no entry", None, 0.0, -9.0, math.nan, math.inf, "9.0",
    True,
])
def test_missing_or_garbled_transition_fails(edge, value):
    found = {"rise": 12.5, "fall": 9.0}
    if value == "no entry":
        del found[edge]
    else:
        found[edge] = value
    with pytest.raises(pincap.MatchError, match=f"fan-out-one {edge} transition .* is not a positive number"):
        pincap.fanout_next({"rise": 20.0, "fall": 20.0}, found)


# deck text

def setting(thresholds=None):
    shape = arcs.Shape((0.0, 0.5, 1.0), (0.0, 0.5, 1.0))
    values = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}
    values.update({f"slew_{level}_threshold_pct_{edge}": percent for level, percent in (("lower", 10.0),
                                                                                      ("upper", 90.0))
                   for edge in ("rise", "fall")})
    return arcs.Setting("tt", "R", VDD, 25.0, KIT / "models/ngspice/7nm_TT.pm", KIT / "models/osdi/bsimcmg.osdi",
                        shape, thresholds or Thresholds.from_percent(values, 1.0), 0.01, 500)


def parts(tmp_path, shared=False):
    """An INVx1 driver and a made-up two-input cell whose ports are in an odd order."""
    driver_netlist = tmp_path / "INVx1_ASAP7_75t_R.sp"
    driver_netlist.write_text("* no cell\n")
    if shared:
        # the same file named another way
        (tmp_path / "cells").mkdir()
        cell_netlist = tmp_path / "cells" / ".." / "INVx1_ASAP7_75t_R.sp"
    else:
        cell_netlist = tmp_path / "XOR2xp5_ASAP7_75t_R.sp"
        cell_netlist.write_text("* no cell\n")
    driver = pincap.Part("INVx1_ASAP7_75t_R", driver_netlist, ["VSS", "VDD", "A", "Y"], ["A"], ["Y"])
    cell = pincap.Part("XOR2xp5_ASAP7_75t_R", cell_netlist, ["B", "VDD", "Y", "A", "VSS"], ["A", "B"], ["Y"])
    return driver, cell


B_LOW = logic.State("A", "Y", (("B", 0),), "positive_unate")
B_HIGH = logic.State("A", "Y", (("B", 1),), "negative_unate")
CAPACITORS = [(0.2 + 0.05 * number) * FF for number in range(9)]


def match_job(tmp_path, state=B_HIGH, direction="rise", shared=False, thresholds=None, capacitors=CAPACITORS):
    driver, cell = parts(tmp_path, shared)
    return pincap.MatchJob("case/pincap", setting(thresholds), driver, cell, state, direction, 13.0, capacitors,
                           50.0)


@pytest.mark.parametrize("state, side", [(B_LOW, "vss"), (B_HIGH, "vdd")])
def test_match_deck_wires_the_pin_and_nine_capacitor_runs(tmp_path, state, side):
    job = match_job(tmp_path, state)
    text = job.circuit()
    lines = text.splitlines()
    assert lines[0] == f"* baselinedrift pincap XOR2xp5_ASAP7_75t_R tt R {state.label()} rise"
    cards = [line for line in lines if line and line[0] in "XCE"]
    # the pin's own run: driver, cell, and the copy of the cell on its output
    assert cards[:3] == ["XD0 vss vdd a p0 INVx1_ASAP7_75t_R",
                         f"XC0 {side} vdd y0 p0 vss XOR2xp5_ASAP7_75t_R",
                         f"XL0 {side} vdd z0 y0 vss XOR2xp5_ASAP7_75t_R"]
    # each capacitor run: driver on a capacitor, its ideal copy on the cell
    for number in range(1, 10):
        start = 3 + 5 * (number - 1)
        assert cards[start:start + 5] == [f"XD{number} vss vdd a p{number} INVx1_ASAP7_75t_R",
                                          f"C{number} p{number} 0 {{c{number}}}",
                                          f"E{number} q{number} 0 p{number} 0 1",
                                          f"XC{number} {side} vdd y{number} q{number} vss XOR2xp5_ASAP7_75t_R",
                                          f"XL{number} {side} vdd z{number} y{number} vss XOR2xp5_ASAP7_75t_R"]
    assert len(cards) == 3 + 5 * 9
    assert len([line for line in lines if line.startswith("C")]) == 9
    assert ".param " + " ".join(f"c{number}=1e-15" for number in range(1, 10)) in lines
    assert "VA a 0 pwl(" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{KIT / "models/ngspice/7nm_TT.pm"}"',
                        f'.include "{(tmp_path / "INVx1_ASAP7_75t_R.sp").resolve()}"',
                        f'.include "{(tmp_path / "XOR2xp5_ASAP7_75t_R.sp").resolve()}"']
    spice.deck_text(job, job.points)


def test_match_deck_sets_the_capacitors_and_the_driver_edge(tmp_path):
    rising, falling = match_job(tmp_path, direction="rise"), match_job(tmp_path, direction="fall")
    for job in (rising, falling):
        [point] = job.points
        assert [point.params[f"c{number}"] for number in range(1, 10)] == CAPACITORS
        assert point.params["slew"] == pytest.approx(13.0 * PS, rel=1e-12, abs=0)
        assert point.vectors == ["v(a)"] + [f"v(y{number})" for number in range(10)]
    # the driver's input falls while the pin rises
    assert (rising.points[0].params["base_a"], rising.points[0].params["toggle_a"]) == (1.0, -1.0)
    assert (falling.points[0].params["base_a"], falling.points[0].params["toggle_a"]) == (0.0, 1.0)


def test_one_include_for_a_netlist_both_parts_share(tmp_path):
    lines = match_job(tmp_path, shared=True).circuit().splitlines()
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{KIT / "models/ngspice/7nm_TT.pm"}"', f'.include "{(tmp_path / "INVx1_ASAP7_75t_R.sp").resolve()}"']


def test_match_deck_of_a_state_that_leaves_an_input_untied_fails(tmp_path):
    driver, cell = parts(tmp_path)
    cell.port_order = ["VSS", "VDD", "A", "B", "C", "Y"]
    job = pincap.MatchJob("case/pincap", setting(), driver, cell, B_HIGH, "rise", 13.0, CAPACITORS, 50.0)
    with pytest.raises(pincap.MatchError, match="port C is neither supply, input nor output"):
        job.circuit()


@pytest.mark.parametrize("count", [8, 10])
def test_match_deck_of_other_than_nine_capacitors_fails(tmp_path, count):
    with pytest.raises(pincap.MatchError, match=f"{count} capacitors, the deck holds 9"):
        match_job(tmp_path, capacitors=[(0.2 + 0.05 * number) * FF for number in range(count)])


def test_fanout_deck_chains_three_inverters(tmp_path):
    driver, _ = parts(tmp_path)
    job = pincap.FanoutJob("case/fanout", setting(), driver, {"rise": 13.0, "fall": 11.0}, 50.0)
    lines = job.circuit().splitlines()
    assert lines[0].startswith("* baselinedrift fanout INVx1_ASAP7_75t_R tt R")
    assert [line for line in lines if line and line[0] in "XCE"] == [
        "X1 vss vdd a b INVx1_ASAP7_75t_R", "X2 vss vdd b c INVx1_ASAP7_75t_R", "X3 vss vdd c d INVx1_ASAP7_75t_R"]
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{KIT / "models/ngspice/7nm_TT.pm"}"', f'.include "{driver.netlist.resolve()}"']
    rise, fall = job.points
    assert (rise.params["slew"], rise.params["base_a"], rise.params["toggle_a"]) == (13.0 * PS, 0.0, 1.0)
    assert (fall.params["slew"], fall.params["base_a"], fall.params["toggle_a"]) == (11.0 * PS, 1.0, -1.0)
    spice.deck_text(job, job.points)


# measurement on made-up vectors

# unequal levels, so that a swapped edge or threshold gives other crossings: the driver's input is timed at 40%
# rising and 70% falling, the cell's output at 45% rising and 55% falling
UNEQUAL = Thresholds(input_rise=0.4, input_fall=0.7, output_rise=0.45, output_fall=0.55, slew_lower_rise=0.1,
                     slew_upper_rise=0.8, slew_lower_fall=0.15, slew_upper_fall=0.9, derate=1.0)
# 0 to 55 ps in steps of 0.1 ps, with every ramp's corners on a sample
TIME = np.linspace(0.0, 55 * PS, 551)


def ramp(start, rising, stop=None, low=0.0, high=VDD):
    """A ramp over 10 ps from `start` (ps), or to `stop` (ps) over 20 ps for the driver's input."""
    stop = start + 10.0 if stop is None else stop
    levels = [low, high] if rising else [high, low]
    return np.interp(TIME, [0.0, start * PS, stop * PS, 55 * PS], [levels[0], levels[0], levels[1], levels[1]])


def match_vectors(direction):
    """The driver's input from 10 to 30 ps, the pin's output from 24 ps, run n's output from 20 + n ps."""
    output_rises = direction == "fall"
    vectors = {"time": TIME, "v(a)": ramp(10.0, direction == "fall", stop=30.0),
               "v(y0)": ramp(24.0, output_rises)}
    vectors |= {f"v(y{number})": ramp(20.0 + number, output_rises) for number in range(1, 10)}
    return vectors


@pytest.mark.parametrize("direction, arrival, first", [
    # the driver's input falls through 70% at 16 ps, each output falls through 55% 4.5 ps after it starts
    ("rise", 12.5, 9.5),
    # the driver's input rises through 40% at 18 ps, each output rises through 45% 4.5 ps after it starts
    ("fall", 10.5, 7.5),
])
def test_match_measure_by_hand(tmp_path, direction, arrival, first):
    job = match_job(tmp_path, direction=direction, thresholds=UNEQUAL)
    assert job.points[0].params["t1"] == pytest.approx(5 * PS, rel=1e-12, abs=0)
    found = job.measure(job.points[0], match_vectors(direction))
    assert found["arrival"] == pytest.approx(arrival * PS, rel=1e-9, abs=0)
    assert found["arrivals"] == pytest.approx([(first + number) * PS for number in range(9)], rel=1e-9, abs=0)
    assert found["capacitors"] == CAPACITORS


@pytest.mark.parametrize("name", ["v(y0)", "v(y4)"])
def test_output_off_its_rail_before_the_edge_fails(tmp_path, name):
    job = match_job(tmp_path, thresholds=UNEQUAL)
    vectors = match_vectors("rise")
    vectors[name] = ramp(24.0, False, low=0.0, high=0.5 * VDD)
    with pytest.raises(MeasureError, match=re.escape(name) + " is not at its rail before the edge"):
        job.measure(job.points[0], vectors)


@pytest.mark.parametrize("name", ["v(y0)", "v(y9)"])
def test_output_off_its_rail_at_the_end_is_unsettled(tmp_path, name):
    job = match_job(tmp_path, thresholds=UNEQUAL)
    vectors = match_vectors("rise")
    vectors[name] = ramp(24.0, False, low=0.3 * VDD)
    with pytest.raises(Unsettled, match=re.escape(name) + " not within 1% of its rail at the end"):
        job.measure(job.points[0], vectors)


def test_output_that_crosses_twice_fails(tmp_path):
    job = match_job(tmp_path, thresholds=UNEQUAL)
    vectors = match_vectors("rise")
    vectors["v(y3)"] = np.interp(TIME, [0.0, 23 * PS, 28 * PS, 30 * PS, 35 * PS, 55 * PS],
                                 [VDD, VDD, 0.2 * VDD, 0.8 * VDD, 0.0, 0.0])
    with pytest.raises(MeasureError, match="non-monotonic edge"):
        job.measure(job.points[0], vectors)


@pytest.mark.parametrize("index, result", [(0, "fanout_fall"), (1, "fanout_rise")])
def test_fanout_measure_by_hand(tmp_path, index, result):
    driver, _ = parts(tmp_path)
    job = pincap.FanoutJob("case/fanout", setting(UNEQUAL), driver, {"rise": 13.0, "fall": 11.0}, 50.0)
    rising = index == 0
    vectors = {"time": TIME, "v(a)": ramp(10.0, rising, stop=30.0), "v(b)": ramp(20.0, not rising),
               "v(c)": ramp(30.0, rising)}
    found = job.measure(job.points[index], vectors)
    assert set(found) == {result, "delay"}
    if rising:
        # the output falls through 90% at 21 ps and 15% at 28.5 ps; the input rises through 40% at 18 ps and
        # the output falls through 55% at 24.5 ps
        assert found[result] == pytest.approx(7.5 * PS, rel=1e-9, abs=0)
        assert found["delay"] == pytest.approx(6.5 * PS, rel=1e-9, abs=0)
    else:
        # the output rises through 10% at 21 ps and 80% at 28 ps; the input falls through 70% at 16 ps and
        # the output rises through 45% at 24.5 ps
        assert found[result] == pytest.approx(7.0 * PS, rel=1e-9, abs=0)
        assert found["delay"] == pytest.approx(8.5 * PS, rel=1e-9, abs=0)


# a sweep on the kit's INVx1 at tt

# input transitions (ps) of the driver near INVx1_R's own at fan-out one at tt, by the pin's edge
DRIVER_SLEWS = {"rise": 6.4, "fall": 8.5}
CENTRE = 0.45 * FF


def inverter(tmp_path):
    kit = kits.Kit.from_environment()
    cell = kits.full_name("INVx1", "R")
    header = kits.shipped(kit, "R", "tt", ["INVx1"]).header
    text = kits.read_text(kit.netlist("R"))
    path = tmp_path / f"{cell}.sp"
    netlist.write(path, netlist.cell_netlist(text, cell), cell, kit.netlist("R"))
    ports = netlist.ports(text, cell)
    corner = arcs.Setting("tt", "R", header.nom_voltage, header.nom_temperature, kit.model_card("tt"), kit.osdi(),
                          arcs.shape(header), characterise.thresholds(header), 0.01, 500)
    return corner, pincap.Part(cell, path, ports.order, ports.inputs, ports.outputs)


def test_matched_capacitor_gives_the_pins_own_arrival(tmp_path):
    corner, part = inverter(tmp_path)
    state = logic.State("A", "Y", (), "negative_unate")

    def run(kind, capacitors):
        jobs = {edge: pincap.MatchJob(f"inverter/{kind}/{edge}", corner, part, part, state, edge,
                                      DRIVER_SLEWS[edge], capacitors[edge], 60.0) for edge in measure.DIRECTIONS}
        results = spice.run_jobs(list(jobs.values()), workers=2, cache_dir=tmp_path / "cache", digest="case",
                                 report=lambda line: None)
        return {edge: results[job.name][0] for edge, job in jobs.items()}

    swept = run("sweep", {edge: pincap.sweep(CENTRE) for edge in measure.DIRECTIONS})
    matches = {edge: pincap.match(value["capacitors"], value["arrivals"], value["arrival"], edge)
               for edge, value in swept.items()}

    # the fifth of nine capacitors is the matched one, the others 0.5% apart
    checked = run("check", {edge: [match.capacitance * (1 + (number - 4) / 200) for number in range(9)]
                            for edge, match in matches.items()})
    for edge, match in matches.items():
        assert match.error_percent <= pincap.MATCH_PERCENT, edge
        capacitors, arrivals = checked[edge]["capacitors"], checked[edge]["arrivals"]
        assert capacitors[4] == match.capacitance
        slope = (arrivals[5] - arrivals[3]) / (capacitors[5] - capacitors[3])
        assert slope > 0.0
        # the arrival that 0.1% of the capacitor moves
        allowed = slope * match.capacitance * pincap.MATCH_PERCENT / 100
        assert abs(arrivals[4] - swept[edge]["arrival"]) <= allowed, edge
