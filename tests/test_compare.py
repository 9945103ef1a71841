import json
import shutil
from pathlib import Path

import pytest

from baselinedrift import compare, config
from baselinedrift.compare import Node
from baselinedrift.liberty import Table, WaveformSet

CASES = Path(__file__).parent / "cases" / "compare"
CELL = "XOR2xp5_ASAP7_75t_R"
BEFORE, AFTER = "make library at 5799728", "make library at ce3cc78"


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def setting(tmp_path, name, flavours=("R",), corners=("tt",)):
    return config.parse({"library": {"cells": ["XOR2xp5"], "flavours": list(flavours), "corners": list(corners)},
                         "run": {"build_dir": str(tmp_path / name)}}, name)


def entry(arc, name, error_ps, allowed_ps=2.0, error_pct=None):
    return {"arc": arc, "table": name, "class": name, "points": 4, "failed": 0, "error_ps": error_ps,
            "error_pct": error_pct, "allowed_ps": allowed_ps, "slew": 10.0, "load": 2.0}


def results(flavour="R", passed=True, tables=None, kit=None, rounds=0):
    return {"cell": f"XOR2xp5_ASAP7_75t_{flavour}", "passed": passed, "classes": {},
            "grid": {"index_1": [5.0, 10.0, 20.0], "index_2": [1.0, 2.0, 4.0], "rounds": rounds},
            "tables": tables or [entry("A when B", name, 0.1) for name in compare.CLASSES],
            "kit": kit or [{"class": "delay rise", "percents": [1.0]}]}


def library_build(tmp_path, name, case):
    built = setting(tmp_path, name)
    for folder in ("cells", "ecsm"):
        target = built.build_dir / folder / "tt" / "R" / f"{CELL}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    write(built.build_dir / "checks" / "tt" / "R" / f"{CELL}.json", results())
    return built


def builds(tmp_path):
    return library_build(tmp_path, "before", "xor_before.lib"), library_build(tmp_path, "after", "xor_after.lib")


# picking the largest

@pytest.mark.parametrize("order", [1, -1])
def test_largest_change_keeps_the_sign_in_both_orders(order):
    small_up, large_down = Node("up", 10.0, 10.5), Node("down", 10.0, 9.2)
    assert compare.largest_change([small_up, large_down][::order]) is large_down
    large_up, small_down = Node("up", 10.0, 10.8), Node("down", 10.0, 9.5)
    assert compare.largest_change([large_up, small_down][::order]) is large_up


def test_largest_change_of_nothing():
    with pytest.raises(compare.CompareError, match="no node"):
        compare.largest_change([])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_percent_leaves_out_old_values_under_1_ps(order):
    # +60% from 0.5 ps is left out, so +25% from 2 ps beats -13.3% from 9 ps
    nodes = [Node("small", 0.5, 0.8), Node("quarter", 2.0, 2.5), Node("down", 9.0, 7.8)][::order]
    assert compare.largest_percent(nodes).where == "quarter"
    assert compare.largest_percent(nodes).percent == pytest.approx(25.0)
    assert compare.largest_percent([Node("under", 0.999, 2.0)]) is None
    assert compare.largest_percent([Node("at", -1.0, -1.1)]).percent == pytest.approx(-10.0)


def test_moved_at_the_threshold():
    assert not compare.moved(0.0049)
    assert compare.moved(0.0051)
    assert compare.moved(-0.0051)
    # a written step of exactly 0.005 ps subtracts to a hair above or below it
    assert 10.005 - 10.0 > compare.STILL_PS and 2.005 - 2.0 < compare.STILL_PS
    assert not compare.moved(10.005 - 10.0)
    assert not compare.moved(2.005 - 2.0)


def test_pipes_are_escaped():
    assert compare.escaped("tt/R, when (B | C)") == "tt/R, when (B \\| C)"


# grids

def test_common_nodes_of_a_refined_grid():
    before = Table([5.0, 10.0, 20.0], [1.0, 2.0, 4.0], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]])
    after = Table([5.0, 10.0, 15.0, 20.0], [1.0, 2.0, 4.0],
                  [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [50.0, 60.0, 70.0], [7.0, 8.0, 9.5]])
    nodes = compare.common_nodes(before, after, "tt/R, default")
    assert len(nodes) == 9
    assert [node.change for node in nodes] == [0.0] * 8 + [0.5]
    assert nodes[-1].where == "tt/R, default, 20 ps, 4 fF"

    # the before grid refined in load
    refined = Table([5.0], [1.0, 1.5, 2.0], [[1.0, 9.0, 2.0]])
    nodes = compare.common_nodes(refined, Table([5.0], [1.0, 2.0], [[1.5, 2.5]]), "tt/R, default")
    assert [(node.before, node.after) for node in nodes] == [(1.0, 1.5), (2.0, 2.5)]


