import copy
import json
import re
import subprocess
from dataclasses import asdict
from pathlib import Path

import pytest

from baselinedrift import cli, config, playback, report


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


def test_ageing_increase_against_a_hand_calculation():
    fresh = ([10.0, 20.0], [1.0, 2.0, 4.0], [[10.0, 20.0, 40.0], [16.0, 25.0, 50.0]])
    # the aged slew line at 15 ps is not on the fresh grid
    aged = ([10.0, 15.0, 20.0], [1.0, 2.0, 4.0], [[11.0, 23.0, 46.0], [90.0, 91.0, 92.0], [15.0, 30.0, 51.0]])
    # +10, +15, +15, -6.25, +20, +2% and +1, +3, +6, -1, +5, +1 ps
    assert report.increase(fresh, aged) == pytest.approx((12.5, 20.0, 6.0))


@pytest.mark.parametrize("aged_values, worst", [([6.0, 12.0], (-40.0, -4.0)), ([12.0, 6.0], (-40.0, -4.0)),
                                                ([14.0, 8.0], (40.0, 4.0)), ([8.0, 14.0], (40.0, 4.0))])
def test_ageing_increase_worst_is_the_largest_magnitude_in_both_orders(aged_values, worst):
    fresh = ([10.0], [1.0, 2.0], [[10.0, 10.0]])
    _, worst_percent, worst_ps = report.increase(fresh, ([10.0], [1.0, 2.0], [aged_values]))
    assert (worst_percent, worst_ps) == pytest.approx(worst)


def test_ageing_increase_leaves_fresh_values_under_1_ps_out_of_the_percentages():
    # 0.99 ps is just under the limit, 1 ps on it
    fresh = ([10.0], [1.0, 2.0, 4.0], [[0.99, 1.0, 10.0]])
    aged = ([10.0], [1.0, 2.0, 4.0], [[2.99, 1.5, 11.0]])
    assert report.increase(fresh, aged) == pytest.approx((30.0, 50.0, 2.0))
    with pytest.raises(report.ReportError, match="under 1 ps"):
        report.increase(([10.0], [1.0], [[0.5]]), ([10.0], [1.0], [[0.7]]))


def test_ageing_increase_of_grids_without_a_common_load_fails():
    fresh = ([10.0, 20.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])
    aged = ([10.0, 20.0], [1.5, 3.0], [[11.0, 21.0], [31.0, 41.0]])
    with pytest.raises(report.ReportError, match="share no node"):
        report.increase(fresh, aged)


AGEING_CASES = Path(__file__).parent / "cases" / "ageing_report"
AGED_FILE = "build/cells/tt_a10y/R/INVx1_ASAP7_75t_R.lib"


def aged_setting(tmp_path, monkeypatch):
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    for corner in ("tt", "tt_a10y"):
        write(tmp_path / f"build/cells/{corner}/R/INVx1_ASAP7_75t_R.lib", (AGEING_CASES / f"{corner}.lib").read_text())
    return config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"], "corners": ["tt", "tt_a10y"]},
                         "run": {"build_dir": str(tmp_path / "build")}}, "case")


def test_ageing_report_row_against_a_hand_calculation(tmp_path, monkeypatch):
    lines = report.ageing_report(aged_setting(tmp_path, monkeypatch), "make library").splitlines()
    header = ("| corner | stress | shift | flavour | cell | delay rise | delay fall | transition rise "
              "| transition fall |")
    # at the four fresh nodes, the aged slew line at 20 ps skipped
    # delay rise +20, +15, +12.5, +25% and +2, +3, +2, +10 ps
    # delay fall -12.5, +4, +5, -10% and -1, +0.6, +0.6, -3 ps
    # transition rise +20, +15, +10, +12% and +1, +2.1, +1.1, +3 ps
    # transition fall +5, -1, +2, +3% and +0.2, -0.09, +0.14, +0.54 ps
    assert lines[lines.index(header) + 2:] == [
        "| tt | 10 y | 36.14 mV | R | INVx1 | +17.50% / +25.00% / +10.00 ps | -3.00% / -12.50% / -3.00 ps "
        "| +13.50% / +20.00% / +3.00 ps | +2.50% / +5.00% / +0.54 ps |"]


