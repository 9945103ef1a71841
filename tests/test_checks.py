import json
from pathlib import Path

import pytest

from baselinedrift import characterise, checks, config, liberty
from baselinedrift.leftout import LeftOutError

ROOT = Path(__file__).parent.parent

ROWS = """\
baselinedrift-own:unbuilt:rings  the ring oscillator checks are not built yet
baselinedrift:liberty:INVx1_ASAP7_75t_R/tt/present  check points miss by 6.1% (delay fall)
"""


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_pending_rows(tmp_path):
    rows = checks.read_pending(write(tmp_path / "pending", ROWS))
    assert list(rows) == ["baselinedrift-own:unbuilt:rings", "baselinedrift:liberty:INVx1_ASAP7_75t_R/tt/present"]


@pytest.mark.parametrize("text, message", [
    ("baselinedrift-own:unbuilt:rings\n", "no reason"),
    ("rings not built\n", "not a key"),
    ("a:b one\na:b two\n", "twice"),
])
def test_garbled_pending_fails(tmp_path, text, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.read_pending(write(tmp_path / "pending", text))


def test_missing_pending_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="cannot be read"):
        checks.read_pending(tmp_path / "absent")


def test_accuracy_rows_are_found():
    rows = {
        "baselinedrift:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/fall": "x",
        "baselinedrift:reference": "x",
        "baselinedrift-own:check:check-points": "x",
        "baselinedrift-own:check:mapped-path": "x",
        "baselinedrift-own:unbuilt:mapped-path": "x",
        "baselinedrift:liberty:INVx1_ASAP7_75t_R/tt/present": "x",
        "baselinedrift-own:check:shift-proof": "x",
        "baselinedrift-own:check:chain:tt/R": "x",
        "baselinedrift-own:check:capacitance": "x",
        "baselinedrift-own:check:receiver-model": "x",
        "baselinedrift-own:unmet:nldm-receiver:tt": "x",
    }
    assert checks.accuracy_rows(rows) == [
        "baselinedrift:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", "baselinedrift:reference",
        "baselinedrift-own:check:check-points", "baselinedrift-own:check:mapped-path",
        "baselinedrift-own:check:chain:tt/R", "baselinedrift-own:check:capacitance",
        "baselinedrift-own:check:receiver-model"]


def test_guard_fails_on_an_accuracy_row(tmp_path, capsys):
    assert checks.pending_guard(write(tmp_path / "ok", ROWS)) == 0
    bad = ROWS + "baselinedrift:reference  kit median too far\n"
    assert checks.pending_guard(write(tmp_path / "bad", bad)) == 1
    assert "FAIL baselinedrift:reference" in capsys.readouterr().out


def entry(error, allowed=2.0, failed=0, table="cell_fall"):
    return {"arc": "A->Y negative_unate default", "table": table, "class": "delay fall", "points": 36,
            "failed": failed, "error_ps": error, "error_pct": None, "allowed_ps": allowed,
            "slew": 7.07, "load": 1.02}


def test_worst_entry_in_both_orders():
    small, large = entry(0.5), entry(-1.5)
    assert checks.worst_entry([small, large]) is large
    assert checks.worst_entry([large, small]) is large
    relative = entry(3.0, allowed=10.0)
    assert checks.worst_entry([relative, small]) is relative
    with pytest.raises(checks.CheckError):
        checks.worst_entry([])


# Check points against the merged library

INV = "INVx1_ASAP7_75t_R"
NOR3 = "NOR3x1_ASAP7_75t_R"
SLEWS = [5.0, 20.0]
LOADS = [1.0, 4.0]
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SIGNOFF = ["tests/cases/leftout/sample.toml", "tests/cases/leftout/ecsm.toml"]


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # sign-off files and their includes are named from the project root
    monkeypatch.chdir(ROOT)


def header():
    thresholds = {f"{kind}_threshold_pct_{edge}": 50.0 for kind in ("input", "output") for edge in ("rise", "fall")}
    thresholds.update({f"slew_{end}_threshold_pct_{edge}": value for end, value in (("lower", 10.0), ("upper", 90.0))
                       for edge in ("rise", "fall")})
    waveform = liberty.DriverWaveform(SLEWS, [0.0, 0.5, 1.0], [[0.0, 3.1, 6.2], [0.0, 12.4, 24.8]])
    return liberty.Header("case", "1ps", (1.0, "ff"), "1V", "1uA", "1kohm", "1pW", thresholds, 1.0, 0.7, 25.0, 1.0,
                          [("VDD", 0.7), ("VSS", 0.0)], waveform)


def cell_model(name, inputs, function):
    arcs = []
    for position, pin in enumerate(inputs):
        tables = {kind: liberty.Table(SLEWS, LOADS, [[4.1 + position + index, 9.3 + position + index],
                                                     [7.2 + position + index, 13.7 + position + index]])
                  for index, kind in enumerate(TABLES)}
        arcs.append(liberty.ArcModel("Y", pin, "negative_unate", None, tables))
    pins = [liberty.PinModel(pin, "input", 0.5) for pin in inputs]
    pins.append(liberty.PinModel("Y", "output", function=function))
    return liberty.CellModel(name, 0.05, pins, arcs, f"delay_{name}", SLEWS, LOADS)


