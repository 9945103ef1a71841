"""Tests of ECSM playback: the bound, the points, the receiver figures and their split, the deck and the verdict."""

import json
import math
import re
import subprocess
from dataclasses import asdict
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from baselinedrift import arcs, characterise, config as configs, ecsm, leftout, liberty, measure, playback, tables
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


def constant(value):
    """A receiver whose first value is the same at every slew and load."""
    return lambda slew, load: value


def test_points_of_a_seven_by_seven_grid():
    found = playback.points(SLEWS, LOADS, constant(0.437))
    assert [name for name, _, _ in found] == ["first", "inner", "last"]
    (_, first_slew, first_load), (_, slew, load), (_, last_slew, last_load) = found
    assert first_slew == pytest.approx(math.sqrt(5 * 10))
    assert first_load == pytest.approx(math.sqrt(0.72 * 1.44))
    # below the middle node 40 ps and 5.76 fF, in the last cell between 160 and 320 ps
    assert slew == pytest.approx(math.sqrt(20 * 40))
    assert load == pytest.approx(math.sqrt(2.88 * 5.76))
    assert last_slew == pytest.approx(math.sqrt(160 * 320))
    assert last_load == pytest.approx(math.sqrt(23.04 * 46.08))


# a receiver above the first interval's centre 0.509 fF keeps the first point in that interval (design review R44)
@pytest.mark.parametrize("receiver, load", [
    (0.437, math.sqrt(0.36 * 0.72)),        # R tt, below the centre
    (0.4948, math.sqrt(0.36 * 0.72)),       # R ff
    (0.52, math.sqrt(0.52 * 0.72)),         # above the centre, the part of the interval above 0.52 fF
    (0.570, math.sqrt(0.570 * 0.72)),       # L and SL ff
])
def test_first_point_of_a_grid_from_0_36_ff(receiver, load):
    found = playback.points(SLEWS, SMALL_LOADS, constant(receiver))
    assert found[0] == ("first", pytest.approx(math.sqrt(5 * 10)), pytest.approx(load))
    assert 0.36 < found[0][2] < 0.72
    assert found[1:] == playback.points(SLEWS, SMALL_LOADS, constant(0.1))[1:]


# a centre equal to the receiver's first value does not lie above it
@pytest.mark.parametrize("scale, moved", [(1 - 1e-9, False), (1.0, True), (1 + 1e-9, True)])
def test_receiver_just_below_and_just_above_an_intervals_centre(scale, moved):
    centre = math.sqrt(0.36 * 0.72)
    (_, _, load), *_ = playback.points(SLEWS, SMALL_LOADS, constant(centre * scale))
    assert load == pytest.approx(math.sqrt(centre * scale * 0.72) if moved else centre, rel=1e-12)


def test_first_interval_below_the_receiver_fails():
    top = 0.72
    assert playback.points(SLEWS, SMALL_LOADS, constant(top * (1 - 1e-9)))[0][2] == \
        pytest.approx(math.sqrt(top * (1 - 1e-9) * top), rel=1e-12)
    for value in (top, top * (1 + 1e-9)):
        with pytest.raises(playback.PlaybackError, match="first: the load interval up to 0.72 fF lies below the "
                                                         "receiver's first value"):
            playback.points(SLEWS, SMALL_LOADS, constant(value))


def test_first_value_that_depends_on_the_load_settles():
    asked = []

    def first_value(slew, load):
        asked.append(slew)
        return 0.40 + 0.25 * load

    (_, _, load), *_ = playback.points(SLEWS, SMALL_LOADS, first_value)
    # 0.527 fF at the centre 0.509 fF, so the point moves to m = sqrt(0.72 (0.40 + 0.25 m)),
    # m^2 - 0.18 m - 0.288 = 0
    assert load == pytest.approx((0.18 + math.sqrt(0.18 ** 2 + 4 * 0.288)) / 2, rel=2e-4)
    assert load == pytest.approx(0.63415, abs=1e-4)
    assert asked and all(slew == pytest.approx(math.sqrt(5 * 10)) for slew in asked)


def test_first_value_that_never_settles_fails():
    # 0.15 / m^2 moves the centre 0.509 fF to 0.6455 fF and back again
    with pytest.raises(playback.PlaybackError, match="first: the point above the receiver's first value did not "
                                                     "settle in 20 rounds"):
        playback.points(SLEWS, SMALL_LOADS, lambda slew, load: 0.15 / load ** 2)


def test_points_of_a_refined_axis():
    # eight slews after a refinement: the middle node is the fifth
    slews = [1, 2, 3, 4, 5, 6, 7, 8]
    _, (_, slew, load), (_, last_slew, _) = playback.points(slews, [1, 2, 4], constant(0.5))
    assert slew == pytest.approx(math.sqrt(4 * 5))
    assert load == pytest.approx(math.sqrt(1 * 2))
    assert last_slew == pytest.approx(math.sqrt(7 * 8))


@pytest.mark.parametrize("slews, loads", [([1, 2], [1, 2, 4]), ([1, 2, 4], [1, 2])])
def test_axis_of_two_values_has_no_inner_cell(slews, loads):
    with pytest.raises(playback.PlaybackError, match="fewer than three"):
        playback.points(slews, loads, constant(0.5))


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


# the receiver model

# values that all differ, and edges of unequal shares, so that a swapped edge or part gives another value
RISE_MODEL = liberty.Receiver([40.0, 90.0], [5.0, 10.0, 20.0, 40.0],
                              [[0.50, 0.53, 0.56, 0.60], [0.70, 0.78, 0.85, 0.95]])
