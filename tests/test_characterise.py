import math
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from baselinedrift import (arcs, capacitance, characterise, config as configs, liberty, logic, measure, netlist,
                           pincap, receiver, spice, tables)
from baselinedrift.errors import BaselinedriftError

ROOT = Path(__file__).resolve().parent.parent

INDEX_1 = [5.0, 10.0]
INDEX_2 = [1.0, 2.0]


def flat(rows):
    return [value for row in rows for value in row]


def table(values):
    return liberty.Table(INDEX_1, INDEX_2, values)


def test_one_shipped_grid_per_cell():
    arc = liberty.Arc("Y", "A", "negative_unate", "combinational", None,
                      {"cell_rise": table([[1, 2], [3, 4]]), "cell_fall": table([[1, 2], [3, 4]])})
    cell = liberty.Cell("INVx1_ASAP7_75t_R", 1.0, ["A"], {"Y": "!A"}, {}, [arc])
    assert characterise.shipped_grid(cell) == (INDEX_1, INDEX_2)
    arc.tables["cell_fall"] = liberty.Table([5.0, 20.0], INDEX_2, [[1, 2], [3, 4]])
    with pytest.raises(characterise.CharacteriseError, match="2 index grids"):
        characterise.shipped_grid(cell)


def plan_with(states):
    ports = netlist.Ports(["VSS", "VDD", "A", "B", "Y"], ["A", "B"], ["Y"])
    return SimpleNamespace(cell="XOR2xp5_ASAP7_75t_R", ports=ports, states=states,
                           index_1=INDEX_1, index_2=INDEX_2)


STATE_LOW = logic.State("A", "Y", (("B", 0),), "positive_unate")
STATE_HIGH = logic.State("A", "Y", (("B", 1),), "negative_unate")


def measured(first, second):
    """Grid results of two states, in seconds, under the Liberty table names."""
    result = {}
    for state, scale in ((STATE_LOW, first), (STATE_HIGH, second)):
        for row, slew in enumerate(INDEX_1):
            for column, load in enumerate(INDEX_2):
                base = (1 + row + 2 * column) * 1e-12
                result[(state, slew, load)] = {"cell_rise": base * scale[0], "rise_transition": base * scale[1],
                                               "cell_fall": base * scale[1], "fall_transition": base * scale[0]}
    return result


@pytest.mark.parametrize("first, second", [((1.0, 3.0), (2.0, 1.0)), ((2.0, 1.0), (1.0, 3.0))])
def test_default_arc_takes_each_table_at_its_largest(first, second):
    item = plan_with([STATE_LOW, STATE_HIGH])
    arc = logic.Arc("Y", "A", "non_unate", None, [STATE_LOW, STATE_HIGH])
    grids = characterise.arc_tables(item, measured(first, second), arc)
    assert flat(grids["cell_rise"]) == pytest.approx([2.0, 6.0, 4.0, 8.0])
    assert flat(grids["rise_transition"]) == pytest.approx([3.0, 9.0, 6.0, 12.0])
    assert flat(grids["cell_fall"]) == pytest.approx([3.0, 9.0, 6.0, 12.0])
    assert flat(grids["fall_transition"]) == pytest.approx([2.0, 6.0, 4.0, 8.0])


def test_state_arc_keeps_its_own_tables():
    item = plan_with([STATE_LOW, STATE_HIGH])
    arc = logic.Arc("Y", "A", "positive_unate", "!B", [STATE_LOW])
    grids = characterise.arc_tables(item, measured((1.0, 3.0), (2.0, 1.0)), arc)
    assert flat(grids["cell_rise"]) == pytest.approx([1.0, 3.0, 2.0, 4.0])


@pytest.mark.parametrize("low, high", [((0.9e-15, 1.2e-15), (1.1e-15, 1.0e-15)),
                                       ((1.1e-15, 1.0e-15), (0.9e-15, 1.2e-15))])