@pytest.fixture(scope="module")
def merged_text(tmp_path_factory):
    """A merged library of INVx1 and NOR3x1 at tt, from made-up tables."""
    folder = tmp_path_factory.mktemp("merged")
    paths = []
    for model in (cell_model(INV, ["A"], "!A"), cell_model(NOR3, ["A", "B", "C"], "!(A|B|C)")):
        paths.append(folder / f"{model.name}.lib")
        liberty.write_library(paths[-1], "baselinedrift_R_tt", header(), [model])
    liberty.merge(paths, folder / "merged.lib", "baselinedrift_R_tt")
    return (folder / "merged.lib").read_text()


def left_out_rows(cell):
    return [f"baselinedrift-own:left-out:check-points:tt/R/{cell}", f"sample:liberty:{cell}/tt/present",
            f"sample_ecsm:liberty:{cell}/tt/present"]


RECEIVER = {"rounds": 0, "passed": True, "checks": []}


def receiver_check(error_pct, slew=28.28):
    """One receiver model check of pin A, rising, second part, `error_pct` off its simulation."""
    simulated = 0.75
    return {"pin": "A", "edge": "rise", "part": 1, "slew": slew, "written": simulated * (1 + error_pct / 100),
            "simulated": simulated, "error_pct": error_pct, "passed": abs(error_pct) <= 1.0}


def build(tmp_path, merged_text, missed=(), removed=(), rows=(), support=("INVx1",), tables=None, receiver=RECEIVER):
    """A build of INVx1 and NOR3x1 at tt, whose merged library is a copy less the cells `removed`."""
    setting = config.parse({"library": {"cells": ["INVx1", "NOR3x1"], "flavours": ["R"], "corners": ["tt"],
                                        "support_cells": list(support)},
                            "run": {"build_dir": str(tmp_path / "build"), "signoff": SIGNOFF}}, "case")
    for cell in (INV, NOR3):
        if cell in missed:
            found = tables or [entry(3.0, failed=2)]
        else:
            found = [entry(0.4)]
        summary = {"cell": cell, "passed": cell not in missed, "classes": {}, "tables": found}
        if receiver is not None:
            summary["receiver"] = receiver
        write(tmp_path / "build/checks/tt/R" / f"{cell}.json", json.dumps(summary))
    text = merged_text
    for cell in removed:
        text = text.replace(liberty.cell_text(text, cell), "")
    write(characterise.merged_path(setting, "tt", "R", "liberty"), text)
    return setting, write(tmp_path / "pending", "".join(f"{key}  misses its check points at tt\n" for key in rows))


def test_copy_of_the_merged_library_loses_only_the_removed_cell(tmp_path, merged_text):
    setting, _ = build(tmp_path, merged_text, removed=[INV])
    assert checks.merged_cells(characterise.merged_path(setting, "tt", "R", "liberty")) == {NOR3}
    setting, _ = build(tmp_path, merged_text)
    assert checks.merged_cells(characterise.merged_path(setting, "tt", "R", "liberty")) == {INV, NOR3}


def test_written_cells_within_bound_pass(tmp_path, merged_text, capsys):
    assert checks.check_points(*build(tmp_path, merged_text)) == 0
    assert "check points: pass" in capsys.readouterr().out


def test_missed_cell_that_is_written_fails(tmp_path, merged_text, capsys):
    assert checks.check_points(*build(tmp_path, merged_text, missed=[NOR3])) == 1
    assert f"FAIL tt/R/{NOR3}: misses check-points" in capsys.readouterr().out


@pytest.mark.parametrize("rows, failures", [
    (left_out_rows(NOR3), 0),
    (left_out_rows(NOR3)[:1], 1),
    (left_out_rows(NOR3)[1:], 1),
    ([], 1),
], ids=["all", "own", "signoff", "none"])
def test_left_out_cell_with_and_without_its_rows(tmp_path, merged_text, capsys, rows, failures):
    setting, pending = build(tmp_path, merged_text, missed=[NOR3], removed=[NOR3], rows=rows)
    assert checks.check_points(setting, pending) == failures
    out = capsys.readouterr().out
    assert (f"left out tt/R/{NOR3}" in out) == (failures == 0)
    assert ("the pending list lacks" in out) == (failures == 1)


def test_left_out_support_cell_fails(tmp_path, merged_text, capsys):
    setting, pending = build(tmp_path, merged_text, missed=[INV], removed=[INV], rows=left_out_rows(INV))
    assert checks.check_points(setting, pending) == 1
    assert f"{INV} is a support cell" in capsys.readouterr().out
    setting, pending = build(tmp_path, merged_text, missed=[INV], removed=[INV], rows=left_out_rows(INV), support=())
    assert checks.check_points(setting, pending) == 0


def test_cell_within_bound_missing_from_the_library_fails(tmp_path, merged_text, capsys):
    assert checks.check_points(*build(tmp_path, merged_text, removed=[NOR3])) == 1
    assert f"FAIL tt/R/{NOR3}: is left out but the pending list lacks" in capsys.readouterr().out


