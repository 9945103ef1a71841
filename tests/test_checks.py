import json
from pathlib import Path

import pytest

from baselinedrift import checks, config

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
    }
    assert checks.accuracy_rows(rows) == [
        "baselinedrift:arcs:INVx1_ASAP7_75t_R/tt/delay/A-Y/fall", "baselinedrift:reference",
        "baselinedrift-own:check:check-points", "baselinedrift-own:check:mapped-path",
        "baselinedrift-own:check:chain:tt/R", "baselinedrift-own:check:capacitance"]


def test_guard_fails_on_an_accuracy_row(tmp_path, capsys):
    assert checks.pending_guard(write(tmp_path / "ok", ROWS)) == 0
    bad = ROWS + "baselinedrift:reference  kit median too far\n"
    assert checks.pending_guard(write(tmp_path / "bad", bad)) == 1
    assert "FAIL baselinedrift:reference" in capsys.readouterr().out


def entry(error, allowed=2.0, failed=0):
    return {"arc": "A->Y negative_unate default", "table": "cell_fall", "class": "delay fall", "points": 36,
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


def build(tmp_path, passed, written, pending=ROWS):
    setting = config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]},
                            "run": {"build_dir": str(tmp_path / "build")}}, "case")
    summary = {"cell": "INVx1_ASAP7_75t_R", "passed": passed, "classes": {},
               "tables": [entry(0.4 if passed else 3.0, failed=0 if passed else 2)]}
    write(tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json", json.dumps(summary))
    if written:
        write(tmp_path / "build/cells/tt/R/INVx1_ASAP7_75t_R.lib", "library (x) {}\n")
    return setting, write(tmp_path / "pending", pending)


def test_check_points_pass_and_fail(tmp_path):
    assert checks.check_points(*build(tmp_path / "a", passed=True, written=True)) == 0
    assert checks.check_points(*build(tmp_path / "b", passed=False, written=True)) == 1
    assert checks.check_points(*build(tmp_path / "c", passed=True, written=False)) == 1
    assert checks.check_points(*build(tmp_path / "d", passed=False, written=False)) == 0
    unlisted = "baselinedrift-own:unbuilt:rings  not built\n"
    assert checks.check_points(*build(tmp_path / "e", passed=False, written=False, pending=unlisted)) == 1


def test_check_points_missing_and_garbled_results(tmp_path, capsys):
    setting, pending = build(tmp_path, passed=True, written=True)
    (tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json").write_text("{not json")
    assert checks.check_points(setting, pending) == 1
    assert "garbled" in capsys.readouterr().out
    (tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json").unlink()
    assert checks.check_points(setting, pending) == 1
    (tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json").write_text(json.dumps({"cell": "x", "passed": True}))
    assert checks.check_points(setting, pending) == 1
