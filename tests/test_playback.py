"""Tests of ECSM playback: the bound, the points, the receiver figures and their split, the deck and the verdict."""

import json
import math
from dataclasses import asdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from baselinedrift import arcs, characterise, config as configs, ecsm, leftout, liberty, measure, playback
from baselinedrift.logic import Arc, State
from baselinedrift.netlist import Ports

VDD = 0.7
PS = 1e-12
FF = 1e-15
# unequal levels, so that a swapped edge or threshold gives another figure
THRESHOLDS = measure.Thresholds(input_rise=0.4, input_fall=0.6, output_rise=0.45, output_fall=0.3,
                                slew_lower_rise=0.1, slew_upper_rise=0.9, slew_lower_fall=0.2,
                                slew_upper_fall=0.8, derate=1.0)


# the bound

@pytest.mark.parametrize("played, passed", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_five_percent_just_inside_and_past(played, passed):
    figure = playback.compare("arrival", 100.0, played)
    assert figure.passed is passed
    assert figure.allowed_ps == pytest.approx(5.0)
    assert figure.error_pct == pytest.approx(played - 100.0)


@pytest.mark.parametrize("played, passed", [(11.99, True), (12.01, False), (8.01, True), (7.99, False)])
def test_two_ps_floor_just_inside_and_past(played, passed):
    figure = playback.compare("delay", 10.0, played)
    assert figure.passed is passed
    assert figure.allowed_ps == 2.0


@pytest.mark.parametrize("reference, played", [(float("nan"), 10.0), (10.0, None), ("ten", 10.0)])
def test_figure_that_is_not_a_number_fails(reference, played):
    with pytest.raises(measure.MeasureError):
        playback.compare("delay", reference, played)


def test_worst_in_both_orders():
    small = playback.compare("delay", 10.0, 10.5)           # 0.25 of its bound
    large = playback.compare("arrival", 100.0, 104.0)       # 0.8 of its bound
    assert playback.worst([small, large]) is large
    assert playback.worst([large, small]) is large


def test_worst_of_equal_figures_is_the_first():
    first = playback.compare("delay", 10.0, 11.0)
    second = playback.compare("delay", 10.0, 9.0)
    assert playback.worst([first, second]) is first
    with pytest.raises(playback.PlaybackError):
        playback.worst([])


# the off-grid points

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
# the loads of AOI222xp33, XOR2xp5, OAI31xp33 and NAND2xp5
SMALL_LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]


def test_points_of_a_seven_by_seven_grid():
    found = playback.points(SLEWS, LOADS, 0.437)
    assert [name for name, _, _ in found] == ["first", "inner", "last"]
    (_, first_slew, first_load), (_, slew, load), (_, last_slew, last_load) = found
    assert first_slew == pytest.approx(math.sqrt(5 * 10))
    assert first_load == pytest.approx(math.sqrt(0.72 * 1.44))
    # below the middle node 40 ps and 5.76 fF, in the last cell between 160 and 320 ps
    assert slew == pytest.approx(math.sqrt(20 * 40))
    assert load == pytest.approx(math.sqrt(2.88 * 5.76))
    assert last_slew == pytest.approx(math.sqrt(160 * 320))
    assert last_load == pytest.approx(math.sqrt(23.04 * 46.08))


@pytest.mark.parametrize("receiver, load", [
    (0.437, math.sqrt(0.36 * 0.72)),        # R tt, the first interval at 0.509 fF
    (0.570, math.sqrt(0.72 * 1.44)),        # L and SL ff, the second interval at 1.018 fF
])
def test_first_point_of_a_grid_from_0_36_ff(receiver, load):
    found = playback.points(SLEWS, SMALL_LOADS, receiver)
    assert found[0] == ("first", pytest.approx(math.sqrt(5 * 10)), pytest.approx(load))
    assert found[1:] == playback.points(SLEWS, SMALL_LOADS, 0.1)[1:]


# a centre equal to the receiver's capacitance does not lie above it
@pytest.mark.parametrize("scale, upper", [(1 - 1e-9, 1), (1.0, 2), (1 + 1e-9, 2)])
def test_receiver_just_below_and_just_above_an_intervals_centre(scale, upper):
    centre = math.sqrt(0.36 * 0.72)
    (_, _, load), *_ = playback.points(SLEWS, SMALL_LOADS, centre * scale)
    assert load == pytest.approx(math.sqrt(SMALL_LOADS[upper - 1] * SMALL_LOADS[upper]))


def test_receiver_above_every_load_interval_fails():
    last_centre = math.sqrt(11.52 * 23.04)
    assert playback.points(SLEWS, SMALL_LOADS, last_centre * (1 - 1e-9))[0][2] == pytest.approx(last_centre)
    with pytest.raises(playback.PlaybackError, match="no load interval"):
        playback.points(SLEWS, SMALL_LOADS, last_centre * (1 + 1e-9))


def test_points_of_a_refined_axis():
    # eight slews after a refinement: the middle node is the fifth
    slews = [1, 2, 3, 4, 5, 6, 7, 8]
    _, (_, slew, load), (_, last_slew, _) = playback.points(slews, [1, 2, 4], 0.5)
    assert slew == pytest.approx(math.sqrt(4 * 5))
    assert load == pytest.approx(math.sqrt(1 * 2))
    assert last_slew == pytest.approx(math.sqrt(7 * 8))