def test_capacitance_is_the_largest_over_states(low, high):
    item = plan_with([STATE_LOW, STATE_HIGH])
    slew = INDEX_1[len(INDEX_1) // 2]
    results = {(STATE_LOW, slew, INDEX_2[0]): {"rise_capacitance": low[0], "fall_capacitance": low[1]},
               (STATE_HIGH, slew, INDEX_2[0]): {"rise_capacitance": high[0], "fall_capacitance": high[1]}}
    item.states = [STATE_LOW, STATE_HIGH]
    item.ports = netlist.Ports(["VSS", "VDD", "A", "Y"], ["A"], ["Y"])
    rise, fall = characterise.capacitances(item, results)["A"]
    assert rise == pytest.approx(1.1)
    assert fall == pytest.approx(1.2)


def test_pin_without_state_fails():
    item = plan_with([STATE_LOW])
    with pytest.raises(characterise.CharacteriseError, match="pin B"):
        characterise.capacitances(item, {(STATE_LOW, INDEX_1[1], INDEX_2[0]): {"rise_capacitance": 1e-15,
                                                                             "fall_capacitance": 1e-15}})


def test_units_other_than_ps_and_ff_fail():
    waveform = liberty.DriverWaveform([5.0], [0.0, 1.0], [[0.0, 6.0]])
    header = liberty.Header("case", "1ns", (1.0, "ff"), "1V", "1mA", "1kohm", "1pW", {}, 1.0, 0.7, 25.0, 1.0,
                            [("VDD", 0.7)], waveform)
    with pytest.raises(characterise.CharacteriseError, match="1ns"):
        characterise.check_units(header)


def test_check_against_the_largest_state_at_each_check_point():
    item = plan_with([STATE_LOW, STATE_HIGH])
    arc = logic.Arc("Y", "A", "non_unate", None, [STATE_LOW, STATE_HIGH])
    grid = measured((1.0, 3.0), (2.0, 1.0))
    x, y = 7.0710678118654755, 1.4142135623730951
    check = {(STATE_LOW, x, y): {"cell_rise": 10e-12, "rise_transition": 1e-12, "cell_fall": 1e-12,
                                 "fall_transition": 1e-12},
             (STATE_HIGH, x, y): {"cell_rise": 3e-12, "rise_transition": 1e-12, "cell_fall": 1e-12,
                                  "fall_transition": 30e-12}}
    _, results = characterise.arc_checks(item, grid, check, arc, [(x, y)], 5.0, 2.0)
    assert results["cell_rise"][0].simulated == pytest.approx(10.0)
    assert results["fall_transition"][0].simulated == pytest.approx(30.0)
    assert not results["cell_rise"][0].passed



@pytest.mark.parametrize("table_value, triggers", [(104.9, False), (105.1, True), (95.1, False), (94.9, True)])
def test_refinement_trigger_at_the_bound(table_value, triggers):
    # a 2 by 2 table that interpolates to table_value at its centre, against 100 ps simulated there
    x, y = 7.0710678118654755, 1.4142135623730951
    values = [[table_value, table_value], [table_value, table_value]]
    result = tables.check(INDEX_1, INDEX_2, values, x, y, 100.0, 5.0, 2.0)
    checks = {"A->Y negative_unate default": {"cell_rise": [result]}}
    assert characterise.failing(checks) == ([(x, y)] if triggers else [])


@pytest.mark.parametrize("ours", [[[13.0, 20.0], [25.0, 40.0]], [[10.0, 15.0], [30.0, 40.0]]])
def test_kit_error_against_the_reference_at_shipped_nodes(ours):
    kit = [[10.0, 20.0], [30.0, 40.0]]
    tables_of = {kind: table(kit) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    shipped = liberty.Cell("INVx1_ASAP7_75t_R", 1.0, ["A"], {"Y": "!A"}, {},
                           [liberty.Arc("Y", "A", "negative_unate", "combinational", None, tables_of)])
    state = logic.State("A", "Y", (), "negative_unate")
    arc = logic.Arc("Y", "A", "negative_unate", None, [state])
    # a refined grid holds the shipped nodes and one more slew
    item = SimpleNamespace(cell="INVx1_ASAP7_75t_R", shipped=shipped, arcs=[arc],
                           index_1=[5.0, 7.0, 10.0], index_2=INDEX_2)
    refined = [ours[0], [99.0, 99.0], ours[1]]
    grids = {arc.label(): {kind: refined for kind in tables_of}}
    rows = characterise.kit_errors(item, grids)
    assert len(rows) == 4 and rows[0]["reference"] == "A->Y negative_unate default"
    differences = [a - b for a, b in zip(flat(ours), flat(kit))]
    assert rows[0]["worst_ps"] == max(differences, key=abs)
    assert rows[0]["worst_pct"] == pytest.approx(max((100 * d / k for d, k in zip(differences, flat(kit))), key=abs))
    assert sorted(rows[0]["percents"]) == pytest.approx(sorted(100 * d / k for d, k in zip(differences, flat(kit))), abs=1e-3)


def test_capacitance_decks_have_their_own_definition():
    config = configs.load(ROOT / "config" / "sample.toml")
    arcs_key = characterise.digest(config, [])
    assert characterise.digest(config, [], "arcs") == arcs_key
    assert characterise.digest(config, [], "capacitance") != arcs_key
    with pytest.raises(characterise.CharacteriseError, match="no measurement definition for 'nokind'"):
        characterise.digest(config, [], "nokind")


def test_receiver_decks_have_their_own_definition():
    config = configs.load(ROOT / "config" / "sample.toml")
    key = characterise.digest(config, [], "receiver")
    assert key not in (characterise.digest(config, [], "arcs"), characterise.digest(config, [], "capacitance"))


@pytest.mark.parametrize("module", [receiver, capacitance])
def test_receiver_definition_follows_its_sources(module, monkeypatch, tmp_path):
    config = configs.load(ROOT / "config" / "sample.toml")
    keys = {kind: characterise.digest(config, [], kind) for kind in ("arcs", "capacitance", "receiver")}

    # a copy of the same text keeps every key
    copy = tmp_path / Path(module.__file__).name
    shutil.copyfile(module.__file__, copy)
    monkeypatch.setattr(module, "__file__", str(copy))
    assert {kind: characterise.digest(config, [], kind) for kind in keys} == keys

    # a changed source reruns the decks that read it
    copy.write_text(copy.read_text() + "\n# changed\n")
    changed = {kind: characterise.digest(config, [], kind) for kind in keys}
    assert changed["arcs"] == keys["arcs"]
    assert changed["receiver"] != keys["receiver"]
    assert (changed["capacitance"] != keys["capacitance"]) is (module is capacitance)


# receiver models

STATE_B = logic.State("B", "Y", (("A", 1),), "negative_unate")
# the grid after a refinement round, on the shipped slews 5 and 10 ps
REFINED = [5.0, 7.0710678118654755, 10.0]
RECEIVER_THRESHOLDS = measure.Thresholds(input_rise=0.4, input_fall=0.7, output_rise=0.45, output_fall=0.55,
                                         slew_lower_rise=0.1, slew_upper_rise=0.8, slew_lower_fall=0.15,
                                         slew_upper_fall=0.9, derate=1.0)
# fF by edge and slew: in one state the first part is the larger, in the other the second
FIRST_LARGER = {"rise": {5.0: [0.62, 0.81], 10.0: [0.71, 1.02]}, "fall": {5.0: [0.47, 0.70], 10.0: [0.53, 0.88]}}
SECOND_LARGER = {"rise": {5.0: [0.55, 0.93], 10.0: [0.66, 1.11]}, "fall": {5.0: [0.41, 0.76], 10.0: [0.50, 0.95]}}
FEMTO = 1e-15


def receiver_plan(low, high):
    """A two-input plan whose pin A has two states measured with `low` and `high`, and pin B one state."""
    shipped = liberty.Cell("XOR2xp5_ASAP7_75t_R", 0.13122, ["A", "B"], {"Y": "A ^ B"}, {}, [
        liberty.Arc("Y", "A", "non_unate", "combinational", None,
                    {"cell_rise": table([[1, 2], [3, 4]]), "cell_fall": table([[1, 2], [3, 4]])})])
    item = plan_with([STATE_LOW, STATE_HIGH, STATE_B])
    item.shipped = shipped
    item.index_1 = REFINED
    item.setting = SimpleNamespace(thresholds=RECEIVER_THRESHOLDS)
    item.receiver_index = characterise.receiver_slews(item)
    item.receiver = {}
    for state, values in ((STATE_LOW, low), (STATE_HIGH, high), (STATE_B, FIRST_LARGER)):
        for slew in INDEX_1:
            item.receiver[(state, slew, INDEX_2[0])] = {
                receiver.RESULTS[edge]: [value * FEMTO for value in values[edge][slew]] for edge in ("rise", "fall")}
    return item


@pytest.mark.parametrize("low, high", [(FIRST_LARGER, SECOND_LARGER), (SECOND_LARGER, FIRST_LARGER)])
def test_receiver_model_takes_each_part_at_its_largest(low, high):
    models = characterise.receiver_models(receiver_plan(low, high))
    assert list(models) == ["A", "B"]
    expected = {"rise": [[0.62, 0.71], [0.93, 1.11]], "fall": [[0.47, 0.53], [0.76, 0.95]]}
    for edge in ("rise", "fall"):
        model = models["A"][edge]
        assert model.index_1 == INDEX_1
        assert model.thresholds == [100.0 * share for share in receiver.ends(RECEIVER_THRESHOLDS, edge)]
        assert len(model.values) == 2
        for row, written in zip(expected[edge], model.values):
            assert written == pytest.approx(row, rel=1e-12)
    assert models["A"]["rise"].thresholds == pytest.approx([40.0, 80.0])
    assert models["A"]["fall"].thresholds == pytest.approx([30.0, 85.0])
    for part, row in enumerate([[0.62, 0.71], [0.81, 1.02]]):
        assert models["B"]["rise"].values[part] == pytest.approx(row, rel=1e-12)


def test_receiver_slews_are_the_shipped_grid():
    item = receiver_plan(FIRST_LARGER, SECOND_LARGER)
    assert characterise.receiver_slews(item) == INDEX_1
    assert item.index_1 == REFINED


def test_receiver_model_without_a_point_fails():
    item = receiver_plan(FIRST_LARGER, SECOND_LARGER)
    del item.receiver[(STATE_HIGH, 10.0, INDEX_2[0])]
    message = f"XOR2xp5_ASAP7_75t_R: pin A state {STATE_HIGH.label()} has no rise receiver point at 10 ps"
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.receiver_models(item)


def test_receiver_model_without_an_edge_fails():
    item = receiver_plan(FIRST_LARGER, SECOND_LARGER)
    del item.receiver[(STATE_B, 5.0, INDEX_2[0])][receiver.RESULTS["fall"]]
    message = f"pin B state {STATE_B.label()} has no fall receiver point at 5 ps"
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.receiver_models(item)


@pytest.mark.parametrize("value", [[0.5e-15], [0.5e-15, 0.6e-15, 0.7e-15], 0.5e-15, (0.5e-15, 0.6e-15)])
def test_receiver_value_that_is_not_a_pair_fails(value):
    item = receiver_plan(FIRST_LARGER, SECOND_LARGER)
    item.receiver[(STATE_LOW, 5.0, INDEX_2[0])][receiver.RESULTS["fall"]] = value
    message = f"pin A state {STATE_LOW.label()} has no fall receiver point at 5 ps"
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.receiver_models(item)


@pytest.mark.parametrize("bad, first", [
    (math.nan, True),
    (math.nan, False),
    (-0.5, True),
    (-0.5, False),
])
def test_receiver_value_that_is_not_a_capacitance_fails(bad, first):
    item = receiver_plan(FIRST_LARGER, SECOND_LARGER)
    state = STATE_LOW if first else STATE_HIGH
    item.receiver[(state, 5.0, INDEX_2[0])][receiver.RESULTS["rise"]][0] = bad * FEMTO
    with pytest.raises(BaselinedriftError):
        characterise.receiver_models(item)


@pytest.mark.parametrize("formats", [(), ("nldm",), ("liberty", "verilog")])
def test_unknown_format_is_refused(formats):
    config = configs.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]}}, "case")
    with pytest.raises(characterise.CharacteriseError, match="each must be one of liberty, ecsm"):
        characterise.run(config, None, formats=formats)


