import re
from functools import cache
from pathlib import Path

import pytest

from baselinedrift import config, findings, kit as kits, leftout, liberty, logic
from baselinedrift.config import ConfigError
from baselinedrift.findings import FindingsError, Grid, Point

CASES = Path(__file__).parent / "cases" / "findings"
CELL = "INV_T"
ARC = "A->Y negative_unate default"
PNG = b"\x89PNG\r\n\x1a\n"
EXPECTED_HEADER = ["expected findings of the tables in tests/cases/findings, written by findings.text",
                   "PYTHONPATH=. python3 tests/test_findings.py writes it again"]


def grid(*values):
    """One slew row of 10 ps, loads 1, 2, 3 fF and on."""
    return Grid((10.0,), tuple(float(number + 1) for number in range(len(values))), (tuple(values),))


def case_cell(name):
    path = CASES / name
    return liberty.cell(liberty.read(path), CELL, str(path))


def entries_of(logic_path=CASES / "logic.txt", fresh=None, aged=None, shipped=None, corner="tt"):
    return findings.cell_entries(corner, "R", CELL, findings.read_logic(logic_path), fresh or case_cell("fresh.lib"),
                                 {10.0: case_cell("aged_10y.lib")} if aged is None else aged,
                                 shipped or case_cell("shipped.lib"), "shipped.lib", 10.0)


def case_findings():
    entries, differences = entries_of()
    return findings.Findings(10.0, entries, differences, [])


def logic_report(tmp_path, arc_line):
    path = tmp_path / f"{CELL}.txt"
    path.write_text(f"cell {CELL} at tt, flavour R\ninputs A, output Y\n\n{arc_line}\n\n"
                    "no difference in function or arcs\n")
    return path


def setting(corners, **sections):
    return config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": corners}, **sections}, "case")


def summary_entry(key, smallest):
    point = Point(10.0, 1.0)
    cover = findings.Cover(10.0, findings.Shortfall(point, 1.0, 1.0, 1.1), smallest,
                           None if smallest is None else point, [])
    return findings.Entry(key, "tt", "R", CELL, ARC, "rise", ARC, {}, [], cover)


# coverage at its bound

@pytest.mark.parametrize("aged, covered", [(43.99, True), (44.01, False)])
def test_cover_ordinary_delay(aged, covered):
    found = findings.cover(grid(aged), grid(40.0), 10.0)
    assert found.covered is covered
    assert found.worst.allowed == pytest.approx(44.0)
    assert found.smallest_percent == pytest.approx(100 * (aged / 40.0 - 1))
    assert found.apart == []


@pytest.mark.parametrize("aged, covered", [(0.54, True), (0.56, False)])
def test_cover_near_zero_delay(aged, covered):
    found = findings.cover(grid(aged), grid(0.5), 10.0)
    assert found.covered is covered
    assert found.smallest_percent is None and found.smallest_at is None
    assert [item.aged for item in found.apart] == ([] if covered else [0.56])


@pytest.mark.parametrize("aged, covered", [(-11.01, True), (-10.99, False)])
def test_cover_negative_delay(aged, covered):
    # the late derate lowers a negative delay, so the allowed value is -11 ps
    found = findings.cover(grid(aged), grid(-10.0), 10.0)
    assert found.worst.allowed == pytest.approx(-11.0)
    assert found.covered is covered
    assert found.smallest_percent is None
    assert len(found.apart) == (0 if covered else 1)


# worst and smallest picks

@pytest.mark.parametrize("aged", [(23.0, 22.6), (22.6, 23.0)])
def test_cover_picks_worst_and_smallest(aged):
    found = findings.cover(grid(*aged), grid(20.0, 20.0), 10.0)
    load = 1.0 + aged.index(23.0)
    assert found.worst.ps == pytest.approx(1.0)
    assert found.worst.at == Point(10.0, load)
    assert found.smallest_percent == pytest.approx(15.0)
    assert found.smallest_at == Point(10.0, load)


