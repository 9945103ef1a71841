import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from baselinedrift import (capacitance, characterise, config as configs, liberty, logic, measure, netlist, receiver,
                           tables)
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