def test_narrowed_run_of_an_unknown_cell_fails(monkeypatch):
    config = configs.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]}}, "case")
    monkeypatch.setattr(characterise, "plan", lambda config, kit: [SimpleNamespace(key="tt/R/INVx1_ASAP7_75t_R")])
    monkeypatch.setattr(characterise, "digest", lambda config, plans, kind="arcs": kind)
    with pytest.raises(characterise.CharacteriseError, match="no configured cell tt/R/NOR3x1_ASAP7_75t_R"):
        characterise.run(config, None, cells=["tt/R/INVx1_ASAP7_75t_R", "tt/R/NOR3x1_ASAP7_75t_R"])


# grid lines from playback

def grid_config(tmp_path):
    return configs.Config(source="test", cells=["INVx1"], flavours=["R"], corners=["tt"], build_dir=tmp_path)


INVERTER = SimpleNamespace(setting=SimpleNamespace(corner="tt", flavour="R"), cell="INVx1_ASAP7_75t_R")


def test_no_grid_lines_from_playback(tmp_path):
    assert characterise.read_extra_lines(grid_config(tmp_path), INVERTER) == []


def test_grid_lines_from_playback_are_read_back(tmp_path):
    config = grid_config(tmp_path)
    rounds = [[(14.142, 2.828), (28.284, 5.657)], [(7.071, 1.414)]]
    characterise.write_extra_lines(config, INVERTER, rounds)
    assert characterise.extra_lines_path(config, INVERTER) == tmp_path / "grid" / "tt" / "R" / "INVx1_ASAP7_75t_R.json"
    assert characterise.read_extra_lines(config, INVERTER) == rounds


