import json
import math
from pathlib import Path

import numpy as np
import pytest

from baselinedrift import cache, rawfile, spice
from baselinedrift.rawfile import Plot
from baselinedrift.spice import Job, Point, SpiceError, Unsettled

CASES = Path(__file__).parent / "cases" / "spice"
RC = CASES / "rc.sp"
DIVIDER = CASES / "divider.sp"
STOP = 4e-10
RAMP_START = 1e-11
RAMP = 1e-12
CAPACITANCE = 1e-14


# Raw file writer

def plot_bytes(index, rows=5, stop=STOP, title="* baselinedrift spice test", plotname="Transient Analysis",
               names=("time", "v(y)", "point_index"), flags="real", header=None):
    time = np.linspace(0.0, stop, rows)
    columns = {"time": time, "v(y)": 0.7 * time / stop, "point_index": np.full(rows, float(index))}
    lines = header or [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {rows}",
        "Variables:",
    ] + [f"\t{position}\t{name}\tvoltage" for position, name in enumerate(names)] + ["Binary:"]
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    return ("\n".join(lines) + "\n").encode() + table.tobytes()


def op_bytes(index):
    return plot_bytes(index, rows=1, stop=1.0, plotname="Operating Point",
                      names=("v(y)", "v(y)", "point_index"))


def write_raw(path, parts):
    path.write_bytes(b"".join(parts))
    return path


def tran_points(count):
    return [Point(index, {"r": 1e3}, [f"tran 1e-13 {STOP!r}"], ["v(y)"], STOP) for index in range(count)]


def clean_log(indices):
    lines = ["", "Note: No compatibility mode selected!", "", "Circuit: * baselinedrift spice test", ""]
    for index in indices:
        lines += [f"baselinedrift point {index}", "Reset re-loads circuit * baselinedrift spice test",
                  "No. of Data Rows : 5", 'binary raw file "out.raw"']
    return "\n".join(lines) + "\n"


def plots_of(tmp_path, parts):
    return rawfile.read_raw(write_raw(tmp_path / "out.raw", parts))


# read_raw

def test_read_raw_gives_every_appended_plot(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1, rows=7), op_bytes(2)])
    assert [plot.name for plot in plots] == ["Transient Analysis"] * 2 + ["Operating Point"]
    assert plots[0].title == "* baselinedrift spice test"
    assert len(plots[1].vectors["time"]) == 7
    assert plots[1].vectors["time"][-1] == STOP
    assert np.all(plots[1].vectors["point_index"] == 1)
    assert plots[2].vectors["point_index"].tolist() == [2.0]


def test_read_raw_empty_file_has_no_plots(tmp_path):
    assert plots_of(tmp_path, []) == []


def test_read_raw_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        rawfile.read_raw(tmp_path / "none.raw")


def test_read_raw_truncated_data_fails(tmp_path):
    data = plot_bytes(0) + plot_bytes(1)
    with pytest.raises(SpiceError, match="truncated"):
        plots_of(tmp_path, [data[:-8]])


def test_read_raw_truncated_header_fails(tmp_path):
    data = plot_bytes(0)
    cut = plot_bytes(1)
    with pytest.raises(SpiceError, match="ends early"):
        plots_of(tmp_path, [data, cut[:40]])


@pytest.mark.parametrize("line, replacement", [
    ("No. Points: 5", "No. Points: five"),
    ("No. Variables: 3", "No. Variables: 4"),
    ("Binary:", "Values:"),
    ("Flags: real", "Flags: complex"),
    ("\t1\tv(y)\tvoltage", "\t2\tv(y)\tvoltage"),
    ("Plotname: Transient Analysis", "Plotnam Transient Analysis"),
    ("Date: Thu Jan  1 00:00:00  1970", "Dimensions: 3"),
])
def test_read_raw_garbled_header_fails(tmp_path, line, replacement):
    data = plot_bytes(0)
    assert line.encode() in data
    with pytest.raises(SpiceError):
        plots_of(tmp_path, [plot_bytes(1), data.replace(line.encode(), replacement.encode(), 1)])