@pytest.mark.parametrize("slews, loads", [([1, 2], [1, 2, 4]), ([1, 2, 4], [1, 2])])
def test_axis_of_two_values_has_no_inner_cell(slews, loads):
    with pytest.raises(playback.PlaybackError, match="fewer than three"):
        playback.points(slews, loads, 0.5)


# the state-change cells

CHANGE_SLEWS = [5.0, 10.0, 20.0]
CHANGE_LOADS = [1.0, 2.0, 4.0, 8.0]
# unequal in every node, and lower than the other state's everywhere
LOW = [[10.0, 11.0, 12.5, 14.0], [20.0, 21.5, 23.0, 25.0], [30.0, 32.0, 34.5, 37.0]]


def above(table, amount=1.0):
    return [[value + amount for value in row] for row in table]


@pytest.mark.parametrize("row, column, cell", [(2, 3, (1, 2)), (0, 0, (0, 0))])
def test_slowest_state_changes_in_one_grid_cell(row, column, cell):
    # the other state is slower everywhere but at one corner node of the grid
    high = above(LOW)
    high[row][column] = LOW[row][column] - 0.5
    expected = [(f"change {cell[0]}/{cell[1]}",
                 pytest.approx(math.sqrt(CHANGE_SLEWS[cell[0]] * CHANGE_SLEWS[cell[0] + 1])),
                 pytest.approx(math.sqrt(CHANGE_LOADS[cell[1]] * CHANGE_LOADS[cell[1] + 1])))]
    assert playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [LOW, high]) == expected
    assert playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [high, LOW]) == expected


def test_slowest_state_that_never_changes_gives_no_cell():
    assert playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [LOW, above(LOW)]) == []
    assert playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [above(LOW), LOW]) == []


def test_tie_goes_to_the_first_state_as_the_ecsm_writer_picks():
    high = above(LOW)
    high[0][0] = LOW[0][0]
    assert ecsm.slowest([("low", LOW[0][0]), ("high", high[0][0])]) == "low"
    assert [name for name, _, _ in playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [LOW, high])] == ["change 0/0"]
    assert playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [high, LOW]) == []


def test_state_tables_of_the_wrong_shape_or_with_a_nan_fail():
    transposed = [list(column) for column in zip(*LOW)]
    with pytest.raises(playback.PlaybackError, match=r"shape \(4, 3\) on a 3 by 4 grid"):
        playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [LOW, transposed])
    with pytest.raises(playback.PlaybackError, match=r"shape \(3, 3\)"):
        playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [[row[:3] for row in LOW], LOW])
    holed = above(LOW)
    holed[1][2] = float("nan")
    with pytest.raises(playback.PlaybackError, match="not a finite number"):
        playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [LOW, holed])
    with pytest.raises(playback.PlaybackError, match="two or more"):
        playback.change_cells(CHANGE_SLEWS, CHANGE_LOADS, [LOW])


# the driver waveform and the state

def test_shape_time():
    shape = arcs.Shape((0.0, 0.25, 1.25), (0.0, 0.2, 1.0))
    assert playback.shape_time(shape, 0.1) == pytest.approx(0.125)
    assert playback.shape_time(shape, 0.6) == pytest.approx(0.75)
    with pytest.raises(playback.PlaybackError):
        playback.shape_time(shape, 1.0)


def test_input_direction_follows_the_sense():
    positive = State("A", "Y", (("B", 0),), "positive_unate")
    negative = State("A", "Y", (("B", 1),), "negative_unate")
    assert playback.input_direction(positive, "rise") == "rise"
    assert playback.input_direction(positive, "fall") == "fall"
    assert playback.input_direction(negative, "rise") == "fall"
    assert playback.input_direction(negative, "fall") == "rise"
    with pytest.raises(playback.PlaybackError):
        playback.input_direction(State("A", "Y", (), "non_unate"), "rise")


# receiver figures against a hand calculation