FALL_MODEL = liberty.Receiver([35.0, 80.0], [4.0, 8.0, 16.0, 64.0],
                              [[0.46, 0.49, 0.52, 0.58], [0.66, 0.70, 0.74, 0.90]])
INVERTER_PORTS = Ports(["A", "VDD", "VSS", "Y"], ["A"], ["Y"])


def made_up_receiver(tmp_path, rise=RISE_MODEL, fall=FALL_MODEL):
    return playback.Receiver("INVx1_ASAP7_75t_R", tmp_path / "INVx1.sp", INVERTER_PORTS, rise_capacitance=0.5,
                             fall_capacitance=0.45, load=0.72, models={"rise": rise, "fall": fall})


@pytest.mark.parametrize("edge, transition, first, second", [
    ("rise", 14.0, 0.53 + 0.4 * 0.03, 0.78 + 0.4 * 0.07),       # 0.4 of the middle interval, 10 to 20 ps
    ("rise", 30.0, 0.56 + 0.5 * 0.04, 0.85 + 0.5 * 0.10),       # half of the last interval
    ("rise", 50.0, 0.60 + 0.5 * 0.04, 0.95 + 0.5 * 0.10),       # half an interval beyond the last point
    ("fall", 12.0, 0.49 + 0.5 * 0.03, 0.70 + 0.5 * 0.04),       # half of 8 to 16 ps
    ("fall", 40.0, 0.52 + 0.5 * 0.06, 0.74 + 0.5 * 0.16),       # half of 16 to 64 ps
    ("fall", 80.0, 0.58 + 0.06 / 3, 0.90 + 0.16 / 3),           # a third of the last interval beyond 64 ps
])
def test_receiver_parts_off_the_grid(tmp_path, edge, transition, first, second):
    assert made_up_receiver(tmp_path).parts(edge, transition) == (pytest.approx(first), pytest.approx(second))


def test_receiver_part_extrapolated_below_zero_fails(tmp_path):
    steep = liberty.Receiver([40.0, 90.0], [5.0, 10.0], [[0.10, 0.60], [0.70, 0.80]])
    receiver = made_up_receiver(tmp_path, rise=steep)
    # the first part: 0.1 fF at 5 ps and 0.1 fF more a ps, the second 0.7 fF and 0.02 fF more a ps
    assert receiver.parts("rise", 5.5) == (pytest.approx(0.15), pytest.approx(0.71))
    with pytest.raises(playback.PlaybackError, match="the rise receiver model at 3 ps gives -0.1 and 0.66 fF"):
        receiver.parts("rise", 3.0)


def test_receiver_share_of_each_edge(tmp_path):
    receiver = made_up_receiver(tmp_path)
    assert (receiver.share("rise"), receiver.share("fall")) == (pytest.approx(0.40), pytest.approx(0.35))
    with pytest.raises(measure.MeasureError):
        receiver.share("up")


# the receiver's files

INVERTER = "INVx1_ASAP7_75t_R"


def inverter_cell(receivers):
    slews, loads = [10.0, 40.0], [0.72, 1.44, 2.88]
    grids = {kind: liberty.Table(slews, loads, [[5.0 + 12 * number, 6.25 + 12 * number, 8.5 + 12 * number],
                                                [11.0 + 12 * number, 12.75 + 12 * number, 16.0 + 12 * number]])
             for number, kind in enumerate(characterise.TABLE_KINDS)}
    pins = [liberty.PinModel("A", "input", 0.5, 0.5, 0.45, receivers=receivers),
            liberty.PinModel("Y", "output", function="!A", max_capacitance=4.0)]
    return liberty.CellModel(INVERTER, 0.04374, pins, [liberty.ArcModel("Y", "A", "negative_unate", None, grids)],
                             "grid_2x3", slews, loads)


def receiver_files(tmp_path, receivers):
    """A configuration whose build holds INVx1's Liberty and an ECSM file with `receivers` on its pin."""
    config = configs.Config(source="test", cells=["INVx1"], flavours=["R"], corners=["tt"], build_dir=tmp_path)
    liberty.write_library(tmp_path / "cells" / "tt" / "R" / f"{INVERTER}.lib", "made_up", made_up_header(),
                          [inverter_cell({})])
    if receivers is not None:
        liberty.write_library(characterise.ecsm_path(config, "tt", "R", INVERTER), "made_up_ecsm",
                              made_up_header(), [inverter_cell(receivers)])
    item = SimpleNamespace(setting=SimpleNamespace(corner="tt", flavour="R"), cell=INVERTER,
                           netlist=tmp_path / "INVx1.sp", ports=INVERTER_PORTS)
    return config, item


def test_receiver_is_read_from_both_files(tmp_path):
    config, item = receiver_files(tmp_path, {"rise": RISE_MODEL, "fall": FALL_MODEL})
    found = playback.receiver(config, item)
    assert (found.rise_capacitance, found.fall_capacitance, found.load) == (0.5, 0.45, 0.72)
    assert found.models == {"rise": RISE_MODEL, "fall": FALL_MODEL}
    assert found.parts("fall", 12.0) == made_up_receiver(tmp_path).parts("fall", 12.0)


def test_receiver_without_its_ecsm_file_fails(tmp_path):
    config, item = receiver_files(tmp_path, None)
    with pytest.raises(playback.PlaybackError, match=f"ecsm/tt/R/{INVERTER}.lib: no ECSM file of the receiver "
                                                     f"{INVERTER}, whose receiver model playback needs"):
        playback.receiver(config, item)