def test_read_raw_header_without_title_fails(tmp_path):
    data = plot_bytes(0).replace(b"Title: * baselinedrift spice test\n", b"")
    with pytest.raises(SpiceError, match="Title"):
        plots_of(tmp_path, [data])


def test_read_raw_keeps_equal_twin_vectors_and_refuses_unequal_ones(tmp_path):
    plots = plots_of(tmp_path, [op_bytes(0)])
    assert plots[0].vectors["v(y)"].shape == (1,)
    data = plot_bytes(0, names=("time", "v(y)", "time"))
    data = data.replace(b"\t2\ttime", b"\t2\tv(y)")
    with pytest.raises(SpiceError, match="two different vectors"):
        plots_of(tmp_path, [data])


# scan_log and collect

def test_scan_log_splits_at_markers():
    setup, sections = spice.scan_log("a\nb\nbaselinedrift point 3\nc\nbaselinedrift point 7\nd\ne\n")
    assert setup == ["a", "b"]
    assert sections == {3: ["c"], 7: ["d", "e"]}


def test_scan_log_refuses_a_repeated_marker():
    with pytest.raises(SpiceError, match="twice"):
        spice.scan_log("baselinedrift point 1\nbaselinedrift point 1\n")


def test_collect_accepts_complete_plots(tmp_path):
    points = tran_points(3)
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1), plot_bytes(2)])
    good, failure = spice.collect(plots, clean_log([0, 1, 2]), points)
    assert failure is None
    assert sorted(good) == [0, 1, 2]
    assert np.all(good[2]["point_index"] == 2)


def test_collect_accepts_op_points(tmp_path):
    points = [Point(index, {"level_a": 1.0}, ["op"], ["v(y)"], None) for index in (4, 9)]
    plots = plots_of(tmp_path, [op_bytes(4), op_bytes(9)])
    good, failure = spice.collect(plots, clean_log([4, 9]), points)
    assert failure is None and sorted(good) == [4, 9]


def test_collect_fails_a_missing_plot_in_the_middle(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(2)])
    good, failure = spice.collect(plots, clean_log([0, 1, 2]), tran_points(3))
    assert sorted(good) == [0]
    assert failure[0] == 1 and "index" in failure[1]


def test_collect_fails_a_missing_last_plot(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1)])
    good, failure = spice.collect(plots, clean_log([0, 1, 2]), tran_points(3))
    assert sorted(good) == [0, 1]
    assert failure == (2, "no plot")


def test_collect_fails_a_partial_plot(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1, stop=STOP / 2), plot_bytes(2)])
    good, failure = spice.collect(plots, clean_log([0, 1, 2]), tran_points(3))
    assert sorted(good) == [0]
    assert failure[0] == 1 and "not at its stop" in failure[1]


def test_collect_stop_tolerance_limits(tmp_path):
    limit = 1e-15 + 1e-9 * STOP
    inside = plots_of(tmp_path, [plot_bytes(0, stop=STOP - 0.9 * limit)])
    assert spice.collect(inside, clean_log([0]), tran_points(1))[1] is None
    outside = plots_of(tmp_path, [plot_bytes(0, stop=STOP - 1.1 * limit)])
    assert spice.collect(outside, clean_log([0]), tran_points(1))[1][0] == 0
    beyond = plots_of(tmp_path, [plot_bytes(0, stop=STOP + 1.1 * limit)])
    assert "not at its stop" in spice.collect(beyond, clean_log([0]), tran_points(1))[1][1]


def test_collect_fails_stale_plots_ahead_of_the_real_ones(tmp_path):
    stale = [plot_bytes(0), plot_bytes(1)]
    real = [plot_bytes(0), plot_bytes(1), plot_bytes(2)]
    plots = plots_of(tmp_path, stale + real)
    good, failure = spice.collect(plots, clean_log([0, 1, 2]), tran_points(3))
    assert good == {}
    assert failure[0] == 0 and "stale" in failure[1]