def ramp(time, start, end, rising):
    share = np.clip((time - start) / (end - start), 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def test_receiver_figures_of_a_rising_wave_by_hand():
    ps = 1e-12
    time = np.linspace(0.0, 100.0, 10001) * ps
    wave = ramp(time, 10 * ps, 30 * ps, rising=True)
    out = ramp(time, 25 * ps, 45 * ps, rising=False)
    delay, arrival = playback.receiver_figures(time, wave, out, zero=12 * ps, edge="rise", vdd=VDD,
                                               thresholds=THRESHOLDS, end=time[-1])
    # the wave crosses 40% at 18 ps, the falling output 30% at 39 ps
    assert delay / ps == pytest.approx(21.0, abs=1e-6)
    assert arrival / ps == pytest.approx(27.0, abs=1e-6)


def test_receiver_figures_of_a_falling_wave_by_hand():
    ps = 1e-12
    time = np.linspace(0.0, 100.0, 10001) * ps
    wave = ramp(time, 10 * ps, 30 * ps, rising=False)
    out = ramp(time, 25 * ps, 45 * ps, rising=True)
    delay, arrival = playback.receiver_figures(time, wave, out, zero=12 * ps, edge="fall", vdd=VDD,
                                               thresholds=THRESHOLDS, end=time[-1])
    # the wave falls through 60% at 18 ps, the rising output crosses 45% at 34 ps
    assert delay / ps == pytest.approx(16.0, abs=1e-6)
    assert arrival / ps == pytest.approx(22.0, abs=1e-6)


def test_receiver_output_that_crosses_twice_fails():
    ps = 1e-12
    time = np.linspace(0.0, 100.0, 10001) * ps
    wave = ramp(time, 10 * ps, 30 * ps, rising=True)
    out = ramp(time, 25 * ps, 45 * ps, rising=False) + ramp(time, 60 * ps, 70 * ps, rising=True) \
        - ramp(time, 75 * ps, 85 * ps, rising=True)
    with pytest.raises(measure.MeasureError, match="non-monotonic"):
        playback.receiver_figures(time, wave, out, zero=12 * ps, edge="rise", vdd=VDD, thresholds=THRESHOLDS,
                                  end=time[-1])


# the deck

def setting(tmp_path):
    return arcs.Setting(corner="tt", flavour="R", vdd=VDD, temperature=25.0, model_card=tmp_path / "card.pm",
                        osdi=tmp_path / "bsimcmg.osdi", shape=arcs.Shape((0.0, 1.25), (0.0, 1.0)),
                        thresholds=THRESHOLDS, settle_tolerance=0.01, window_steps=500,
                        fractions=(0.1, 0.5, 0.9))


STATE = State("A", "Y", (("B", 1),), "negative_unate")


def job(tmp_path, load=3.0, times=(2.0, 6.0, 14.0), edge="rise"):
    receiver = playback.Receiver("INVx1_ASAP7_75t_R", tmp_path / "INVx1.sp", Ports(["A", "VDD", "VSS", "Y"],
                                 ["A"], ["Y"]), rise_capacitance=0.5, fall_capacitance=0.45, load=0.72)
    case = playback.Case("inner", STATE, slew=20.0, load=load, times=list(times), window=100.0)
    return playback.PlaybackJob(f"tt/R/NAND2/playback/a0/{edge}", setting(tmp_path), "NAND2xp5_ASAP7_75t_R",
                                tmp_path / "NAND2.sp", ["A", "B", "VDD", "VSS", "Y"], ["A", "B"], "Y", edge,
                                [0.1, 0.5, 0.9], receiver, [case])


def test_point_places_the_wave_at_the_driver_inputs_crossing(tmp_path):
    found = job(tmp_path)
    params = found.points[0].params
    timing = found.timing(found.cases[0])
    # a falling input through 60%: 0.4 of the ramp, which lasts 1.25 slews of 20 ps
    assert (timing["zero"] - params["t1"]) / PS == pytest.approx(0.4 * 1.25 * 20)
    assert (params["tp2"] - timing["zero"]) / PS == pytest.approx(6.0)
    # the wave reaches the rail at the first segment's slope: 10% at 2 ps and 50% at 6 ps
    assert (params["tp0"] - timing["zero"]) / PS == pytest.approx(1.0)
    assert params["cextra"] / FF == pytest.approx(2.5)
    assert (params["base_a"], params["toggle_a"], params["base_b"], params["toggle_b"]) == (1.0, -1.0, 1.0, 0.0)


def test_deck_holds_both_receivers(tmp_path):
    text = job(tmp_path).circuit()
    assert text.startswith("* baselinedrift playback NAND2xp5_ASAP7_75t_R tt R rise")
    assert "XR1 y vdd vss ref_out INVx1_ASAP7_75t_R" in text
    assert "XR2 play_in vdd vss play_out INVx1_ASAP7_75t_R" in text
    assert "CX y 0 {cextra}" in text
    assert "+ {tp4} {vdd*1}" in text


def test_deck_holds_the_capacitor_run(tmp_path):
    found = job(tmp_path, load=3.0)
    text = found.circuit()
    assert "X1 a b vdd vss y NAND2xp5_ASAP7_75t_R" in text
    # the same inputs drive a second driver, whose only load is the point's
    assert "X2 a b vdd vss cap_drive NAND2xp5_ASAP7_75t_R" in text
    assert "CC cap_drive 0 {cload}" in text
    assert "ECOPY cap_in 0 cap_drive 0 1" in text
    assert "XR3 cap_in vdd vss cap_out INVx1_ASAP7_75t_R" in text
    assert "CR3 cap_out 0 {creceiver}" in text
    params = found.points[0].params
    assert params["cload"] / FF == pytest.approx(3.0)
    assert params["cextra"] / FF == pytest.approx(2.5)
    assert {"v(cap_in)", "v(cap_out)"} <= set(found.points[0].vectors)


def test_load_below_the_receivers_capacitance_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="not above the receiver"):
        job(tmp_path, load=0.5)


# the split of each error, against a hand calculation

# receiver input and receiver output crossing (ps after time zero) of each run
CROSSINGS = {"reference": (12.0, 30.0), "playback": (10.0, 33.0), "capacitor": (11.0, 31.7)}


def crossing_ramp(time, at, level, rising, duration=10 * PS):
    """A rail-to-rail ramp that crosses `level` (a share of VDD) at `at` (s)."""
    start = at - (level if rising else 1.0 - level) * duration
    return ramp(time, start, start + duration, rising)


