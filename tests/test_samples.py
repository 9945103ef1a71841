import json
import re
from pathlib import Path

import pytest

from baselinedrift import cli, config, leftout, liberty, playback, report

STORED = Path(__file__).parent / "cases" / "ecsm_small.lib"
CELL = "INVx1_ASAP7_75t_R"
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}


def group(edge, passed):
    return {"arc": "A->Y negative_unate default", "related_pin": "A", "timing_sense": "negative_unate", "when": None,
            "edge": edge, "group": f"A->Y/negative_unate/default/{edge}",
            "key": f"tt/R/{CELL}/A->Y/negative_unate/default/{edge}", "points": [], "passed": passed,
            "charge": "" if passed else "waveform"}


def build(tmp_path, results):
    """The stored ECSM inverter as the one written cell of a build, with its playback results."""
    source = tmp_path / "case.toml"
    source.write_text(f'[library]\ncells = ["INVx1"]\nflavours = ["R"]\ncorners = ["tt"]\n'
                      f'[run]\nbuild_dir = "{tmp_path / "build"}"\n')
    setup = config.load(source)
    text = STORED.read_text().replace("cell (INV_E)", f"cell ({CELL})")
    for folder in ("cells", "ecsm"):
        path = tmp_path / "build" / folder / "tt" / "R" / f"{CELL}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    checks = tmp_path / "build" / "checks" / "tt" / "R" / f"{CELL}.json"
    checks.parent.mkdir(parents=True)
    checks.write_text(json.dumps({"cell": CELL, "passed": True}))
    if results is not None:
        path = playback.result_path(setup, "tt", "R", CELL)
        path.parent.mkdir(parents=True)
        path.write_text(results if isinstance(results, str) else json.dumps({"cell": CELL, "groups": results}))
    return setup


def sample(setup, tmp_path, monkeypatch, pending=None):
    monkeypatch.setattr(report, "commit", lambda: "abc1234")
    [path] = report.samples(setup, ["INVx1"], "R", tmp_path, pending or {}, "abc1234", "ecsm", "ecsm-report")
    return liberty.cell(liberty.read(path), CELL, str(path)).arcs[0]


def stored_arc():
    return liberty.cell(liberty.read(STORED), "INV_E", str(STORED)).arcs[0]


@pytest.mark.parametrize("missed, kept", [("rise", "fall"), ("fall", "rise")])
def test_sample_lacks_the_set_that_missed_playback(tmp_path, monkeypatch, missed, kept):
    setup = build(tmp_path, [group(missed, False), group(kept, True)])
    arc = sample(setup, tmp_path, monkeypatch)
    before = stored_arc()
    assert arc.waveforms == {TRANSITIONS[kept]: before.waveforms[TRANSITIONS[kept]]}
    assert arc.tables == before.tables


def test_sample_lacks_the_set_that_a_pending_row_leaves_out(tmp_path, monkeypatch):
    setup = build(tmp_path, [group("rise", True), group("fall", True)])
    row = leftout.key("playback", f"tt/R/{CELL}/A->Y/negative_unate/default/rise")
    arc = sample(setup, tmp_path, monkeypatch, {row: "a probe's miss"})
    assert set(arc.waveforms) == {"fall_transition"}
    path = tmp_path / "baselinedrift_R_tt_ecsm.lib"
    assert "1 waveform sets are left out, as in merge-ecsm." in path.read_text().splitlines()[0]


def test_sample_of_a_cell_a_pending_row_leaves_out_fails(tmp_path, monkeypatch):
    setup = build(tmp_path, [group("rise", True), group("fall", True)])
    with pytest.raises(report.ReportError, match=f"{CELL} not written or left out"):
        sample(setup, tmp_path, monkeypatch, {leftout.key("check-points", f"tt/R/{CELL}"): "a spot-check's miss"})


def test_sample_keeps_every_set_when_nothing_missed(tmp_path, monkeypatch):
    setup = build(tmp_path, [group("rise", True), group("fall", True)])
    arc = sample(setup, tmp_path, monkeypatch)
    before = stored_arc()
    assert arc.waveforms == before.waveforms
    assert arc.tables == before.tables


def test_merge_ecsm_leaves_out_what_the_sample_leaves_out(tmp_path, monkeypatch, capsys):
    setup = build(tmp_path, [group("rise", False), group("fall", True)])
    out = tmp_path / "merged.lib"
    pending = tmp_path / "pending"
    pending.write_text("")
    status = cli.main(["merge-ecsm", "--config", str(setup.source), "--corner", "tt", "--flavour", "R",
                       "--name", "baselinedrift_R_tt_ecsm", "--out", str(out), "--pending", str(pending)])
    assert status == 0
    assert "1 waveform sets left out, by a playback miss or a pending row" in capsys.readouterr().out

    merged = liberty.cell(liberty.read(out), CELL, str(out)).arcs[0]
    sampled = sample(setup, tmp_path, monkeypatch)
    assert merged.waveforms == sampled.waveforms and set(merged.waveforms) == {"fall_transition"}
    assert merged.tables == sampled.tables


@pytest.mark.parametrize("results, message", [(None, "no playback results"), ("{ not json", "garbled playback results")])
def test_sample_without_readable_playback_results_fails(tmp_path, monkeypatch, results, message):
    setup = build(tmp_path, results)
    path = playback.result_path(setup, "tt", "R", CELL)
    with pytest.raises(playback.PlaybackError, match=f"{re.escape(str(path))}: {message}"):
        sample(setup, tmp_path, monkeypatch)


def test_leave_out_counts_the_sets_and_refuses_an_unread_cell(tmp_path):
    setup = build(tmp_path, [group("rise", False), group("fall", True)])
    edit, count = playback.leave_out_missed(setup, "tt", "R", [CELL], {})
    assert count == 1
    with pytest.raises(playback.PlaybackError, match="no playback results were read for NAND2xp5_ASAP7_75t_R"):
        edit(tmp_path / "NAND2xp5_ASAP7_75t_R.lib", STORED.read_text())


def test_samples_command_fails_where_a_sampled_cell_is_not_written(tmp_path, monkeypatch, capsys):
    setup = build(tmp_path, [group("rise", True), group("fall", True)])
    monkeypatch.chdir(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("")
    status = cli.main(["samples", "--config", str(setup.source), "--corners", "tt", "--samples", str(tmp_path / "out"),
                       "--pending", str(pending)])
    assert status == 1
    assert "NAND2xp5_ASAP7_75t_R.lib" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