def test_common_nodes_need_a_shared_node():
    with pytest.raises(compare.CompareError, match="share no node"):
        compare.common_nodes(Table([5.0], [1.0], [[1.0]]), Table([6.0], [1.0], [[1.0]]), "tt/R, default")


def test_waveform_rows_count_changes_at_the_threshold():
    fractions = [0.1, 0.5, 0.9]
    grid = Table([10.0], [1.0, 2.0, 3.0, 4.0], [[1.0, 2.0, 3.0, 4.0]])
    before = WaveformSet(fractions, [[1.0, 2.0, 10.0]] * 4)
    # just inside, just past, exactly 0.005 ps as written (a hair above once subtracted), just past downwards
    after = WaveformSet(fractions, [[1.0, 2.0049, 10.0], [1.0, 2.0051, 10.0], [1.0, 2.0, 10.005],
                                    [0.9949, 2.0, 10.0]])
    rows = compare.waveform_rows(grid, before, grid, after, "tt/R, A")
    assert len(rows) == 4
    assert compare.changed_rows(rows) == 2
    worst = compare.largest_change([node for row in rows for node in row])
    assert worst.change == pytest.approx(0.0051)
    assert worst.where == "tt/R, A, 10 ps, 2 fF, fraction 0.5"

    with pytest.raises(compare.CompareError, match="different fractions"):
        compare.waveform_rows(grid, before, grid, WaveformSet([0.2, 0.5, 0.9], after.values), "tt/R, A")


# the case files
#
# Hand calculation, at the nine nodes both grids hold (the after grid adds slew 15 ps):
# delay rise: !B (5, 1) 0.5 -> 0.8, !B (5, 2) 2 -> 2.5 (+25%), !B (20, 4) 20 -> 20.8 (+4%), B (10, 2) 9 -> 7.8
#   (-13.33%); largest -1.2 ps at B (10, 2), largest percentage +25% at !B (5, 2), since 0.5 ps is under 1 ps.
# transition rise: !B (10, 4) 10 -> 9.4 (-6%), B (20, 1) 6.2 -> 7.1 (+14.52%), B (5, 1) 3.2 -> 3.7 (+15.625%).
# delay fall: !B (20, 1) 13 -> 13.004, inside 0.005 ps.
# transition fall: B (10, 2) 5.7 -> 5.706 (+0.105%), just past.
# ECSM rise: !B (5, 1) 12 -> 12.0051 at 0.5, past; !B (5, 2) 3 -> 3.0049 at 0.1, inside; !B (20, 4) 28 -> 27.3 at
#   0.9; B (10, 1) 3.5 -> 4 at 0.1; so 3 of the 18 points, largest -0.7 ps.
# ECSM fall: B (20, 2) 16.75 -> 16.754 at 0.5, inside.

def test_table_changes_of_the_case_files(tmp_path):
    before, after = builds(tmp_path)
    lines = compare.table_changes(before, after, BEFORE, AFTER)
    assert lines[0] == "## Table changes from the new arc measurement"
    assert AFTER in lines[2] and BEFORE in lines[2]
    rows = [line for line in lines if line.startswith("| XOR2xp5")]
    assert rows == [
        "| XOR2xp5 | A | rise | delay | -1.200 ps | tt/R, when B, 10 ps, 2 fF | +25.00% | tt/R, when !B, 5 ps, 2 fF |",
        "| XOR2xp5 | A | rise | transition | +0.900 ps | tt/R, when B, 20 ps, 1 fF | +15.62% | "
        "tt/R, when B, 5 ps, 1 fF |",
        "| XOR2xp5 | A | fall | delay | none above 0.005 ps | | | |",
        "| XOR2xp5 | A | fall | transition | +0.006 ps | tt/R, when B, 10 ps, 2 fF | +0.11% | "
        "tt/R, when B, 10 ps, 2 fF |",
    ]
    assert "Not compared, left out of a build: none." in lines


def test_table_changes_in_the_other_order(tmp_path):
    before, after = builds(tmp_path)
    rows = [line for line in compare.table_changes(after, before, AFTER, BEFORE) if line.startswith("| XOR2xp5")]
    # 2.5 -> 2 is -20%, 7.8 -> 9 is +15.38%, and 3.7 -> 3.2 is -13.51% against 7.1 -> 6.2 at -12.68%
    assert rows[0] == ("| XOR2xp5 | A | rise | delay | +1.200 ps | tt/R, when B, 10 ps, 2 fF | -20.00% | "
                       "tt/R, when !B, 5 ps, 2 fF |")
    assert rows[1] == ("| XOR2xp5 | A | rise | transition | -0.900 ps | tt/R, when B, 20 ps, 1 fF | -13.51% | "
                       "tt/R, when B, 5 ps, 1 fF |")