def simulated(found):
    """Made-up vectors of one point, with every run crossing at its CROSSINGS."""
    timing = found.timing(found.cases[0])
    zero = timing["zero"]
    time = np.linspace(0.0, timing["stop"], 12001)
    rising = found.edge == "rise"
    direction = playback.input_direction(STATE, found.edge)
    vectors = {"time": time, "v(a)": crossing_ramp(time, zero, THRESHOLDS.input_level(direction), direction == "rise"),
               "v(b)": np.full_like(time, VDD)}
    wave_level = THRESHOLDS.input_level(found.edge)
    out_level = THRESHOLDS.output_level(playback.other(found.edge))
    for run, wave, out in (("reference", "v(y)", "v(ref_out)"), ("playback", "v(play_in)", "v(play_out)"),
                           ("capacitor", "v(cap_in)", "v(cap_out)")):
        wave_at, out_at = CROSSINGS[run]
        vectors[wave] = crossing_ramp(time, zero + wave_at * PS, wave_level, rising)
        vectors[out] = crossing_ramp(time, zero + out_at * PS, out_level, not rising)
    return vectors


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_split_against_a_hand_calculation(tmp_path, edge):
    found = job(tmp_path, edge=edge)
    value = found.measure(found.points[0], simulated(found))
    figures = playback.split(value, "case")

    # delays 33 - 10, 30 - 12 and 31.7 - 11 ps; arrivals 33, 30 and 31.7 ps
    playback_delay, reference_delay, capacitor_delay = 23.0, 18.0, 20.7
    expected = {"figures": (playback_delay - reference_delay, 33.0 - 30.0),
                "waveform": (playback_delay - capacitor_delay, 33.0 - 31.7),
                "receiver": (capacitor_delay - reference_delay, 31.7 - 30.0)}
    for part, (delay, arrival) in expected.items():
        assert [figure.name for figure in figures[part]] == ["delay", "arrival"]
        assert figures[part][0].error_ps == pytest.approx(delay, abs=1e-6), part
        assert figures[part][1].error_ps == pytest.approx(arrival, abs=1e-6), part
    assert figures["waveform"][0].reference_ps == pytest.approx(capacitor_delay, abs=1e-6)
    assert figures["receiver"][1].playback_ps == pytest.approx(31.7, abs=1e-6)
    # 5 and 3 ps miss the 2 ps floor, and so do both parts of the delay (2.3 and 2.7 ps)
    assert [figure.passed for part in ("figures", "waveform", "receiver") for figure in figures[part]] == [
        False, False, False, True, False, True]


def test_split_without_the_capacitor_run_fails():
    value = {"reference_delay": 18e-12, "reference_arrival": 30e-12, "playback_delay": 23e-12,
             "playback_arrival": 33e-12, "capacitor_arrival": 31.7e-12}
    with pytest.raises(playback.PlaybackError, match="case lacks capacitor_delay"):
        playback.split(value, "case")


def test_capacitor_copy_off_its_rail_before_the_edge_fails(tmp_path):
    found = job(tmp_path)
    vectors = simulated(found)
    vectors["v(cap_in)"] = vectors["v(cap_in)"] + 0.1 * VDD
    with pytest.raises(measure.MeasureError, match="driver into the capacitor is not at its rail"):
        found.measure(found.points[0], vectors)


def test_judge_gives_the_parts_and_the_charge(tmp_path):
    found = job(tmp_path)
    value = found.measure(found.points[0], simulated(found))
    item = SimpleNamespace(setting=SimpleNamespace(corner="tt", flavour="R"), cell="NAND2xp5_ASAP7_75t_R")
    arc = Arc("Y", "A", "negative_unate", "B", [STATE])
    judged = playback.judge(item, arc, "rise", found, {0: value})
    assert judged["group"] == "A->Y/negative_unate/B/rise"
    assert judged["key"] == "tt/R/NAND2xp5_ASAP7_75t_R/A->Y/negative_unate/B/rise"
    (row,) = judged["points"]
    assert (row["kind"], row["passed"]) == ("inner", False)
    assert [figure["error_ps"] for figure in row["receiver"]] == pytest.approx([2.7, 1.7], abs=1e-6)
    # the delay's receiver part, 2.7 ps, lies outside its 2 ps bound
    assert row["charge"] == judged["charge"] == "receiver"
    with pytest.raises(playback.PlaybackError, match="no result for point 0"):
        playback.judge(item, arc, "rise", found, {})


def test_state_change_points_are_of_their_own_kind():
    assert playback.point_kind("change 1/2") == "change"
    assert [playback.point_kind(name) for name in ("first", "inner", "last")] == ["first", "inner", "last"]


# the charge

def parts(delays, arrivals=(40.0, 40.0, 40.0)):
    """The split of one point from its reference, capacitor and playback figures (ps)."""
    value = {}
    for position, run in enumerate(("reference", "capacitor", "playback")):
        value[f"{run}_delay"] = delays[position] * PS
        value[f"{run}_arrival"] = arrivals[position] * PS
    return playback.split(value, "case")


@pytest.mark.parametrize("delays, charged", [
    ((20.0, 18.5, 18.5 - 1.99), "waveform"),    # both parts inside, the waveform's the larger
    ((20.0, 18.5, 18.5 - 2.01), "waveform"),    # the waveform's part just past the 2 ps floor
    ((20.0, 21.5, 21.5 + 1.99), "waveform"),
    ((20.0, 18.0, 18.0 - 0.6), "receiver"),     # both parts inside, the receiver's the larger
    ((20.0, 18.9, 18.9 - 1.2), "waveform"),     # and the waveform's
    ((20.0, 17.99, 17.99 + 0.5), "receiver"),   # the receiver's part just past its floor, the whole error inside
    ((20.0, 18.01, 18.01 + 0.5), ""),           # and just inside it
    ((20.0, 22.01, 22.01 - 0.5), "receiver"),
    ((20.0, 18.5, 19.5), ""),                   # 0.5 ps off, a pass
])
def test_charge_of_a_point(delays, charged):
    assert playback.charge(parts(delays)) == charged