def test_collect_fails_a_plot_with_the_wrong_index(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(5), plot_bytes(2)])
    good, failure = spice.collect(plots, clean_log([0, 1, 2]), tran_points(3))
    assert sorted(good) == [0]
    assert failure[0] == 1 and "5" in failure[1]


def test_collect_fails_a_plot_without_index_or_vector(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0, names=("time", "v(y)"))])
    assert "no point index" in spice.collect(plots, clean_log([0]), tran_points(1))[1][1]
    plots = plots_of(tmp_path, [plot_bytes(0, names=("time", "point_index"))])
    assert "lacks v(y)" in spice.collect(plots, clean_log([0]), tran_points(1))[1][1]


@pytest.mark.parametrize("line", [
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-25: cause unrecorded.",
    "Error: parameter 'nosuch' not found,",
    "ERROR: singular matrix",
])
def test_collect_fails_a_bad_log_line_although_every_plot_is_present(tmp_path, line):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1), plot_bytes(2)])
    log = clean_log([0, 1, 2]).replace("baselinedrift point 2\n", f"{line}\nbaselinedrift point 2\n")
    good, failure = spice.collect(plots, log, tran_points(3))
    assert sorted(good) == [0]
    assert failure == (1, f"log: {line.strip()}")


def test_collect_fails_the_first_point_on_a_bad_setup_line(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1)])
    log = "Error: cannot open osdi library\n" + clean_log([0, 1])
    good, failure = spice.collect(plots, log, tran_points(2))
    assert good == {} and failure[0] == 0 and "osdi" in failure[1]


def test_collect_fails_a_point_missing_from_the_log(tmp_path):
    plots = plots_of(tmp_path, [plot_bytes(0), plot_bytes(1)])
    good, failure = spice.collect(plots, clean_log([0]), tran_points(2))
    assert sorted(good) == [0] and failure == (1, "never reached in the log")


# Deck text

class TextJob(Job):
    def __init__(self, title="* baselinedrift spice test", body=".param r=1 c=1\nR1 a 0 {r}\n"):
        self.name = "test/text"
        self.includes = []
        self.init = []
        self.text = title + "\n" + body
        self.points = []

    def circuit(self):
        return self.text


def test_deck_text_runs_each_point_in_order():
    points = [Point(2, {"r": 1000.0, "c": 0.1 + 0.2}, ["tran 1e-13 4e-10 0 1e-13"], ["v(a)", "i(va)"], STOP),
              Point(5, {"r": 2e-11, "c": 1.0}, ["op"], ["v(a)"], None)]
    text = spice.deck_text(TextJob(), points, raw_name="x.raw")
    lines = text.splitlines()
    assert lines[0] == "* baselinedrift spice test"
    control = lines[lines.index(".control"):]
    assert control[1:4] == ["set filetype=binary", "set appendwrite", "set num_threads=1"]
    first = control.index("echo baselinedrift point 2")
    assert control[first:first + 8] == [
        "echo baselinedrift point 2", "alterparam r=1000", "alterparam c=0.30000000000000004", "reset",
        "tran 1e-13 4e-10 0 1e-13", "let point_index = time*0 + 2", "write x.raw v(a) i(va) point_index",
        "destroy all"]
    second = control.index("echo baselinedrift point 5")
    assert control[second:second + 7] == [
        "echo baselinedrift point 5", "alterparam r=2e-11", "alterparam c=1", "reset", "op",
        "let point_index = 5", "write x.raw v(a) point_index"]
    assert control[-2:] == [".endc", ".end"]


def test_deck_text_sets_a_point_option_after_its_reset_only():
    points = [Point(0, {"r": 1.0}, ["op"], ["v(a)"], None, options=("rshunt=1e10",)),
              Point(1, {"r": 2.0}, ["op"], ["v(a)"], None)]
    control = spice.deck_text(TextJob(), points).splitlines()
    first = control.index("echo baselinedrift point 0")
    assert control[first + 2:first + 5] == ["reset", "option rshunt=1e10", "op"]
    second = control.index("echo baselinedrift point 1")
    assert control[second + 2:second + 4] == ["reset", "op"]
    assert sum(line.startswith("option") for line in control) == 1


