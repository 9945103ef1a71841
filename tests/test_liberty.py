"""Tests of the Liberty reader, writer and merge."""

import itertools
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from baselinedrift.liberty import (
    ArcModel, CellModel, LibertyError, PinModel, Receiver, Table,
    cell, cell_text, equivalent, expression, header, header_text, merge, numbers, parse, read, read_text,
    write_library,
)

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
SIMPLE_TT = "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
FOUR_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def shipped(name: str) -> Path:
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "lib" / "NLDM" / name


def same(a: str, b: str, variables: str) -> bool:
    return equivalent(expression(a), expression(b), variables.split())


# Reader on our own small library

def test_small_syntax():
    library = read(SMALL)
    assert library.kind == "library" and library.args == ["small_test"]
    assert library.attribute("capacitive_load_unit") == ["1", "ff"]
    assert library.attribute("time_unit") == "1ps"
    assert library.attribute("no_such_attribute") is None
    assert [group.args for group in library.all("cell")] == [["NAND2_T"], ["XOR2_T"]]
    assert library.all("operating_conditions")[0].args == ["PVT_0P7V_25C"]

    nand = library.all("cell")[0]
    assert nand.line == 70
    leakage = nand.all("leakage_power")[0]
    assert leakage.args == [] and leakage.attribute("when") == "A B"

    # continued values
    waveform = library.all("normalized_driver_waveform")[0]
    assert waveform.attribute("values") == ["0, 6.25, 12.5", "0, 25, 50"]


def test_small_header():
    result = header(read(SMALL), str(SMALL))
    assert result.library == "small_test"
    assert result.time_unit == "1ps"
    assert result.capacitive_load_unit == (1.0, "ff")
    assert (result.voltage_unit, result.current_unit) == ("1V", "1mA")
    assert (result.pulling_resistance_unit, result.leakage_power_unit) == ("1kohm", "1pW")
    assert result.thresholds == {
        "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 45,
        "output_threshold_pct_rise": 55, "output_threshold_pct_fall": 50,
        "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 15,
        "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 85,
    }
    assert result.slew_derate == 0.5
    assert (result.nom_voltage, result.nom_temperature, result.nom_process) == (0.7, 25, 1)
    assert result.voltage_map == [("VDD", 0.7), ("VSS", 0.0)]
    assert result.driver_waveform.slews == [10, 40]
    assert result.driver_waveform.voltages == [0, 0.5, 1]
    assert result.driver_waveform.times == [[0, 6.25, 12.5], [0, 25, 50]]


def test_small_cells():
    library = read(SMALL)
    nand = cell(library, "NAND2_T", str(SMALL))
    assert nand.area == 0.0875
    assert nand.inputs == ["A", "B"]
    assert nand.outputs == {"Y": "!(A * B)"}
    assert nand.capacitance == {"A": 0.61, "B": 0.64}
    assert [(arc.related_pin, arc.timing_sense, arc.timing_type, arc.when) for arc in nand.arcs] == [
        ("A", "negative_unate", "combinational", None),
        ("B", "negative_unate", "combinational", None),
    ]
    first = nand.arcs[0].tables
    assert list(first) == list(FOUR_TABLES)
    assert first["cell_rise"] == Table([10, 40], [1, 2, 4], [[5.1, 7.3, 11.9], [8.2, 10.4, 15.6]])
    assert first["fall_transition"].values == [[5.3, 8.1, 14.4], [8.6, 11.2, 17.9]]

    # indices from the template when the table has none
    second = nand.arcs[1].tables
    assert list(second) == ["cell_rise", "cell_fall"]
    assert second["cell_fall"] == Table([10, 40], [1, 2, 4], [[4.9, 6.8, 10.5], [8.1, 9.7, 14.2]])

    xor = cell(library, "XOR2_T", str(SMALL))
    assert xor.area == 0.13122
    assert xor.capacitance == {"A": 0.92}
    assert [(arc.timing_sense, arc.when) for arc in xor.arcs] == [("positive_unate", "!B"), ("non_unate", None)]
    assert xor.arcs[1].tables["cell_fall"].values == [[8.5, 11, 16.5], [12.5, 15, 21]]


def test_cell_text_and_header_text():
    text = SMALL.read_text()
    cut = cell_text(text, "XOR2_T")
    assert cut.startswith('cell ("XOR2_T") {') and cut.endswith("}")

    # tables that lean on a template need the header beside the cut
    with pytest.raises(LibertyError, match="cut:18: cell_rise has no index_1"):
        cell(parse(cut), "XOR2_T", "cut")
    joined = parse(header_text(text).rstrip()[:-1] + cut + "\n}\n")
    assert cell(joined, "XOR2_T", "joined") == cell(read(SMALL), "XOR2_T", str(SMALL))
    assert cell_text(text, "NAND2") is None
    assert cell_text(text, "ABSENT_T") is None

    top = parse(header_text(text))
    assert top.all("cell") == []
    assert header(top, "head") == header(read(SMALL), str(SMALL))


# Garbled input