def test_equal_parts_of_a_miss_are_the_receivers():
    assert playback.charge(parts((20.0, 18.9, 17.8))) == "receiver"


def test_receiver_is_charged_where_any_figure_is():
    # the delay misses by its waveform's part, and the arrival's receiver part is inside, then outside
    figures = parts((20.0, 20.0, 23.0), (40.0, 38.5, 38.5))
    assert [figure.passed for figure in figures["receiver"]] == [True, True]
    assert playback.charge(figures) == "waveform"
    figures = parts((20.0, 20.0, 23.0), (40.0, 37.5, 37.5))
    assert [figure.passed for figure in figures["receiver"]] == [True, False]
    assert playback.charge(figures) == "receiver"


# the verdict and the result files

CELL = "NAND2xp5_ASAP7_75t_R"
FRACTIONS = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98]


def group(edge="rise", error=0.5, receiver=0.0, cell=CELL):
    """The A->Y group of one edge, whose inner point's arrival is off by `error` ps, `receiver` of it the receiver's."""
    name = f"A->Y/negative_unate/default/{edge}"
    figures = parts((20.0, 20.0, 20.0), (40.0, 40.0 + receiver, 40.0 + error))
    passed = all(figure.passed for figure in figures["figures"])
    row = {"point": "inner", "kind": "inner", "slew": 20.0, "load": 3.0, "state": "A->Y",
           **{part: [asdict(figure) for figure in found] for part, found in figures.items()},
           "passed": passed, "charge": playback.charge(figures)}
    return {"arc": "A->Y negative_unate default", "related_pin": "A", "timing_sense": "negative_unate",
            "when": None, "edge": edge, "group": name, "key": f"tt/R/{cell}/{name}", "points": [row],
            "passed": passed, "charge": row["charge"]}


def summary(*groups, cell=CELL):
    return {"cell": cell, "corner": "tt", "flavour": "R", "groups": list(groups)}


def row(found) -> str:
    return leftout.key("playback", found["key"])


def made_up_header():
    thresholds = {f"{kind}_pct_{edge}": value for kind, value in
                  (("input_threshold", 50.0), ("output_threshold", 50.0), ("slew_lower_threshold", 10.0),
                   ("slew_upper_threshold", 90.0)) for edge in ("rise", "fall")}
    waveform = liberty.DriverWaveform([5.0, 40.0], [0.0, 0.5, 1.0], [[0.0, 3.0, 6.0], [0.0, 24.0, 48.0]])
    return liberty.Header(library="made_up", time_unit="1ps", capacitive_load_unit=(1.0, "ff"), voltage_unit="1V",
                          current_unit="1mA", pulling_resistance_unit="1kohm", leakage_power_unit="1pW",
                          thresholds=thresholds, slew_derate=1.0, nom_voltage=0.7, nom_temperature=25.0,
                          nom_process=1.0, voltage_map=[("VDD", 0.7), ("VSS", 0.0)], driver_waveform=waveform)


def made_up_cell(name, edges):
    """A two-input cell whose A->Y group has ECSM sets on the transitions of `edges` only, B->Y on both."""
    slews, loads = [10.0, 40.0], [1.0, 2.0, 4.0]
    tables = {kind: liberty.Table(slews, loads, [[5.0 + 12 * number, 6.25 + 12 * number, 8.5 + 12 * number],
                                                 [11.0 + 12 * number, 12.75 + 12 * number, 16.0 + 12 * number]])
              for number, kind in enumerate(characterise.TABLE_KINDS)}

    def waveforms(offset):
        return liberty.WaveformSet(FRACTIONS, [[offset + 20 * point + 1.5 * position for position in range(13)]
                                               for point in range(6)])

    arcs_out = [liberty.ArcModel("Y", "A", "negative_unate", None, tables,
                                 waveforms={ecsm.TRANSITIONS[edge]: waveforms(100.0) for edge in edges}),
                liberty.ArcModel("Y", "B", "negative_unate", None, tables,
                                 waveforms={kind: waveforms(300.0) for kind in ecsm.TRANSITIONS.values()})]
    pins = [liberty.PinModel("A", "input", 0.5, 0.5, 0.48), liberty.PinModel("B", "input", 0.55, 0.52, 0.55),
            liberty.PinModel("Y", "output", function="!(A * B)", max_capacitance=4.0)]
    return liberty.CellModel(name, 0.08748, pins, arcs_out, "grid_2x3", slews, loads)


def merged(tmp_path, edges=("rise", "fall"), cell=CELL):
    """A configuration whose merged ECSM library holds `cell` with the A->Y sets of `edges`."""
    config = configs.Config(source="test", cells=["NAND2xp5"], flavours=["R"], corners=["tt"], build_dir=tmp_path)
    liberty.write_library(characterise.merged_path(config, "tt", "R", "ecsm"), "baselinedrift_R_tt_ecsm",
                          made_up_header(), [made_up_cell(cell, edges)])
    return config