@pytest.mark.parametrize("receivers, edge", [
    ({}, "rise"),
    ({"rise": RISE_MODEL}, "fall"),
    ({"rise": RISE_MODEL, "fall": liberty.Receiver([35.0], FALL_MODEL.index_1, FALL_MODEL.values[:1])}, "fall"),
], ids=["none", "one edge", "one part"])
def test_receiver_without_two_parts_of_each_edge_fails(tmp_path, receivers, edge):
    config, item = receiver_files(tmp_path, receivers)
    with pytest.raises(playback.PlaybackError, match=f"pin A of the receiver {INVERTER} has no {edge} "
                                                     "ecsm_capacitance of two parts"):
        playback.receiver(config, item)


@pytest.mark.parametrize("old, new, message", [
    ("threshold_pct : 35;", "threshold_pct : thirty_five;", "not a number: 'thirty_five'"),
    ('values : "0.7, 0.78, 0.85, 0.95";', 'values : "0.7, 0.78, 0.85";', "rise ecsm_capacitance: receiver row at "
                                                                         "90% has 3 values for 4 transitions"),
    ('values : "0.46, 0.49, 0.52, 0.58";', 'values : "0.46, 0.49, -0.52, 0.58";', "not a positive capacitance"),
    ("ecsm_capacitance (fall) {\n        threshold_pct : 80;", "ecsm_capacitance (down) {\n        threshold_pct : 80;",
     "names no edge"),
])
def test_garbled_receiver_model_fails_naming_its_pin(tmp_path, old, new, message):
    config, item = receiver_files(tmp_path, {"rise": RISE_MODEL, "fall": FALL_MODEL})
    path = characterise.ecsm_path(config, "tt", "R", INVERTER)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(liberty.LibertyError, match=f"cell {INVERTER} pin A: .*{message}"):
        playback.receiver(config, item)


# the reader's loads and its waveform

# a made-up transition table, linear in load: 4 ps and 8 ps at 10 and 20 ps, each plus 6 ps per fF
TRANSITION_TABLE = ([10.0, 20.0], [1.0, 2.0, 4.0], [[10.0, 16.0, 28.0], [14.0, 20.0, 32.0]])


def transition_at(load):
    """The driver's output transition at 15 ps, 6 ps plus 6 ps per fF."""
    return tables.interpolate(*TRANSITION_TABLE, 15.0, load)


# At 1.8 fF the transition is 16.8 ps. Rising, that is 0.68 of 10 to 20 ps, where the second part is
# 0.78 + 0.007 (T - 10) at T = 6 + 6 U, so the upper load settles at U = 1.2496 + 0.752 + 0.042 U. Falling,
# it is 0.8 ps into 16 to 64 ps, where the second part is 0.74 + (T - 16) / 300, so U = 1.279 + 0.74 - 1/30 +
# 0.02 U. Without its rounds the upper load would stay at 2.0772 and 2.0217 fF.
@pytest.mark.parametrize("edge, first, settled, second", [
    ("rise", 0.53 + 0.68 * 0.03, (1.2496 + 0.752) / 0.958, lambda upper: 0.752 + 0.042 * upper),
    ("fall", 0.52 + 0.06 / 60, (1.279 + 0.74 - 1 / 30) / 0.98, lambda upper: 0.74 - 1 / 30 + 0.02 * upper),
])
def test_reader_loads_by_hand(tmp_path, edge, first, settled, second):
    loads = playback.reader_loads(transition_at, made_up_receiver(tmp_path), edge, 1.8, "case")
    assert loads.transition == pytest.approx(16.8)
    assert loads.first == pytest.approx(first)
    assert loads.makeup == pytest.approx(1.8 - first)
    # a round shrinks the upper load's error by 0.042 or less, so settling within 0.1% leaves less than 1e-4
    assert loads.upper == pytest.approx(settled, rel=1e-4)
    assert loads.second == pytest.approx(second(settled), rel=1e-4)
    assert loads.upper == pytest.approx(loads.makeup + loads.second)
    assert loads.upper_transition == pytest.approx(6.0 + 6.0 * settled, rel=1e-3)


# the load at which the rising first value 0.506 + 0.036 L (transitions of 5 to 10 ps) equals the load
BELOW = 0.506 / 0.964


def test_reader_load_just_above_the_receivers_first_value(tmp_path):
    loads = playback.reader_loads(transition_at, made_up_receiver(tmp_path), "rise", BELOW * (1 + 1e-6), "case")
    assert 0.0 < loads.makeup < 1e-6


def test_reader_load_below_the_receivers_first_value_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="case: load 0.524896 fF is not above the receiver's first "
                                                     "value 0.524896 fF, so the reader's load would fall below its "
                                                     "receiver"):
        playback.reader_loads(transition_at, made_up_receiver(tmp_path), "rise", BELOW * (1 - 1e-6), "case")


def test_reader_upper_load_that_never_settles_fails(tmp_path):
    # a second part that falls by 1/6 fF a ps: 6 ps a fF later it gives back every fF the upper load gained, so
    # the upper load swings between 5.28 and 1.8 fF
    swinging = liberty.Receiver([40.0, 90.0], RISE_MODEL.index_1, [RISE_MODEL.values[0], [6.0, 31 / 6, 3.5, 1 / 6]])
    with pytest.raises(playback.PlaybackError, match=r"case: the reader's upper load did not settle within 0.1% "
                                                     "in 20 rounds"):
        playback.reader_loads(transition_at, made_up_receiver(tmp_path, rise=swinging), "rise", 1.8, "case")


