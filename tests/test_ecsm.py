"""Tests of ECSM waveform sets: choice, interpolation, playback, reading, writing and leaving out."""

import math
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from baselinedrift.ecsm import EcsmError, arc_waveforms, check_times, interpolate, leave_out, pwl, slowest
from baselinedrift.liberty import (
    ArcModel, CellModel, LibertyError, PinModel, Table, WaveformSet, cell, header, parse, read, write_library,
)
from baselinedrift.logic import Arc, State
from baselinedrift.measure import crossing

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "liberty" / "small.lib"
EXPECTED = CASES / "ecsm_small.lib"
REGENERATE = "BASELINEDRIFT_REGENERATE"
PS = 1e-12
FRACTIONS = [0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98]


# interpolate

def test_interpolate_off_grid_in_inner_and_last_intervals():
    slews, loads = [10.0, 20.0, 40.0], [1.0, 2.0, 4.0]
    at_30 = [[2.0, 3.0, 5.0], [4.0, 6.0, 9.0], [7.0, 10.0, 15.0]]
    at_70 = [[6.0, 8.0, 11.0], [9.0, 13.0, 17.0], [14.0, 19.0, 26.0]]
    rows = [[at_30[row][column], at_70[row][column]] for row in range(3) for column in range(3)]
    waveforms = WaveformSet([0.3, 0.7], rows)

    # slew 12.5 is 0.25 into 10..20, load 1.5 is 0.5 into 1..2
    inner_30 = 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 4.0 + 0.25 * 0.5 * 6.0 + 0.75 * 0.5 * 3.0
    inner_70 = 0.75 * 0.5 * 6.0 + 0.25 * 0.5 * 9.0 + 0.25 * 0.5 * 13.0 + 0.75 * 0.5 * 8.0
    assert (inner_30, inner_70) == (3.125, 8.0)
    assert interpolate(waveforms, slews, loads, 12.5, 1.5) == pytest.approx([inner_30, inner_70], rel=1e-14)

    # slew 35 is 0.75 into 20..40, load 3.5 is 0.75 into 2..4
    last_30 = 0.25 * 0.25 * 6.0 + 0.75 * 0.25 * 10.0 + 0.75 * 0.75 * 15.0 + 0.25 * 0.75 * 9.0
    last_70 = 0.25 * 0.25 * 13.0 + 0.75 * 0.25 * 19.0 + 0.75 * 0.75 * 26.0 + 0.25 * 0.75 * 17.0
    assert (last_30, last_70) == (12.375, 22.1875)
    assert interpolate(waveforms, slews, loads, 35.0, 3.5) == pytest.approx([last_30, last_70], rel=1e-14)


# pwl

PLAYED_FRACTIONS = [0.1, 0.3, 0.5, 0.7, 0.9]
PLAYED_TIMES = [2.0, 4.0, 7.0, 11.0, 16.0]
VDD = 0.7


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_pwl_reproduces_crossing_times(direction):
    zero = 200 * PS
    pairs = pwl(PLAYED_FRACTIONS, PLAYED_TIMES, direction, VDD, zero)
    step = 0.01 * PS
    time = np.arange(pairs[0][0] - PS, pairs[-1][0] + PS, step)
    voltage = np.interp(time, [at for at, _ in pairs], [level for _, level in pairs])

    for fraction, expected in zip(PLAYED_FRACTIONS, PLAYED_TIMES):
        level = fraction * VDD if direction == "rise" else (1.0 - fraction) * VDD
        found = crossing(time, voltage, level, direction, time[0])
        assert found == pytest.approx(zero + expected * PS, abs=step)