def test_written_sets_are_found_by_cell(tmp_path):
    config = merged(tmp_path, edges=("fall",))
    assert playback.written_sets(characterise.merged_path(config, "tt", "R", "ecsm")) == {
        CELL: {("A", "negative_unate", None, "fall_transition"), ("B", "negative_unate", None, "rise_transition"),
               ("B", "negative_unate", None, "fall_transition")}}


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_passes_and_names_the_worst(tmp_path, order):
    lines = []
    summaries = [summary(*[group("rise", 0.5), group("fall", -1.5)][::order])]
    assert playback.verdict(merged(tmp_path), summaries, {}, lines.append)
    assert f"worst playback error: tt/R/{CELL}/A->Y/negative_unate/default/fall inner point" in lines[-2]
    assert lines[-1].startswith("playback: pass, 2 of 2 timing groups and edges within 5% or 2 ps, 0 left out")


def test_written_miss_fails(tmp_path):
    lines = []
    assert not playback.verdict(merged(tmp_path), [summary(group("rise", 3.0), group("fall"))], {}, lines.append)
    assert lines[0].endswith("a figure lies outside its bound (inner arrival waveform part +3.00 ps, "
                             "receiver part +0.00 ps)")
    assert f"FAIL tt/R/{CELL}/A->Y/negative_unate/default/rise: misses playback (inner point at 20 ps, 3 fF, " \
           "arrival 40.00/43.00 ps (+3.00 ps, allowed 2.00)) but is written" in lines


def test_miss_left_out_with_its_row_passes(tmp_path):
    missed = group("rise", 3.0)
    config = merged(tmp_path, edges=("fall",))
    lines = []
    assert playback.verdict(config, [summary(missed, group("fall"))], {row(missed): "3 ps over"}, lines.append)
    assert any(line.startswith(f"left out {missed['key']}: inner point") for line in lines)
    assert "1 left out, 0 problems" in lines[-1]

    lines = []
    assert not playback.verdict(config, [summary(missed, group("fall"))], {}, lines.append)
    assert f"FAIL {missed['key']}: is left out but the pending list lacks {row(missed)}" in lines


def test_passed_group_left_out_with_its_row_passes(tmp_path):
    passed = group("rise", 0.5)
    assert playback.verdict(merged(tmp_path, edges=("fall",)), [summary(passed, group("fall"))],
                            {row(passed): "a probe's miss"}, lambda line: None)


def test_passed_group_with_a_row_still_written_fails(tmp_path):
    passed = group("rise", 0.5)
    lines = []
    assert not playback.verdict(merged(tmp_path), [summary(passed, group("fall"))], {row(passed): "probe"},
                                lines.append)
    assert f"FAIL {passed['key']}: is written but stands on the pending list as {row(passed)}" in lines


def test_receiver_part_outside_its_bound_fails(tmp_path):
    # 3 ps off, 2.5 ps of it the receiver's
    missed = group("rise", 3.0, receiver=2.5)
    assert missed["charge"] == "receiver"
    lines = []
    assert not playback.verdict(merged(tmp_path, edges=("fall",)), [summary(missed, group("fall"))],
                                {row(missed): "3 ps over"}, lines.append)
    assert any("a miss of the receiver's capacitance" in line for line in lines)
    # a passed group whose parts cancel, written and without a row, fails too
    cancelled = group("rise", 0.0, receiver=2.5)
    assert cancelled["passed"] and cancelled["charge"] == "receiver"
    lines = []
    assert not playback.verdict(merged(tmp_path), [summary(cancelled, group("fall"))], {}, lines.append)
    assert any("a miss of the receiver's capacitance" in line for line in lines)


def test_verdict_without_a_merged_library_fails(tmp_path):
    config = configs.Config(source="test", cells=["NAND2xp5"], flavours=["R"], corners=["tt"], build_dir=tmp_path)
    with pytest.raises(playback.PlaybackError, match="no merged ECSM library"):
        playback.verdict(config, [summary(group("rise"), group("fall"))], {}, lambda line: None)


def test_cell_left_out_by_a_check_points_row_needs_no_playback_rows(tmp_path):
    config = merged(tmp_path, cell="NOR2xp33_ASAP7_75t_R")
    pending = {leftout.key("check-points", f"tt/R/{CELL}"): "a spot-check's miss"}
    lines = []
    # the only played cell is left out whole, so no figure is left to judge
    assert not playback.verdict(config, [summary(group("rise"), group("fall"))], pending, lines.append)
    assert lines == [f"left out tt/R/{CELL}: the whole cell, by its check-points row", "FAIL no playback figure was read"]


def test_verdict_without_figures_fails(tmp_path):
    lines = []
    assert not playback.verdict(merged(tmp_path), [], {}, lines.append)
    assert lines == ["FAIL no playback figure was read"]


def test_group_key_has_no_spaces():
    item = SimpleNamespace(setting=SimpleNamespace(corner="tt_a10y", flavour="SL"), cell="NOR3x1_ASAP7_75t_SL")
    arc = Arc("Y", "A", "negative_unate", "(!B * !C)", [])
    assert playback.group_name(arc, "fall") == "A->Y/negative_unate/(!B*!C)/fall"
    key = playback.group_key(item, arc, "fall")
    assert key == "tt_a10y/SL/NOR3x1_ASAP7_75t_SL/A->Y/negative_unate/(!B*!C)/fall"
    assert leftout.key("playback", key) == "baselinedrift-own:left-out:playback:" + key


def build(tmp_path, passed=True, results=None):
    config = configs.Config(source="test", cells=["INVx1"], flavours=["R"], corners=["tt"], build_dir=tmp_path)
    checks = tmp_path / "checks" / "tt" / "R"
    checks.mkdir(parents=True)
    (checks / "INVx1_ASAP7_75t_R.json").write_text(json.dumps({"passed": passed}))
    if results is not None:
        path = playback.result_path(config, "tt", "R", "INVx1_ASAP7_75t_R")
        path.parent.mkdir(parents=True)
        path.write_text(results)
    return config