@pytest.mark.parametrize("share, joined", [
    # the upper part 2 ps later at 50%, and 1.5 ps later at 30%
    (0.5, [2.0, 5.0, 8.0, 13.0, 22.0]),
    (0.3, [2.0, 5.0, 8.5, 13.5, 22.5]),
])
def test_join_by_hand(share, joined):
    fractions = [0.1, 0.3, 0.5, 0.7, 0.9]
    lower, upper = [2.0, 5.0, 8.0, 12.0, 20.0], [3.0, 6.5, 10.0, 15.0, 24.0]
    assert playback.join(fractions, lower, upper, share) == pytest.approx(joined)


def test_join_without_the_threshold_or_of_unequal_lengths_fails():
    with pytest.raises(playback.PlaybackError, match=r"the fractions \[0.1, 0.3, 0.6, 0.9\] do not hold the "
                                                     "receiver's delay threshold 0.5 once"):
        playback.join([0.1, 0.3, 0.6, 0.9], [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0], 0.5)
    with pytest.raises(playback.PlaybackError, match="4 and 5 times for 5 fractions"):
        playback.join([0.1, 0.3, 0.5, 0.7, 0.9], [1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0, 5.0], 0.5)


def test_cases_play_the_readers_waveform_by_hand(tmp_path):
    slews, loads, fractions = [10.0, 20.0, 40.0], [0.36, 0.72, 1.44, 2.88], [0.1, 0.5, 0.9]
    # transitions of 2 ps plus 0.2 of the slew plus 6 ps per fF, crossings linear in slew and load
    transitions = liberty.Table(slews, loads, [[2.0 + 0.2 * slew + 6.0 * load for load in loads] for slew in slews])
    waveforms = liberty.WaveformSet(fractions, [[1.0 + 2.0 * load + 0.05 * slew, 3.0 + 5.0 * load + 0.1 * slew,
                                                 6.0 + 10.0 * load + 0.2 * slew] for slew in slews for load in loads])
    written = {("A", "negative_unate", "B"): SimpleNamespace(tables={"rise_transition": transitions},
                                                             waveforms={"rise_transition": waveforms})}
    # a flat model of 0.6 and 0.9 fF, so that the upper load is the point's load plus 0.3 fF
    flat = liberty.Receiver([50.0, 90.0], [5.0, 50.0], [[0.6, 0.6], [0.9, 0.9]])
    receiver = made_up_receiver(tmp_path, rise=flat, fall=flat)
    arc = Arc("Y", "A", "negative_unate", "B", [STATE])
    found_fractions, found = playback.cases(SimpleNamespace(key="tt/R/NAND2"), arc, written, "rise", receiver)
    assert found_fractions == fractions
    # the first interval centres at 0.509 fF, below 0.6 fF, so its point moves to sqrt(0.6 * 0.72)
    expected = [("first", math.sqrt(10 * 20), math.sqrt(0.6 * 0.72), True),
                ("inner", math.sqrt(10 * 20), math.sqrt(0.72 * 1.44), False),
                ("last", math.sqrt(20 * 40), math.sqrt(1.44 * 2.88), False)]
    assert [case.name for case in found] == [name for name, _, _, _ in expected]
    for case, (name, slew, load, moved) in zip(found, expected):
        assert (case.slew, case.load, case.moved) == (pytest.approx(slew), pytest.approx(load), moved), name
        assert case.state == STATE
        assert asdict(case.loads) == pytest.approx({
            "transition": 2.0 + 0.2 * slew + 6.0 * load, "first": 0.6, "makeup": load - 0.6, "second": 0.9,
            "upper": load + 0.3, "upper_transition": 2.0 + 0.2 * slew + 6.0 * (load + 0.3)}), name
        # the upper part is 3 ps later at 90% and 1.5 ps later at 50%, where it joins the lower
        assert case.times == pytest.approx([1.0 + 2.0 * load + 0.05 * slew, 3.0 + 5.0 * load + 0.1 * slew,
                                            6.0 + 10.0 * load + 0.2 * slew + 1.5]), name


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


def reader(load):
    """Made-up loads of a reader at `load`: the receiver's first value 0.6 fF, its second 0.8 fF."""
    return playback.Loads(transition=22.0, first=0.6, makeup=load - 0.6, second=0.8, upper=load + 0.2,
                          upper_transition=23.2)


def job(tmp_path, load=3.0, times=(2.0, 6.0, 14.0), edge="rise"):
    case = playback.Case("inner", STATE, slew=20.0, load=load, times=list(times), window=100.0, loads=reader(load))
    return playback.PlaybackJob(f"tt/R/NAND2/playback/a0/{edge}", setting(tmp_path), "NAND2xp5_ASAP7_75t_R",
                                tmp_path / "NAND2.sp", ["A", "B", "VDD", "VSS", "Y"], ["A", "B"], "Y", edge,
                                [0.1, 0.5, 0.9], made_up_receiver(tmp_path), [case])


def test_point_places_the_wave_at_the_driver_inputs_crossing(tmp_path):
    found = job(tmp_path)
    params = found.points[0].params
    timing = found.timing(found.cases[0])
    # a falling input through 60%: 0.4 of the ramp, which lasts 1.25 slews of 20 ps
    assert (timing["zero"] - params["t1"]) / PS == pytest.approx(0.4 * 1.25 * 20)
    assert (params["tp2"] - timing["zero"]) / PS == pytest.approx(6.0)
    # the wave reaches the rail at the first segment's slope: 10% at 2 ps and 50% at 6 ps
    assert (params["tp0"] - timing["zero"]) / PS == pytest.approx(1.0)
    assert (params["base_a"], params["toggle_a"], params["base_b"], params["toggle_b"]) == (1.0, -1.0, 1.0, 0.0)