def test_deck_text_values_read_back_exactly():
    for value in (0.1 + 0.2, 1 / 3, 2.5e-12, 7.123456789012345e-15, 1e300):
        assert float(spice.number(value)) == value


def op_point(index, **params):
    return Point(index, params, ["op"], ["v(a)"], None)


@pytest.mark.parametrize("points, message", [
    ([op_point(1, r=1.0), op_point(1, r=2.0)], "ascending"),
    ([op_point(2, r=1.0), op_point(1, r=2.0)], "ascending"),
    ([op_point(0, r=1.0), op_point(1, c=2.0)], "other parameters"),
    ([op_point(0, r=math.nan)], "nan"),
    ([Point(0, {"r": 1.0}, [], ["v(a)"], None)], "no analysis"),
    ([], "no points"),
])
def test_deck_text_refuses_bad_points(points, message):
    with pytest.raises(SpiceError, match=message):
        spice.deck_text(TextJob(), points)


def test_deck_text_refuses_a_title_that_reads_as_a_failure():
    with pytest.raises(SpiceError, match="title"):
        spice.deck_text(TextJob(title="* Error corner"), [Point(0, {"r": 1.0}, ["op"], ["v(a)"], None)])


def test_deck_text_refuses_a_circuit_with_its_own_end():
    with pytest.raises(SpiceError, match=".end"):
        spice.deck_text(TextJob(body="R1 a 0 1\n.end\n"), [Point(0, {"r": 1.0}, ["op"], ["v(a)"], None)])


# Cache key

DEFINITION = {"thresholds": {"delay": 0.5, "slew_lower": 0.1, "slew_upper": 0.9}, "derate": 1.0,
              "fractions": [0.02, 0.5, 0.98], "settle_tolerance": 0.01}


def key_parts(tmp_path):
    card = tmp_path / "card.pm"
    card.write_text(".model nmos_rvt nmos level=72\n")
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt INVx1 a y vdd vss\n.ends\n")
    source = tmp_path / "measure.py"
    source.write_text("def edge(): pass\n")
    return card, netlist, source


def test_cache_key_changes_with_every_part(tmp_path):
    card, netlist, source = key_parts(tmp_path)
    digest = cache.definition_digest(DEFINITION, [source])
    base = cache.cache_key("deck", [card, netlist], "ngspice-45", digest)
    assert base == cache.cache_key("deck", [card, netlist], "ngspice-45", digest)

    keys = {
        "deck": cache.cache_key("deck ", [card, netlist], "ngspice-45", digest),
        "order": cache.cache_key("deck", [netlist, card], "ngspice-45", digest),
        "version": cache.cache_key("deck", [card, netlist], "ngspice-44", digest),
    }
    card.write_text(".model nmos_rvt nmos level=72 phig=4.2\n")
    keys["include"] = cache.cache_key("deck", [card, netlist], "ngspice-45", digest)

    changes = {
        "threshold": ("thresholds", {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}),
        "derate": ("derate", 0.5),
        "fraction": ("fractions", [0.01, 0.5, 0.99]),
        "settle": ("settle_tolerance", 0.02),
    }
    for label, (name, value) in changes.items():
        definition = dict(DEFINITION, **{name: value})
        keys[label] = cache.cache_key("deck", [card, netlist], "ngspice-45",
                                      cache.definition_digest(definition, [source]))
    source.write_text("def edge(): return 1\n")
    keys["source"] = cache.cache_key("deck", [card, netlist], "ngspice-45",
                                     cache.definition_digest(DEFINITION, [source]))

    card.write_text(".model nmos_rvt nmos level=72\n")
    assert cache.cache_key("deck", [card, netlist], "ngspice-45", digest) == base
    for label, key in keys.items():
        assert key != base, label
    assert len(set(keys.values())) == len(keys)