INVERTER = "INVx1_ASAP7_75t_R"


def test_results_are_read(tmp_path):
    found = summary(group("rise", cell=INVERTER), cell=INVERTER)
    config = build(tmp_path, results=json.dumps(found))
    assert playback.load_results(config) == [found]
    assert playback.missed_groups(config, "tt", "R", INVERTER, {}) == set()


def test_missed_group_is_named_for_the_merge(tmp_path):
    found = summary(group("rise", 3.0, cell=INVERTER), group("fall", cell=INVERTER), cell=INVERTER)
    config = build(tmp_path, results=json.dumps(found))
    assert playback.missed_groups(config, "tt", "R", INVERTER, {}) == {("A", "negative_unate", None, "rise_transition")}


def test_pending_row_leaves_out_a_passing_group(tmp_path):
    rise, fall = group("rise", cell=INVERTER), group("fall", cell=INVERTER)
    config = build(tmp_path, results=json.dumps(summary(rise, fall, cell=INVERTER)))
    # a row of the same group at another corner leaves nothing out here
    pending = {row(fall): "a probe's miss", leftout.key("playback", "ss/R/" + rise["key"][len("tt/R/"):]): "ss"}
    assert playback.missed_groups(config, "tt", "R", INVERTER, pending) == {
        ("A", "negative_unate", None, "fall_transition")}


def test_pending_row_that_names_no_group_fails(tmp_path):
    config = build(tmp_path, results=json.dumps(summary(group("rise", cell=INVERTER), cell=INVERTER)))
    pending = {leftout.key("playback", f"tt/R/{INVERTER}/A->Y/negative_unate/default/fall"): "probe"}
    with pytest.raises(playback.PlaybackError, match=r"A->Y/negative_unate/default/fall names no timing group"):
        playback.missed_groups(config, "tt", "R", INVERTER, pending)


def test_cell_left_out_by_its_checks_needs_no_results(tmp_path):
    assert playback.load_results(build(tmp_path, passed=False)) == []


@pytest.mark.parametrize("results, message", [
    (None, "no playback results"),
    ("{ not json", "garbled"),
    (json.dumps({"groups": []}), "no timing group"),
    (json.dumps({"groups": [{"arc": "A->Y", "edge": "rise"}]}), "lacks 'related_pin'"),
    (json.dumps({"groups": [["A->Y", "rise"]]}), "not a table of fields"),
    (json.dumps({"groups": [dict(group(), edge="up")]}), "neither rise nor fall"),
    (json.dumps({"groups": [dict(group(), passed=1)]}), "'passed' is 1"),
    (json.dumps({"groups": [{name: value for name, value in group().items() if name != "charge"}]}),
     "lacks 'charge'"),
    (json.dumps({"groups": [{name: value for name, value in group().items() if name != "group"}]}),
     "lacks 'group'"),
])
def test_missing_or_garbled_results_fail(tmp_path, results, message):
    with pytest.raises(playback.PlaybackError, match=message):
        playback.load_results(build(tmp_path, results=results))


@pytest.mark.parametrize("results, message", [
    (None, "no playback results"),
    ("[1, 2", "garbled"),
    (json.dumps({"groups": [dict(group(), passed="yes")]}), "'passed' is"),
])
def test_merge_without_readable_results_fails(tmp_path, results, message):
    config = build(tmp_path, results=results)
    with pytest.raises(playback.PlaybackError, match=message):
        playback.missed_groups(config, "tt", "R", INVERTER, {})


def test_missing_check_results_fail(tmp_path):
    config = configs.Config(source="test", cells=["INVx1"], flavours=["R"], corners=["tt"], build_dir=tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="no check results"):
        playback.load_results(config)


def test_missing_ecsm_file_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="no ECSM file"):
        playback.file_arcs(Path(tmp_path) / "INVx1.lib", "INVx1_ASAP7_75t_R")


def test_cell_left_out_by_its_checks_is_not_played(tmp_path):
    item = type("Item", (), {})()
    item.setting = type("Setting", (), {"corner": "tt", "flavour": "R"})()
    item.cell, item.key = "INVx1_ASAP7_75t_R", "tt/R/INVx1_ASAP7_75t_R"
    config = build(tmp_path, passed=False)
    assert characterise.passed_checks(config, "tt", "R", item.cell) is False
    (tmp_path / "checks" / "tt" / "R" / "INVx1_ASAP7_75t_R.json").write_text(json.dumps({"passed": "yes"}))
    with pytest.raises(characterise.CharacteriseError, match="'passed' is 'yes'"):
        playback.load_results(config)
    (tmp_path / "checks" / "tt" / "R" / "INVx1_ASAP7_75t_R.json").unlink()
    with pytest.raises(characterise.CharacteriseError, match="no check results"):
        playback.load_results(config)


# the state's own group at a state-change miss

OTHER_STATE = State("A", "Y", (("B", 0),), "positive_unate")


def change_row(name, passed, state=STATE):
    return {"point": name, "kind": "change", "slew": 20.0, "load": 3.0, "state": state.label(), "passed": passed,
            "own_state": None}


