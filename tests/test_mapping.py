import json
from collections import Counter
from pathlib import Path

import pytest

from baselinedrift import mapping

LIBRARY = Path("baselinedrift_R_tt.lib")


def test_foreign_cell_fails():
    counts = Counter({"NAND2xp5_ASAP7_75t_R": 12, "nokit_xor2": 8})
    problems = mapping.check(counts, {"NAND2xp5_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"}, LIBRARY)
    assert problems == ["nokit_xor2 (8) is not a cell of baselinedrift_R_tt.lib"]


def test_internal_cell_fails():
    counts = Counter({"NAND2xp5_ASAP7_75t_R": 12, "$_XOR_": 8})
    assert len(mapping.check(counts, {"NAND2xp5_ASAP7_75t_R"}, LIBRARY)) == 1


def test_empty_mapping_fails():
    assert mapping.check(Counter(), {"NAND2xp5_ASAP7_75t_R"}, LIBRARY) == ["the mapped adder has no cell"]


def test_library_cells_pass():
    counts = Counter({"NAND2xp5_ASAP7_75t_R": 12, "XOR2xp5_ASAP7_75t_R": 8})
    assert mapping.check(counts, {"NAND2xp5_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"}, LIBRARY) == []


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(mapping.MappingError):
        mapping.mapped_cells(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(mapping.MappingError):
        mapping.mapped_cells(tmp_path / "garbled.json")
    (tmp_path / "other.json").write_text(json.dumps({"modules": {"other": {"cells": {}}}}))
    with pytest.raises(mapping.MappingError, match="adder4"):
        mapping.mapped_cells(tmp_path / "other.json")


def test_missing_library_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="does not exist"):
        mapping.main(tmp_path / "nokit.lib", tmp_path)