def test_cache_key_missing_include_fails(tmp_path):
    card, netlist, source = key_parts(tmp_path)
    with pytest.raises(SpiceError, match="nokit.pm"):
        cache.cache_key("deck", [card, tmp_path / "nokit.pm"], "ngspice-45", "digest")


def test_definition_digest_missing_source_or_odd_value_fails(tmp_path):
    with pytest.raises(SpiceError, match="gone.py"):
        cache.definition_digest(DEFINITION, [tmp_path / "gone.py"])
    with pytest.raises(SpiceError, match="JSON"):
        cache.definition_digest({"settle_tolerance": math.nan}, [])


def test_ngspice_version_names_ngspice():
    assert cache.ngspice_version().startswith("ngspice-")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice"):
        cache.ngspice_version()
    with pytest.raises(SpiceError, match="ngspice"):
        spice.run_jobs([RcJob("rc/none", [1e3])], workers=1, cache_dir=tmp_path / "cache", digest="d",
                       report=lambda line: None)


# ngspice runs

class RcJob(Job):
    """A PWL ramp into R and C, one point for each resistance."""

    def __init__(self, name, resistances, unsettled_below=0, analysis=None, broken=()):
        self.name = name
        self.includes = [RC]
        self.init = ["set num_threads=1"]
        self.unsettled_below = unsettled_below
        self.analysis = analysis or {}
        self.broken = broken
        self.measured = []
        self.points = [self.point(index, resistance, STOP) for index, resistance in enumerate(resistances)]

    def point(self, index, resistance, stop, attempt=0):
        analysis = self.analysis.get(index, f"tran 2e-13 {stop!r} 0 2e-13")
        return Point(index, {"r": resistance}, [analysis], ["v(a)", "v(y)"], stop, attempt)

    def circuit(self):
        return RC.read_text()

    def retry(self, point):
        return self.point(point.index, point.params["r"], 2 * point.stop, point.attempt + 1)

    def measure(self, point, vectors):
        self.measured.append(point.index)
        if point.attempt < self.unsettled_below:
            raise Unsettled(f"window {point.stop:g} s too short")
        if point.index in self.broken:
            raise ValueError("output never crosses 50%")
        time, output = vectors["time"], vectors["v(y)"]
        after = int(np.argmax(output >= 0.35))
        crossing = time[after - 1] + (0.35 - output[after - 1]) * (time[after] - time[after - 1]) / (
            output[after] - output[after - 1])
        return {"delay": crossing - (RAMP_START + RAMP / 2), "end": float(time[-1]), "attempt": point.attempt}


def ramp_delay(resistance):
    tau = resistance * CAPACITANCE
    crossing = tau * math.log(2 * tau * (math.exp(RAMP / tau) - 1) / RAMP)
    return crossing - RAMP / 2


def quiet(line):
    pass


def cache_entries(cache_dir):
    return sorted(path for path in cache_dir.glob("??/*.json"))


def test_rc_points_come_back_in_order_then_from_the_cache(tmp_path):
    cache_dir = tmp_path / "cache"
    resistances = [1e3, 2e3, 4e3]
    lines = []
    results = spice.run_jobs([RcJob("rc/three", resistances)], workers=2, cache_dir=cache_dir, digest="d",
                             keep_raw=True, report=lines.append)
    assert lines == ["[1/1] rc/three: 3 points, ran (3/3 points done)"]
    measured = results["rc/three"]
    assert sorted(measured) == [0, 1, 2]
    for index, resistance in enumerate(resistances):
        assert measured[index]["delay"] == pytest.approx(ramp_delay(resistance), rel=1e-3)
        assert measured[index]["end"] == STOP

    entries = cache_entries(cache_dir)
    assert len(entries) == 1
    entry = json.loads(entries[0].read_text())
    assert entry["job"] == "rc/three" and entry["key"] == entries[0].stem and entry["log_tail"]
    assert list(cache_dir.joinpath("tmp").iterdir()) == []
    raws = list(cache_dir.joinpath("raw", entries[0].stem).glob("*.raw"))
    assert [len(rawfile.read_raw(raw)) for raw in raws] == [3]

    again = RcJob("rc/three", resistances)
    lines.clear()
    assert spice.run_jobs([again], workers=1, cache_dir=cache_dir, digest="d", report=lines.append) == results
    assert lines == ["[1/1] rc/three: 3 points, cached (3/3 points done)"]
    assert again.measured == []

    lines.clear()
    spice.run_jobs([RcJob("rc/three", resistances)], workers=1, cache_dir=cache_dir, digest="e",
                   report=lines.append)
    assert lines[0].endswith("ran (3/3 points done)")