@pytest.mark.parametrize("direction, first, last", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_pwl_rail_points(direction, first, last):
    pairs = pwl(PLAYED_FRACTIONS, PLAYED_TIMES, direction, VDD, 0.0)

    # first slope 0.2 per 2 ps, last slope 0.2 per 5 ps, and 0.1 of the swing to go at each end
    assert len(pairs) == len(PLAYED_FRACTIONS) + 2
    assert pairs[0][0] == pytest.approx((2.0 - 0.1 / (0.2 / 2.0)) * PS, rel=1e-12)
    assert pairs[-1][0] == pytest.approx((16.0 + 0.1 / (0.2 / 5.0)) * PS, rel=1e-12)
    assert (pairs[0][1], pairs[-1][1]) == (first, last)


def test_pwl_time_zero_shifts_every_pair():
    zero = 3.5e-9
    base = pwl(PLAYED_FRACTIONS, PLAYED_TIMES, "fall", VDD, 0.0)
    shifted = pwl(PLAYED_FRACTIONS, PLAYED_TIMES, "fall", VDD, zero)

    assert [level for _, level in shifted] == [level for _, level in base]
    assert [at - zero for at, _ in shifted] == pytest.approx([at for at, _ in base], abs=1e-21)


# check_times

CHECKED_FRACTIONS = [0.1, 0.5, 0.9]
WHERE = "NAND2_T A->Y at slew 10 ps"


def test_check_times_passes_the_smallest_rise():
    times = [1.0, 3.0, float(np.nextafter(3.0, np.inf))]
    assert check_times(CHECKED_FRACTIONS, times, WHERE) == times


@pytest.mark.parametrize("last", [3.0, np.nextafter(3.0, -np.inf)])
def test_check_times_refuses_a_time_that_does_not_rise(last):
    message = re.escape(WHERE) + r": crossing time 3 ps at fraction 0.9 does not rise above 3 ps at fraction 0.5"
    with pytest.raises(EcsmError, match=message):
        check_times(CHECKED_FRACTIONS, [1.0, 3.0, last], WHERE)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_check_times_refuses_a_non_finite_time(bad):
    with pytest.raises(EcsmError, match=re.escape(WHERE) + r": crossing time at fraction 0.5 is "):
        check_times(CHECKED_FRACTIONS, [1.0, bad, 5.0], WHERE)


def test_check_times_refuses_a_wrong_count():
    with pytest.raises(EcsmError, match=re.escape(WHERE) + ": 2 crossing times for 3 fractions"):
        check_times(CHECKED_FRACTIONS, [1.0, 3.0], WHERE)


# slowest

def test_slowest_in_both_orders():
    assert slowest([("fast", 4.0), ("slow", 9.0)]) == "slow"
    assert slowest([("slow", 9.0), ("fast", 4.0)]) == "slow"


def test_slowest_tie_keeps_the_first():
    assert slowest([("first", 9.0), ("second", 9.0), ("fast", 4.0)]) == "first"


def test_slowest_empty():
    with pytest.raises(EcsmError, match="no state"):
        slowest([])


# arc_waveforms

LOW_B = State("A", "Y", (("B", 0),), "positive_unate")
HIGH_B = State("A", "Y", (("B", 1),), "negative_unate")
DEFAULT = Arc("Y", "A", "non_unate", None, [LOW_B, HIGH_B])
ITEM = SimpleNamespace(key="tt/R/XOR2_T", index_1=[10.0, 40.0], index_2=[1.0, 2.0])
PICKED_FRACTIONS = [0.2, 0.5, 0.8]


def measured_points():
    # delays in ps and crossing times in s; the slower state changes from point to point, and the last is a tie
    delays = {LOW_B: [[9.0, 5.0], [12.0, 20.0]], HIGH_B: [[7.0, 6.0], [15.0, 20.0]]}
    first_times = {LOW_B: [[1.0, 2.0], [3.0, 4.0]], HIGH_B: [[5.0, 6.0], [7.0, 8.0]]}
    measured = {}
    for state in DEFAULT.states:
        for row, slew in enumerate(ITEM.index_1):
            for column, load in enumerate(ITEM.index_2):
                first = first_times[state][row][column]
                measured[(state, slew, load)] = {
                    "cell_rise": delays[state][row][column],
                    "ecsm_waveform_rise": [first * PS, (first + 10) * PS, (first + 30) * PS],
                }
    return measured


def test_arc_waveforms_follow_the_slower_state():
    waveforms = arc_waveforms(ITEM, measured_points(), DEFAULT, "rise", PICKED_FRACTIONS)

    assert waveforms.fractions == PICKED_FRACTIONS
    assert len(waveforms.values) == 4
    # B low, B high, B high, then B low by the tie
    expected = [[1.0, 11.0, 31.0], [6.0, 16.0, 36.0], [7.0, 17.0, 37.0], [4.0, 14.0, 34.0]]
    for row, picked in zip(waveforms.values, expected):
        assert row == pytest.approx(picked, rel=1e-12)


def test_arc_waveforms_missing_entry_names_the_point():
    measured = measured_points()
    del measured[(HIGH_B, 40.0, 1.0)]["ecsm_waveform_rise"]

    message = r"at slew 40 ps, load 1 fF, state A->Y when B: no crossing times were measured"
    with pytest.raises(EcsmError, match=message):
        arc_waveforms(ITEM, measured, DEFAULT, "rise", PICKED_FRACTIONS)


def test_arc_waveforms_non_rising_names_slew_load_and_state():
    measured = measured_points()
    measured[(HIGH_B, 10.0, 2.0)]["ecsm_waveform_rise"] = [6.0 * PS, 5.0 * PS, 36.0 * PS]

    message = r"at slew 10 ps, load 2 fF, state A->Y when B: crossing time 5 ps at fraction 0.5 does not rise"
    with pytest.raises(EcsmError, match=message):
        arc_waveforms(ITEM, measured, DEFAULT, "rise", PICKED_FRACTIONS)


# reading

GOOD = r"""library (ecsm_read) {
  lu_table_template (ecsm_template_13) {
    variable_1 : normalized_voltage;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
  }
  cell (INV_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.52;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
          values ("6.1, 8.3");
        }
        rise_transition (grid_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
          values ("9.2, 14.6");
          ecsm_waveform_set (ecsm_template_13) {
            index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
            values ( \
              "1.2, 1.6, 2.1, 3.0, 3.8, 4.6, 5.4, 6.3, 7.2, 8.4, 10.1, 11.9, 14.3", \
              "1.5, 2.2, 3.1, 4.7, 6.2, 7.6, 9.1, 10.7, 12.4, 14.6, 17.9, 21.0, 24.8" \
            );
          }
        }
        cell_fall (grid_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
          values ("5.4, 7.7");
        }
        fall_transition (grid_1x2) {
          index_1 ("10");
          index_2 ("1, 2");
          values ("7.9, 12.8");
          ecsm_waveform_set (ecsm_template_13) {
            index_1 ("0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98");
            values ( \
              "0.9, 1.3, 1.8, 2.6, 3.3, 4.0, 4.8, 5.6, 6.5, 7.7, 9.3, 11.0, 13.2", \
              "1.1, 1.9, 2.8, 4.2, 5.5, 6.8, 8.2, 9.7, 11.3, 13.4, 16.5, 19.4, 23.1" \
            );
          }
        }
      }
    }
  }
}
"""
RISE_SET_LINE = GOOD[:GOOD.index("ecsm_waveform_set")].count("\n") + 1


def edited(old: str, new: str, text: str = GOOD) -> str:
    assert old in text
    return text.replace(old, new)


def read_cell(text: str):
    return cell(parse(text, "edited"), "INV_R", "edited")


def first_set(text: str) -> str:
    start = text.index("          ecsm_waveform_set")
    end = text.index("          }\n", start) + len("          }\n")
    return text[start:end]


def test_both_edges_read_into_waveforms():
    arc = read_cell(GOOD).arcs[0]

    assert arc.waveforms == {
        "rise_transition": WaveformSet(FRACTIONS, [
            [1.2, 1.6, 2.1, 3.0, 3.8, 4.6, 5.4, 6.3, 7.2, 8.4, 10.1, 11.9, 14.3],
            [1.5, 2.2, 3.1, 4.7, 6.2, 7.6, 9.1, 10.7, 12.4, 14.6, 17.9, 21.0, 24.8],
        ]),
        "fall_transition": WaveformSet(FRACTIONS, [
            [0.9, 1.3, 1.8, 2.6, 3.3, 4.0, 4.8, 5.6, 6.5, 7.7, 9.3, 11.0, 13.2],
            [1.1, 1.9, 2.8, 4.2, 5.5, 6.8, 8.2, 9.7, 11.3, 13.4, 16.5, 19.4, 23.1],
        ]),
    }
    assert arc.tables["rise_transition"].values == [[9.2, 14.6]]
    assert arc.tables["fall_transition"].values == [[7.9, 12.8]]


def test_missing_fraction():
    with pytest.raises(LibertyError, match=rf"edited:{RISE_SET_LINE}: .*\(ecsm_template_13\) lists 12 fractions"):
        read_cell(edited("0.4, 0.5", "0.4"))


def test_unsorted_fractions():
    with pytest.raises(LibertyError, match=rf"edited:{RISE_SET_LINE}: waveform fractions do not rise"):
        read_cell(edited("0.4, 0.5", "0.5, 0.4"))


def test_garbled_values_row():
    with pytest.raises(LibertyError, match=rf"edited:{RISE_SET_LINE}: not a number: ' ten'"):
        read_cell(edited("10.7", "ten"))


def test_too_few_rows():
    first_row = '"1.2, 1.6, 2.1, 3.0, 3.8, 4.6, 5.4, 6.3, 7.2, 8.4, 10.1, 11.9, 14.3", \\\n'
    message = rf"edited:{RISE_SET_LINE}: ecsm_waveform_set has 1 rows for the 2 points of its table"
    with pytest.raises(LibertyError, match=message):
        read_cell(edited(first_row, ""))


def test_row_of_twelve_times():
    with pytest.raises(LibertyError, match=rf"edited:{RISE_SET_LINE}: waveform row 2 has 12 times for 13 fractions"):
        read_cell(edited(", 24.8", ""))


def test_set_inside_cell_rise():
    rise_set = first_set(GOOD)
    text = edited(rise_set, "")
    text = edited('values ("6.1, 8.3");\n', 'values ("6.1, 8.3");\n' + rise_set, text)

    with pytest.raises(LibertyError, match="ecsm_waveform_set inside cell_rise"):
        read_cell(text)


# writing

SLEWS = [10.0, 40.0]
LOADS = [1.0, 2.0, 4.0]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
NOTE = "ecsm_small.lib is the expected output of tests/test_ecsm.py, generated by baselinedrift.liberty.write_library"


def small_header():
    return header(read(SMALL), str(SMALL))


def waveform_set(offset: float, fractions=FRACTIONS) -> WaveformSet:
    # rows 20 apart and 1.5 per fraction, so no two times agree
    rows = [[offset + 20 * row + 1.5 * position for position in range(len(fractions))]
            for row in range(len(SLEWS) * len(LOADS))]
    return WaveformSet(list(fractions), rows)


def inverter(rise=None, fall=None) -> CellModel:
    tables = {}
    for number, kind in enumerate(TABLES):
        first = 5 + 12 * number
        tables[kind] = Table(SLEWS, LOADS, [[first, first + 1.25, first + 3.5], [first + 6, first + 7.75, first + 11]])
    waveforms = {"rise_transition": rise or waveform_set(100.25), "fall_transition": fall or waveform_set(300.75)}
    arc = ArcModel("Y", "A", "negative_unate", None, tables, waveforms=waveforms)
    pins = [PinModel("A", "input", 0.52, 0.5, 0.52, max_transition=40),
            PinModel("Y", "output", function="!A", max_capacitance=4)]
    return CellModel("INV_E", 0.04374, pins, [arc], "grid_2x3", SLEWS, LOADS)


def test_stored_output(tmp_path):
    path = tmp_path / "ecsm_small.lib"
    comments = [NOTE, "made-up delays and crossing times at 13 fractions of the swing"]
    write_library(path, "ecsm_small", small_header(), [inverter()], comments)

    if os.environ.get(REGENERATE) == "1":
        EXPECTED.write_bytes(path.read_bytes())
    assert path.read_bytes() == EXPECTED.read_bytes()

    # fall row 5 is slew 40, load 2; fraction 0.6 is position 7
    arc = cell(read(EXPECTED), "INV_E", str(EXPECTED)).arcs[0]
    assert arc.waveforms["fall_transition"].values[4][7] == 300.75 + 20 * 4 + 1.5 * 7


def test_write_refuses_rows_that_miss_the_grid(tmp_path):
    short = WaveformSet(FRACTIONS, waveform_set(100.25).values[:5])
    with pytest.raises(LibertyError, match="rise_transition waveform set has 5 rows for 6 grid points"):
        write_library(tmp_path / "bad.lib", "bad", small_header(), [inverter(rise=short)])


def test_write_refuses_two_fraction_lists(tmp_path):
    other = waveform_set(300.75, [0.1, 0.3, 0.5, 0.7, 0.9])
    with pytest.raises(LibertyError, match="waveform sets use 2 lists of fractions"):
        write_library(tmp_path / "bad.lib", "bad", small_header(), [inverter(fall=other)])


def test_times_that_round_to_equal_are_refused(tmp_path):
    rows = [list(row) for row in waveform_set(100.25).values]
    rows[0][1] = rows[0][0] + 1e-6
    with pytest.raises(LibertyError, match="does not rise"):
        write_library(tmp_path / "close.lib", "close", small_header(), [inverter(rise=WaveformSet(FRACTIONS, rows))])


# leave_out

def test_leave_out_removes_one_set():
    text = EXPECTED.read_text()
    before = cell(parse(text), "INV_E", "before").arcs[0]

    result = leave_out(text, "INV_E", {("A", "negative_unate", None, "rise_transition")})
    assert result == text.replace(first_set(text), "")

    after = cell(parse(result), "INV_E", "after").arcs[0]
    assert after.waveforms == {"fall_transition": before.waveforms["fall_transition"]}
    assert after.tables == before.tables


def test_leave_out_refuses_an_entry_with_no_set():
    text = EXPECTED.read_text()
    with pytest.raises(EcsmError, match=r"cell INV_E has no waveform set of \('A', 'positive_unate'"):
        leave_out(text, "INV_E", {("A", "positive_unate", None, "rise_transition")})