@pytest.mark.parametrize("ours, worst, load", [
    ((7.0, 12.0), -3.0, 1.0), ((12.0, 7.0), -3.0, 2.0),
    ((13.0, 8.0), 3.0, 1.0), ((8.0, 13.0), 3.0, 2.0),
])
def test_kit_error_worst_is_largest_magnitude_signed(ours, worst, load):
    found = findings.kit_error(grid(*ours), grid(10.0, 10.0))
    assert found.worst_ps == pytest.approx(worst)
    assert found.worst_ps_at == Point(10.0, load)
    assert found.worst_pct == pytest.approx(10 * worst)
    assert found.worst_pct_at == Point(10.0, load)


@pytest.mark.parametrize("ours", [(11.0, 15.0, 12.0), (15.0, 12.0, 11.0)])
def test_kit_error_median(ours):
    found = findings.kit_error(grid(*ours), grid(10.0, 10.0, 10.0))
    assert found.median_ps == pytest.approx(2.0)
    assert found.median_pct == pytest.approx(20.0)


@pytest.mark.parametrize("aged, load", [((7.0, 12.0), 2.0), ((12.0, 7.0), 1.0)])
def test_increase_worst_is_largest_increase(aged, load):
    # a decrease of 3 ps is larger in magnitude but is no increase
    found = findings.increase(grid(10.0, 10.0), grid(*aged))
    assert found.worst_ps == pytest.approx(2.0)
    assert found.worst_ps_at == Point(10.0, load)
    assert found.worst_pct == pytest.approx(20.0)
    assert found.worst_pct_at == Point(10.0, load)


@pytest.mark.parametrize("order", [(5.0, 8.0), (8.0, 5.0)])
def test_summary_takes_largest_smallest_guard_band(order):
    entries = [summary_entry(f"key {value:g}", value) for value in order] + [summary_entry("key none", None)]
    [row] = findings.summaries(findings.Findings(10.0, entries, [], []))
    assert row.smallest_percent == 8.0
    assert row.set_by == "key 8"
    assert row.arcs == 3


# percent floor

def test_kit_error_percent_leaves_out_base_under_1_ps():
    found = findings.kit_error(grid(1.9, 10.5), grid(0.9, 10.0))
    assert found.worst_ps == pytest.approx(1.0)
    assert found.worst_ps_at == Point(10.0, 1.0)
    assert found.median_pct == pytest.approx(5.0)
    assert found.worst_pct == pytest.approx(5.0)
    assert found.worst_pct_at == Point(10.0, 2.0)


def test_increase_percent_leaves_out_base_under_1_ps():
    found = findings.increase(grid(0.9, 10.0), grid(1.9, 10.5))
    assert found.worst_ps == pytest.approx(1.0)
    assert found.worst_pct == pytest.approx(5.0)
    assert found.worst_pct_at == Point(10.0, 2.0)
    assert findings.percents(grid(0.9, 10.0), grid(1.9, 10.5)) == pytest.approx([5.0])


def test_percent_kept_at_base_of_1_ps():
    assert findings.percents(grid(1.0, 0.99), grid(1.1, 1.5)) == pytest.approx([10.0])


def test_no_percent_when_every_base_is_under_1_ps():
    spread = findings.kit_error(grid(1.5), grid(0.9))
    assert spread.median_pct is None and spread.worst_pct is None and spread.worst_pct_at is None
    assert findings.increase(grid(0.9), grid(1.5)).worst_pct is None


# histograms

def test_histogram_bins_by_lower_edge():
    assert findings.BIN_PERCENT == 2.5
    assert findings.histogram([0.1, 4.9, 7.6]) == [(0.0, 1), (2.5, 1), (5.0, 0), (7.5, 1)]


def test_histogram_edge_goes_to_upper_bin():
    assert findings.histogram([2.5, 5.0]) == [(2.5, 1), (5.0, 1)]
    assert findings.histogram([-2.5]) == [(-2.5, 1)]


def test_histogram_negative_values():
    assert findings.histogram([-0.1, -2.6, 1.0]) == [(-5.0, 1), (-2.5, 1), (0.0, 1)]


def test_histogram_empty():
    assert findings.histogram([]) == []


# one cell against a hand calculation