# the NLDM pin capacitance of the receiver's input edge, which is the driver's output edge
@pytest.mark.parametrize("edge, nldm", [("rise", 0.5), ("fall", 0.45)])
def test_point_carries_the_readers_capacitors_in_farads(tmp_path, edge, nldm):
    found = job(tmp_path, load=3.0, edge=edge)
    params = found.points[0].params
    # the make-up capacitor is the load 3 fF less the receiver's first value 0.6 fF
    assert params["cextra"] / FF == pytest.approx(2.4)
    assert params["cfirst"] / FF == pytest.approx(0.6)
    assert params["csecond"] / FF == pytest.approx(0.8)
    assert params["cnldm"] / FF == pytest.approx(nldm)
    assert "cload" not in params
    # every parameter a point sets is declared in the deck
    declared = {name for line in found.circuit().splitlines() if line.startswith(".param ")
                for name in re.findall(r"(\w+)=", line)}
    assert set(params) <= declared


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
    # the same inputs drive a second driver, whose load is the make-up capacitor and the receiver model
    assert "X2 a b vdd vss cap_drive NAND2xp5_ASAP7_75t_R" in text
    assert "CC cap_drive 0 {cextra}" in text
    assert "ECOPY cap_in 0 cap_drive 0 1" in text
    assert "XR3 cap_in vdd vss cap_out INVx1_ASAP7_75t_R" in text
    assert "CR3 cap_out 0 {creceiver}" in text
    assert {"v(cap_in)", "v(cap_out)"} <= set(found.points[0].vectors)


# the first value holds on the side of the threshold that the receiver's input leaves: below it on a rising
# input, at 0.4 of 0.7 V, above it on a falling one, at 0.65 of 0.7 V; each part is a capacitor to the node
# clamped at the threshold from the other side
@pytest.mark.parametrize("edge, below, above, threshold", [("rise", "cfirst", "csecond", 0.28),
                                                            ("fall", "csecond", "cfirst", 0.455)])
def test_deck_holds_the_receiver_model(tmp_path, edge, below, above, threshold):
    text = job(tmp_path, edge=edge).circuit()
    lines = re.findall(r"^(?:CMB|BMB|CMA|BMA) .*$", text, re.MULTILINE)
    assert len(lines) == 4, lines
    found = {line.split()[0]: line for line in lines}
    assert found["CMB"] == f"CMB cap_drive cap_below {{{below}}}"
    assert found["CMA"] == f"CMA cap_drive cap_above {{{above}}}"
    for name, pick in (("BMB", "max"), ("BMA", "min")):
        match = re.fullmatch(rf"{name} cap_(below|above) 0 V={pick}\(v\(cap_drive\), (\S+)\)", found[name])
        assert match, found[name]
        assert float(match.group(2)) == pytest.approx(threshold, rel=1e-12)


def test_deck_holds_the_nldm_run(tmp_path):
    found = job(tmp_path, edge="fall")
    text = found.circuit()
    # a third driver into the make-up capacitor and the NLDM pin capacitance, copied onto a fourth receiver
    assert "X3 a b vdd vss nldm_drive NAND2xp5_ASAP7_75t_R" in text
    assert "CN nldm_drive 0 {cextra+cnldm}" in text
    assert "ENLDM nldm_in 0 nldm_drive 0 1" in text
    assert "XR4 nldm_in vdd vss nldm_out INVx1_ASAP7_75t_R" in text
    assert "CR4 nldm_out 0 {creceiver}" in text
    assert {"v(nldm_in)", "v(nldm_out)"} <= set(found.points[0].vectors)


# the behavioural receiver model on this ngspice

MODEL_DECK = Path(__file__).parent / "cases" / "playback" / "receiver_model.sp"


def test_behavioural_receiver_model_draws_the_charge_it_states(tmp_path):
    deck = tmp_path / MODEL_DECK.name
    deck.write_text(MODEL_DECK.read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE)}
    # the first part from the rail to the threshold (0.28 V rising, 0.455 V falling), the second from there to
    # 0.63 V and 0.14 V; a falling input gives its charge back. The second round alters c1 and c2.
    for suffix, c1, c2 in (("", 2e-15, 3e-15), ("_altered", 1.5e-15, 4e-15)):
        expected = {"rise_first": c1 * 0.28, "rise_second": c2 * (0.63 - 0.28),
                    "fall_first": -c1 * (0.7 - 0.455), "fall_second": -c2 * (0.455 - 0.14)}
        for name, charge in expected.items():
            assert found[name + suffix] == pytest.approx(charge, rel=0.01), name + suffix


# the split of each error, against a hand calculation