def test_ageing_report_marks_a_missing_aged_cell_not_written(tmp_path, monkeypatch):
    case = aged_setting(tmp_path, monkeypatch)
    (tmp_path / AGED_FILE).unlink()
    lines = report.ageing_report(case, "make library").splitlines()
    assert lines[-1] == "| tt | 10 y | 36.14 mV | R | INVx1 | not written | not written | not written | not written |"


@pytest.mark.parametrize("old, new, message", [
    ("negative_unate", "positive_unate", "INVx1_ASAP7_75t_R at tt_a10y: the fresh and aged arcs differ"),
    ('index_2 ("1, 4")', 'index_2 ("2, 8")', "cell_rise of A->Y/negative_unate/default: .* share no node"),
    ('"12, 23", \\\n', "", "the cell_rise table of A->Y/negative_unate/default does not fit its indices"),
    ("cell_fall (grid)", "cell_fell (grid)", "A->Y/negative_unate/default holds 0 cell_fall tables"),
])
def test_ageing_report_of_differing_or_garbled_tables_fails(tmp_path, monkeypatch, old, new, message):
    case = aged_setting(tmp_path, monkeypatch)
    aged = tmp_path / AGED_FILE
    assert old in aged.read_text()
    aged.write_text(aged.read_text().replace(old, new))
    with pytest.raises(report.ReportError, match=message):
        report.ageing_report(case, "make library")


def test_aged_corners_by_process_corner_then_stress_time():
    case = config.parse({"library": {"cells": ["INVx1"], "flavours": ["R"],
                                     "corners": ["ss", "tt_a10y", "ss_a10y", "tt", "tt_a1y", "ss_a1y"]}}, "case")
    assert report.aged_corners(case) == ["ss_a1y", "ss_a10y", "tt_a1y", "tt_a10y"]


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


def chain_row(corner="tt", rise=(43.39, 44.40), fall=(43.57, 44.47), cell="INVx1_ASAP7_75t_R", **pin):
    comparisons = [{"edge": edge, "sta_ps": sta, "ngspice_ps": spice, "error_pct": 100 * (sta - spice) / spice}
                   for edge, (sta, spice) in (("rise", rise), ("fall", fall))]
    return {"corner": corner, "flavour": "R", "cell": cell, "comparisons": comparisons, "passed": True, **pin}


def test_chain_rows_name_both_edges(tmp_path):
    path = tmp_path / "chain.json"
    path.write_text(json.dumps([chain_row()]))
    [line] = report.chain_rows("sample", path)
    assert line == "| sample | INVx1 A | tt | R | 43.39 / 44.40 ps, -2.27% | 43.57 / 44.47 ps, -2.02% | pass |"


def test_chain_rows_name_the_pin_and_ties(tmp_path):
    path = tmp_path / "chain.json"
    path.write_text(json.dumps([chain_row(cell="NOR3x1_ASAP7_75t_R", pin="A", ties={"C": 0, "B": 0})]))
    [line] = report.chain_rows("sample", path)
    assert line.startswith("| sample | NOR3x1 A (B=0, C=0) | tt | R |")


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
    rows = [{"pin": "A", "matched": 0.5, "kit": 0.8}, {"pin": "B", "matched": 0.6, "kit": 0.7},
            {"pin": "C", "matched": 0.4, "kit": 0.9}][::order]
    least, greatest = report.ratio_extremes(rows, "kit")
    assert (least["pin"], greatest["pin"]) == ("C", "B")