def test_fall_entry_against_hand_calculation():
    # at the shipped nodes, slew 10 and 40 ps by load 1, 2 and 4 fF:
    # shipped cell_fall 6.1 8.9 14.2 / 0.6 4.0 9.7
    # fresh            6.35 8.75 14.6 / 0.81 4.45 9.1 (its 20 ps row is not a shipped node)
    # aged 10 y        6.6 9.3 15.1 / 1.2 5.1 10.3
    entries, _ = entries_of()
    [entry] = [item for item in entries if item.edge == "fall"]

    # kit error 0.25 -0.15 0.4 / 0.21 0.45 -0.6 ps, the 0.6 ps node out of the percent
    kit = entry.kit["delay"]
    assert kit.median_ps == pytest.approx((0.21 + 0.25) / 2, abs=1e-9)
    assert kit.worst_ps == pytest.approx(-0.6, abs=1e-9)
    assert kit.worst_ps_at == Point(40.0, 4.0)
    assert kit.median_pct == pytest.approx(100 * 0.4 / 14.2, abs=1e-9)
    assert kit.worst_pct == pytest.approx(100 * 0.45 / 4.0, abs=1e-9)
    assert kit.worst_pct_at == Point(40.0, 2.0)

    # increase 0.25 0.55 0.5 / 0.39 0.65 1.2 ps, the 0.81 ps fresh node (+48%) out of the percent
    [(years, increase)] = entry.aged
    assert years == 10.0
    assert increase["delay"].worst_ps == pytest.approx(1.2, abs=1e-9)
    assert increase["delay"].worst_ps_at == Point(40.0, 4.0)
    assert increase["delay"].worst_pct == pytest.approx(100 * 0.65 / 4.45, abs=1e-9)
    assert increase["delay"].worst_pct_at == Point(40.0, 2.0)

    # allowed 6.71 9.79 15.62 / 0.66 4.4 10.67 ps
    cover = entry.cover
    assert not cover.covered
    assert cover.worst.ps == pytest.approx(5.1 - 4.4, abs=1e-9)
    assert cover.worst.at == Point(40.0, 2.0)
    assert cover.smallest_percent == pytest.approx(100 * (5.1 / 4.0 - 1), abs=1e-9)
    assert cover.smallest_at == Point(40.0, 2.0)
    assert [(item.at, item.ps) for item in cover.apart] == [(Point(40.0, 1.0), pytest.approx(1.2 - 0.66, abs=1e-9))]


def test_rise_entry_takes_shipped_nodes():
    # a pick of the refined 20 ps row would give an increase of 2.9 ps
    entries, _ = entries_of()
    [entry] = [item for item in entries if item.edge == "rise"]
    assert entry.kit["delay"].worst_ps == pytest.approx(21.9 - 21.0, abs=1e-9)
    assert entry.aged[0][1]["delay"].worst_ps == pytest.approx(15.5 - 14.6, abs=1e-9)
    assert entry.cover.covered
    assert entry.cover.worst.ps == pytest.approx(13.15 - 13.2, abs=1e-9)


def test_findings_text_matches_expected():
    assert findings.text(case_findings(), EXPECTED_HEADER) == (CASES / "expected.txt").read_text()


def test_text_with_stress_times_that_differ_between_corners():
    aged = case_cell("aged_10y.lib")
    tt, _ = entries_of(aged={1.0: aged, 10.0: aged})
    ss, _ = entries_of(aged={10.0: aged}, corner="ss")
    text = findings.text(findings.Findings(10.0, tt + ss, [], []), ["test header"])
    assert "delay rise, aged 1 y increase, 6 nodes" in text


# keys

def test_entry_keys():
    entries, differences = entries_of()
    assert [entry.key for entry in entries] == [
        f"baselinedrift-own:findings:tt/R/{CELL}/A->Y/negative_unate/default/rise",
        f"baselinedrift-own:findings:tt/R/{CELL}/A->Y/negative_unate/default/fall"]
    assert [item.key for item in differences] == [
        f"baselinedrift-own:findings:tt/R/{CELL}/A->Y/non_unate/default/shipped-only"]