# receiver input and receiver output crossing (ps after time zero) of each run
CROSSINGS = {"reference": (12.0, 30.0), "playback": (10.0, 33.0), "capacitor": (11.0, 31.7), "nldm": (12.5, 32.4)}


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
                           ("capacitor", "v(cap_in)", "v(cap_out)"), ("nldm", "v(nldm_in)", "v(nldm_out)")):
        wave_at, out_at = CROSSINGS[run]
        vectors[wave] = crossing_ramp(time, zero + wave_at * PS, wave_level, rising)
        vectors[out] = crossing_ramp(time, zero + out_at * PS, out_level, not rising)
    return vectors


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_split_against_a_hand_calculation(tmp_path, edge):
    found = job(tmp_path, edge=edge)
    value = found.measure(found.points[0], simulated(found))
    figures = playback.split(value, "case")

    # delays 33 - 10, 30 - 12, 31.7 - 11 and 32.4 - 12.5 ps; arrivals 33, 30, 31.7 and 32.4 ps
    playback_delay, reference_delay, capacitor_delay, nldm_delay = 23.0, 18.0, 20.7, 19.9
    expected = {"figures": (playback_delay - reference_delay, 33.0 - 30.0),
                "waveform": (playback_delay - capacitor_delay, 33.0 - 31.7),
                "receiver": (capacitor_delay - reference_delay, 31.7 - 30.0),
                "nldm": (nldm_delay - reference_delay, 32.4 - 30.0)}
    assert list(figures) == ["figures", "waveform", "receiver", "nldm"]
    for part, (delay, arrival) in expected.items():
        assert [figure.name for figure in figures[part]] == ["delay", "arrival"]
        assert figures[part][0].error_ps == pytest.approx(delay, abs=1e-6), part
        assert figures[part][1].error_ps == pytest.approx(arrival, abs=1e-6), part
    assert figures["waveform"][0].reference_ps == pytest.approx(capacitor_delay, abs=1e-6)
    assert figures["receiver"][1].playback_ps == pytest.approx(31.7, abs=1e-6)
    assert figures["nldm"][0].reference_ps == pytest.approx(reference_delay, abs=1e-6)
    assert figures["nldm"][1].playback_ps == pytest.approx(32.4, abs=1e-6)
    # 5 and 3 ps miss the 2 ps floor, and so do both parts of the delay (2.3 and 2.7 ps); the NLDM part's
    # delay, 1.9 ps, lies inside, its arrival, 2.4 ps, outside
    assert [figure.passed for part in ("figures", "waveform", "receiver", "nldm") for figure in figures[part]] == [
        False, False, False, True, False, True, True, False]


def test_split_without_the_capacitor_run_fails():
    value = {"reference_delay": 18e-12, "reference_arrival": 30e-12, "playback_delay": 23e-12,
             "playback_arrival": 33e-12, "capacitor_arrival": 31.7e-12}
    with pytest.raises(playback.PlaybackError, match="case lacks capacitor_delay"):
        playback.split(value, "case")


def test_split_without_the_nldm_run_fails():
    value = {"reference_delay": 18e-12, "reference_arrival": 30e-12, "playback_delay": 23e-12,
             "playback_arrival": 33e-12, "capacitor_delay": 20.7e-12, "capacitor_arrival": 31.7e-12,
             "nldm_delay": 19.9e-12}
    with pytest.raises(playback.PlaybackError, match="case lacks nldm_arrival"):
        playback.split(value, "case")


@pytest.mark.parametrize("vector, name", [("v(cap_in)", "driver into the receiver model"),
                                          ("v(nldm_in)", "driver into the NLDM capacitance")])
def test_copy_off_its_rail_before_the_edge_fails(tmp_path, vector, name):
    found = job(tmp_path)
    vectors = simulated(found)
    vectors[vector] = vectors[vector] + 0.1 * VDD
    with pytest.raises(measure.MeasureError, match=f"{name} is not at its rail"):
        found.measure(found.points[0], vectors)


def test_judge_gives_the_parts_and_the_charge(tmp_path):
    found = job(tmp_path)
    found.cases[0].moved = True
    value = found.measure(found.points[0], simulated(found))
    item = SimpleNamespace(setting=SimpleNamespace(corner="tt", flavour="R"), cell="NAND2xp5_ASAP7_75t_R")
    arc = Arc("Y", "A", "negative_unate", "B", [STATE])
    judged = playback.judge(item, arc, "rise", found, {0: value})
    assert judged["group"] == "A->Y/negative_unate/B/rise"
    assert judged["key"] == "tt/R/NAND2xp5_ASAP7_75t_R/A->Y/negative_unate/B/rise"
    (row,) = judged["points"]
    assert (row["kind"], row["passed"], row["moved"]) == ("inner", False, True)
    assert row["reader"] == {"transition": 22.0, "first": 0.6, "makeup": pytest.approx(2.4), "second": 0.8,
                             "upper": pytest.approx(3.2), "upper_transition": 23.2}
    assert [figure["error_ps"] for figure in row["receiver"]] == pytest.approx([2.7, 1.7], abs=1e-6)
    assert [figure["error_ps"] for figure in row["nldm"]] == pytest.approx([1.9, 2.4], abs=1e-6)
    # the delay's receiver part, 2.7 ps, lies outside its 2 ps bound
    assert row["charge"] == judged["charge"] == "receiver"
    with pytest.raises(playback.PlaybackError, match="no result for point 0"):
        playback.judge(item, arc, "rise", found, {})


def test_state_change_points_are_of_their_own_kind():
    assert playback.point_kind("change 1/2") == "change"
    assert [playback.point_kind(name) for name in ("first", "inner", "last")] == ["first", "inner", "last"]


# the charge

def parts(delays, arrivals=(40.0, 40.0, 40.0), nldm=None):
    """The split of one point from its reference, capacitor and playback figures (ps), and the NLDM run's
    delay and arrival, the reference's unless given."""
    value = {}
    for position, run in enumerate(("reference", "capacitor", "playback")):
        value[f"{run}_delay"] = delays[position] * PS
        value[f"{run}_arrival"] = arrivals[position] * PS
    value["nldm_delay"], value["nldm_arrival"] = [figure * PS for figure in nldm or (delays[0], arrivals[0])]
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