@pytest.mark.parametrize("text, message", [
    ("[[[14.1, 2.8]", "garbled grid lines"),
    ('[[["ten", 2.8]]]', "garbled grid lines"),
    ("[[[14.1]]]", "garbled grid lines"),
    ("[[[1, 2]], [[3, 4]], [[5, 6]]]", "3 rounds of grid lines, at most 2"),
    ("[[[1, 2]], []]", "none empty"),
])
def test_garbled_or_too_many_grid_lines_fail(tmp_path, text, message):
    config = grid_config(tmp_path)
    path = characterise.extra_lines_path(config, INVERTER)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_extra_lines(config, INVERTER)


STATE_ONLY = logic.State("A", "Y", (), "negative_unate")
SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0, 8.0]
# state-change cells of the first grid and of the grid after round 1
FIRST = (math.sqrt(10.0 * 20.0), math.sqrt(2.0 * 4.0))
SECOND = (math.sqrt(5.0 * 10.0), math.sqrt(4.0 * 8.0))
THIRD = (math.sqrt(20.0 * 40.0), math.sqrt(1.0 * 2.0))


def smooth(slew, load):
    # linear in both axes, so that each bilinear interpolation is exact and no check point misses
    return (3.0 + 0.5 * slew + 2.0 * load) * 1e-12


def refinement_plan():
    arc = logic.Arc("Y", "A", "negative_unate", None, [STATE_ONLY])
    return SimpleNamespace(key="tt/R/INVx1_ASAP7_75t_R", cell="INVx1_ASAP7_75t_R", index_1=list(SLEWS),
                           index_2=list(LOADS), states=[STATE_ONLY], arcs=[arc], measured={}, checks=[], rounds=0)


def refine_with(monkeypatch, extra):
    """The rounds that run_arcs runs with a made-up runner, as (round, grid points, check points), and the plan."""
    rounds = []

    def run_round(plans, round_index, config, key, report, tally, grid_points, check_points):
        for item in plans:
            rounds.append((round_index, list(grid_points[item.key]), list(check_points[item.key])))
            for slew, load in grid_points[item.key] + check_points[item.key]:
                for state in item.states:
                    item.measured[(state, slew, load)] = {kind: smooth(slew, load)
                                                          for kind in characterise.TABLE_KINDS}

    monkeypatch.setattr(characterise, "run_round", run_round)
    item = refinement_plan()
    lines = []
    config = configs.Config(source="test", cells=["INVx1"], flavours=["R"], corners=["tt"])
    characterise.run_arcs([item], config, "key", lines.append, extra={item.key: extra})
    return rounds, item, lines


def test_smooth_tables_are_not_refined(monkeypatch):
    rounds, item, lines = refine_with(monkeypatch, [])
    assert [number for number, _, _ in rounds] == [0]
    assert (item.index_1, item.index_2, item.rounds, lines) == (SLEWS, LOADS, 0, [])


def test_playback_point_becomes_a_grid_line_in_both_axes(monkeypatch):
    rounds, item, lines = refine_with(monkeypatch, [[FIRST]])
    assert [number for number, _, _ in rounds] == [0, 1]
    slew, load = FIRST
    assert item.index_1 == sorted(SLEWS + [slew]) and item.index_2 == sorted(LOADS + [load])
    # round 1 runs the new nodes on both lines
    _, grid_points, _ = rounds[1]
    assert sorted(grid_points) == sorted({(slew, other) for other in item.index_2}
                                         | {(other, load) for other in item.index_1})
    assert item.rounds == 1
    assert lines == ["tt/R/INVx1_ASAP7_75t_R: 0 check points and 1 playback points miss, refining to a 5 by 5 grid "
                     "(round 1)"]


def test_second_round_point_joins_round_two_and_none_beyond(monkeypatch):
    rounds, item, _ = refine_with(monkeypatch, [[FIRST], [SECOND], [THIRD]])
    assert [number for number, _, _ in rounds] == [0, 1, 2]
    assert SECOND[0] not in {slew for slew, _ in rounds[1][1]}
    assert SECOND[0] in item.index_1 and SECOND[1] in item.index_2
    assert THIRD[0] not in item.index_1 and THIRD[1] not in item.index_2
    assert item.index_1 == sorted(SLEWS + [FIRST[0], SECOND[0]])
    assert item.index_2 == sorted(LOADS + [FIRST[1], SECOND[1]])
    assert item.rounds == 2