def test_when_key_without_spaces():
    arc = liberty.Arc("Y", "A", "negative_unate", "combinational", "B & !C", {})
    group = findings.group_name(arc, "fall")
    assert findings.key("ss_a10y", "R", "NAND3_T", group) == \
        "baselinedrift-own:findings:ss_a10y/R/NAND3_T/A->Y/negative_unate/B&!C/fall"
    assert findings.difference_key("tt", "R", "NAND3_T", "derived only: A->Y negative_unate when B & !C") == \
        "baselinedrift-own:findings:tt/R/NAND3_T/A->Y/negative_unate/B&!C/derived-only"


# missing and garbled inputs

def test_missing_shipped_table():
    shipped = case_cell("shipped.lib")
    del shipped.arcs[0].tables["cell_fall"]
    with pytest.raises(FindingsError, match=f"shipped.lib: {CELL} {ARC} has no cell_fall table"):
        entries_of(shipped=shipped)


def test_missing_aged_liberty_names_path(tmp_path):
    path = tmp_path / "cells" / "tt_a10y" / "R" / f"{CELL}.lib"
    with pytest.raises(FindingsError, match="missing") as error:
        findings.read_cell(path, CELL)
    assert str(path) in str(error.value)


def test_no_aged_state():
    with pytest.raises(FindingsError, match="no aged corner to compare"):
        entries_of(aged={})


def test_aged_corner_without_fresh_corner():
    with pytest.raises(FindingsError, match="tt_a10y is listed without its fresh corner tt"):
        findings.stress_corners(setting(["ss", "tt_a10y"]))


def test_no_aged_corner():
    with pytest.raises(FindingsError, match="names no aged corner"):
        findings.stress_corners(setting(["tt", "ss"]))


def test_stress_corners_by_time():
    plan = findings.stress_corners(setting(["tt", "ss", "ss_a10y", "tt_a10y", "tt_a1y"]))
    assert plan == {"tt": [(1.0, "tt_a1y"), (10.0, "tt_a10y")], "ss": [(10.0, "ss_a10y")]}


def test_truncated_liberty_is_garbled(tmp_path):
    text = (CASES / "aged_10y.lib").read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(FindingsError, match="garbled"):
        findings.read_cell(path, CELL)


def test_unparsed_arc_line(tmp_path):
    path = logic_report(tmp_path, "arc A->Y: reference A->Y negative_unate default")
    with pytest.raises(FindingsError, match=":4: unparsed arc line"):
        findings.read_logic(path)


def test_logic_report_without_arc(tmp_path):
    path = logic_report(tmp_path, "")
    with pytest.raises(FindingsError, match="names no arc"):
        findings.read_logic(path)


def test_missing_logic_report(tmp_path):
    with pytest.raises(FindingsError, match="no logic report"):
        findings.read_logic(tmp_path / f"{CELL}.txt")


def test_reference_to_missing_shipped_arc(tmp_path):
    path = logic_report(tmp_path, f"arc {ARC}: reference A->Y positive_unate default")
    with pytest.raises(FindingsError, match="shipped cell has no arc A->Y positive_unate default"):
        entries_of(logic_path=path)


def test_arc_missing_from_our_liberty(tmp_path):
    path = logic_report(tmp_path, f"arc A->Y negative_unate when B: reference {ARC}")
    with pytest.raises(FindingsError, match="our Liberty has no timing group A->Y negative_unate when B"):
        entries_of(logic_path=path)


def test_shipped_node_missing_from_our_table():
    fresh = case_cell("fresh.lib")
    fresh.arcs[0].tables["cell_fall"] = liberty.Table([10.0, 20.0, 30.0], [1.0, 2.0, 4.0],
                                                      [[6.3, 8.8, 14.5], [3.4, 6.8, 12.1], [1.9, 5.2, 10.8]])
    with pytest.raises(FindingsError, match=f"{CELL} at tt {ARC} cell_fall \\(index_1\\) has no node at 40"):
        entries_of(fresh=fresh)


# configuration

def test_guard_band_default():
    assert setting(["tt", "tt_a10y"]).guard_band_percent == 10.0


@pytest.mark.parametrize("value", [0, 12.5, 100])
def test_guard_band_read(value):
    assert setting(["tt"], findings={"guard_band_percent": value}).guard_band_percent == value


@pytest.mark.parametrize("value", [-1, 101])
def test_guard_band_out_of_range(value):
    with pytest.raises(ConfigError, match="findings.guard_band_percent"):
        setting(["tt"], findings={"guard_band_percent": value})


