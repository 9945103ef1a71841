import json

import pytest

from baselinedrift import characterise, cli, config, liberty
from baselinedrift.characterise import CharacteriseError

SMALL = "tests/cases/liberty/small.lib"
SLEWS = [5.0, 20.0]
LOADS = [1.0, 4.0]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def inverter(name):
    tables = {kind: liberty.Table(SLEWS, LOADS, [[1.0 + index, 2.0 + index], [3.0 + index, 5.0 + index]])
              for index, kind in enumerate(TABLES)}
    pins = [liberty.PinModel("A", "input", 0.6, 0.6, 0.55), liberty.PinModel("Y", "output", function="!A")]
    arcs = [liberty.ArcModel("Y", "A", "negative_unate", None, tables)]
    return liberty.CellModel(name, 0.04374, pins, arcs, f"delay_{name}", SLEWS, LOADS)


def build(tmp_path, cells, results):
    """A build folder with per-cell libraries and check results, and a configuration naming `cells`."""
    source = tmp_path / "case.toml"
    source.write_text(f'[library]\ncells = {json.dumps(cells)}\nflavours = ["R"]\ncorners = ["tt"]\n'
                      f'[run]\nbuild_dir = "{tmp_path / "build"}"\n')
    header = liberty.header(liberty.read(SMALL), SMALL)
    for base, (passed, written) in results.items():
        cell = f"{base}_ASAP7_75t_R"
        summary = tmp_path / "build" / "checks" / "tt" / "R" / f"{cell}.json"
        summary.parent.mkdir(parents=True, exist_ok=True)
        summary.write_text(json.dumps({"cell": cell, "passed": passed}))
        if written:
            liberty.write_library(tmp_path / "build" / "cells" / "tt" / "R" / f"{cell}.lib", "baselinedrift_R_tt",
                                  header, [inverter(cell)])
    return config.load(source)


def merged_cells(tmp_path):
    out = tmp_path / "merged.lib"
    status = cli.main(["merge", "--config", str(tmp_path / "case.toml"), "--corner", "tt", "--flavour", "R",
                       "--name", "baselinedrift_R_tt", "--out", str(out)])
    assert status == 0
    return [group.args[0] for group in liberty.read(out).all("cell")]


def test_dropped_cell_is_absent_from_the_merged_library(tmp_path):
    # BUFx8 passed in an earlier run and its file is still in the build, but the configuration dropped it
    build(tmp_path, ["INVx1", "NAND2xp5"], {"INVx1": (True, True), "NAND2xp5": (True, True), "BUFx8": (True, True)})
    assert merged_cells(tmp_path) == ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


def test_cell_that_missed_is_left_out(tmp_path):
    build(tmp_path, ["NAND2xp5", "INVx1"], {"INVx1": (True, True), "NAND2xp5": (False, False)})
    assert merged_cells(tmp_path) == ["INVx1_ASAP7_75t_R"]


def test_merge_order_is_by_name_whatever_the_configuration_order(tmp_path):
    build(tmp_path, ["NAND2xp5", "INVx1"], {"INVx1": (True, True), "NAND2xp5": (True, True)})
    assert merged_cells(tmp_path) == ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


def test_passed_cell_without_its_library_fails(tmp_path):
    setup = build(tmp_path, ["INVx1"], {"INVx1": (True, False)})
    with pytest.raises(CharacteriseError, match="passed its checks but .* is missing"):
        characterise.written_cells(setup, "tt", "R", {})


def test_cell_without_check_results_fails(tmp_path):
    setup = build(tmp_path, ["INVx1", "NAND2xp5"], {"INVx1": (True, True)})
    with pytest.raises(CharacteriseError, match="no check results for NAND2xp5_ASAP7_75t_R"):
        characterise.written_cells(setup, "tt", "R", {})


@pytest.mark.parametrize("text", ["{", '{"cell": "INVx1_ASAP7_75t_R"}', '{"passed": "yes"}', "[]"])
def test_garbled_check_results_fail(tmp_path, text):
    setup = build(tmp_path, ["INVx1"], {"INVx1": (True, True)})
    (tmp_path / "build" / "checks" / "tt" / "R" / "INVx1_ASAP7_75t_R.json").write_text(text)
    with pytest.raises(CharacteriseError, match="garbled check results|'passed' is"):
        characterise.written_cells(setup, "tt", "R", {})


def test_merge_of_an_unlisted_corner_fails(tmp_path, capsys):
    build(tmp_path, ["INVx1"], {"INVx1": (True, True)})
    status = cli.main(["merge", "--config", str(tmp_path / "case.toml"), "--corner", "ss", "--flavour", "R",
                       "--name", "baselinedrift_R_ss", "--out", str(tmp_path / "merged.lib")])
    assert status == 1 and "does not list corner ss" in capsys.readouterr().err