def match_summary(errors, rounds):
    rows = [{"state": f"s{number}", "capacitance": 0.5, "arrival": 20.0, "error_percent": error, "rounds": count}
            for number, (error, count) in enumerate(zip(errors, rounds))]
    table = {"arc": "A->Y", "table": "cell_rise", "class": "delay rise", "points": 36, "failed": 0,
             "error_ps": 0.1, "allowed_ps": 2.0, "slew": 7.0, "load": 1.0}
    return {"cell": "INVx1_ASAP7_75t_R", "passed": True, "tables": [table], "classes": {},
            "capacitance_match": {"A": {"rise": rows[:1], "fall": rows[1:]}}, "fanout_slew": {"rise": 8.5, "fall": 6.4}}


@pytest.mark.parametrize("order", [1, -1])
def test_match_spread_takes_the_largest_error_in_both_orders(tmp_path, order):
    summary = match_summary([0.02, 0.07, 0.05][::order], [1, 2, 1][::order])
    write(tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json", summary)
    assert report.match_spread(setting(tmp_path), "tt", "R") == (0.07, 1, 3)
    assert report.fanout_rows(setting(tmp_path), "tt") == ["| R | 8.50 | 6.40 |"]


@pytest.mark.parametrize("garble", ["no match", "no error", "no slews"])
def test_missing_or_garbled_match_fails_the_report(tmp_path, garble):
    summary = match_summary([0.02, 0.07], [1, 1])
    if garble == "no match":
        del summary["capacitance_match"]
    elif garble == "no error":
        del summary["capacitance_match"]["A"]["fall"][0]["error_percent"]
    else:
        del summary["fanout_slew"]
    write(tmp_path / "build/checks/tt/R/INVx1_ASAP7_75t_R.json", summary)
    check = report.fanout_rows if garble == "no slews" else report.match_spread
    with pytest.raises(report.ReportError, match="INVx1_ASAP7_75t_R at tt"):
        check(setting(tmp_path), "tt", *(["R"] if check is report.match_spread else []))


def test_capacitance_ratio_extremes_need_rows():
    with pytest.raises(report.ReportError, match="no capacitance rows"):
        report.ratio_extremes([], "kit")


# playback report

def point_row(name, delay=(40.0, 40.0, 40.0), arrival=(60.0, 60.0, 60.0), slew=7.0, load=1.0, nldm=None,
              moved=False):
    """A made-up point row from the (reference, capacitor, playback) figures in ps, and the NLDM run's delay and
    arrival, the reference's unless given."""
    found = {"figures": [], "waveform": [], "receiver": [], "nldm": []}
    for figure, (reference, capacitor, played), other in zip(("delay", "arrival"), (delay, arrival),
                                                              nldm or (delay[0], arrival[0])):
        found["figures"].append(playback.compare(figure, reference, played))
        found["waveform"].append(playback.compare(figure, capacitor, played))
        found["receiver"].append(playback.compare(figure, reference, capacitor))
        found["nldm"].append(playback.compare(figure, reference, other))
    passed = all(figure.passed for figure in found["figures"])
    kind = "change" if name.startswith("change") else name
    # the state's own group passes at every missed state-change cell here
    own = {"group": "", "passed": True, "figures": []} if kind == "change" and not passed else None
    reader = playback.Loads(transition=9.0, first=0.5, makeup=load - 0.5, second=0.7, upper=load + 0.2,
                            upper_transition=9.5)
    return {"point": name, "kind": kind, "slew": slew, "load": load, "state": "", "reader": asdict(reader),
            "moved": moved, **{part: [asdict(figure) for figure in figures] for part, figures in found.items()},
            "passed": passed, "charge": playback.charge(found), "own_state": own}


def timing_group(edge, rows, pin="A", when=None):
    charges = {row["charge"] for row in rows}
    return {"arc": f"{pin}->Y", "related_pin": pin, "timing_sense": "negative_unate", "when": when, "edge": edge,
            "group": f"{pin}->Y/negative_unate/{when or 'default'}/{edge}", "key": "", "points": rows,
            "passed": all(row["passed"] for row in rows),
            "charge": "receiver" if "receiver" in charges else "waveform" if "waveform" in charges else ""}


def played_cell(base="INVx1", flavour="R", corner="tt", rise=None, fall=None, rounds=0):
    plain = [point_row(name) for name in ("first", "inner", "last")]
    groups = [timing_group("rise", rise or plain), timing_group("fall", fall or plain)]
    return {"cell": f"{base}_ASAP7_75t_{flavour}", "corner": corner, "flavour": flavour,
            "passed": all(group["passed"] for group in groups), "groups": groups, "playback_rounds": rounds}


def table_row(lines, base, edge, corner="tt"):
    """The entries of one cell kind and edge in a corner's table, by column."""
    start = lines.index(f"### {corner}")
    row = next(line for line in lines[start:] if line.startswith(f"| {base} | {edge} | "))
    names = ["cell", "edge", "first", "inner", "last", "change"]
    return dict(zip(names, [entry.strip() for entry in row.strip("|").split(" | ")]))


@pytest.mark.parametrize("order", [1, -1])
def test_playback_report_picks_the_worst_figure_in_both_orders(order):
    # 3.0 ps of a 10 ps bound in L uses less of it than 1.5 ps of 2 ps in R
    worse = [point_row("first"), point_row("inner", arrival=(40.0, 40.5, 38.5)), point_row("last")]
    larger = [point_row("first"), point_row("inner", delay=(200.0, 201.0, 203.0)), point_row("last")]
    cells = [played_cell(flavour="R", rise=worse), played_cell(flavour="L", rise=larger)][::order]
    entry = table_row(report.ecsm_section("CI sample", cells, "The run"), "INVx1", "rise")["inner"]
    assert entry == "arrival -1.50 of 2.00 ps (waveform -2.00, receiver +0.50), R A default, 7 ps, 1 fF"


@pytest.mark.parametrize("order", [1, -1])
def test_playback_report_picks_the_worse_of_delay_and_arrival(order):
    figures = [(40.0, 40.0, 41.0), (60.0, 60.0, 58.0)][::order]
    cells = [played_cell(rise=[point_row("first", *figures), point_row("inner"), point_row("last")])]
    entry = table_row(report.ecsm_section("CI sample", cells, "The run"), "INVx1", "rise")["first"]
    assert entry.startswith("arrival -2.00 of 3.00 ps" if order == 1 else "delay -2.00 of 3.00 ps")


def test_playback_report_gives_state_changes_their_own_column():
    rows = [point_row("first"), point_row("inner"), point_row("last"),
            point_row("change 1/2", delay=(25.78, 25.5, 30.0), slew=15.91, load=4.003)]
    cells = [played_cell("XOR2xp5", fall=rows), played_cell("INVx1")]
    lines = report.ecsm_section("CI sample", cells, "The run")
    entries = table_row(lines, "XOR2xp5", "fall")
    assert entries["change"] == "delay +4.22 of 2.00 ps (waveform +4.50, receiver -0.28), R A default, 15.91 ps, " \
                                "4.003 fF"
    assert all(entries[kind].startswith("delay +0.00 of 2.00 ps") for kind in ("first", "inner", "last"))
    assert table_row(lines, "XOR2xp5", "rise")["change"] == "none"
    assert table_row(lines, "INVx1", "fall")["change"] == "none"
    assert "| state-change cells | 1 |" in lines


def test_playback_report_lists_misses_with_their_parts():
    waveform_miss = [point_row("first", delay=(20.0, 20.5, 23.0)), point_row("inner"), point_row("last")]
    receiver_miss = [point_row("first"), point_row("inner"), point_row("last", arrival=(60.0, 63.5, 64.0))]
    cells = [played_cell(rise=waveform_miss, rounds=2), played_cell("NAND2xp5", fall=receiver_miss, rounds=1)]
    lines = report.ecsm_section("CI sample", cells, "The run")
    start = lines.index("### Timing groups that missed")
    assert lines[start + 4:start + 6] == [
        "| tt | INVx1_ASAP7_75t_R | A->Y/negative_unate/default/rise | first delay +3.00 of 2.00 ps at 7 ps, 1 fF "
        "| +2.50 ps | +0.50 ps | waveform |",
        "| tt | NAND2xp5_ASAP7_75t_R | A->Y/negative_unate/default/fall | last arrival +4.00 of 3.00 ps at 7 ps, "
        "1 fF | +0.50 ps | +3.50 ps | receiver |"]
    assert "The largest receiver part used 117% of its bound, the arrival of NAND2xp5_ASAP7_75t_R " \
           "A->Y/negative_unate/default/fall at tt (last point, 7 ps, 1 fF), +3.50 ps against 3.00 ps." in lines
    for count in ("| timing groups and edges | 4 |", "| first points | 4 |", "| state-change cells | 0 |",
                  "| timing groups and edges that missed, whose waveform sets are left out | 2 |",
                  "| timing groups with a waveform set left out | 2 |",
                  "| cells refined by playback | 2 (1 in 1 round, 1 in 2 rounds) |"):
        assert count in lines
    passed = report.ecsm_section("CI sample", [played_cell()], "The run")
    assert passed[passed.index("### Timing groups that missed") + 2] == "Every timing group and edge passed."


def test_playback_report_names_its_runs(monkeypatch):
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    text = report.ecsm_report([("CI sample", [played_cell()], "bash .ci/run", "dcdc172"),
                               ("Whole fresh library", [played_cell(corner="ss")], "make library", None)],
                              "A note on the runs.")
    assert "at commit abc1234" in text and "\nA note on the runs.\n" in text
    assert "The run `bash .ci/run` at dcdc172 played back 2 timing groups and edges of 1 cells in R at tt." in text
    assert "The run `make library` played back" in text and "## Whole fresh library" in text
    with pytest.raises(report.ReportError, match="no playback run"):
        report.ecsm_report([])


def without(data, *path):
    for name in path[:-1]:
        data = data[name]
    del data[path[-1]]


def replace(data, value, *path):
    for name in path[:-1]:
        data = data[name]
    data[path[-1]] = value


@pytest.mark.parametrize("spoil, message", [
    (lambda cell: without(cell, "playback_rounds"), "a cell's playback results lack a field"),
    (lambda cell: replace(cell, "INVx1_ASAP7_75t_L", "cell"), "is not of flavour R"),
    (lambda cell: replace(cell, [], "groups"), "holds no timing group"),
    (lambda cell: without(cell, "groups", 0, "charge"), "a timing group lacks a field"),
    (lambda cell: replace(cell, "up", "groups", 0, "edge"), "garbled timing group"),
    (lambda cell: without(cell, "groups", 0, "points", 0), "has no first point"),
    (lambda cell: without(cell, "groups", 1, "points", 1, "receiver"), "a point row lacks a field"),
    (lambda cell: without(cell, "groups", 1, "points", 0, "nldm"), "a point row lacks a field"),
    (lambda cell: without(cell, "groups", 0, "points", 2, "moved"), "a point row lacks a field"),
    (lambda cell: replace(cell, "yes", "groups", 0, "points", 1, "moved"), "garbled point row"),
    (lambda cell: replace(cell, None, "groups", 1, "points", 0, "moved"), "garbled point row"),
    (lambda cell: without(cell, "groups", 0, "points", 0, "nldm", 1), "nldm does not hold a receiver delay"),
    (lambda cell: replace(cell, 0.0, "groups", 1, "points", 2, "nldm", 0, "allowed_ps"), "nldm: garbled delay figure"),
    (lambda cell: replace(cell, "middle", "groups", 0, "points", 1, "kind"), "garbled point row"),
    (lambda cell: replace(cell, False, "groups", 0, "points", 1, "passed"), "garbled point row"),
    (lambda cell: replace(cell, "0.5", "groups", 0, "points", 0, "figures", 0, "error_ps"), "garbled delay figure"),
    (lambda cell: replace(cell, 0.0, "groups", 0, "points", 0, "waveform", 1, "allowed_ps"),
     "garbled arrival figure"),
    (lambda cell: without(cell, "groups", 0, "points", 0, "waveform", 1), "does not hold a receiver delay"),
    (lambda cell: without(cell, "groups", 0, "points", 0, "waveform", 1, "passed"), "not a table of its seven"),
    (lambda cell: replace(cell, "slew", "groups", 0, "points", 0, "figures", 1, "name"), "names the figures"),
    (lambda cell: replace(cell, "[", "groups", 0, "points", 0, "figures"), "does not hold a receiver delay"),
    (lambda cell: cell["groups"].pop(), "no playback of INVx1 fall at tt"),
])
def test_playback_report_missing_or_garbled_results_fail(spoil, message):
    cell = played_cell(fall=[point_row("first"), point_row("inner"), point_row("last", delay=(40.0, 41.0, 40.5))])
    report.ecsm_section("CI sample", [copy.deepcopy(cell)], "The run")
    spoil(cell)
    with pytest.raises(report.ReportError, match=message):
        report.ecsm_section("CI sample", [cell], "The run")
    with pytest.raises(report.ReportError, match="no playback results"):
        report.ecsm_section("CI sample", [], "The run")


def test_playback_report_refuses_a_moved_flag_that_is_not_true_or_false():
    cell = played_cell()
    cell["groups"][0]["points"][0]["moved"] = 1
    with pytest.raises(report.ReportError, match="garbled point row"):
        report.ecsm_section("CI sample", [cell], "The run")


def receiver_table(lines):
    """The rows of the table of the worst receiver and NLDM parts."""
    start = lines.index("| corner | flavour | receiver part, ECSM receiver model | NLDM part, NLDM pin capacitance |")
    return lines[start + 2:lines.index("", start)]


@pytest.mark.parametrize("order", [1, -1])
def test_playback_report_names_the_worst_receiver_and_nldm_parts_per_corner_and_flavour(order):
    # R at tt: receiver parts of +1.2 of 2 ps and +1.5 of 3 ps, NLDM parts of +1.6 of 2 ps and +2.7 of 3 ps
    r_rise = [point_row("first", delay=(40.0, 41.2, 41.2)), point_row("inner", nldm=(41.6, 60.0)),
              point_row("last")]
    r_fall = [point_row("first"), point_row("inner"), point_row("last", arrival=(60.0, 61.5, 61.5),
                                                                nldm=(40.0, 62.7))]
    # L at tt: a receiver part of +0.4 ps, NLDM parts of -1 of 2 ps and +1.2 of 3 ps
    l_rise = [point_row("first"), point_row("inner", delay=(40.0, 40.4, 40.4)), point_row("last", nldm=(39.0, 60.0))]
    l_fall = [point_row("first", nldm=(40.0, 61.2)), point_row("inner"), point_row("last")]
    # R at ss: a receiver part of -0.9 of 3 ps and an NLDM part of +0.5 of 2 ps
    s_rise = [point_row("first", nldm=(40.5, 60.0)), point_row("inner"), point_row("last")]
    s_fall = [point_row("first"), point_row("inner", arrival=(60.0, 59.1, 59.1)), point_row("last")]
    cells = [played_cell(rise=r_rise, fall=r_fall), played_cell(flavour="L", rise=l_rise, fall=l_fall),
             played_cell(corner="ss", rise=s_rise, fall=s_fall)]
    for cell in cells:
        cell["groups"] = cell["groups"][::order]
    rows = receiver_table(report.ecsm_section("CI sample", cells[::order], "The run"))
    group = "INVx1 A->Y/negative_unate/default"
    assert sorted(rows) == sorted([
        f"| tt | R | delay +1.20 of 2.00 ps (60%), {group}/rise, first point, 7 ps, 1 fF | arrival +2.70 of 3.00 ps "
        f"(90%), {group}/fall, last point, 7 ps, 1 fF |",
        f"| tt | L | delay +0.40 of 2.00 ps (20%), {group}/rise, inner point, 7 ps, 1 fF | delay -1.00 of 2.00 ps "
        f"(50%), {group}/rise, last point, 7 ps, 1 fF |",
        f"| ss | R | arrival -0.90 of 3.00 ps (30%), {group}/fall, inner point, 7 ps, 1 fF | delay +0.50 of 2.00 ps "
        f"(25%), {group}/rise, first point, 7 ps, 1 fF |"])


def test_playback_report_counts_the_moved_points():
    inverter = played_cell(rise=[point_row("first", moved=True), point_row("inner"), point_row("last")])
    changes = [point_row("first"), point_row("inner"), point_row("last"), point_row("change 0/1", moved=True),
               point_row("change 0/2", moved=True), point_row("change 3/4")]
    lines = report.ecsm_section("CI sample", [inverter, played_cell("XOR2xp5", fall=changes)], "The run")
    for count in ("| first points | 4 |", "| first points moved above the receiver's first value | 1 |",
                  "| state-change cells | 3 |", "| state-change cells moved above the receiver's first value | 2 |"):
        assert count in lines


def test_playback_report_parts_must_add_up():
    cell = played_cell()
    row = cell["groups"][0]["points"][2]
    row["receiver"][0] = asdict(playback.compare("delay", 40.0, 40.5))
    with pytest.raises(report.ReportError, match="the two parts of the delay error do not add up"):
        report.ecsm_section("CI sample", [cell], "The run")
    cell = played_cell()
    cell["groups"][1]["passed"] = False
    cell["groups"][1]["charge"] = "waveform"
    with pytest.raises(report.ReportError, match="'passed' disagrees with its points"):
        report.ecsm_section("CI sample", [cell], "The run")


def test_ecsm_report_command_needs_a_command_per_part(tmp_path, capsys):
    assert cli.main(["ecsm-report", "--part", f"sample={tmp_path / 'sample.toml'}", "--out",
                     str(tmp_path / "ecsm.md")]) == 1
    assert "give one --command for each --part" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cli.main(["ecsm-report", "--part", "sample=config/sample.toml", "--probe", "first=first.json"])
    assert not (tmp_path / "ecsm.md").exists()


def test_playback_report_counts_the_blends_and_the_refined_cells():
    blend = point_row("change 1/2", delay=(25.78, 25.5, 30.0), slew=15.91, load=4.003)
    refinable = point_row("change 2/2", delay=(25.0, 25.0, 28.5), slew=30.0, load=4.003)
    refinable["own_state"] = {"group": "B->Y/negative_unate/A/fall", "passed": False, "figures": []}
    rows = [point_row("first"), point_row("inner"), point_row("last"), blend, refinable]
    lines = report.ecsm_section("CI sample", [played_cell("XOR2xp5", fall=rows)], "The run")
    assert "| state-change cells that missed where the state's own group passes (the blend) | 1 |" in lines
    assert "| state-change cells that missed where it misses too (refined) | 1 |" in lines


def test_playback_report_of_a_state_change_miss_without_its_own_group_fails():
    missed = point_row("change 1/2", delay=(25.78, 25.5, 30.0))
    missed["own_state"] = None
    rows = [point_row("first"), point_row("inner"), point_row("last"), missed]
    with pytest.raises(report.ReportError, match="lacks the verdict of its state's own group"):
        report.ecsm_section("CI sample", [played_cell("XOR2xp5", fall=rows)], "The run")


def test_playback_report_refuses_a_charge_its_figures_do_not_give():
    row = point_row("first", arrival=(60.0, 63.5, 60.5))
    assert (row["passed"], row["charge"]) == (True, "receiver")
    row["charge"] = ""
    with pytest.raises(report.ReportError, match="garbled point row"):
        report.ecsm_section("CI sample", [played_cell("XOR2xp5", fall=[row, point_row("inner"), point_row("last")])],
                            "The run")


# the capacitance report's receiver model and its aged corners

SLEWS_5 = [5.0, 10.0, 20.0, 40.0, 80.0]


def receiver_summary(seconds):
    """A cell's check results whose pins A and B carry receiver models with the given second values at 20 ps."""
    pins = {}
    for pin, middle in seconds.items():
        pins[pin] = {edge: {"thresholds": [50.0, 90.0], "slews": SLEWS_5,
                            "values": [[0.40, 0.41, 0.42, 0.43, 0.44], [0.45, 0.55, middle, 0.80, 0.81]]}
                     for edge in ("rise", "fall")}
    return {"cell": "NAND2xp5_ASAP7_75t_R", "passed": True, "classes": {}, "receiver": {"pins": pins},
            "tables": [{"arc": "A->Y", "table": "cell_rise", "class": "delay rise", "points": 1, "failed": 0,
                        "error_ps": 0.1, "allowed_ps": 2.0, "slew": 7.0, "load": 1.0}]}


def receiver_config(tmp_path, summary):
    setting = config.parse({"library": {"cells": ["NAND2xp5"], "flavours": ["R"], "corners": ["tt"]},
                            "run": {"build_dir": str(tmp_path)}}, "case")
    write(tmp_path / "checks" / "tt" / "R" / "NAND2xp5_ASAP7_75t_R.json", summary)
    return setting


@pytest.mark.parametrize("seconds, chosen", [({"A": 0.70, "B": 0.65}, "A"), ({"A": 0.65, "B": 0.70}, "B")])
def test_receiver_pin_of_the_largest_second_value_in_both_orders(tmp_path, seconds, chosen):
    rows = report.receiver_pins(receiver_config(tmp_path, receiver_summary(seconds)), "tt", "R")
    assert [(row["pin"], row["edge"]) for row in rows] == [(chosen, "rise"), (chosen, "fall")]
    text = "\n".join(report.receiver_section(receiver_config(tmp_path, receiver_summary(seconds))))
    assert "| cell | pin | edge | flavour | 5 ps | 10 ps | 20 ps | 40 ps | 80 ps |" in text
    assert f"| NAND2xp5 | {chosen} | rise | R | 0.400 / 0.450 | 0.410 / 0.550 | 0.420 / 0.700 |" in text


@pytest.mark.parametrize("garble", ["no receiver", "short row"])
def test_missing_or_garbled_receiver_model_fails_the_report(tmp_path, garble):
    summary = receiver_summary({"A": 0.70, "B": 0.65})
    if garble == "no receiver":
        del summary["receiver"]
    else:
        summary["receiver"]["pins"]["A"]["fall"]["values"][1] = [0.45, 0.55]
    with pytest.raises(report.ReportError, match="NAND2xp5_ASAP7_75t_R at tt: "):
        report.receiver_pins(receiver_config(tmp_path, summary), "tt", "R")


def test_capacitance_of_an_aged_corner_stands_beside_its_process_corners_kit(tmp_path, monkeypatch):
    asked = []

    def shipped(kit, flavour, corner, cells):
        asked.append(corner)
        raise report.ReportError("stop after the kit's corner is named")

    monkeypatch.setattr(report.kits, "shipped", shipped)
    for corner, base in (("tt_a10y", "tt"), ("ss_a1y", "ss"), ("ff", "ff")):
        with pytest.raises(report.ReportError, match="stop after"):
            report.capacitance_figures(setting(tmp_path), None, corner, "R")
        assert asked[-1] == base