# plots

def test_plots_write_four_png_files(tmp_path):
    written = findings.plots(case_findings(), tmp_path / "findings")
    assert sorted(path.name for path in written) == [
        "delay_fall.png", "delay_rise.png", "transition_fall.png", "transition_rise.png"]
    for path in written:
        assert path.read_bytes().startswith(PNG)


def test_aged_percent_leaves_out_a_negative_fresh_delay():
    # -10 ps fresh has a magnitude above 1 ps, but only a fresh delay of at least 1 ps gets a percentage
    assert findings.percents(grid(-10.0, 20.0), grid(-9.0, 22.0), signed_base=True) == pytest.approx([10.0])
    assert findings.percents(grid(-10.0, 20.0), grid(-9.0, 22.0)) == pytest.approx([10.0, 10.0])
    found = findings.increase(grid(-10.0, 20.0), grid(-7.0, 21.0))
    assert found.worst_ps == pytest.approx(3.0)
    assert found.worst_pct == pytest.approx(5.0)


def test_function_difference_keys_name_their_output():
    assert findings.difference_key("tt", "R", "MAJ_T", "function of Y differs from 'A' at A=0") == \
        "baselinedrift-own:findings:tt/R/MAJ_T/function/Y"
    assert findings.difference_key("tt", "R", "MAJ_T", "output Z is not in the shipped cell") == \
        "baselinedrift-own:findings:tt/R/MAJ_T/function/Z"


# a whole build of INVx1 against the shipped cell

INVERTER = "INVx1_ASAP7_75t_R"
INVERTER_ARC = "A->Y negative_unate default"
INVERTER_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@cache
def shipped_inverter():
    return kits.shipped(kits.Kit.from_environment(), "R", "tt", ["INVx1"]).cells[INVERTER]


def made_up(row, column, scale=1.0):
    return scale * (10 + row * 7 + column * 3)


def inverter_liberty(scale):
    """Our one-cell Liberty of INVx1 on the shipped grid, with made-up values."""
    shipped = shipped_inverter().arcs[0].tables["cell_rise"]
    index_1, index_2 = (", ".join(f"{value:g}" for value in index) for index in (shipped.index_1, shipped.index_2))
    rows = ", ".join('"' + ", ".join(f"{made_up(row, column, scale):g}" for column in range(len(shipped.index_2)))
                     + '"' for row in range(len(shipped.index_1)))
    tables = "".join(f"        {kind} (shipped_grid) {{\n          values ({rows});\n        }}\n"
                     for kind in INVERTER_KINDS)
    return f"""library (inverter_test) {{
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);

  lu_table_template (shipped_grid) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{index_1}");
    index_2 ("{index_2}");
  }}

  cell ({INVERTER}) {{
    area : 0.04374;
    pin (A) {{
      direction : input;
      capacitance : 0.62;
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
{tables}      }}
    }}
  }}
}}
"""


def inverter_setting(tmp_path, corners=("tt", "tt_a10y"), cells=("INVx1",)):
    return config.parse({"library": {"cells": list(cells), "flavours": ["R"], "corners": list(corners)},
                         "ageing": {"stress_years": [10]},
                         "run": {"build_dir": str(tmp_path / "build")}}, "case")


def inverter_path(tmp_path, corner):
    return tmp_path / "build" / "cells" / corner / "R" / f"{INVERTER}.lib"


def inverter_build(tmp_path):
    """The logic report at tt and our Liberty at tt and tt_a10y, the aged values 1.2 times the fresh."""
    report = tmp_path / "build" / "logic" / "tt" / "R" / f"{INVERTER}.txt"
    report.parent.mkdir(parents=True)
    report.write_text(f"cell {INVERTER} at tt, flavour R\ninputs A, output Y\n\n"
                      f"arc {INVERTER_ARC}: reference {INVERTER_ARC}\n\nno difference in function or arcs\n")
    for corner, scale in (("tt", 1.0), ("tt_a10y", 1.2)):
        path = inverter_path(tmp_path, corner)
        path.parent.mkdir(parents=True)
        path.write_text(inverter_liberty(scale))


