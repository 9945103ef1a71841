from pathlib import Path
from types import SimpleNamespace

import pytest

from baselinedrift import characterise, config as configs, liberty, logic, netlist, tables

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


@pytest.mark.parametrize("formats", [(), ("nldm",), ("liberty", "verilog")])
def test_unknown_format_is_refused(formats):
    config = configs.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]}}, "case")
    with pytest.raises(characterise.CharacteriseError, match="each must be one of liberty, ecsm"):
        characterise.run(config, None, formats=formats)