# the receiver model's own check slews and their refinement

def curve(slew):
    """A made-up second part that bends between 10 and 40 ps (fF): linear in between would read it wrong."""
    return 0.5 + 0.4 * (1.0 - math.exp(-slew / 15.0))


def measured_plan(index, checks, first=0.45, second=curve):
    """A plan with pin A in one state, each part measured at every slew of `index` and `checks`."""
    item = plan_with([STATE_LOW])
    item.ports = SimpleNamespace(inputs=["A"])
    item.key, item.netlist, item.references = "tt/R/XOR2xp5_ASAP7_75t_R", None, {}
    item.setting = SimpleNamespace(thresholds=RECEIVER_THRESHOLDS)
    item.receiver_index, item.receiver_checks = list(index), list(checks)
    item.receiver = {(STATE_LOW, slew, INDEX_2[0]): {
        receiver.RESULTS[edge]: [first * FEMTO, second(slew) * FEMTO] for edge in ("rise", "fall")}
        for slew in set(index) | set(checks)}
    return item


def test_receiver_checks_by_hand():
    # a second part of 0.90 and 1.10 fF at 10 and 40 ps reads 1.00 fF at 25 ps: just inside against 0.9901 fF
    # simulated, just past against 0.9900
    for simulated, passed in ((1.0 / 1.0099, True), (1.0 / 1.0101, False)):
        values = {10.0: 0.90, 25.0: simulated, 40.0: 1.10}
        item = measured_plan([10.0, 40.0], [25.0], second=lambda slew: values[slew])
        found = [check for check in characterise.receiver_checks(item) if check["part"] == 1]
        assert [(check["edge"], check["slew"]) for check in found] == [("rise", 25.0), ("fall", 25.0)]
        for check in found:
            assert check["written"] == pytest.approx(1.0)
            assert check["error_pct"] == pytest.approx(100.0 * (1.0 - simulated) / simulated)
            assert check["passed"] is passed
        # the flat first part passes
        assert all(check["passed"] and check["error_pct"] == pytest.approx(0.0)
                   for check in characterise.receiver_checks(item) if check["part"] == 0)


def test_receiver_check_on_a_node_is_not_judged():
    item = measured_plan([10.0, 20.0, 40.0], [20.0])
    assert characterise.receiver_checks(item) == []


def test_receiver_index_is_refined_where_a_check_misses(monkeypatch):
    asked = []

    def job(name, setting, cell, netlist, ports, state, references, slews, load):
        asked.append((name, list(slews)))
        return SimpleNamespace(name=name, state=state, slews=slews, load=load)

    def run_owned(owned, config, key, report, tally):
        for item, found in owned:
            for slew in found.slews:
                yield item, SimpleNamespace(state=found.state, slew=slew, load=found.load), {
                    receiver.RESULTS[edge]: [0.45 * FEMTO, curve(slew) * FEMTO] for edge in ("rise", "fall")}

    monkeypatch.setattr(receiver, "job", job)
    monkeypatch.setattr(characterise, "run_owned", run_owned)
    item = measured_plan([], [])
    item.receiver = {}
    item.shipped = liberty.Cell("XOR2xp5_ASAP7_75t_R", 0.13122, ["A", "B"], {"Y": "A ^ B"}, {}, [
        liberty.Arc("Y", "A", "non_unate", "combinational", None,
                    {"cell_rise": liberty.Table([5.0, 20.0, 80.0], [1.0, 2.0], [[1, 2], [3, 4], [5, 6]])})])
    lines = []
    characterise.run_receiver([item], None, "key", lines.append, None)

    # round 0 runs the shipped slews and the centres 10 and 40 ps, where the bend misses by more than 1%
    assert asked[0] == (f"{item.key}/receiver/r0/s0", [5.0, 10.0, 20.0, 40.0, 80.0])
    assert {5.0, 10.0, 20.0, 40.0, 80.0} <= set(item.receiver_index)
    assert 1 <= item.receiver_rounds <= characterise.RECEIVER_ROUNDS
    # each later round runs only the new centres
    for name, slews in asked[1:]:
        assert all(slew not in asked[0][1] for slew in slews), name
    assert len(asked) == item.receiver_rounds + 1
    assert lines and "refining its index" in lines[0]
    # every check that is not a node is judged again, and within half of 1% once refined
    checks = characterise.receiver_checks(item, characterise.RECEIVER_REFINE_PERCENT)
    assert {check["slew"] for check in checks} == set(item.receiver_checks) - set(item.receiver_index)
    assert all(check["passed"] for check in checks), [check for check in checks if not check["passed"]]
    assert characterise.RECEIVER_REFINE_PERCENT == pytest.approx(0.5)


def test_receiver_refinement_stops_after_its_rounds(monkeypatch):
    # a part of 0.5 fF at the shipped slews and 0.8 fF at every other never interpolates within 1%
    def jumpy(slew):
        return 0.5 if slew in (5.0, 20.0, 80.0) else 0.8

    monkeypatch.setattr(receiver, "job", lambda name, setting, cell, netlist, ports, state, references, slews, load:
                        SimpleNamespace(name=name, state=state, slews=slews, load=load))
    monkeypatch.setattr(characterise, "run_owned", lambda owned, config, key, report, tally: (
        (item, SimpleNamespace(state=found.state, slew=slew, load=found.load),
         {receiver.RESULTS[edge]: [0.45 * FEMTO, jumpy(slew) * FEMTO] for edge in ("rise", "fall")})
        for item, found in owned for slew in found.slews))
    item = measured_plan([], [])
    item.receiver = {}
    item.shipped = liberty.Cell("XOR2xp5_ASAP7_75t_R", 0.13122, ["A", "B"], {"Y": "A ^ B"}, {}, [
        liberty.Arc("Y", "A", "non_unate", "combinational", None,
                    {"cell_rise": liberty.Table([5.0, 20.0, 80.0], [1.0, 2.0], [[1, 2], [3, 4], [5, 6]])})])
    characterise.run_receiver([item], None, "key", lambda line: None, None, rounds=1)
    assert item.receiver_rounds == 1
    assert not all(check["passed"] for check in characterise.receiver_checks(item))


