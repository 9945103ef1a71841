"""Tests of the charge window and the input capacitance of a pin."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from baselinedrift import characterise, logic, netlist
from baselinedrift.capacitance import CAPACITANCES, WHOLE_EDGE, between_thresholds, charge, whole_edge
from baselinedrift.measure import MeasureError, Thresholds

PS = 1e-12
FF = 1e-15
VDD = 0.7
CASES = Path(__file__).parent / "cases" / "measure"


def thresholds(rise=(10.0, 90.0), fall=(10.0, 90.0)):
    values = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}
    values.update(slew_lower_threshold_pct_rise=rise[0], slew_upper_threshold_pct_rise=rise[1],
                  slew_lower_threshold_pct_fall=fall[0], slew_upper_threshold_pct_fall=fall[1])
    return Thresholds.from_percent(values, 1.0)


# charge

def test_charge_interpolates_end_points():
    time = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 2.0, 0.0]

    # 0.75 + 2 + 0.75 over 0.5 to 2.5
    assert charge(time, current, 0.5, 2.5) == pytest.approx(3.5, rel=1e-15)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (1.0, 1.0), (-0.5, 2.0), (1.0, 3.5)])
def test_charge_bad_window(start, stop):
    with pytest.raises(MeasureError, match="charge window"):
        charge([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], start, stop)


# the charge window between the slew thresholds

def made_up_edges():
    """A 1 V input rising from 0 to 10 s and falling from 20 to 30 s, with a current that grows in time.

    The current is -t on the rising edge and 2 (t - 20) on the falling edge, so a window placed anywhere
    else gives another charge.
    """
    time = np.linspace(0.0, 40.0, 4001)
    vin = np.interp(time, [0.0, 10.0, 20.0, 30.0], [0.0, 1.0, 1.0, 0.0])
    current = np.where(time <= 10.0, -time, np.where((time >= 20.0) & (time <= 30.0), 2.0 * (time - 20.0), 0.0))
    return time, vin, current


def test_window_at_the_threshold_crossings_of_a_rising_input():
    # lower 20 %, upper 70 %: crossed at 2 s and 7 s; the charge is the integral of t from 2 to 7,
    # (49 - 4) / 2 = 22.5 C, over 0.5 V
    time, vin, current = made_up_edges()
    window = between_thresholds(time, vin, current, vdd=1.0, start=0.0, end=20.0, direction="rise",
                                thresholds=thresholds(rise=(20.0, 70.0), fall=(30.0, 80.0)))
    assert (window.start, window.stop) == pytest.approx((2.0, 7.0), abs=1e-12)
    assert window.charge == pytest.approx(22.5, rel=1e-9)
    assert window.capacitance == pytest.approx(45.0, rel=1e-9)


def test_window_at_the_threshold_crossings_of_a_falling_input():
    # upper 80 % first at 22 s, lower 30 % at 27 s; the charge is the integral of 2 (t - 20) from 22 to 27,
    # 49 - 4 = 45 C, over 0.5 V
    time, vin, current = made_up_edges()
    window = between_thresholds(time, vin, current, vdd=1.0, start=20.0, end=40.0, direction="fall",
                                thresholds=thresholds(rise=(20.0, 70.0), fall=(30.0, 80.0)))
    assert (window.start, window.stop) == pytest.approx((22.0, 27.0), abs=1e-12)
    assert window.charge == pytest.approx(45.0, rel=1e-9)
    assert window.capacitance == pytest.approx(90.0, rel=1e-9)


def test_window_scales_with_the_supply():
    time, vin, current = made_up_edges()
    window = between_thresholds(time, 0.7 * vin, current, vdd=0.7, start=0.0, end=20.0, direction="rise",
                                thresholds=thresholds(rise=(20.0, 70.0)))
    assert window.capacitance == pytest.approx(22.5 / 0.35, rel=1e-9)


def test_window_without_its_upper_crossing_fails():
    # the input stops at 60 %, short of the 70 % threshold
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="no rise crossing of 0.7 V"):
        between_thresholds(time, 0.6 * vin, current, vdd=1.0, start=0.0, end=20.0, direction="rise",
                           thresholds=thresholds(rise=(20.0, 70.0)))


def test_window_without_its_first_crossing_fails():
    # the falling edge searched for after the input has already fallen
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="no fall crossing of 0.8 V"):
        between_thresholds(time, vin, current, vdd=1.0, start=31.0, end=40.0, direction="fall",
                           thresholds=thresholds(fall=(30.0, 80.0)))


def test_window_past_the_edge_end_fails():
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="after the edge's end"):
        between_thresholds(time, vin, current, vdd=1.0, start=0.0, end=6.9, direction="rise",
                           thresholds=thresholds(rise=(20.0, 70.0)))


def test_window_with_current_of_the_wrong_sign_fails():
    time, vin, current = made_up_edges()
    with pytest.raises(MeasureError, match="not a positive capacitance"):
        between_thresholds(time, vin, -current, vdd=1.0, start=0.0, end=20.0, direction="rise",
                           thresholds=thresholds())


def test_garbled_vectors_fail():
    time, vin, current = made_up_edges()
    current[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        between_thresholds(time, vin, current, vdd=1.0, start=0.0, end=20.0, direction="rise",
                           thresholds=thresholds())
    with pytest.raises(MeasureError, match="samples"):
        between_thresholds(time, vin, current[:-1], vdd=1.0, start=0.0, end=20.0, direction="rise",
                           thresholds=thresholds())


# the charge over the whole edge, which is only reported

def smooth_edge(first, last):
    # raised cosine from 100 ps to 150 ps, its exact derivative
    time = np.linspace(0.0, 250 * PS, 5001)
    phase = np.clip((time - 100 * PS) / (50 * PS), 0.0, 1.0)
    voltage = first + (last - first) * 0.5 * (1.0 - np.cos(np.pi * phase))
    slope = np.where(
        (phase > 0.0) & (phase < 1.0),
        (last - first) * 0.5 * np.pi / (50 * PS) * np.sin(np.pi * phase),
        0.0,
    )
    return time, voltage, slope


@pytest.mark.parametrize("direction, first, last", [("rise", 0.0, VDD), ("fall", VDD, 0.0)])
def test_linear_capacitor_is_the_same_in_both_windows(direction, first, last):
    time, voltage, slope = smooth_edge(first, last)
    current = -1.0 * FF * slope
    assert whole_edge(time, current, 50 * PS, 200 * PS, VDD, direction) == pytest.approx(1.0 * FF, rel=1e-6)
    window = between_thresholds(time, voltage, current, vdd=VDD, start=50 * PS, end=200 * PS,
                                direction=direction, thresholds=thresholds())
    assert window.capacitance == pytest.approx(1.0 * FF, rel=1e-4)


@pytest.mark.parametrize("direction, sign", [("rise", -1.0), ("fall", 1.0)])
def test_whole_edge_triangle_pulse(direction, sign):
    # triangle of 14 uA peak over 100 ps carries 0.7 fC, which is 1 fF at 0.7 V
    time = np.array([0.0, 50.0, 100.0]) * PS
    current = sign * np.array([0.0, 14e-6, 0.0])
    assert whole_edge(time, current, 0.0, 100 * PS, VDD, direction) == pytest.approx(1.0 * FF, rel=1e-12)


@pytest.mark.parametrize("direction, sign", [("rise", 1.0), ("fall", -1.0)])
def test_whole_edge_wrong_sign(direction, sign):
    time = np.array([0.0, 50.0, 100.0]) * PS
    current = sign * np.array([0.0, 14e-6, 0.0])
    with pytest.raises(MeasureError, match="not a positive capacitance"):
        whole_edge(time, current, 0.0, 100 * PS, VDD, direction)


def test_whole_edge_without_current():
    time = np.array([0.0, 50.0, 100.0]) * PS
    with pytest.raises(MeasureError, match="not a positive capacitance"):
        whole_edge(time, np.zeros(3), 0.0, 100 * PS, VDD, "rise")


def read_ascii_raw(path):
    lines = path.read_text().splitlines()
    header = {}
    names = []
    position = 0
    while lines[position] != "Values:":
        line = lines[position]
        if line.startswith("\t"):
            names.append(line.split()[1])
        else:
            key, _, value = line.partition(":")
            header[key] = value.strip()
        position += 1

    count = int(header["No. Points"])
    assert header["Flags"] == "real", f"{path}: flags {header['Flags']}"
    assert len(names) == int(header["No. Variables"]), f"{path}: variable list"

    fields = " ".join(lines[position + 1:]).split()
    assert len(fields) == count * (len(names) + 1), f"{path}: {len(fields)} fields"
    table = np.array(fields, dtype=float).reshape(count, len(names) + 1)
    assert np.array_equal(table[:, 0], np.arange(count)), f"{path}: point index"
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def test_capacitance_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # the watchdog is far above the run time of well under a second
    run = subprocess.run(
        [ngspice, "-b", str(CASES / "rc_edges.cir")],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not any(word in log for word in ("Error", "aborted", "too small")), log

    vectors = read_ascii_raw(tmp_path / "rc_edges.raw")
    time, current, vin = vectors["time"], vectors["i(v1)"], vectors["v(in)"]
    assert time[-1] == pytest.approx(900 * PS)

    # a 1 fF capacitor behind 1 kohm: 1 fF in both windows, since the 1 ps lag shifts both ends alike
    for direction, start, end in (("rise", 50 * PS, 450 * PS), ("fall", 450 * PS, 900 * PS)):
        assert whole_edge(time, current, start, end, VDD, direction) == pytest.approx(1.0 * FF, rel=0.005)
        window = between_thresholds(time, vin, current, vdd=VDD, start=start, end=end, direction=direction,
                                    thresholds=thresholds())
        assert window.capacitance == pytest.approx(1.0 * FF, rel=0.005)


# the largest over a pin's sensitising states

def plan_with(values):
    """A two-input cell plan whose pin A has two states measured with the given (rise, fall) in fF."""
    item = characterise.CellPlan.__new__(characterise.CellPlan)
    item.cell = "CASE"
    item.ports = netlist.Ports(["VSS", "VDD", "A", "B", "Y"], ["A", "B"], ["Y"])
    measured = {}
    for number, (rise, fall) in enumerate(values):
        state = logic.State("A", "Y", (("B", number),), "negative_unate")
        measured[(state, 40.0, 0.72)] = {CAPACITANCES["rise"]: rise * FF, CAPACITANCES["fall"]: fall * FF,
                                         WHOLE_EDGE["rise"]: 2 * rise * FF, WHOLE_EDGE["fall"]: 2 * fall * FF}
    measured[(logic.State("B", "Y", (("A", 1),), "negative_unate"), 40.0, 0.72)] = {
        CAPACITANCES["rise"]: 0.1 * FF, CAPACITANCES["fall"]: 0.2 * FF,
        WHOLE_EDGE["rise"]: 0.3 * FF, WHOLE_EDGE["fall"]: 0.4 * FF}
    return item, measured


@pytest.mark.parametrize("values", [[(0.5, 0.45), (0.4, 0.6)], [(0.4, 0.6), (0.5, 0.45)]])
def test_largest_over_states_in_either_order(values):
    item, measured = plan_with(values)
    caps = characterise.capacitances(item, measured)
    assert caps["A"] == pytest.approx((0.5, 0.6))
    assert caps["B"] == pytest.approx((0.1, 0.2))
    whole = characterise.capacitances(item, measured, WHOLE_EDGE)
    assert whole["A"] == pytest.approx((1.0, 1.2))


def test_pin_without_a_state_fails():
    item, measured = plan_with([(0.5, 0.45)])
    del measured[next(key for key in measured if key[0].pin == "B")]
    with pytest.raises(characterise.CharacteriseError, match="pin B has no sensitising state"):
        characterise.capacitances(item, measured)


def test_missing_figure_fails():
    item, measured = plan_with([(0.5, 0.45)])
    for value in measured.values():
        del value[CAPACITANCES["fall"]]
    with pytest.raises(characterise.CharacteriseError, match="fall_capacitance"):
        characterise.capacitances(item, measured)