@pytest.mark.parametrize("name, line, words", [
    ("unbalanced.lib", 12, "not closed"),
    ("extra_brace.lib", 7, "closes no open group"),
    ("missing_semicolon.lib", 3, "missing ';'"),
    ("missing_semicolon_inline.lib", 4, "missing ';'"),
])
def test_garbled_syntax_names_line(name, line, words):
    with pytest.raises(LibertyError, match=rf"{name}:{line}: .*{words}"):
        read(CASES / name)


def test_short_values_row_names_line():
    library = read(CASES / "short_row.lib")
    with pytest.raises(LibertyError, match=r"short_row.lib:14: .*row 2 has 2 values"):
        cell(library, "INV_T", str(CASES / "short_row.lib"))


def test_area_without_semicolon_at_line_end():
    # as in the kit's INVBUF files
    library = read(CASES / "area_without_semicolon.lib")
    assert cell(library, "INV_T", "case").area == 0.0729


@pytest.mark.parametrize("text", [
    "",
    "/* only a comment */",
    "library (x) { } library (y) { }",
    'library (x) { a : "open; }',
    "library (x) { /* open }",
    "library (x) { a : b \\ c; }",
    "library (x) { a (b c); }",
    "library (x) { a : ; }",
])
def test_garbled_text(text):
    with pytest.raises(LibertyError):
        parse(text)


def test_missing_file_named():
    with pytest.raises(LibertyError, match="absent.lib"):
        read(CASES / "absent.lib")
    with pytest.raises(LibertyError, match="absent.lib.gz"):
        read(CASES / "absent.lib.gz")


def test_numbers():
    assert numbers("5, 10,20 ") == [5.0, 10.0, 20.0]
    assert numbers(["1, 2", "3"]) == [1.0, 2.0, 3.0]
    for garbled in ["", "5, , 10", "5 10", "5,", "x", "nan", "1e400", []]:
        with pytest.raises(LibertyError):
            numbers(garbled)


def test_table_shape_and_order():
    Table([1, 2], [3], [[1], [2]])
    with pytest.raises(LibertyError):
        Table([1, 2], [3], [[1]])
    with pytest.raises(LibertyError):
        Table([1, 2], [3, 4], [[1, 2], [3]])
    with pytest.raises(LibertyError):
        Table([2, 2], [3], [[1], [2]])
    with pytest.raises(LibertyError):
        Table([1, 2], [], [[], []])


def test_header_without_slew_derate():
    text = SMALL.read_text().replace("  slew_derate_from_library : 0.5;\n", "")
    with pytest.raises(LibertyError, match="slew_derate_from_library") as error:
        header(parse(text, "cut.lib"), "cut.lib")
    assert "cut.lib" in str(error.value)


def test_header_with_garbled_number():
    text = SMALL.read_text().replace("nom_voltage : 0.7;", "nom_voltage : 0.7V;")
    with pytest.raises(LibertyError, match="nom_voltage"):
        header(parse(text), "garbled")


def test_driver_waveforms_must_agree():
    text = SMALL.read_text()
    changed = text.replace('values ("0, 6.25, 12.5", "0, 25, 50");', 'values ("0, 6.25, 12.5", "0, 25, 51");')
    assert changed != text
    with pytest.raises(LibertyError, match="normalized_driver_waveform differs"):
        header(parse(changed, "waveform.lib"), "waveform.lib")


def test_absent_cell_named():
    with pytest.raises(LibertyError, match="NOR9_T"):
        cell(read(SMALL), "NOR9_T", str(SMALL))


# Boolean expressions

def test_expression_forms():
    assert same("(A * !B) + (!A * B)", "A ^ B", "A B")
    assert same("!(A B + C)", "!((A * B) + C)", "A B C")
    assert not same("!(A B + C)", "!(A * (B + C))", "A B C")
    assert same("A'", "!A", "A")
    assert same("(A + B)'", "!(A | B)", "A B")
    assert same("A & B | C", "(A * B) + C", "A B C")
    assert same("(!A * !B * !C)", "!(A + B + C)", "A B C")
    assert not same("A * B", "A + B", "A B")
    assert expression("A1 * (B2 + C)").variables() == {"A1", "B2", "C"}


def test_expression_precedence():
    assert same("A ^ B * C", "(A ^ B) * C", "A B C")
    assert not same("A ^ B * C", "A ^ (B * C)", "A B C")
    assert same("A * B ^ C", "A * (B ^ C)", "A B C")
    assert same("A * B + C", "(A * B) + C", "A B C")
    assert not same("A * B + C", "A * (B + C)", "A B C")
    assert same("A + B * C", "A + (B * C)", "A B C")
    assert same("A + B ^ C", "A + (B ^ C)", "A B C")
    assert not same("A + B ^ C", "(A + B) ^ C", "A B C")
    assert same("!A * B", "(!A) * B", "A B")
    assert not same("!A * B", "!(A * B)", "A B")