# the delay-matched pin capacitance

def matched_plan(low, high):
    """Pin A matched in two states at (rise, fall) fF `low` and `high`, pin B in one state."""
    item = plan_with([STATE_LOW, STATE_HIGH, STATE_B])
    item.pincap = {}
    for state, values in ((STATE_LOW, low), (STATE_HIGH, high), (STATE_B, (0.31, 0.29))):
        for edge, value in zip(("rise", "fall"), values):
            item.pincap[(state, edge)] = {"capacitance": value * FEMTO, "error_percent": 0.05}
    return item


@pytest.mark.parametrize("low, high", [((0.52, 0.71), (0.63, 0.48)), ((0.63, 0.48), (0.52, 0.71))])
def test_matched_capacitance_is_the_largest_over_states(low, high):
    found = characterise.matched_capacitances(matched_plan(low, high))
    assert list(found) == ["A", "B"]
    assert found["A"] == pytest.approx((0.63, 0.71), rel=1e-12)
    assert found["B"] == pytest.approx((0.31, 0.29), rel=1e-12)


@pytest.mark.parametrize("state, edge", [(STATE_HIGH, "fall"), (STATE_LOW, "rise"), (STATE_B, "rise")])
@pytest.mark.parametrize("value", ["no entry", None, math.nan, -0.5e-15, 0.0, True, "0.5e-15"])
def test_missing_or_garbled_matched_capacitance_fails_with_the_pin(state, edge, value):
    item = matched_plan((0.52, 0.71), (0.63, 0.48))
    if value == "no entry":
        del item.pincap[(state, edge)]
    else:
        item.pincap[(state, edge)]["capacitance"] = value
    message = re.escape(f"XOR2xp5_ASAP7_75t_R: pin {state.pin} state {state.label()} has ")
    with pytest.raises(characterise.CharacteriseError, match=message + f"(no|the) {edge} matched capacitance"):
        characterise.matched_capacitances(item)


def test_pin_capacitance_decks_have_their_own_definition(monkeypatch, tmp_path):
    config = configs.load(ROOT / "config" / "sample.toml")
    kinds = ("arcs", "capacitance", "receiver", "pincap")
    keys = {kind: characterise.digest(config, [], kind) for kind in kinds}
    assert len(set(keys.values())) == len(kinds)

    # a changed pincap.py reruns its own decks only
    copy = tmp_path / "pincap.py"
    copy.write_text(Path(pincap.__file__).read_text() + "\n# changed\n")
    monkeypatch.setattr(pincap, "__file__", str(copy))
    changed = {kind: characterise.digest(config, [], kind) for kind in kinds}
    assert changed["pincap"] != keys["pincap"]
    assert {kind: changed[kind] for kind in kinds[:3]} == {kind: keys[kind] for kind in kinds[:3]}


KIT = Path(os.environ["PDK_ROOT"]) / "asap7"
PS = 1e-12
PINCAP_CONFIG = configs.Config(source="test", cells=["NAND2xp5"], flavours=["R"], corners=["tt"], workers=1)


def pincap_setting():
    shape = arcs.Shape((0.0, 0.5, 1.0), (0.0, 0.5, 1.0))
    return arcs.Setting("tt", "R", 0.7, 25.0, KIT / "models/ngspice/7nm_TT.pm", KIT / "models/osdi/bsimcmg.osdi",
                        shape, RECEIVER_THRESHOLDS, 0.01, 500)


def shipped_inverter():
    tables_of = {kind: table([[6.0, 9.0], [8.0, 11.0]]) for kind in characterise.TABLE_KINDS}
    return liberty.Cell("INVx1_ASAP7_75t_R", 0.04374, ["A"], {"Y": "!A"}, {},
                        [liberty.Arc("Y", "A", "negative_unate", "combinational", None, tables_of)])


DRIVERS = {("tt", "R"): (pincap.Part("INVx1_ASAP7_75t_R", Path("INVx1_ASAP7_75t_R.sp"), ["VSS", "VDD", "A", "Y"],
                                     ["A"], ["Y"]), shipped_inverter())}


# the driver's transition at fan-out one

def fanout_runs(monkeypatch, falling, rising):
    """Made-up INVx1 output transitions (ps) as functions of the input transition; the slews of each round."""
    rounds = []

    def run_jobs(jobs, **options):
        rounds.append([dict(job.slews) for job in jobs])
        results = {}
        for job in jobs:
            results[job.name] = {}
            for point in job.points:
                slew = point.params["slew"] / PS
                # a rising input gives a falling output
                if point.params["toggle_a"] > 0:
                    results[job.name][point.index] = {"fanout_fall": falling(slew) * PS, "delay": 5 * PS}
                else:
                    results[job.name][point.index] = {"fanout_rise": rising(slew) * PS, "delay": 6 * PS}
        return results

    monkeypatch.setattr(spice, "run_jobs", run_jobs)
    return rounds