def test_a_cell_kind_that_did_not_move(tmp_path):
    before, _ = builds(tmp_path)
    rows = [line for line in compare.table_changes(before, before, BEFORE, BEFORE) if line.startswith("| XOR2xp5")]
    assert rows == ["| XOR2xp5 | every pin | both | both | none above 0.005 ps | | | |"]


def test_ecsm_changes_of_the_case_files(tmp_path):
    before, after = builds(tmp_path)
    lines = compare.ecsm_changes(before, after, BEFORE, AFTER)
    rows = [line for line in lines if line.startswith("| XOR2xp5")]
    assert rows == ["| XOR2xp5 | rise | 3 of 18 | -0.700 ps | tt/R, A when !B, 20 ps, 4 fF, fraction 0.9 |",
                    "| XOR2xp5 | fall | 0 of 18 | none above 0.005 ps | |"]
    rows = [line for line in compare.ecsm_changes(after, before, AFTER, BEFORE) if line.startswith("| XOR2xp5")]
    assert rows[0] == "| XOR2xp5 | rise | 3 of 18 | +0.700 ps | tt/R, A when !B, 20 ps, 4 fF, fraction 0.9 |"


def test_a_left_out_cell_is_reported(tmp_path):
    before, after = builds(tmp_path)
    write(after.build_dir / "checks" / "tt" / "R" / f"{CELL}.json", results(passed=False))
    for folder in ("cells", "ecsm"):
        (after.build_dir / folder / "tt" / "R" / f"{CELL}.lib").unlink()
    note = f"Not compared, left out of a build: {CELL} at tt (left out by {AFTER})."
    lines = compare.table_changes(before, after, BEFORE, AFTER)
    assert "| XOR2xp5 | | | | not compared | left out of a build at every corner and flavour | | |" in lines
    assert note in lines
    lines = compare.ecsm_changes(before, after, BEFORE, AFTER)
    assert "| XOR2xp5 | | not compared | | left out of a build at every corner and flavour |" in lines
    assert note in lines


@pytest.mark.parametrize("folder, section", [("cells", compare.table_changes), ("ecsm", compare.ecsm_changes)])
def test_a_missing_after_cell_fails(tmp_path, folder, section):
    before, after = builds(tmp_path)
    path = after.build_dir / folder / "tt" / "R" / f"{CELL}.lib"
    path.unlink()
    with pytest.raises(compare.CompareError, match=f"{path}: missing, although {CELL} passed"):
        section(before, after, BEFORE, AFTER)


def test_missing_and_garbled_check_results_fail(tmp_path):
    before, after = builds(tmp_path)
    path = before.build_dir / "checks" / "tt" / "R" / f"{CELL}.json"
    write(path, "{")
    with pytest.raises(compare.CompareError, match=f"{path}: garbled"):
        compare.table_changes(before, after, BEFORE, AFTER)
    path.unlink()
    with pytest.raises(compare.CompareError, match=f"{path}: no check-point results"):
        compare.table_changes(before, after, BEFORE, AFTER)


def test_builds_of_different_libraries_fail(tmp_path):
    before, after = builds(tmp_path)
    after.cells = ["XOR2xp5", "INVx1"]
    with pytest.raises(compare.CompareError, match="different libraries"):
        compare.table_changes(before, after, BEFORE, AFTER)


# kit medians and check points

def two_flavours(tmp_path, before_tables=None):
    before, after = (setting(tmp_path, name, flavours=("R", "L")) for name in ("before", "after"))
    kits = {("before", "R"): [[-3.0, 1.0], [2.0, 4.0]], ("before", "L"): [[10.0, -20.0, 30.0]],
            ("after", "R"): [[0.5, -1.5], [6.0]], ("after", "L"): [[-8.0, 12.0]]}
    for built, name in ((before, "before"), (after, "after")):
        for flavour in ("R", "L"):
            kit = [{"class": "delay rise", "percents": percents} for percents in kits[(name, flavour)]]
            tables = before_tables if (name, flavour) == ("before", "L") and before_tables else None
            write(built.build_dir / "checks" / "tt" / flavour / f"XOR2xp5_ASAP7_75t_{flavour}.json",
                  results(flavour, tables=tables, kit=kit, rounds=1 if flavour == "L" else 0))
    return before, after


def test_kit_medians_per_corner_and_flavour(tmp_path):
    lines = compare.kit_medians(*two_flavours(tmp_path), BEFORE, AFTER)
    # before R |3, 1, 2, 4| -> 2.5, before L -> 20, after R |0.5, 1.5, 6| -> 1.5, after L -> 10
    assert "| tt | R | 2.50% | 1.50% |" in lines
    assert "| tt | L | 20.00% | 10.00% |" in lines


