import pytest

from baselinedrift import bench, config, report


def setting(tmp_path):
    return config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]},
                         "run": {"build_dir": str(tmp_path / "build")}}, "case")


def test_one_copy_cannot_remove_the_start_up(tmp_path):
    with pytest.raises(bench.BenchError, match="two copies"):
        bench.grid_corners(setting(tmp_path), None, ["INVx1"], "tt", "R", copies=1)


def no_checkout():
    raise report.ReportError("cannot name the commit: the folder is not a git checkout")


def test_performance_needs_a_timed_run_of_each_corner(tmp_path, monkeypatch):
    # the timing is read before the commit is named
    monkeypatch.setattr(report, "commit", no_checkout)
    with pytest.raises(report.ReportError, match="no run timing"):
        report.performance(setting(tmp_path), [], tmp_path / "cache", "make library")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "run-tt.json").write_text('{"arc_points_ran": 0, "arc_cpu_seconds": 0}')
    with pytest.raises(report.ReportError, match="from the cache"):
        report.performance(setting(tmp_path), [], tmp_path / "cache", "make library")