def test_fanout_converges_with_each_edge_feeding_its_own(monkeypatch):
    # falling output 8 + s/4 of a rising input s, rising output 10 + 0.3 s of a falling one
    rounds = fanout_runs(monkeypatch, lambda slew: 8.0 + 0.25 * slew, lambda slew: 10.0 + 0.3 * slew)
    plans = [SimpleNamespace(setting=pincap_setting()), SimpleNamespace(setting=pincap_setting())]
    found = characterise.run_fanout(plans, DRIVERS, PINCAP_CONFIG, "key", None, None)

    # one deck per corner and flavour a round; the fourth round agrees on the fall (0.075 ps) but not on the
    # rise (0.1575 ps), the fifth on both (0.0394 and 0.0225 ps)
    assert [len(jobs) for jobs in rounds] == [1] * 5
    expected = [(20.0, 20.0), (16.0, 13.0), (13.9, 12.0), (13.6, 11.475), (13.4425, 11.4)]
    assert [(jobs[0]["rise"], jobs[0]["fall"]) for jobs in rounds] == [pytest.approx(pair, rel=1e-12)
                                                                      for pair in expected]
    assert list(found) == [("tt", "R")]
    assert found[("tt", "R")] == pytest.approx({"rise": 13.4425, "fall": 11.4, "rounds": 5}, rel=1e-12)


@pytest.mark.parametrize("step, rounds_taken", [(0.099, 1), (0.101, None)])
def test_fanout_just_inside_and_past_the_tolerance(monkeypatch, step, rounds_taken):
    rounds = fanout_runs(monkeypatch, lambda slew: slew + step, lambda slew: slew + step)
    plans = [SimpleNamespace(setting=pincap_setting())]
    if rounds_taken is None:
        message = ("INVx1 at tt R: the input and output transitions at fan-out one did not agree within 0.1 ps in "
                   "8 rounds")
        with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
            characterise.run_fanout(plans, DRIVERS, PINCAP_CONFIG, "key", None, None)
        assert len(rounds) == pincap.FANOUT_ROUNDS
    else:
        found = characterise.run_fanout(plans, DRIVERS, PINCAP_CONFIG, "key", None, None)
        assert found[("tt", "R")] == {"rise": 20.0, "fall": 20.0, "rounds": rounds_taken}
        assert len(rounds) == rounds_taken


# the capacitor sweeps

FANOUT = {("tt", "R"): {"rise": 11.0, "fall": 13.0, "rounds": 4}}
CENTRES = {"rise": 0.40, "fall": 0.36}


def pincap_plan(centres=CENTRES):
    """NAND2xp5 through pin B with A high, its sweeps centred on `centres` (fF) by edge."""
    reference = logic.Reference(shipped_inverter().arcs, "made-up B->Y")
    charge = {capacitance.CAPACITANCES[edge]: value * FEMTO for edge, value in centres.items()}
    return SimpleNamespace(key="tt/R/NAND2xp5_ASAP7_75t_R", cell="NAND2xp5_ASAP7_75t_R", setting=pincap_setting(),
                           netlist=Path("NAND2xp5_ASAP7_75t_R.sp"),
                           ports=netlist.Ports(["VSS", "VDD", "A", "B", "Y"], ["A", "B"], ["Y"]), states=[STATE_B],
                           references={STATE_B: reference}, index_2=INDEX_2,
                           capacitance={(STATE_B, capacitance.SLEW_PS, INDEX_2[0]): charge}, pincap={})


def pincap_runs(monkeypatch, sweep_of):
    """`sweep_of(job)` gives the pin's own arrival and the sweep's arrivals (s); the jobs of each round by edge."""
    rounds = []

    def run_jobs(jobs, **options):
        rounds.append({job.direction: job for job in jobs})
        results = {}
        for job in jobs:
            arrival, arrivals = sweep_of(job)
            results[job.name] = {0: {"arrival": arrival, "arrivals": arrivals, "capacitors": list(job.capacitors)}}
        return results

    monkeypatch.setattr(spice, "run_jobs", run_jobs)
    return rounds


def root_arrival(capacitor):
    return 10 * PS + 20 * PS * math.sqrt(capacitor / FEMTO)


def root_sweeps(targets):
    """Arrivals that grow with the root of the capacitor, the pin's own that of targets[edge] (F).

    The capacitor is then a parabola in the arrival, so the match's parabolas are exact and its error estimate
    is the error of its linear value.
    """
    return lambda job: (root_arrival(targets[job.direction]), [root_arrival(value) for value in job.capacitors])


def above_linear(low, high, target):
    """How far (F) the linear value between `low` and `high` lies above `target` on root arrivals."""
    # with a, b and s the roots in fF, the linear value is a^2 + (s - a)(a + b), and s^2 less than that
    a, b, s = (math.sqrt(value / FEMTO) for value in (low, high, target))
    return (s - a) * (b - s) * FEMTO


def target_with_error(low, high, share):
    """The capacitor (F) between `low` and `high` whose linear match lies `share` of itself above it."""
    # u = s - a solves u (b - a - u) = share (a^2 + u (a + b))
    a, b = math.sqrt(low / FEMTO), math.sqrt(high / FEMTO)
    width = b - a - share * (a + b)
    return (a + (width - math.sqrt(width ** 2 - 4 * share * a * a)) / 2) ** 2 * FEMTO


