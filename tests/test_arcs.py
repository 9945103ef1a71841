import os
from pathlib import Path

import pytest

from baselinedrift import arcs, capacitance, liberty, logic, measure, netlist, spice

CASES = Path(__file__).parent / "cases" / "arcs"
KIT = Path(os.environ["PDK_ROOT"]) / "asap7"

# the shipped driver waveform shape (rows of the kit's table divided by their slew)
TIMES = [0, 0.075, 0.125, 0.16875, 0.21875, 0.26875, 0.31875, 0.36875, 0.425, 0.5375, 0.6, 0.6625, 0.8, 0.95,
         1.125, 1.24375, 1.33125]
VOLTAGES = [0, 0.03, 0.1, 0.158744, 0.221271, 0.279374, 0.333513, 0.3841, 0.437223, 0.533203, 0.58153,
            0.626864, 0.717883, 0.806555, 0.9, 0.958983, 1]
SLEWS = [5, 10, 20, 40, 80, 160, 320]


def header(rows=None):
    rows = rows or [[slew * time for time in TIMES] for slew in SLEWS]
    waveform = liberty.DriverWaveform(SLEWS, VOLTAGES, rows)
    return liberty.Header("case", "1ps", (1.0, "ff"), "1V", "1mA", "1kohm", "1pW", {}, 1.0, 0.7, 25.0, 1.0,
                          [("VDD", 0.7)], waveform)


def thresholds():
    names = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall"]
    values = {name: 50.0 for name in names}
    values.update(slew_lower_threshold_pct_rise=10.0, slew_lower_threshold_pct_fall=10.0,
                  slew_upper_threshold_pct_rise=90.0, slew_upper_threshold_pct_fall=90.0)
    return measure.Thresholds.from_percent(values, 1.0)


def test_shape_is_the_shipped_row_over_its_slew():
    shape = arcs.shape(header())
    assert shape.times == tuple(TIMES)
    assert shape.length == pytest.approx(1.33125)


def test_unscaled_waveform_row_fails():
    rows = [[slew * time for time in TIMES] for slew in SLEWS]
    rows[3][5] *= 1.01
    with pytest.raises(arcs.WaveformError, match="slew 40"):
        arcs.shape(header(rows))


def test_window_from_expected_delay_and_transition():
    shape = arcs.shape(header())
    assert arcs.window(shape, 20.0, 30.0, 40.0) == pytest.approx(1.33125 * 20 + 2 * 70)
    assert arcs.window(shape, 5.0, -3.0, 0.0) == pytest.approx(10.0)


def test_pwl_source_makes_one_edge_from_its_base():
    text = arcs.source("A1", arcs.shape(header()))
    assert text.startswith("VA1 a1 0 pwl(\n+ 0 {vdd*base_a1}\n")
    assert "{t1+slew*1.33125} {vdd*(base_a1+toggle_a1*1)}" in text
    assert "t2" not in text


def ideal_job(cell, sense, kind, tmp_path):
    text = (CASES / "ideal_cells.sp").read_text()
    setting = arcs.Setting("tt", "R", 0.7, 25.0, KIT / "models/ngspice/7nm_TT.pm", KIT / "models/osdi/bsimcmg.osdi",
                           arcs.shape(header()), thresholds(), 0.01, 500, (0.1, 0.5, 0.9))
    path = tmp_path / f"{cell}.sp"
    path.write_text(text)
    ports = netlist.Ports(["VSS", "VDD", "A", "Y"], ["A"], ["Y"])
    state = logic.State("A", "Y", (), sense)
    reference = logic.Reference([], "none")
    job_class = capacitance.CapacitanceJob if kind == "capacitance" else arcs.ArcJob
    job = arcs.grid_job(f"case/{cell}/{kind}", setting, cell, path, ports, kind, [state], {state: reference},
                        [(20.0, 1.0), (80.0, 4.0)], job_class=job_class)
    return job, spice.run_jobs([job], workers=2, cache_dir=tmp_path / "cache", digest="case", report=lambda _: None)