def own_value(playback_delay):
    """A point whose playback delay alone differs from the reference's 20 ps."""
    return {"reference_delay": 20.0 * PS, "capacitor_delay": 20.0 * PS, "playback_delay": playback_delay * PS,
            "reference_arrival": 40.0 * PS, "capacitor_arrival": 40.0 * PS, "playback_arrival": 40.0 * PS}


@pytest.mark.parametrize("order", [1, -1])
def test_own_state_decides_which_misses_refine(tmp_path, monkeypatch, order):
    states = [STATE, OTHER_STATE][::order]
    default = Arc("Y", "A", "non_unate", None, states)
    own_arcs = [Arc("Y", "A", state.sense, state.when(), [state]) for state in states]
    item = SimpleNamespace(key="tt/R/NAND2xp5_ASAP7_75t_R", cell="NAND2xp5_ASAP7_75t_R", netlist=tmp_path / "n.sp",
                           setting=setting(tmp_path), ports=Ports(["A", "B", "VDD", "VSS", "Y"], ["A", "B"], ["Y"]),
                           arcs=own_arcs + [default])
    rows = [change_row("change 0/1", False, STATE), change_row("change 2/3", False, OTHER_STATE),
            change_row("change 4/5", True, STATE)]
    group = {"points": rows}
    monkeypatch.setattr(playback, "file_arcs", lambda path, cell: {})

    def picked(item, arc, written, edge, capacitance, where):
        return [0.1, 0.5, 0.9], [playback.Case(name, arc.states[0], slew, load, [2.0, 6.0, 14.0], 100.0)
                                 for name, slew, load in where([1.0, 2.0, 4.0], [1.0, 2.0, 4.0])]
    monkeypatch.setattr(playback, "cases", picked)
    # STATE's own group misses by 3 ps at its point, OTHER_STATE's passes with 0.5 ps
    monkeypatch.setattr(playback, "run_found", lambda config, plans, found, report: {
        job.name: {0: own_value(23.0 if arc.states == [STATE] else 20.5)} for _, arc, _, job in found})
    config = SimpleNamespace(build_dir=tmp_path)
    playback.own_states(config, [], [(item, default, "rise", job(tmp_path), group)], lambda line: None)
    assert rows[0]["own_state"]["passed"] is False and rows[0]["own_state"]["group"].endswith("/B/rise")
    assert rows[1]["own_state"]["passed"] is True and rows[1]["own_state"]["group"].endswith("/!B/rise")
    assert rows[2]["own_state"] is None
    assert playback.change_misses(group) == [(20.0, 3.0)]


def test_state_change_miss_without_its_own_states_verdict_fails():
    with pytest.raises(playback.PlaybackError, match="change 0/1 missed, and its state's own group was not played"):
        playback.change_misses({"key": "k", "points": [change_row("change 0/1", False)]})


def test_gated_point_in_a_state_change_cell_is_played_once():
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 4.0, 8.0]
    # OTHER_STATE is slowest only at the last node, so only the last grid cell changes state
    slow = [[10.0] * 4 for _ in range(4)]
    fast = [[9.0] * 4 for _ in range(3)] + [[9.0, 9.0, 9.0, 11.0]]
    table = lambda values: SimpleNamespace(index_1=index_1, index_2=index_2, values=values)
    written = {("A", "non_unate", None): SimpleNamespace(tables={"rise_transition": table(slow)}),
               ("A", STATE.sense, STATE.when()): SimpleNamespace(tables={"cell_rise": table(slow)}),
               ("A", OTHER_STATE.sense, OTHER_STATE.when()): SimpleNamespace(tables={"cell_rise": table(fast)})}
    item = SimpleNamespace(key="tt/R/XOR")
    default = Arc("Y", "A", "non_unate", None, [STATE, OTHER_STATE])
    chosen = playback.chosen_points(item, default, written, "rise", 0.5)
    assert [name for name, _, _ in chosen] == ["first", "inner", "last"]
    # a change at node (0, 3) as well adds the cell 0/2, which no gated point holds
    fast[0][3] = 11.0
    chosen = playback.chosen_points(item, default, written, "rise", 0.5)
    assert [name for name, _, _ in chosen] == ["first", "inner", "last", "change 0/2"]
    assert chosen[3][1:] == pytest.approx((math.sqrt(2.0), math.sqrt(32.0)))


def test_state_change_cell_below_the_receiver_moves_up_its_load_interval():
    loads = [0.36, 0.72, 1.44]
    # the first interval's centre 0.509 fF lies below a receiver of 0.5295 fF
    assert playback.playable_load(loads, math.sqrt(0.36 * 0.72), 0.5295, "change 5/0") == \
        pytest.approx(math.sqrt(0.5295 * 0.72))
    assert playback.playable_load(loads, math.sqrt(0.36 * 0.72), 0.5, "change 5/0") == \
        pytest.approx(math.sqrt(0.36 * 0.72))
    with pytest.raises(playback.PlaybackError, match="change 5/0: the load interval up to 0.72 fF lies below"):
        playback.playable_load(loads, math.sqrt(0.36 * 0.72), 0.75, "change 5/0")


def test_line_of_a_missed_group_tells_a_written_one_from_a_left_out_one():
    missed = group("rise", 3.0)
    assert playback.group_line(missed).startswith(f"FAIL {missed['key']}: ")
    assert playback.group_line(missed, written=False).startswith(f"left out, missed {missed['key']}: ")
    assert playback.group_line(group("rise"), written=False).startswith("pass ")