def test_nldm_part_outside_its_bound_charges_nothing():
    figures = parts((20.0, 20.0, 20.5), nldm=(25.0, 45.0))
    assert [figure.passed for figure in figures["nldm"]] == [False, False]
    assert playback.charge(figures) == ""


# the verdict and the result files

CELL = "NAND2xp5_ASAP7_75t_R"
FRACTIONS = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98]


def group(edge="rise", error=0.5, receiver=0.0, cell=CELL, nldm=0.0, corner="tt", flavour="R"):
    """The A->Y group of one edge, whose inner point's arrival is off by `error` ps, `receiver` of it the receiver's,
    and whose NLDM run's arrival is off by `nldm` ps."""
    name = f"A->Y/negative_unate/default/{edge}"
    figures = parts((20.0, 20.0, 20.0), (40.0, 40.0 + receiver, 40.0 + error), nldm=(20.0, 40.0 + nldm))
    passed = all(figure.passed for figure in figures["figures"])
    row = {"point": "inner", "kind": "inner", "slew": 20.0, "load": 3.0, "state": "A->Y",
           "reader": asdict(reader(3.0)), "moved": False,
           **{part: [asdict(figure) for figure in found] for part, found in figures.items()},
           "passed": passed, "charge": playback.charge(figures)}
    return {"arc": "A->Y negative_unate default", "related_pin": "A", "timing_sense": "negative_unate",
            "when": None, "edge": edge, "group": name, "key": f"{corner}/{flavour}/{cell}/{name}", "points": [row],
            "passed": passed, "charge": row["charge"]}


def summary(*groups, cell=CELL, corner="tt", flavour="R"):
    return {"cell": cell, "corner": corner, "flavour": flavour, "groups": list(groups)}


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
    assert any("a miss of the receiver's ECSM receiver model" in line for line in lines)
    # a passed group whose parts cancel, written and without a row, fails too
    cancelled = group("rise", 0.0, receiver=2.5)
    assert cancelled["passed"] and cancelled["charge"] == "receiver"
    lines = []
    assert not playback.verdict(merged(tmp_path), [summary(cancelled, group("fall"))], {}, lines.append)
    assert any("a miss of the receiver's ECSM receiver model" in line for line in lines)


NLDM_ROW = "baselinedrift-own:unmet:nldm-receiver:tt"
LOW_VOLTAGE = "NAND2xp5_ASAP7_75t_L"


def nldm_line(key, figure, verdict="within its bound", place="tt/R"):
    return f"NLDM receiver part {place}: worst {key} inner point at 20 ps, 3 fF, {figure}, {verdict}"


@pytest.mark.parametrize("order", [1, -1])
def test_nldm_verdict_names_the_worst_of_each_corner_and_flavour(order):
    # -1.8 ps of a 2 ps bound at tt R against +1.5 ps, +1.2 against -0.9 ps at ss R, +0.3 against -0.4 ps at tt L
    summaries = [summary(*[group("rise", nldm=1.5), group("fall", nldm=-1.8)][::order]),
                 summary(*[group("rise", nldm=1.2, corner="ss"), group("fall", nldm=-0.9, corner="ss")][::order],
                         corner="ss"),
                 summary(*[group("rise", nldm=0.3, cell=LOW_VOLTAGE, flavour="L"),
                           group("fall", nldm=-0.4, cell=LOW_VOLTAGE, flavour="L")][::order],
                         cell=LOW_VOLTAGE, flavour="L")][::order]
    lines = []
    assert playback.nldm_verdict(summaries, {}, lines.append) == 0
    assert sorted(lines) == sorted([
        nldm_line(f"tt/R/{CELL}/A->Y/negative_unate/default/fall", "arrival 40.00/38.20 ps (-1.80 ps, allowed 2.00)"),
        nldm_line(f"ss/R/{CELL}/A->Y/negative_unate/default/rise", "arrival 40.00/41.20 ps (+1.20 ps, allowed 2.00)",
                  place="ss/R"),
        nldm_line(f"tt/L/{LOW_VOLTAGE}/A->Y/negative_unate/default/fall",
                  "arrival 40.00/39.60 ps (-0.40 ps, allowed 2.00)", place="tt/L")])


def test_nldm_miss_just_past_its_bound_needs_its_pending_row():
    summaries = [summary(group("rise", nldm=0.5), group("fall", nldm=-2.01)),
                 summary(group("rise", nldm=1.0, corner="ss"), group("fall", corner="ss"), corner="ss")]
    lines = []
    assert playback.nldm_verdict(summaries, {}, lines.append) == 1
    assert nldm_line(f"tt/R/{CELL}/A->Y/negative_unate/default/fall", "arrival 40.00/37.99 ps (-2.01 ps, allowed "
                     "2.00)", "outside its bound") in lines
    assert lines[-1] == ("FAIL the NLDM capacitance's receiver part lies outside its bound at tt, and the pending "
                         f"list lacks {NLDM_ROW}")
    # a row of another corner is not its row
    assert playback.nldm_verdict(summaries, {"baselinedrift-own:unmet:nldm-receiver:ss": "ss"}, lambda line: None) == 1

    lines = []
    assert playback.nldm_verdict(summaries, {NLDM_ROW: "the NLDM capacitance misses by 2.01 ps"}, lines.append) == 0
    assert lines[-1] == f"unmet {NLDM_ROW}: the NLDM capacitance misses by 2.01 ps"


