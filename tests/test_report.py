import json

import pytest

from baselinedrift import config, report


def setting(tmp_path):
    return config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]},
                         "run": {"build_dir": str(tmp_path / "build")}}, "case")


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_kit_medians_need_every_corner():
    signoff = {"figures": {"kit_median_error_tt_plain_pct": 3.5}}
    assert report.kit_medians(signoff, ["tt"]) == {"tt": 3.5}
    with pytest.raises(report.ReportError, match="kit_median_error_ss_plain_pct"):
        report.kit_medians(signoff, ["tt", "ss"])


def test_a_cached_run_gives_no_cost(tmp_path):
    write(tmp_path / "build/run-tt.json", {"arc_points_ran": 0, "arc_cpu_seconds": 0.0})
    signoff = write(tmp_path / "report.json", {"figures": {"kit_median_error_tt_plain_pct": 3.5}})
    with pytest.raises(report.ReportError, match="from the cache"):
        report.first_cells(setting(tmp_path), signoff, "make test")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no sign-off report"):
        report.first_cells(setting(tmp_path), tmp_path / "absent.json", "make test")
    signoff = write(tmp_path / "report.json", "{")
    with pytest.raises(report.ReportError, match="garbled"):
        report.first_cells(setting(tmp_path), signoff, "make test")


def test_median():
    assert report.median([3.0, 1.0, 2.0]) == 2.0
    assert report.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(report.ReportError):
        report.median([])


def test_library_reports_need_their_inputs(tmp_path):
    with pytest.raises(report.ReportError, match="no logic report"):
        report.arc_report(setting(tmp_path), "make library")
    with pytest.raises(report.ReportError, match="no sign-off report"):
        report.kit_accuracy(setting(tmp_path), tmp_path / "absent.json", "make library")
    signoff = write(tmp_path / "report.json", {"figures": {"kit_median_error_tt_plain_pct": 3.5}})
    summary = {"cell": "INVx1_ASAP7_75t_R", "passed": True, "classes": {},
               "tables": [{"arc": "A->Y", "table": "cell_rise", "class": "delay rise", "points": 36, "failed": 0,
                           "error_ps": 0.1, "allowed_ps": 2.0, "slew": 7.0, "load": 1.0}]}
    write(tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json", summary)
    with pytest.raises(report.ReportError, match="no kit comparison"):
        report.kit_accuracy(setting(tmp_path), signoff, "make library")