@pytest.mark.parametrize("row", left_out_rows(NOR3), ids=["own", "sample", "sample_ecsm"])
def test_row_naming_a_written_cell_fails(tmp_path, merged_text, capsys, row):
    assert checks.check_points(*build(tmp_path, merged_text, rows=[row])) == 1
    assert f"stands on the pending list as {row}" in capsys.readouterr().out


def test_row_for_a_cell_not_configured_is_ignored(tmp_path, merged_text):
    rows = left_out_rows("BUFx8_ASAP7_75t_R")
    assert checks.check_points(*build(tmp_path, merged_text, rows=rows)) == 0


def test_garbled_row_fails(tmp_path, merged_text):
    setting, pending = build(tmp_path, merged_text, rows=["baselinedrift-own:left-out:check-points:tt/R"])
    with pytest.raises(LeftOutError, match="is not corner/flavour/cell"):
        checks.check_points(setting, pending)


def test_missing_signoff_configuration_fails(tmp_path, merged_text):
    setting, pending = build(tmp_path, merged_text)
    setting.signoff = SIGNOFF + ["tests/cases/leftout/absent.toml"]
    with pytest.raises(LeftOutError, match="absent.toml: the sign-off configuration cannot be read"):
        checks.check_points(setting, pending)


def test_missing_and_garbled_merged_library_fail(tmp_path, merged_text, capsys):
    setting, pending = build(tmp_path, merged_text)
    path = characterise.merged_path(setting, "tt", "R", "liberty")
    path.unlink()
    assert checks.check_points(setting, pending) == 1
    assert "no merged library" in capsys.readouterr().out
    path.write_text(merged_text.rstrip()[:-1])
    assert checks.check_points(setting, pending) == 1
    assert "is not closed" in capsys.readouterr().out


RISE = entry(3.0, failed=2, table="cell_rise")
FALL = entry(-5.0, failed=3, table="cell_fall")


@pytest.mark.parametrize("tables", [
    [RISE, FALL],
    [FALL, RISE],
], ids=["worst-last", "worst-first"])
def test_left_out_error_names_the_worst_table(tmp_path, merged_text, capsys, tables):
    setting, pending = build(tmp_path, merged_text, missed=[NOR3], removed=[NOR3], rows=left_out_rows(NOR3),
                             tables=tables)
    assert checks.check_points(setting, pending) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("left out"))
    assert "cell_fall -5.000 ps" in line and "cell_rise" not in line


def test_check_points_missing_and_garbled_results(tmp_path, merged_text, capsys):
    setting, pending = build(tmp_path, merged_text)
    results = tmp_path / "build/checks/tt/R" / f"{INV}.json"
    results.write_text("{not json")
    assert checks.check_points(setting, pending) == 1
    assert "garbled" in capsys.readouterr().out
    results.unlink()
    assert checks.check_points(setting, pending) == 1
    assert "no check-point results" in capsys.readouterr().out
    results.write_text(json.dumps({"cell": "x", "passed": True}))
    assert checks.check_points(setting, pending) == 1
    assert "lack 'tables'" in capsys.readouterr().out


# the receiver model's check slews

@pytest.mark.parametrize("error, failures", [(0.99, 0), (-0.99, 0), (1.01, 2), (-1.01, 2)])
def test_receiver_check_just_inside_and_past_one_percent(tmp_path, merged_text, capsys, error, failures):
    found = {"rounds": 2, "passed": failures == 0, "checks": [receiver_check(0.2, 14.14), receiver_check(error)]}
    assert checks.check_points(*build(tmp_path, merged_text, receiver=found)) == (1 if failures else 0)
    out = capsys.readouterr().out
    assert out.count("the receiver model misses a check slew after 2 rounds") == failures
    # the worst over both cells and both checks, whichever order they come in
    assert f"worst receiver model check: tt/R/{INV} pin A rise part 2 at 28.28 ps" in out
    assert f"{error:+.2f}% (allowed 1%)" in out


def test_receiver_worst_check_in_both_orders(tmp_path, merged_text, capsys):
    for order in ([0.5, -0.7], [-0.7, 0.5]):
        found = {"rounds": 0, "passed": True, "checks": [receiver_check(value, 10.0 * (1 + position))
                                                         for position, value in enumerate(order)]}
        assert checks.check_points(*build(tmp_path, merged_text, receiver=found)) == 0
        assert "-0.70% (allowed 1%)" in capsys.readouterr().out


@pytest.mark.parametrize("found", [None, {"rounds": 0, "passed": True},
                                   {"rounds": 0, "passed": True, "checks": [dict(receiver_check(1.5), passed=True)]}],
                         ids=["no section", "no checks", "a verdict that disagrees"])
def test_missing_or_garbled_receiver_checks_fail(tmp_path, merged_text, capsys, found):
    assert checks.check_points(*build(tmp_path, merged_text, receiver=found)) == 1
    assert "the check results hold no readable receiver model" in capsys.readouterr().out