def test_a_job_of_another_name_with_the_same_deck_shares_the_entry(tmp_path):
    cache_dir = tmp_path / "cache"
    first = spice.run_jobs([RcJob("rc/first", [1e3, 2e3])], workers=1, cache_dir=cache_dir, digest="d",
                           report=quiet)
    second = RcJob("rc/second", [1e3, 2e3])
    lines = []
    results = spice.run_jobs([second], workers=1, cache_dir=cache_dir, digest="d", report=lines.append)
    assert results["rc/second"] == first["rc/first"]
    assert lines[0].endswith("cached (2/2 points done)") and second.measured == []


def test_garbled_cache_entry_fails(tmp_path):
    cache_dir = tmp_path / "cache"
    spice.run_jobs([RcJob("rc/one", [1e3])], workers=1, cache_dir=cache_dir, digest="d", report=quiet)
    entry = cache_entries(cache_dir)[0]
    entry.write_text(entry.read_text()[:50])
    with pytest.raises(SpiceError, match="garbled cache entry"):
        spice.run_jobs([RcJob("rc/one", [1e3])], workers=1, cache_dir=cache_dir, digest="d", report=quiet)


def test_unsettled_points_are_retried_with_a_doubled_window(tmp_path):
    job = RcJob("rc/settle", [1e3, 2e3], unsettled_below=2)
    results = spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", settle_retries=3, report=quiet)
    for index in (0, 1):
        assert results["rc/settle"][index]["attempt"] == 2
        assert results["rc/settle"][index]["end"] == 4 * STOP
    assert job.measured == [0, 1, 0, 1, 0, 1]


def test_a_point_that_never_settles_fails_after_the_retries(tmp_path):
    job = RcJob("rc/never", [1e3], unsettled_below=99)
    with pytest.raises(SpiceError, match=r"rc/never(.|\n)*point 0: not settled after 2 retries") as caught:
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", settle_retries=2, report=quiet)
    assert "window 1.6e-09 s too short" in str(caught.value)
    assert job.measured == [0, 0, 0]
    assert cache_entries(tmp_path) == []


def test_an_aborted_point_fails_although_ngspice_exits_0(tmp_path):
    # A negative maximum step makes ngspice 45 print "Timestep too small" and
    # "tran simulation(s) aborted", write a one-row plot and exit 0.
    job = RcJob("rc/abort", [1e3, 2e3, 4e3], analysis={1: f"tran 2e-13 {STOP!r} 0 -1"})
    with pytest.raises(SpiceError) as caught:
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet)
    message = str(caught.value)
    assert "rc/abort: 1 of 3 points failed" in message
    assert "point 1: log: doAnalyses: TRAN:  Timestep too small" in message
    assert "tran simulation(s) aborted" in message
    assert sorted(job.measured) == [0, 2]
    assert cache_entries(tmp_path) == []
    assert list(tmp_path.joinpath("tmp").iterdir()) == []


class FirstTryAborts(RcJob):
    """Point 1 aborts with a collapsed time step on its first try only."""

    def point(self, index, resistance, stop, attempt=0):
        point = super().point(index, resistance, stop, attempt)
        if index == 1 and attempt == 0:
            point.analysis = [f"tran 2e-13 {stop!r} 0 -1"]
        return point