def test_match_above_its_bound_is_swept_again_across_its_bracket(monkeypatch):
    first = {edge: pincap.sweep(centre * FEMTO) for edge, centre in CENTRES.items()}
    # in the fifth interval of each first sweep, the rise 0.101% off and the fall 0.099%
    targets = {"rise": target_with_error(first["rise"][4], first["rise"][5], 0.00101),
               "fall": target_with_error(first["fall"][4], first["fall"][5], 0.00099)}
    rounds = pincap_runs(monkeypatch, root_sweeps(targets))
    item = pincap_plan()
    characterise.run_pincap([item], DRIVERS, FANOUT, PINCAP_CONFIG, "key", None, None)

    assert [sorted(jobs) for jobs in rounds] == [["fall", "rise"], ["rise"]]
    assert rounds[0]["rise"].capacitors == first["rise"]
    assert rounds[0]["fall"].capacitors == first["fall"]
    second = rounds[1]["rise"].capacitors
    assert second == pincap.across((first["rise"][4], first["rise"][5]))
    assert rounds[1]["rise"].name == "tt/R/NAND2xp5_ASAP7_75t_R/pincap/r1/s0/rise"

    fall = item.pincap[(STATE_B, "fall")]
    assert fall["rounds"] == 1
    assert fall["error_percent"] == pytest.approx(0.099, rel=1e-6)
    assert fall["capacitance"] == pytest.approx(
        targets["fall"] + above_linear(first["fall"][4], first["fall"][5], targets["fall"]), rel=1e-12, abs=0)
    rise = item.pincap[(STATE_B, "rise")]
    assert rise["rounds"] == 2
    low = max(number for number in range(8) if second[number] <= targets["rise"])
    above = above_linear(second[low], second[low + 1], targets["rise"])
    assert rise["capacitance"] == pytest.approx(targets["rise"] + above, rel=1e-12, abs=0)
    assert rise["error_percent"] == pytest.approx(100.0 * above / (targets["rise"] + above), rel=1e-6)


def test_driver_input_takes_the_fanout_transition_of_the_other_edge(monkeypatch):
    # each pin's own arrival on the centre of its sweep
    rounds = pincap_runs(monkeypatch, root_sweeps({edge: value * FEMTO for edge, value in CENTRES.items()}))
    item = pincap_plan()
    characterise.run_pincap([item], DRIVERS, FANOUT, PINCAP_CONFIG, "key", None, None)
    assert len(rounds) == 1

    # the pin rises while the driver's input falls, at the falling transition of fan-out one
    rising, falling = rounds[0]["rise"].points[0], rounds[0]["fall"].points[0]
    assert (rounds[0]["rise"].slew, rising.params["base_a"], rising.params["toggle_a"]) == (13.0, 1.0, -1.0)
    assert rising.params["slew"] == pytest.approx(13.0 * PS, rel=1e-12, abs=0)
    assert (rounds[0]["fall"].slew, falling.params["base_a"], falling.params["toggle_a"]) == (11.0, 0.0, 1.0)
    assert falling.params["slew"] == pytest.approx(11.0 * PS, rel=1e-12, abs=0)
    for edge in ("rise", "fall"):
        assert item.pincap[(STATE_B, edge)]["slew"] == FANOUT[("tt", "R")][pincap.OTHER[edge]]
        assert item.pincap[(STATE_B, edge)]["capacitance"] == pytest.approx(CENTRES[edge] * FEMTO, rel=1e-12, abs=0)


def kinked(job):
    # so bent that no bracket reaches 0.1%: the three rounds estimate about 119%, 12% and 1.5%
    return 17.5 * PS, [value * PS for value in (1, 2, 3, 4, 5, 30, 31, 32, 33)]


def test_match_above_its_bound_after_the_last_sweep_fails_with_the_pin(monkeypatch):
    rounds = pincap_runs(monkeypatch, kinked)
    message = ("tt/R/NAND2xp5_ASAP7_75t_R pin B B->Y when A rise: the matched capacitor's interpolation error "
               "stayed above 0.1% after 3 sweeps")
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.run_pincap([pincap_plan()], DRIVERS, FANOUT, PINCAP_CONFIG, "key", None, None)
    assert len(rounds) == pincap.MATCH_ROUNDS
    # arrivals 5 and 30 ps bracket 17.5 ps in every round
    for before, after in zip(rounds, rounds[1:]):
        for edge, job in after.items():
            assert job.capacitors == pincap.across((before[edge].capacitors[4], before[edge].capacitors[5]))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("end, shift", [(0, -0.001), (-1, 0.001)])
def test_arrival_outside_the_sweep_fails_with_the_pin(monkeypatch, edge, end, shift):
    def sweep_of(job):
        arrivals = [root_arrival(value) for value in job.capacitors]
        if job.direction == edge:
            return arrivals[end] + shift * PS, arrivals
        return arrivals[4], arrivals

    pincap_runs(monkeypatch, sweep_of)
    message = f"tt/R/NAND2xp5_ASAP7_75t_R pin B B->Y when A {edge}: its own arrival"
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message) + ".* lies outside the sweep"):
        characterise.run_pincap([pincap_plan()], DRIVERS, FANOUT, PINCAP_CONFIG, "key", None, None)


@pytest.mark.parametrize("value", ["no entry", None, math.nan, 0.0, True])
def test_sweep_without_a_centre_fails_with_the_pin(monkeypatch, value):
    rounds = pincap_runs(monkeypatch, kinked)
    item = pincap_plan()
    charge = item.capacitance[(STATE_B, capacitance.SLEW_PS, INDEX_2[0])]
    if value == "no entry":
        del charge["fall_capacitance"]
    else:
        charge["fall_capacitance"] = value
    message = "NAND2xp5_ASAP7_75t_R: pin B state B->Y when A has no fall capacitance at 1 ps to centre its sweep on"
    with pytest.raises(characterise.CharacteriseError, match=re.escape(message)):
        characterise.run_pincap([item], DRIVERS, FANOUT, PINCAP_CONFIG, "key", None, None)
    assert rounds == []