def test_expression_constants():
    assert expression("1").evaluate({}) is True
    assert expression("A * 0").evaluate({"A": True}) is False
    assert expression("A + 1").evaluate({"A": False}) is True


@pytest.mark.parametrize("text", ["(A * B", "A $ B", "", "   ", "A +", "A B)", "* A", "10", "A 2"])
def test_expression_garbled(text):
    with pytest.raises(LibertyError):
        expression(text)


def test_expression_missing_variable():
    with pytest.raises(LibertyError, match="B"):
        expression("A * B").evaluate({"A": False})
    with pytest.raises(LibertyError, match="C"):
        equivalent(expression("A * C"), expression("A"), ["A"])


# Shipped ASAP7 library

def test_shipped_header():
    path = shipped(SIMPLE_TT)
    result = header(parse(header_text(read_text(path)), str(path)), str(path))
    assert result.time_unit == "1ps"
    assert result.capacitive_load_unit == (1, "ff")
    for edge in ("rise", "fall"):
        assert result.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert result.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert result.thresholds[f"slew_lower_threshold_pct_{edge}"] == 10
        assert result.thresholds[f"slew_upper_threshold_pct_{edge}"] == 90
    assert result.slew_derate == 1
    assert result.nom_voltage == 0.7
    assert result.nom_temperature == 25

    waveform = result.driver_waveform
    assert len(waveform.times) == len(waveform.slews) == 7
    for slew, times in zip(waveform.slews, waveform.times):
        low, high = np.interp([0.1, 0.9], waveform.voltages, times)
        assert high - low == pytest.approx(slew, rel=1e-9)


def test_shipped_nor3():
    path = shipped(SIMPLE_TT)
    name = "NOR3x1_ASAP7_75t_R"
    result = cell(parse(cell_text(read_text(path), name), str(path)), name, str(path))
    assert result.area == 0.16038
    assert result.inputs == ["A", "B", "C"]
    assert len(result.arcs) == 3
    assert all(arc.timing_sense == "negative_unate" and arc.when is None for arc in result.arcs)
    assert sorted(arc.related_pin for arc in result.arcs) == ["A", "B", "C"]
    assert same(result.outputs["Y"], "!(A + B + C)", "A B C")
    assert all(list(arc.tables) == list(FOUR_TABLES) for arc in result.arcs)
    assert result.arcs[0].tables["cell_rise"].index_2[-1] == 46.08


def test_shipped_whole_file_matches_cut():
    path = shipped(SIMPLE_TT)
    text = read_text(path)
    library = parse(text, str(path))
    name = "NOR3x1_ASAP7_75t_R"
    assert cell(library, name, str(path)) == cell(parse(cell_text(text, name)), name, str(path))
    assert header(library, str(path)) == header(parse(header_text(text)), str(path))