def test_a_collapsed_time_step_is_tried_again_with_a_wider_window(tmp_path):
    job = FirstTryAborts("rc/collapse", [1e3, 2e3, 4e3])
    results = spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet)
    assert results["rc/collapse"][1]["attempt"] == 1
    assert results["rc/collapse"][1]["end"] == 2 * STOP
    assert results["rc/collapse"][0]["attempt"] == 0 and results["rc/collapse"][2]["attempt"] == 0


OPERATING_POINT_FAILURE = "echo Error: Transient op failed, timestep too small"


class FirstTryFailsItsOperatingPoint(RcJob):
    """Point 1 reports a failed operating point on its first try only, as ngspice logs it."""

    def point(self, index, resistance, stop, attempt=0):
        point = super().point(index, resistance, stop, attempt)
        if index == 1 and attempt == 0:
            point.analysis = [OPERATING_POINT_FAILURE] + point.analysis
        return point


def test_a_failed_operating_point_is_tried_again_with_a_smaller_shunt(tmp_path):
    job = FirstTryFailsItsOperatingPoint("rc/op", [1e3, 2e3, 4e3])
    results = spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet)
    assert results["rc/op"][1]["attempt"] == 1
    assert results["rc/op"][1]["delay"] == pytest.approx(ramp_delay(2e3), rel=0.01)
    assert results["rc/op"][0]["attempt"] == 0 and results["rc/op"][2]["attempt"] == 0


def test_a_retry_keeps_the_options_of_its_point():
    job = RcJob("rc/keep", [1e3])
    point = job.points[0]
    point.options = spice.OPERATING_POINT_OPTIONS
    assert spice.retried(job, point).options == spice.OPERATING_POINT_OPTIONS
    assert spice.retried(job, job.point(0, 1e3, STOP)).options == ()


def test_an_operating_point_that_fails_with_the_smaller_shunt_too_fails(tmp_path):
    job = RcJob("rc/op", [1e3], analysis={0: OPERATING_POINT_FAILURE})
    with pytest.raises(SpiceError, match=r"Transient op failed.*also with option rshunt=1e10"):
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet, settle_retries=3)


def test_a_time_step_that_keeps_collapsing_fails_after_the_retries(tmp_path):
    job = RcJob("rc/collapse", [1e3], analysis={0: f"tran 2e-13 {STOP!r} 0 -1"})
    with pytest.raises(SpiceError, match=r"Timestep too small.*also after 3 retries"):
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet, settle_retries=3)


def test_an_interrupted_run_leaves_no_entry_and_a_rerun_succeeds(tmp_path):
    # Point 1 takes about 1.5 s at a 1 fs step, so a 0.6 s watchdog stops it.
    slow = {1: f"tran 1e-15 {STOP!r} 0 1e-15"}
    job = RcJob("rc/slow", [1e3, 2e3, 4e3], analysis=slow)
    with pytest.raises(SpiceError, match=r"rc/slow: ngspice timed out after 0.6 s at point 1") as caught:
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet, watchdog=0.6)
    assert "Reference value" not in str(caught.value)
    assert cache_entries(tmp_path) == []
    assert list(tmp_path.joinpath("tmp").iterdir()) == []

    job = RcJob("rc/slow", [1e3, 2e3, 4e3], analysis=slow)
    results = spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet)
    assert sorted(results["rc/slow"]) == [0, 1, 2]
    assert results["rc/slow"][1]["delay"] == pytest.approx(ramp_delay(2e3), rel=1e-3)
    assert len(cache_entries(tmp_path)) == 1