def test_shipped_inverter_reads_as_the_logic_report():
    assert [logic.describe(arc) for arc in shipped_inverter().arcs] == [INVERTER_ARC]


def test_collect_inverter(tmp_path):
    inverter_build(tmp_path)
    found = findings.collect(inverter_setting(tmp_path), kits.Kit.from_environment(), {})
    group = f"baselinedrift-own:findings:tt/R/{INVERTER}/A->Y/negative_unate/default"
    assert [entry.key for entry in found.entries] == [f"{group}/rise", f"{group}/fall"]
    assert found.notes == [] and found.differences == []

    # the worst shortfall is aged - 1.1 * shipped at the node it names
    rise = found.entries[0]
    shipped = shipped_inverter().arcs[0].tables["cell_rise"]
    worst = rise.cover.worst
    row, column = shipped.index_1.index(worst.at.slew), shipped.index_2.index(worst.at.load)
    assert worst.aged == pytest.approx(made_up(row, column, 1.2))
    assert worst.ps == pytest.approx(made_up(row, column, 1.2) - 1.1 * shipped.values[row][column])

    # the largest increase is 0.2 times the fresh value at the last node
    [(years, increase)] = rise.aged
    last = Point(shipped.index_1[-1], shipped.index_2[-1])
    assert years == 10.0
    assert increase["delay"].worst_ps == pytest.approx(made_up(len(shipped.index_1) - 1, len(shipped.index_2) - 1, 0.2))
    assert increase["delay"].worst_ps_at == last


def test_collect_left_out_aged_cell_gives_a_note(tmp_path):
    inverter_build(tmp_path)
    inverter_path(tmp_path, "tt_a10y").unlink()
    pending = {leftout.key("check-points", f"tt_a10y/R/{INVERTER}"): "misses a check point"}
    found = findings.collect(inverter_setting(tmp_path), kits.Kit.from_environment(), pending)
    assert found.entries == []
    [note] = found.notes
    assert INVERTER in note and "tt_a10y" in note


def test_collect_missing_aged_liberty_names_path(tmp_path):
    inverter_build(tmp_path)
    path = inverter_path(tmp_path, "tt_a10y")
    path.unlink()
    with pytest.raises(FindingsError, match=re.escape(f"{path}: missing")):
        findings.collect(inverter_setting(tmp_path), kits.Kit.from_environment(), {})


def test_collect_corner_without_aged_corner_gives_a_note(tmp_path):
    inverter_build(tmp_path)
    found = findings.collect(inverter_setting(tmp_path, ("tt", "ss", "tt_a10y")), kits.Kit.from_environment(), {})
    assert found.notes == ["ss is not in the findings, because the configuration lists no aged corner at it"]
    assert {entry.corner for entry in found.entries} == {"tt"}


def test_collect_garbled_fresh_liberty(tmp_path):
    inverter_build(tmp_path)
    path = inverter_path(tmp_path, "tt")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    with pytest.raises(FindingsError, match="garbled"):
        findings.collect(inverter_setting(tmp_path), kits.Kit.from_environment(), {})


def test_collect_cell_not_in_kit(tmp_path):
    with pytest.raises(FindingsError, match="shipped Liberty of R at tt: nokit_ASAP7_75t_R not found"):
        findings.collect(inverter_setting(tmp_path, cells=("nokit",)), kits.Kit.from_environment(), {})



def test_report_bins_fold_the_tails_and_drop_empty_bins():
    values = [-60.0, -50.0, -49.9, 1.0, 12.0, 99.9, 100.0, 350.0]
    assert findings.report_bins(values) == [
        ("below -50%", 1), ("-50.0%", 2), ("+0.0%", 1), ("+10.0%", 1), ("+97.5%", 1), ("+100% and up", 2)]
    assert findings.report_bins([]) == []


def test_slowest_reference_takes_the_larger_value_at_each_node_in_both_orders():
    first, second = grid(10.0, 25.0, -3.0), grid(12.0, 20.0, -4.0)
    for grids in ([first, second], [second, first]):
        assert findings.slowest(grids).values == ((12.0, 25.0, -3.0),)

if __name__ == "__main__":
    (CASES / "expected.txt").write_text(findings.text(case_findings(), EXPECTED_HEADER))