def test_shipped_invbuf_area_lines():
    # the INVBUF files end their area lines without ';'
    path = shipped("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
    library = read(path)
    inverter = cell(library, "INVx1_ASAP7_75t_R", str(path))
    buffer = cell(library, "BUFx8_ASAP7_75t_R", str(path))
    assert (inverter.area, buffer.area) == (0.04374, 0.17496)
    assert [(arc.related_pin, arc.timing_sense) for arc in inverter.arcs] == [("A", "negative_unate")]
    assert [(arc.related_pin, arc.timing_sense) for arc in buffer.arcs] == [("A", "positive_unate")]
    assert same(inverter.outputs["Y"], "!A", "A") and same(buffer.outputs["Y"], "A", "A")


# Writer

SLEWS = [5.0, 17.5, 80.0]
LOADS = [0.72, 5.76, 46.08]


def grid_table(offset: float, slews=SLEWS, loads=LOADS) -> Table:
    # corners all differ, and digits beyond what "%.6g" keeps
    values = [[offset + 3.3 * row + 7.123456789 * column + 0.0001 * row * column
               for column in range(len(loads))] for row in range(len(slews))]
    return Table(list(slews), list(loads), values)


def nand_model(name="NAND2_W", template="grid_3x3", slews=SLEWS, loads=LOADS) -> CellModel:
    pins = [
        PinModel("A", "input", 0.62, 0.61, 0.62, max_transition=slews[-1]),
        PinModel("B", "input", 0.66, 0.66, 0.64, max_transition=slews[-1]),
        PinModel("Y", "output", function="!(A * B)", max_capacitance=loads[-1]),
    ]
    arcs = [ArcModel("Y", pin, "negative_unate", None,
                     {kind: grid_table(10 * number + index, slews, loads) for index, kind in enumerate(FOUR_TABLES)})
            for number, pin in enumerate("AB")]
    return CellModel(name, 0.08748, pins, arcs, template, list(slews), list(loads))


def xor_model(name="XOR2_W", template="grid_3x3", slews=SLEWS, loads=LOADS) -> CellModel:
    pins = [PinModel("A", "input", 0.9, 0.9, 0.85), PinModel("B", "input", 0.8, 0.75, 0.8),
            PinModel("Y", "output", function="(A * !B) + (!A * B)")]
    arcs = []
    for number, (sense, when) in enumerate([("positive_unate", "!B"), ("negative_unate", "B"), ("non_unate", None)]):
        tables = {kind: grid_table(100 + 10 * number + index, slews, loads) for index, kind in enumerate(FOUR_TABLES)}
        arcs.append(ArcModel("Y", "A", sense, when, tables))
    return CellModel(name, 0.13122, pins, arcs, template, list(slews), list(loads))


def small_header():
    return header(read(SMALL), str(SMALL))


def run_sta(path: Path, tmp_path: Path) -> str:
    assert shutil.which("sta"), "sta is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def run_yosys(path: Path) -> str:
    assert shutil.which("yosys"), "yosys is not on PATH"
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def test_write_round_trip(tmp_path):
    path = tmp_path / "two.lib"
    models = [nand_model(), xor_model()]
    write_library(path, "baselinedrift_R_tt", small_header(), models, ["fresh state", "second line"])

    library = read(path)
    assert library.args == ["baselinedrift_R_tt"]
    assert [value for key, value in library.attributes if key == "comment"] == ["fresh state", "second line"]
    assert library.all("operating_conditions")[0].args == ["PVT_0P7V_25C"]
    assert library.attribute("default_operating_conditions") == "PVT_0P7V_25C"
    assert len(library.all("normalized_driver_waveform")) == 1
    assert library.all("normalized_driver_waveform")[0].attribute("driver_waveform_name") is None

    expected = small_header()
    expected.library = "baselinedrift_R_tt"
    assert header(library, str(path)) == expected

    for model in models:
        result = cell(library, model.name, str(path))
        assert result.area == model.area
        assert result.inputs == ["A", "B"]
        assert same(result.outputs["Y"], model.pins[2].function, "A B")
        assert result.capacitance == {pin.name: pin.capacitance for pin in model.pins[:2]}
        assert result.rise_capacitance == {pin.name: pin.rise_capacitance for pin in model.pins[:2]}
        assert result.fall_capacitance == {pin.name: pin.fall_capacitance for pin in model.pins[:2]}
        assert len(result.arcs) == len(model.arcs)
        for arc, arc_model in zip(result.arcs, model.arcs):
            assert (arc.related_pin, arc.timing_sense, arc.when) == (arc_model.related_pin, arc_model.timing_sense,
                                                                     arc_model.when)
            assert arc.timing_type == "combinational"
            for kind in FOUR_TABLES:
                table, written = arc.tables[kind], arc_model.tables[kind]
                assert table.index_1 == written.index_1 and table.index_2 == written.index_2
                np.testing.assert_allclose(table.values, written.values, rtol=1e-6, atol=0)

    pins = {group.args[0]: group for group in library.all("cell")[0].all("pin")}
    assert pins["A"].attribute("max_transition") == "80"
    assert pins["Y"].attribute("max_capacitance") == "46.08"
    assert pins["A"].attribute("rise_capacitance") == "0.61"
    assert pins["Y"].attribute("related_power_pin") == "VDD"
    assert pins["Y"].attribute("related_ground_pin") == "VSS"


def test_written_library_read_by_sta_and_yosys(tmp_path):
    path = tmp_path / "two.lib"
    write_library(path, "baselinedrift_R_tt", small_header(), [nand_model(), xor_model()], ["fresh state"])
    output = run_sta(path, tmp_path)
    assert "Warning" not in output and "Error" not in output, output
    output = run_yosys(path)
    assert "Warning" not in output and "ERROR" not in output, output


def test_sta_check_sees_a_bad_library(tmp_path):
    path = tmp_path / "two.lib"
    write_library(path, "baselinedrift_R_tt", small_header(), [nand_model()])
    bad = tmp_path / "bad.lib"
    bad.write_text(path.read_text().replace("negative_unate", "negative_unat"))
    assert "Warning" in run_sta(bad, tmp_path)


def test_write_refuses_bad_models(tmp_path):
    path = tmp_path / "bad.lib"
    header_ = small_header()

    # one template name, two grids
    other = xor_model(loads=[0.72, 5.76, 46.1])
    with pytest.raises(LibertyError, match="grid_3x3"):
        write_library(path, "bad", header_, [nand_model(), other])

    # table off the cell grid
    model = nand_model()
    model.arcs[0].tables["cell_fall"] = grid_table(1, loads=[0.72, 5.76, 46.1])
    with pytest.raises(LibertyError, match="cell_fall"):
        write_library(path, "bad", header_, [model])

    # missing table
    model = nand_model()
    del model.arcs[1].tables["fall_transition"]
    with pytest.raises(LibertyError, match="fall_transition"):
        write_library(path, "bad", header_, [model])

    # value that is not a number
    model = nand_model()
    model.arcs[0].tables["cell_rise"].values[2][2] = float("nan")
    with pytest.raises(LibertyError, match="nan"):
        write_library(path, "bad", header_, [model])

    # related pin that is no input
    model = nand_model()
    model.arcs[0].related_pin = "C"
    with pytest.raises(LibertyError, match="related_pin C"):
        write_library(path, "bad", header_, [model])

    # when naming an unknown pin
    model = xor_model()
    model.arcs[0].when = "!C"
    with pytest.raises(LibertyError, match="when"):
        write_library(path, "bad", header_, [model])

    # same cell twice
    with pytest.raises(LibertyError, match="twice"):
        write_library(path, "bad", header_, [nand_model(), nand_model()])

    assert not path.exists()


# Stored writer output

WRITER = CASES / "writer"
GRID_SLEWS = [10.0, 40.0]
GRID_LOADS = [1.0, 2.0, 4.0]
REGENERATE = "BASELINEDRIFT_REGENERATE"
LIBRARY_NOTE = f"/* Generated by test_writer_stored_output in tests/test_liberty.py with {REGENERATE}=1 */\n"
LOG_NOTE = f"# Generated by OpenSTA running script.tcl in test_writer_stored_output with {REGENERATE}=1\n"


def stored_models() -> list[CellModel]:
    # Each table starts 12 above the last and spans 11, so no two cell table values agree.
    firsts = itertools.count(5, 12)

    def arc(related_pin: str, sense: str, when: str | None = None) -> ArcModel:
        tables = {}
        for kind in FOUR_TABLES:
            first = next(firsts)
            tables[kind] = Table(GRID_SLEWS, GRID_LOADS, [[first, first + 1.25, first + 3.5],
                                                          [first + 6, first + 7.75, first + 11]])
        return ArcModel("Y", related_pin, sense, when, tables)

    inverter = CellModel("INV_S", 0.04374, [
        PinModel("A", "input", 0.52, 0.5, 0.52, max_transition=40),
        PinModel("Y", "output", function="!A", max_capacitance=4),
    ], [arc("A", "negative_unate")], "grid_2x3", GRID_SLEWS, GRID_LOADS)
    xor = CellModel("XOR2_S", 0.13122, [
        PinModel("A", "input", 0.9, 0.88, 0.9),
        PinModel("B", "input", 0.81, 0.81, 0.77),
        PinModel("Y", "output", function="(A * !B) + (!A * B)", max_capacitance=4),
    ], [arc("A", "positive_unate", "!B"), arc("A", "negative_unate", "B"), arc("B", "non_unate")],
        "grid_2x3", GRID_SLEWS, GRID_LOADS)
    return [inverter, xor]


def stored(path: Path, note: str) -> str:
    first, rest = path.read_text().split("\n", 1)
    assert first + "\n" == note, f"{path.name} does not begin with its note"
    return rest


def test_writer_stored_output(tmp_path):
    path = tmp_path / "written.lib"
    write_library(path, "writer_case", small_header(), stored_models(), ["stored writer case"])
    written = path.read_text()

    assert shutil.which("sta"), "sta is not on PATH"
    script = (WRITER / "script.tcl").resolve()
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 0, result.stdout

    if os.environ.get(REGENERATE) == "1":
        (WRITER / "expected.lib").write_text(LIBRARY_NOTE + written)
        (WRITER / "expected.ok").write_text(LOG_NOTE + result.stdout)
    assert written == stored(WRITER / "expected.lib", LIBRARY_NOTE)
    assert result.stdout == stored(WRITER / "expected.ok", LOG_NOTE)


# Merge

def write_single(path: Path, model: CellModel, comments=("fresh state",), header_=None) -> Path:
    write_library(path, "baselinedrift_R_tt", header_ or small_header(), [model], list(comments))
    return path


def test_merge_two_cells(tmp_path):
    first = write_single(tmp_path / "nand.lib", nand_model())
    loads = [1.0, 8.0, 40.0]
    second = write_single(tmp_path / "xor.lib", xor_model(template="grid_3x3_wide", loads=loads))
    out = tmp_path / "lib" / "merged.lib"
    merge([first, second], out, "baselinedrift_R_tt")

    library = read(out)
    assert library.args == ["baselinedrift_R_tt"]
    assert [group.args[0] for group in library.all("cell")] == ["NAND2_W", "XOR2_W"]
    templates = {group.args[0]: numbers(group.attribute("index_2")) for group in library.all("lu_table_template")}
    assert templates == {"grid_3x3": LOADS, "waveform_template_name": [0, 0.5, 1], "grid_3x3_wide": loads}
    assert header(library, str(out)) == header(read(first), str(first))
    assert cell(library, "XOR2_W", str(out)) == cell(read(second), "XOR2_W", str(second))
    assert [value for key, value in library.attributes if key == "comment"] == ["fresh state"]

    output = run_sta(out, tmp_path)
    assert "Warning" not in output and "Error" not in output, output
    output = run_yosys(out)
    assert "Warning" not in output and "ERROR" not in output, output


def test_merge_duplicate_cell(tmp_path):
    first = write_single(tmp_path / "one.lib", nand_model())
    second = write_single(tmp_path / "two.lib", nand_model())
    with pytest.raises(LibertyError, match="NAND2_W.*one.lib.*two.lib"):
        merge([first, second], tmp_path / "merged.lib", "merged")
    assert not (tmp_path / "merged.lib").exists()


def test_merge_differing_headers(tmp_path):
    first = write_single(tmp_path / "fresh.lib", nand_model())
    second = write_single(tmp_path / "aged.lib", xor_model(), comments=["pMOS shift 36.1 mV, 10 years"])
    with pytest.raises(LibertyError, match="fresh.lib.*aged.lib"):
        merge([first, second], tmp_path / "merged.lib", "merged")

    hotter = small_header()
    hotter.nom_temperature = 100
    third = write_single(tmp_path / "hot.lib", xor_model(), header_=hotter)
    with pytest.raises(LibertyError, match="fresh.lib.*hot.lib"):
        merge([first, third], tmp_path / "merged.lib", "merged")


def test_merge_template_conflict(tmp_path):
    first = write_single(tmp_path / "nand.lib", nand_model())
    second = write_single(tmp_path / "xor.lib", xor_model(loads=[0.72, 5.76, 46.1]))
    with pytest.raises(LibertyError, match="grid_3x3.*nand.lib.*xor.lib"):
        merge([first, second], tmp_path / "merged.lib", "merged")


def test_merge_refuses_garbled_and_missing(tmp_path):
    first = write_single(tmp_path / "nand.lib", nand_model())
    with pytest.raises(LibertyError, match="absent.lib"):
        merge([first, tmp_path / "absent.lib"], tmp_path / "merged.lib", "merged")
    with pytest.raises(LibertyError, match="extra_brace.lib"):
        merge([first, CASES / "extra_brace.lib"], tmp_path / "merged.lib", "merged")
    with pytest.raises(LibertyError):
        merge([], tmp_path / "merged.lib", "merged")


# Receiver models

RECEIVER_DEFINES = ["  define_group (ecsm_capacitance, pin);",
                    "  define (threshold_pct, ecsm_capacitance, float);",
                    "  define (index_1, ecsm_capacitance, string);",
                    "  define (values, ecsm_capacitance, string);"]


def receivers(offset: float = 0.0, slews=SLEWS) -> dict[str, Receiver]:
    # unequal thresholds by edge, and digits beyond the seven written
    first = [0.412345678 + offset + 0.0312345678 * column for column in range(len(slews))]
    second = [0.612345678 + offset + 0.0712345678 * column for column in range(len(slews))]
    return {"rise": Receiver([50.0, 90.0], list(slews), [first, second]),
            "fall": Receiver([40.0, 85.0], list(slews), [[value - 0.05 for value in first],
                                                         [value - 0.02 for value in second]])}


def as_written(model: Receiver) -> Receiver:
    def seven(values):
        return [float(format(value, ".7g")) for value in values]
    return Receiver(seven(model.thresholds), seven(model.index_1), [seven(row) for row in model.values])


def with_receivers(model: CellModel, offset: float = 0.0) -> CellModel:
    for number, pin in enumerate(model.pins):
        if pin.direction == "input":
            pin.receivers = receivers(offset + 0.1 * number, model.index_1)
    return model


def test_receivers_round_trip(tmp_path):
    path = tmp_path / "ecsm.lib"
    models = [with_receivers(nand_model()), with_receivers(xor_model(), 0.5)]
    write_library(path, "baselinedrift_R_tt", small_header(), models, ["fresh state"])
    library = read(path)
    for model in models:
        result = cell(library, model.name, str(path))
        expected = {pin.name: {edge: as_written(found) for edge, found in pin.receivers.items()}
                    for pin in model.pins if pin.direction == "input"}
        assert result.receivers == expected
        assert result.receivers["A"]["rise"].thresholds == [50.0, 90.0]
        assert result.receivers["A"]["fall"].thresholds == [40.0, 85.0]
        assert result.receivers["B"]["fall"].index_1 == SLEWS
        assert result.receivers["A"]["rise"] != result.receivers["B"]["rise"]


def test_receiver_defines_once_ahead_of_the_templates(tmp_path):
    path = tmp_path / "ecsm.lib"
    write_library(path, "baselinedrift_R_tt", small_header(), [with_receivers(nand_model()),
                                                              with_receivers(xor_model())])
    lines = path.read_text().splitlines()
    assert [lines.count(line) for line in RECEIVER_DEFINES] == [1, 1, 1, 1]
    first = lines.index(RECEIVER_DEFINES[0])
    assert lines[first:first + 4] == RECEIVER_DEFINES
    assert lines[first - 1] == "  default_operating_conditions : PVT_0P7V_25C;"
    assert first < min(number for number, line in enumerate(lines) if "lu_table_template" in line)


def test_library_without_receivers_has_no_defines(tmp_path):
    path = tmp_path / "nldm.lib"
    write_library(path, "baselinedrift_R_tt", small_header(), [nand_model(), xor_model()])
    text = path.read_text()
    assert "define" not in text and "ecsm_capacitance" not in text
    assert cell(read(path), "NAND2_W", str(path)).receivers == {}


def test_receiver_groups_of_one_pin_as_written(tmp_path):
    inverter = stored_models()[0]
    inverter.pins[0].receivers = {
        "rise": Receiver([50.0, 90.0], GRID_SLEWS, [[0.41234567, 0.45], [0.6, 12.3456789]]),
        "fall": Receiver([40.0, 85.0], GRID_SLEWS, [[0.38, 0.41], [0.57, 0.7]])}
    path = tmp_path / "inverter.lib"
    write_library(path, "receiver_case", small_header(), [inverter])
    text = path.read_text()
    start = text.index("    pin (A) {\n")
    stop = text.index("\n    }\n", start) + len("\n    }\n")
    assert text[start:stop] == (CASES / "receiver" / "inverter_pin_a.txt").read_text()


# Receiver checks, each just past its limit

GOOD_VALUES = [[0.4, 0.45], [0.8, 0.9]]


@pytest.mark.parametrize("thresholds, index_1, values, message", [
    ([], [10.0, 40.0], [], "no part"),
    ([90.0, 50.0], [10.0, 40.0], GOOD_VALUES, "do not rise"),
    ([50.0, 50.0], [10.0, 40.0], GOOD_VALUES, "do not rise"),
    ([0.0, 90.0], [10.0, 40.0], GOOD_VALUES, "inside"),
    ([50.0, 100.0], [10.0, 40.0], GOOD_VALUES, "inside"),
    ([50.0, 90.0], [], [[], []], "empty or not strictly increasing"),
    ([50.0, 90.0], [40.0, 10.0], GOOD_VALUES, "empty or not strictly increasing"),
    ([50.0, 90.0], [10.0, 10.0], GOOD_VALUES, "empty or not strictly increasing"),
    ([50.0, 90.0], [0.0, 40.0], GOOD_VALUES, "starts at 0, not a transition"),
    ([50.0, 90.0], [-5.0, 40.0], GOOD_VALUES, "starts at -5, not a transition"),
    ([50.0, 90.0], [10.0, 40.0], GOOD_VALUES[:1], "1 rows for 2 thresholds"),
    ([50.0, 90.0], [10.0, 40.0], GOOD_VALUES + [[1.0, 1.1]], "3 rows for 2 thresholds"),
    ([50.0, 90.0], [10.0, 40.0], [[0.4], [0.8, 0.9]], "row at 50% has 1 values for 2"),
    ([50.0, 90.0], [10.0, 40.0], [[0.4, 0.45], [0.8, 0.9, 1.0]], "row at 90% has 3 values for 2"),
    ([50.0, 90.0], [10.0, 40.0], [[0.4, 0.0], [0.8, 0.9]], "row at 50% holds a value"),
    ([50.0, 90.0], [10.0, 40.0], [[0.4, 0.45], [-0.8, 0.9]], "row at 90% holds a value"),
    ([50.0, 90.0], [10.0, 40.0], [[0.4, float("nan")], [0.8, 0.9]], "not a positive capacitance"),
    ([50.0, 90.0], [10.0, 40.0], [[0.4, 0.45], [0.8, float("inf")]], "not a positive capacitance"),
])
def test_receiver_refused(thresholds, index_1, values, message):
    with pytest.raises(LibertyError, match=message):
        Receiver(thresholds, index_1, values)


@pytest.mark.parametrize("thresholds, index_1, values", [
    ([50.0, 50.001], [10.0, 40.0], GOOD_VALUES),
    ([0.001, 90.0], [10.0, 40.0], GOOD_VALUES),
    ([50.0, 99.999], [10.0, 40.0], GOOD_VALUES),
    ([50.0, 90.0], [10.0, 10.001], GOOD_VALUES),
    ([50.0, 90.0], [0.001, 40.0], GOOD_VALUES),
    ([50.0, 90.0], [10.0, 40.0], [[0.4, 1e-9], [0.8, 0.9]]),
    ([50.0], [10.0], [[0.4]]),
])
def test_receiver_just_inside(thresholds, index_1, values):
    assert Receiver(thresholds, index_1, values).values == values


# Reader refusals

def nth(text: str, old: str, new: str, number: int = 0) -> str:
    """`text` with the number-th occurrence of `old` replaced."""
    position = -1
    for _ in range(number + 1):
        position = text.index(old, position + 1)
    return text[:position] + new + text[position + len(old):]


def receiver_text(tmp_path) -> str:
    path = tmp_path / "ecsm.lib"
    write_library(path, "baselinedrift_R_tt", small_header(), [with_receivers(nand_model())])
    return path.read_text()


GROUP = "      ecsm_capacitance (rise) {\n"
OUTPUT_GROUP = ('      function : "!(A * B)";\n      ecsm_capacitance (rise) {\n        threshold_pct : 50;\n'
                '        index_1 : "5, 17.5, 80";\n        values : "0.4, 0.5, 0.6";\n      }\n')


@pytest.mark.parametrize("change, pin, message", [
    (lambda text: nth(text, GROUP, "      ecsm_capacitance (rising) {\n"), "A", r"\(rising\) names no edge"),
    (lambda text: nth(text, GROUP, "      ecsm_capacitance () {\n"), "A", r"\(\) names no edge"),
    (lambda text: nth(text, GROUP, "      ecsm_capacitance (rise, fall) {\n"), "A", "names no edge"),
    (lambda text: nth(text, "        threshold_pct : 50;\n", ""), "A", r"\(rise\) has no threshold_pct"),
    (lambda text: nth(text, "        index_1 : ", "        index_2 : ", 3), "A", r"\(fall\) has no index_1"),
    (lambda text: nth(text, "        values : ", "        value : ", 5), "B", r"\(rise\) has no values"),
    (lambda text: nth(text, "threshold_pct : 50;", 'threshold_pct : "50, 60";'), "A", "is not one number"),
    (lambda text: nth(text, "threshold_pct : 50;", "threshold_pct : fifty;"), "A", "fifty"),
    (lambda text: nth(text, 'index_1 : "5, 17.5, 80";', 'index_1 : "5, 17.6, 80";', 1), "A",
     "rise ecsm_capacitance: its parts use different index_1"),
    (lambda text: nth(text, "threshold_pct : 40;", "threshold_pct : 85;", 1), "B",
     "fall ecsm_capacitance: receiver thresholds"),
    (lambda text: nth(text, '        values : "', '        values : "1, ', 2), "A",
     "fall ecsm_capacitance: receiver row at 40% has 4 values for 3"),
    (lambda text: text.replace('      function : "!(A * B)";\n', OUTPUT_GROUP), "Y", "ecsm_capacitance on an output"),
])
def test_reader_refuses_garbled_receiver(tmp_path, change, pin, message):
    text = receiver_text(tmp_path)
    changed = change(text)
    assert changed != text
    library = parse(changed, "ecsm.lib")
    with pytest.raises(LibertyError, match=rf"ecsm.lib:\d+: cell NAND2_W pin {pin}: .*{message}"):
        cell(library, "NAND2_W", "ecsm.lib")


# Writer refusals

@pytest.mark.parametrize("change, message", [
    (lambda model: setattr(model.pins[2], "receivers", receivers()), "pin Y: a receiver model on an output"),
    (lambda model: model.pins[0].receivers.update(rising=receivers()["rise"]),
     "pin A: receiver model of edge 'rising'"),
    (lambda model: model.pins[1].receivers.update(fall=Receiver([50.0, 50.000001], SLEWS, receivers()["fall"].values)),
     r"receiver thresholds \[50.0, 50.0\]"),
    (lambda model: model.pins[1].receivers.update(fall=Receiver([50.0, 90.0], [5.0, 5.00000001, 80.0],
                                                                receivers()["fall"].values)),
     r"receiver index_1 \[5.0, 5.0, 80.0\]"),
])
def test_writer_refuses_bad_receivers(tmp_path, change, message):
    model = with_receivers(nand_model())
    change(model)
    path = tmp_path / "bad.lib"
    with pytest.raises(LibertyError, match=message):
        write_library(path, "bad", small_header(), [model])
    assert not path.exists()


def test_writer_keeps_receivers_apart_at_seven_digits(tmp_path):
    model = with_receivers(nand_model())
    model.pins[1].receivers["fall"] = Receiver([50.0, 50.00001], [5.0, 5.000001, 80.0], receivers()["fall"].values)
    path = tmp_path / "apart.lib"
    write_library(path, "apart", small_header(), [model])
    found = cell(read(path), "NAND2_W", str(path)).receivers["B"]["fall"]
    assert (found.thresholds, found.index_1) == ([50.0, 50.00001], [5.0, 5.000001, 80.0])


# Receivers in the merge and in the tools

def test_merge_keeps_the_receiver_defines_once(tmp_path):
    first = write_single(tmp_path / "nand.lib", with_receivers(nand_model()))
    second = write_single(tmp_path / "xor.lib", with_receivers(xor_model(), 0.5))
    out = tmp_path / "merged.lib"
    merge([first, second], out, "baselinedrift_R_tt_ecsm")
    lines = out.read_text().splitlines()
    assert [lines.count(line) for line in RECEIVER_DEFINES] == [1, 1, 1, 1]
    assert lines.index(RECEIVER_DEFINES[0]) < min(number for number, line in enumerate(lines)
                                                  if "lu_table_template" in line)
    library = read(out)
    for path, name in ((first, "NAND2_W"), (second, "XOR2_W")):
        assert cell(library, name, str(out)).receivers == cell(read(path), name, str(path)).receivers


def test_receivers_read_by_sta_and_yosys(tmp_path):
    path = tmp_path / "ecsm.lib"
    write_library(path, "baselinedrift_R_tt_ecsm", small_header(), [with_receivers(nand_model()),
                                                                    with_receivers(xor_model(), 0.5)])
    assert "ecsm_capacitance (fall)" in path.read_text()
    for output in (run_sta(path, tmp_path), run_yosys(path)):
        assert not [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()], \
            output
