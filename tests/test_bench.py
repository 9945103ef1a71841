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
    with pytest.raises(report.ReportError, match="no run of tt in .* simulated its arc decks"):
        report.performance(setting(tmp_path), [], tmp_path / "cache", "make library")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "run-tt.json").write_text('{"arc_points_ran": 0, "arc_cpu_seconds": 0}')
    with pytest.raises(report.ReportError, match="took them from the cache"):
        report.performance(setting(tmp_path), [], tmp_path / "cache", "make library")


ARCS = '{"arc_points_ran": 1000, "arc_cpu_seconds": 250.0, "arc_wall_seconds": 600.0, "workers": 4'
RECEIVERS = '"receiver_points_ran": 500, "receiver_cpu_seconds": 125.0'
PINCAP = '"pincap_points_ran": 110, "pincap_cpu_seconds": 240.0'


def timing_folder(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "run-tt.json").write_text(text)
    return folder


def test_performance_takes_each_kind_from_the_first_run_that_simulated_it(tmp_path):
    # a first run of the arcs alone, then one that took the arcs from the cache and ran the receiver decks
    first = timing_folder(tmp_path, "first", ARCS + "}")
    later = timing_folder(tmp_path, "later", '{"arc_points_ran": 0, "arc_cpu_seconds": 0.0, "arc_wall_seconds": 1.0, '
                          '"workers": 4, ' + RECEIVERS + ", " + PINCAP + "}")
    (tmp_path / "cache").mkdir()
    text = report.performance(setting(tmp_path), [], tmp_path / "cache", "make library", run_commit="abc1234",
                              timings=[first, later])
    assert "| tt | 1000 | 250 s | 0.250 s | 10.0 min | 4 |" in text
    # 125 s of the 1000 s budget of a corner
    assert f"| tt | 500 | 125 s | 0.250 s | 12% | `{later / 'run-tt.json'}` |" in text
    # 240 s of the 960 s pin capacitance budget of a corner, 2.182 s a transient
    assert f"| tt | 110 | 240 s | 2.182 s | 25% | `{later / 'run-tt.json'}` |" in text
    # and in the other order the later run's cached arcs are passed over
    text = report.performance(setting(tmp_path), [], tmp_path / "cache", "make library", run_commit="abc1234",
                              timings=[later, first])
    assert "| tt | 1000 | 250 s |" in text


def test_performance_needs_a_simulated_run_of_the_pincap_decks(tmp_path):
    cached = timing_folder(tmp_path, "cached", ARCS + ", " + RECEIVERS + ', "pincap_points_ran": 0}')
    (tmp_path / "cache").mkdir()
    with pytest.raises(report.ReportError, match="no run of tt in .* simulated its pincap decks"):
        report.performance(setting(tmp_path), [], tmp_path / "cache", "make library", timings=[cached])


def test_performance_needs_a_simulated_run_of_the_receiver_decks(tmp_path):
    arcs_only = timing_folder(tmp_path, "arcs", ARCS + ', "receiver_points_ran": 0}')
    (tmp_path / "cache").mkdir()
    with pytest.raises(report.ReportError, match="no run of tt in .* simulated its receiver decks"):
        report.performance(setting(tmp_path), [], tmp_path / "cache", "make library", timings=[arcs_only])
