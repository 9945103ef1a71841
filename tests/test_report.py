import json
import re
import subprocess
from pathlib import Path

import pytest

from baselinedrift import cli, config, report


def setting(tmp_path):
    return config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt"]},
                         "run": {"build_dir": str(tmp_path / "build")}}, "case")


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def no_checkout():
    raise report.ReportError("cannot name the commit: the folder is not a git checkout")


# naming the commit

def git(folder, *arguments):
    return subprocess.run(["git", "-c", "user.name=baselinedrift test", "-c", "user.email=test@example.invalid",
                           "-c", "commit.gpgsign=false", *arguments], cwd=folder, check=True, capture_output=True,
                          text=True).stdout.strip()


def test_commit_outside_a_checkout_says_so(tmp_path):
    message = f"cannot name the commit: {re.escape(str(tmp_path.resolve()))} is not a git checkout"
    with pytest.raises(report.ReportError, match=message):
        report.commit(tmp_path)


def test_commit_names_the_checkout_and_its_changes(tmp_path):
    git(tmp_path, "init", "-q")
    write(tmp_path / "code.py", "x = 1\n")
    write(tmp_path / "reports/a.md", "old\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    name = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert report.commit(tmp_path) == name

    # a rewritten report is no change to the code
    write(tmp_path / "reports/a.md", "new\n")
    assert report.commit(tmp_path) == name
    write(tmp_path / "code.py", "x = 2\n")
    assert report.commit(tmp_path) == name + " with uncommitted changes"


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


@pytest.mark.parametrize("aged_values", [[[12.0, 18.0], [33.0, 44.0]], [[10.0, 25.0], [27.0, 40.0]]])
def test_ageing_increase_in_both_orders(aged_values):
    fresh = ([5.0, 10.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])
    # the aged grid was refined and holds one more slew
    aged = ([5.0, 7.0, 10.0], [1.0, 2.0], [aged_values[0], [0.0, 0.0], aged_values[1]])
    middle, worst, worst_ps = report.increase(fresh, aged)
    percents = [100 * (a - f) / f for a, f in zip(sum(aged_values, []), [10.0, 20.0, 30.0, 40.0])]
    assert worst == pytest.approx(max(percents, key=abs))
    assert worst_ps == pytest.approx(max((a - f for a, f in zip(sum(aged_values, []), [10, 20, 30, 40])), key=abs))
    assert middle == pytest.approx(sorted(percents)[1] / 2 + sorted(percents)[2] / 2)


def test_ageing_increase_needs_a_common_node():
    with pytest.raises(report.ReportError, match="share no node"):
        report.increase(([5.0], [1.0], [[10.0]]), ([6.0], [1.0], [[12.0]]))


def test_proof_report_reads_every_card_verdict(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    verdict = ("pass pmos_rvt_a10y against pmos_rvt (from build/netlist/tt_a10y/INVx1_ASAP7_75t_R.sp): "
               "worst deviation 0.0007 mV from 36.14 mV, bound 0.3614 mV")
    write(tmp_path / "build/proof/tt.txt", "* baselinedrift shift proof tt\nsupply 0.7 V\n"
          + verdict + "\npass shift proof tt: 1 cards, 0 failures, worst deviation 0.0007 mV\n")
    text = report.proof_report(setting(tmp_path), "make proof")
    assert "at commit abc1234 from the run `make proof`" in text
    assert "| tt | pmos_rvt_a10y | pmos_rvt | 36.14 mV | 0.0007 mV | 0.3614 mV | pass |" in text
    write(tmp_path / "build/proof/tt.txt", "* baselinedrift shift proof tt\n" + verdict + "\n")
    with pytest.raises(report.ReportError, match="no card verdicts or no final line"):
        report.proof_report(setting(tmp_path), "make proof")
    (tmp_path / "build/proof/tt.txt").unlink()
    with pytest.raises(report.ReportError, match="no shift proof"):
        report.proof_report(setting(tmp_path), "make proof")


def test_median():
    assert report.median([3.0, 1.0, 2.0]) == 2.0
    assert report.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(report.ReportError):
        report.median([])


def test_library_reports_need_their_inputs(tmp_path, monkeypatch):
    # the inputs are checked before the commit is named
    monkeypatch.setattr(report, "commit", no_checkout)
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


def chain_row(corner="tt", rise=(43.39, 44.40), fall=(43.57, 44.47)):
    comparisons = [{"edge": edge, "sta_ps": sta, "ngspice_ps": spice, "error_pct": 100 * (sta - spice) / spice}
                   for edge, (sta, spice) in (("rise", rise), ("fall", fall))]
    return {"corner": corner, "flavour": "R", "comparisons": comparisons, "passed": True}


def test_chain_rows_name_both_edges(tmp_path):
    path = tmp_path / "chain.json"
    path.write_text(json.dumps([chain_row()]))
    [line] = report.chain_rows("sample", path)
    assert line == "| sample | tt | R | 43.39 / 44.40 ps, -2.27% | 43.57 / 44.47 ps, -2.02% | pass |"


@pytest.mark.parametrize("content, message", [(None, "no chain results"), ("[", "garbled chain results"),
                                              ("[]", "no chain rows"), ('[{"corner": "tt"}]', "garbled chain row")])
def test_chain_rows_missing_or_garbled_fail(tmp_path, content, message):
    path = tmp_path / "chain.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(report.ReportError, match=message):
        report.chain_rows("sample", path)


def test_labelled_options():
    assert cli.labelled(["sample at 5f148c4=a/b.json"], "--chain") == [("sample at 5f148c4", Path("a/b.json"))]
    for entry in ("a/b.json", "=a/b.json", "sample="):
        with pytest.raises(config.ConfigError, match="is not LABEL=PATH"):
            cli.labelled([entry], "--chain")


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_ratio_extremes_in_both_orders(order):
    rows = [{"pin": "A", "thresholds": 0.5, "kit": 0.8}, {"pin": "B", "thresholds": 0.6, "kit": 0.7},
            {"pin": "C", "thresholds": 0.4, "kit": 0.9}][::order]
    least, greatest = report.ratio_extremes(rows, "kit")
    assert (least["pin"], greatest["pin"]) == ("C", "B")


def test_capacitance_ratio_extremes_need_rows():
    with pytest.raises(report.ReportError, match="no capacitance rows"):
        report.ratio_extremes([], "kit")


# playback report

def played(cell, corner, edge, errors):
    figures = [{"name": "arrival", "reference_ps": 40.0, "playback_ps": 40.0 + error, "error_ps": error,
                "error_pct": error / 0.4, "allowed_ps": 2.0, "passed": abs(error) <= 2.0} for error in errors]
    return {"cell": cell, "corner": corner, "flavour": "R",
            "groups": [{"arc": "A->Y negative_unate default", "edge": edge, "passed": True,
                        "points": [{"point": "inner", "figures": figures}]}]}


def test_worst_playback_figure_in_both_orders():
    for errors in ([0.5, -1.5], [-1.5, 0.5]):
        figure, where = report.playback_worst([played("INVx1_ASAP7_75t_R", "tt", "rise", errors)], "tt", "INVx1",
                                              "rise", "arrival")
        assert figure["error_ps"] == -1.5
        assert where == "R A->Y negative_unate default, inner"


def test_worst_playback_figure_without_results_fails():
    with pytest.raises(report.ReportError, match="no playback arrival of INVx1 fall at tt"):
        report.playback_worst([played("INVx1_ASAP7_75t_R", "tt", "rise", [0.5])], "tt", "INVx1", "fall", "arrival")
    with pytest.raises(report.ReportError, match="no playback results"):
        report.ecsm_section("CI sample", [], "The run")