def test_a_rerun_after_an_interruption_reuses_the_decks_that_finished(tmp_path):
    # one deck per state in characterisation: an interrupted run keeps every deck that had finished
    slow = {0: f"tran 1e-15 {STOP!r} 0 1e-15"}
    quick = RcJob("rc/quick", [1e3, 2e3])
    with pytest.raises(SpiceError, match="rc/slow: ngspice timed out"):
        spice.run_jobs([RcJob("rc/slow", [3e3], analysis=slow), quick], workers=1, cache_dir=tmp_path,
                       digest="d", report=quiet, watchdog=0.6)
    assert len(cache_entries(tmp_path)) == 1

    again = RcJob("rc/quick", [1e3, 2e3])
    lines = []
    spice.run_jobs([RcJob("rc/slow", [3e3], analysis=slow), again], workers=1, cache_dir=tmp_path, digest="d",
                   report=lines.append)
    assert again.measured == []
    assert any(line.startswith("[") and "rc/quick: 2 points, cached" in line for line in lines)
    assert any("rc/slow: 1 points, ran" in line for line in lines)


@pytest.mark.parametrize("large_first", [False, True])
def test_jobs_run_largest_first_and_report_a_running_total(tmp_path, large_first):
    lines = []
    jobs = [RcJob("rc/small", [1e3]), RcJob("rc/large", [1e3, 2e3])]
    if large_first:
        jobs.reverse()
    results = spice.run_jobs(jobs, workers=1, cache_dir=tmp_path, digest="d", report=lines.append)
    assert lines == ["[1/2] rc/large: 2 points, ran (2/3 points done)",
                     "[2/2] rc/small: 1 points, ran (3/3 points done)"]
    assert results["rc/small"][0] == results["rc/large"][0]


def test_duplicate_job_names_fail(tmp_path):
    with pytest.raises(SpiceError, match="share a name"):
        spice.run_jobs([RcJob("rc/twin", [1e3]), RcJob("rc/twin", [2e3])], workers=1, cache_dir=tmp_path,
                       digest="d", report=quiet)


def test_a_failing_measure_fails_its_point_only(tmp_path):
    job = RcJob("rc/broken", [1e3, 2e3, 4e3], broken={2})
    expected = r"1 of 3 points failed\n  point 2: measure: ValueError: output never"
    with pytest.raises(SpiceError, match=expected):
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", report=quiet)
    assert job.measured == [0, 1, 2]
    assert cache_entries(tmp_path) == []


def test_keep_raw_keeps_the_folder_of_a_failed_run(tmp_path):
    job = RcJob("rc/kept", [1e3, 2e3], analysis={0: f"tran 2e-13 {STOP!r} 0 -1"})
    with pytest.raises(SpiceError, match="run folder kept in") as caught:
        spice.run_jobs([job], workers=1, cache_dir=tmp_path, digest="d", keep_raw=True, report=quiet,
                       settle_retries=0)
    folder = Path(str(caught.value).rsplit("run folder kept in ", 1)[1])
    assert sorted(path.name for path in folder.iterdir()) == ["deck1", "deck2"]
    assert "Timestep too small" in (folder / "deck1" / "deck.log").read_text()
    assert cache_entries(tmp_path) == []


class DividerJob(Job):
    """Operating points of a resistive divider."""

    def __init__(self, name, resistances):
        self.name = name
        self.includes = [DIVIDER]
        self.init = []
        self.points = [Point(index, {"vin": 0.7, "r": resistance}, ["op"], ["v(y)"], None)
                       for index, resistance in enumerate(resistances)]

    def circuit(self):
        return DIVIDER.read_text()

    def measure(self, point, vectors):
        return {"y": float(vectors["v(y)"][0]), "rows": len(vectors["point_index"])}


def test_op_points_come_back_with_their_own_values(tmp_path):
    resistances = [1e3, 3e3, 1e2]
    results = spice.run_jobs([DividerJob("divider/op", resistances)], workers=1, cache_dir=tmp_path,
                             digest="d", report=quiet)
    for index, resistance in enumerate(resistances):
        divided = 0.7 * resistance / (1e3 + resistance)
        assert results["divider/op"][index]["y"] == pytest.approx(divided, rel=1e-9)
        assert results["divider/op"][index]["rows"] == 1
