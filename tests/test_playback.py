"""Tests of ECSM playback: the bound, the off-grid points, the receiver figures, the deck and the verdict."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from baselinedrift import arcs, characterise, config as configs, measure, playback
from baselinedrift.logic import Arc, State
from baselinedrift.netlist import Ports

VDD = 0.7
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

def test_points_of_a_seven_by_seven_grid():
    slews = [5, 10, 20, 40, 80, 160, 320]
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    (inner, slew, load), (last, last_slew, last_load) = playback.points(slews, loads)
    assert (inner, last) == ("inner", "last")
    # below the middle node 40 ps and 5.76 fF, in the last cell between 160 and 320 ps
    assert slew == pytest.approx(math.sqrt(20 * 40))
    assert load == pytest.approx(math.sqrt(2.88 * 5.76))
    assert last_slew == pytest.approx(math.sqrt(160 * 320))
    assert last_load == pytest.approx(math.sqrt(23.04 * 46.08))


def test_points_of_a_refined_axis():
    # eight slews after a refinement: the middle node is the fifth
    slews = [1, 2, 3, 4, 5, 6, 7, 8]
    (_, slew, load), (_, last_slew, _) = playback.points(slews, [1, 2, 4])
    assert slew == pytest.approx(math.sqrt(4 * 5))
    assert load == pytest.approx(math.sqrt(1 * 2))
    assert last_slew == pytest.approx(math.sqrt(7 * 8))


def test_axis_of_two_values_has_no_inner_cell():
    with pytest.raises(playback.PlaybackError, match="fewer than three"):
        playback.points([1, 2], [1, 2, 3])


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


def job(tmp_path, load=3.0, times=(2.0, 6.0, 14.0)):
    receiver = playback.Receiver("INVx1_ASAP7_75t_R", tmp_path / "INVx1.sp", Ports(["A", "VDD", "VSS", "Y"],
                                 ["A"], ["Y"]), rise_capacitance=0.5, fall_capacitance=0.45, load=0.72)
    state = State("A", "Y", (("B", 1),), "negative_unate")
    case = playback.Case("inner", state, slew=20.0, load=load, times=list(times), window=100.0)
    return playback.PlaybackJob("tt/R/NAND2/playback/a0/rise", setting(tmp_path), "NAND2xp5_ASAP7_75t_R",
                                tmp_path / "NAND2.sp", ["A", "B", "VDD", "VSS", "Y"], ["A", "B"], "Y", "rise",
                                [0.1, 0.5, 0.9], receiver, [case])


def test_point_places_the_wave_at_the_driver_inputs_crossing(tmp_path):
    found = job(tmp_path)
    params = found.points[0].params
    timing = found.timing(found.cases[0])
    # a falling input through 60%: 0.4 of the ramp, which lasts 1.25 slews of 20 ps
    assert timing["zero"] - params["t1"] == pytest.approx(0.4 * 1.25 * 20e-12)
    assert params["tp2"] == pytest.approx(timing["zero"] + 6e-12)
    # the wave reaches the rail at the first segment's slope: 10% at 2 ps and 50% at 6 ps
    assert params["tp0"] == pytest.approx(timing["zero"] + 1e-12)
    assert params["cextra"] == pytest.approx(2.5e-15)
    assert (params["base_a"], params["toggle_a"], params["base_b"], params["toggle_b"]) == (1.0, -1.0, 1.0, 0.0)


def test_deck_holds_both_receivers(tmp_path):
    text = job(tmp_path).circuit()
    assert text.startswith("* baselinedrift playback NAND2xp5_ASAP7_75t_R tt R rise")
    assert "XR1 y vdd vss ref_out INVx1_ASAP7_75t_R" in text
    assert "XR2 play_in vdd vss play_out INVx1_ASAP7_75t_R" in text
    assert "CX y 0 {cextra}" in text
    assert "+ {tp4} {vdd*1}" in text


def test_load_below_the_receivers_capacitance_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="not above the receiver"):
        job(tmp_path, load=0.5)


# the verdict and the result files

def group(key, passed, error=0.5):
    reference = 40.0
    figure = playback.compare("arrival", reference, reference + error)
    return {"arc": "A->Y negative_unate default", "related_pin": "A", "timing_sense": "negative_unate",
            "when": None, "edge": "rise", "key": key, "passed": passed,
            "points": [{"point": "inner", "slew": 20.0, "load": 3.0, "state": "A->Y",
                        "figures": [vars(figure)], "passed": passed}]}


def test_verdict_passes_and_names_the_worst():
    lines = []
    summaries = [{"groups": [group("tt/R/X/a", True, 0.5), group("tt/R/X/b", True, -1.5)]}]
    assert playback.verdict(summaries, {}, lines.append)
    assert "worst playback error: tt/R/X/b inner point" in lines[-2]
    assert lines[-1].startswith("playback: pass, 2 of 2")


def test_miss_fails_and_must_stand_on_the_pending_list():
    lines = []
    summaries = [{"groups": [group("tt/R/X/a", False, 3.0)]}]
    assert not playback.verdict(summaries, {}, lines.append)
    assert any("not on the pending list" in line for line in lines)
    assert "a figure lies outside its bound" in lines[0]

    lines = []
    pending = {playback.pending_key("tt/R/X/a"): "3.0 ps over"}
    assert not playback.verdict(summaries, pending, lines.append)
    assert not any("not on the pending list" in line for line in lines)


def test_verdict_without_figures_fails():
    lines = []
    assert not playback.verdict([], {}, lines.append)
    assert lines == ["FAIL no playback figure was read"]


def test_group_key_has_no_spaces():
    item = type("Item", (), {})()
    item.setting = type("Setting", (), {"corner": "tt_a10y", "flavour": "SL"})()
    item.cell = "NOR3x1_ASAP7_75t_SL"
    arc = Arc("Y", "A", "negative_unate", "(!B * !C)", [])
    key = playback.group_key(item, arc, "fall")
    assert key == "tt_a10y/SL/NOR3x1_ASAP7_75t_SL/A->Y/negative_unate/(!B*!C)/fall"
    assert playback.pending_key(key) == "baselinedrift-own:check:playback:" + key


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


def test_results_are_read(tmp_path):
    summary = {"cell": "INVx1_ASAP7_75t_R", "groups": [group("tt/R/INVx1/a", True)]}
    config = build(tmp_path, results=json.dumps(summary))
    assert playback.load_results(config) == [summary]
    assert playback.missed_groups(config, "tt", "R", "INVx1_ASAP7_75t_R") == set()


def test_missed_group_is_named_for_the_merge(tmp_path):
    summary = {"cell": "INVx1_ASAP7_75t_R", "groups": [group("tt/R/INVx1/a", False, 3.0)]}
    config = build(tmp_path, results=json.dumps(summary))
    assert playback.missed_groups(config, "tt", "R", "INVx1_ASAP7_75t_R") == {
        ("A", "negative_unate", None, "rise_transition")}


def test_cell_left_out_by_its_checks_needs_no_results(tmp_path):
    assert playback.load_results(build(tmp_path, passed=False)) == []


@pytest.mark.parametrize("results, message", [
    (None, "no playback results"),
    ("{ not json", "garbled"),
    (json.dumps({"groups": []}), "no timing group"),
    (json.dumps({"groups": [{"arc": "A->Y", "edge": "rise"}]}), "lacks 'related_pin'"),
    (json.dumps({"groups": [["A->Y", "rise"]]}), "not a table of fields"),
    (json.dumps({"groups": [dict(group("k", True), edge="up")]}), "neither rise nor fall"),
    (json.dumps({"groups": [dict(group("k", True), passed=1)]}), "'passed' is 1"),
])
def test_missing_or_garbled_results_fail(tmp_path, results, message):
    with pytest.raises(playback.PlaybackError, match=message):
        playback.load_results(build(tmp_path, results=results))


@pytest.mark.parametrize("results, message", [
    (None, "no playback results"),
    ("[1, 2", "garbled"),
    (json.dumps({"groups": [dict(group("k", True), passed="yes")]}), "'passed' is"),
])
def test_merge_without_readable_results_fails(tmp_path, results, message):
    config = build(tmp_path, results=results)
    with pytest.raises(playback.PlaybackError, match=message):
        playback.missed_groups(config, "tt", "R", "INVx1_ASAP7_75t_R")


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


def test_first_cell_probe_point():
    where = playback.first_cell(0.7)
    assert where([5, 10, 20], [0.72, 1.44, 2.88]) == [("first", pytest.approx(math.sqrt(50)),
                                                        pytest.approx(math.sqrt(0.72 * 1.44)))]
    # a first load interval centred at 0.5 fF is passed over for the next
    assert where([5, 10], [0.25, 1.0, 4.0])[0][2] == pytest.approx(2.0)
    with pytest.raises(playback.PlaybackError, match="no load interval"):
        where([5, 10], [0.1, 0.2, 0.4])