@pytest.mark.parametrize("cell, sense", [("IDEALBUF", "positive_unate"), ("IDEALINV", "negative_unate")])
def test_ideal_cell_delay_and_transition_by_hand(cell, sense, tmp_path):
    # the output copies the driver waveform, so the delay is zero, the transition equals the slew, and
    # the swing fractions are crossed when the driver waveform crosses them
    half = 0.425 + (0.5 - 0.437223) / (0.533203 - 0.437223) * (0.5375 - 0.425)
    job, results = ideal_job(cell, sense, "arc-grid", tmp_path)
    # a rising and a falling input point for each of the two sweeps, each with the tables of its output edge
    assert len(results[job.name]) == 4
    for index, value in results[job.name].items():
        slew = job.sweeps[index].slew
        edge = arcs.output_edge(job.sweeps[index].state, job.directions[index])
        assert edge == job.directions[index] if sense == "positive_unate" else edge != job.directions[index]
        assert set(value) == set(arcs.TABLES[edge]) | {arcs.WAVEFORMS[edge]}
        delay, transition = (value[name] for name in arcs.TABLES[edge])
        waveform = value[arcs.WAVEFORMS[edge]]
        assert abs(delay) < 1e-15
        assert transition == pytest.approx(slew * 1e-12, rel=1e-6)
        expected = [(0.125 - half) * slew * 1e-12, 0.0, (1.125 - half) * slew * 1e-12]
        assert waveform == pytest.approx(expected, rel=1e-6, abs=1e-16)


def test_each_edge_starts_from_the_operating_point_of_its_state(tmp_path):
    setting = arcs.Setting("tt", "R", 0.7, 25.0, KIT / "models/ngspice/7nm_TT.pm", KIT / "models/osdi/bsimcmg.osdi",
                           arcs.shape(header()), thresholds(), 0.01, 500, (0.1, 0.5, 0.9))
    ports = netlist.Ports(["VSS", "VDD", "A", "B", "Y"], ["A", "B"], ["Y"])
    state = logic.State("A", "Y", (("B", 1),), "negative_unate")
    job = arcs.grid_job("case/nand/arc-grid", setting, "NAND", tmp_path / "nand.sp", ports, "arc-grid", [state],
                        {state: logic.Reference([], "none")}, [(20.0, 1.0)])
    assert [job.directions[point.index] for point in job.points] == ["rise", "fall"]
    rise, fall = job.points

    # the pin under test sits at the rail its edge starts from, the side pin at its level, at time zero
    assert (rise.params["base_a"], rise.params["toggle_a"]) == (0.0, 1.0)
    assert (fall.params["base_a"], fall.params["toggle_a"]) == (1.0, -1.0)
    assert (rise.params["base_b"], rise.params["toggle_b"]) == (fall.params["base_b"], fall.params["toggle_b"]) \
        == (1.0, 0.0)
    text = spice.deck_text(job, job.points)
    assert "VA a 0 pwl(\n+ 0 {vdd*base_a}\n" in text and "VB b 0 pwl(\n+ 0 {vdd*base_b}\n" in text

    # one edge per transient, with its operating point: no uic, and the run stops one window after t1
    for point in job.points:
        [analysis] = point.analysis
        assert analysis.startswith("tran ") and "uic" not in analysis
        assert point.stop == pytest.approx(1.1 * job.sweeps[point.index].window * 1e-12)
        assert "t2" not in point.params
    assert "uic" not in text.lower()

    # a retry widens the window of its own edge only
    again = job.retry(fall)
    assert again.stop == pytest.approx(2 * fall.stop)
    assert job.sweeps[rise.index].window == pytest.approx(job.sweeps[fall.index].window / 2)


@pytest.mark.parametrize("cell, sense", [("IDEALBUF", "positive_unate"), ("IDEALINV", "negative_unate")])
def test_ideal_cell_capacitance_by_hand(cell, sense, tmp_path):
    job, results = ideal_job(cell, sense, "capacitance", tmp_path)
    # a rising and a falling point for each of the two sweeps, each with the figures of its own edge
    assert len(results[job.name]) == 4
    for index, value in results[job.name].items():
        edge = job.directions[index]
        assert set(value) == {capacitance.CAPACITANCES[edge], capacitance.WHOLE_EDGE[edge]}
        # the ideal cells' input is a 1 fF capacitor, the same in both windows
        for name in value:
            assert value[name] == pytest.approx(1e-15, rel=1e-3)


def test_wrong_sense_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        ideal_job("IDEALBUF", "negative_unate", "arc-grid", tmp_path)