def test_kit_medians_need_the_kit_comparison(tmp_path):
    before, after = two_flavours(tmp_path)
    path = after.build_dir / "checks" / "tt" / "L" / "XOR2xp5_ASAP7_75t_L.json"
    summary = json.loads(path.read_text())
    del summary["kit"]
    write(path, summary)
    with pytest.raises(compare.CompareError, match="XOR2xp5_ASAP7_75t_L at tt in .*no kit comparison"):
        compare.kit_medians(before, after, BEFORE, AFTER)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_point_in_both_orders(tmp_path, order):
    # 1.5 of 2 ps allowed is worse than -1.8 of 3 ps, though smaller in ps
    rising = [entry("A when B", "delay rise", 1.5, 2.0, 3.0), entry("A when !B", "delay rise", -1.8, 3.0, -4.0)]
    others = [entry("A when B", name, 0.1) for name in compare.CLASSES[1:]]
    before, after = two_flavours(tmp_path, rising[::order] + others)
    lines = compare.check_points(before, after, BEFORE, AFTER)
    assert ("| XOR2xp5 | delay rise | before | +1.500 ps (+3.00%) | 10 ps, 2 fF | 2.000 ps | tt/L A when B | 1 |"
            in lines)
    assert "| XOR2xp5 | delay rise | after | +0.100 ps | 10 ps, 2 fF | 2.000 ps | tt/R A when B | 0 |" in lines
    assert sum(line.startswith("| XOR2xp5 |") for line in lines) == 8


def test_a_class_without_check_points_fails(tmp_path):
    tables = [entry("A when B", name, 0.1) for name in compare.CLASSES[:3]]
    before, after = (setting(tmp_path, name) for name in ("before", "after"))
    write(before.build_dir / "checks" / "tt" / "R" / f"{CELL}.json", results(tables=tables))
    write(after.build_dir / "checks" / "tt" / "R" / f"{CELL}.json", results())
    with pytest.raises(compare.CompareError, match=f"{BEFORE}: no transition fall check point of XOR2xp5"):
        compare.check_points(before, after, BEFORE, AFTER)


# run cost

def timing(ran, cpu, wall, cached=0, workers=8):
    return {"arc_points_ran": ran, "arc_points_cached": cached, "arc_cpu_seconds": cpu, "arc_wall_seconds": wall,
            "workers": workers}


def two_runs(tmp_path):
    before, after = (setting(tmp_path, name, corners=("tt", "ff")) for name in ("before", "after"))
    write(before.build_dir / "run-tt.json", timing(1000, 3600.0, 600.0))
    write(before.build_dir / "run-ff.json", timing(900, 3000.0, 500.0))
    write(after.build_dir / "run-tt.json", timing(2000, 4500.0, 750.0))
    write(after.build_dir / "run-ff.json", timing(1800, 3900.0, 650.0, cached=12))
    return before, after


def test_run_cost_per_corner_and_in_total(tmp_path):
    lines = compare.run_cost(*two_runs(tmp_path), BEFORE, AFTER)
    assert "not comparable one to one" in lines[2]
    assert "| tt | 3600 s | 4500 s | 1.25 | 10.0 min on 8 | 12.5 min on 8 | 1.25 | 1000 | 2000 |" in lines
    assert "| ff | 3000 s | 3900 s | 1.30 | 8.3 min on 8 | 10.8 min on 8 | 1.30 | 900 | 1800 |" in lines
    # 8400 / 6600 s and 1400 / 1100 s
    assert "| total | 6600 s | 8400 s | 1.27 | 18.3 min | 23.3 min | 1.27 | 1900 | 3800 |" in lines
    assert "Points taken from the cache, whose CPU time is not counted: ff after (12)." in lines


def test_missing_and_garbled_run_timing_fail(tmp_path):
    before, after = two_runs(tmp_path)
    path = after.build_dir / "run-ff.json"
    write(path, "{")
    with pytest.raises(compare.CompareError, match=f"{path}: garbled run timing"):
        compare.run_cost(before, after, BEFORE, AFTER)
    write(path, {"arc_points_ran": 5})
    with pytest.raises(compare.CompareError, match=f"{path}: garbled run timing \\(arc_points_cached is None\\)"):
        compare.run_cost(before, after, BEFORE, AFTER)
    write(path, timing(0, 0.0, 1.0, cached=1800))
    with pytest.raises(compare.CompareError, match="every point from the cache"):
        compare.run_cost(before, after, BEFORE, AFTER)
    path.unlink()
    with pytest.raises(compare.CompareError, match=f"{path}: no run timing of ff"):
        compare.run_cost(before, after, BEFORE, AFTER)