def test_nldm_figure_just_inside_its_bound_needs_no_row():
    lines = []
    assert playback.nldm_verdict([summary(group("rise", nldm=1.99), group("fall"))], {}, lines.append) == 0
    assert lines == [nldm_line(f"tt/R/{CELL}/A->Y/negative_unate/default/rise",
                               "arrival 40.00/41.99 ps (+1.99 ps, allowed 2.00)")]


@pytest.mark.parametrize("spoil", [lambda row: row.pop("nldm"), lambda row: row.update(nldm=[])],
                         ids=["missing", "empty"])
def test_point_row_without_nldm_figures_fails(spoil):
    missed = group("fall")
    spoil(missed["points"][0])
    with pytest.raises(playback.PlaybackError, match=f"{re.escape(missed['key'])}: the inner point has no NLDM "
                                                     "figures"):
        playback.nldm_verdict([summary(group("rise"), missed)], {}, lambda line: None)


def test_verdict_fails_on_an_nldm_miss_without_its_row(tmp_path):
    summaries = [summary(group("rise", nldm=2.01), group("fall"))]
    lines = []
    assert not playback.verdict(merged(tmp_path), summaries, {}, lines.append)
    assert f"FAIL the NLDM capacitance's receiver part lies outside its bound at tt, and the pending list lacks " \
           f"{NLDM_ROW}" in lines
    assert lines[-1].endswith("0 left out, 1 problems")
    assert playback.verdict(merged(tmp_path), summaries, {NLDM_ROW: "2.01 ps"}, lambda line: None)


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
            "nldm_delay": 20.0 * PS, "reference_arrival": 40.0 * PS, "capacitor_arrival": 40.0 * PS,
            "playback_arrival": 40.0 * PS, "nldm_arrival": 40.0 * PS}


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

    def picked(item, arc, written, edge, receiver, where):
        return [0.1, 0.5, 0.9], [playback.Case(name, arc.states[0], slew, load, [2.0, 6.0, 14.0], 100.0, reader(load))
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
    chosen = playback.chosen_points(item, default, written, "rise", constant(0.5))
    assert [name for name, _, _ in chosen] == ["first", "inner", "last"]
    # a change at node (0, 3) as well adds the cell 0/2, which no gated point holds
    fast[0][3] = 11.0
    chosen = playback.chosen_points(item, default, written, "rise", constant(0.5))
    assert [name for name, _, _ in chosen] == ["first", "inner", "last", "change 0/2"]
    assert chosen[3][1:] == pytest.approx((math.sqrt(2.0), math.sqrt(32.0)))


def test_moved_first_point_in_a_state_change_cell_is_played_once():
    index_1, index_2 = [1.0, 2.0, 4.0, 8.0], [1.0, 2.0, 4.0, 8.0]
    # OTHER_STATE is slowest only at the first node, so only the first grid cell changes state
    slow = [[10.0] * 4 for _ in range(4)]
    fast = [[11.0, 9.0, 9.0, 9.0]] + [[9.0] * 4 for _ in range(3)]
    table = lambda values: SimpleNamespace(index_1=index_1, index_2=index_2, values=values)
    written = {("A", "non_unate", None): SimpleNamespace(tables={"rise_transition": table(slow)}),
               ("A", STATE.sense, STATE.when()): SimpleNamespace(tables={"cell_rise": table(slow)}),
               ("A", OTHER_STATE.sense, OTHER_STATE.when()): SimpleNamespace(tables={"cell_rise": table(fast)})}
    item = SimpleNamespace(key="tt/R/XOR")
    default = Arc("Y", "A", "non_unate", None, [STATE, OTHER_STATE])
    assert [name for name, _, _ in playback.chosen_points(item, default, written, "rise", constant(1.0))] == [
        "first", "inner", "last"]
    # a receiver of 1.6 fF moves the first point from the centre 1.414 fF to sqrt(1.6 * 2) fF
    chosen = playback.chosen_points(item, default, written, "rise", constant(1.6))
    assert chosen[0] == ("first", pytest.approx(math.sqrt(2.0)), pytest.approx(math.sqrt(3.2)))
    assert [name for name, _, _ in chosen] == ["first", "inner", "last"]


def test_state_change_cell_below_the_receiver_moves_up_its_load_interval():
    loads = [0.36, 0.72, 1.44]
    # the first interval's centre 0.509 fF lies below a receiver of 0.5295 fF
    assert playback.playable_load(loads, 1, 7.0, constant(0.5295), "change 5/0") == \
        pytest.approx(math.sqrt(0.5295 * 0.72))
    assert playback.playable_load(loads, 1, 7.0, constant(0.5), "change 5/0") == \
        pytest.approx(math.sqrt(0.36 * 0.72))
    # the second interval's centre 1.018 fF lies above it
    assert playback.playable_load(loads, 2, 7.0, constant(0.5295), "change 5/1") == \
        pytest.approx(math.sqrt(0.72 * 1.44))
    with pytest.raises(playback.PlaybackError, match="change 5/0: the load interval up to 0.72 fF lies below"):
        playback.playable_load(loads, 1, 7.0, constant(0.75), "change 5/0")


def test_line_of_a_missed_group_tells_a_written_one_from_a_left_out_one():
    missed = group("rise", 3.0)
    assert playback.group_line(missed).startswith(f"FAIL {missed['key']}: ")
    assert playback.group_line(missed, written=False).startswith(f"left out, missed {missed['key']}: ")
    assert playback.group_line(group("rise"), written=False).startswith("pass ")
