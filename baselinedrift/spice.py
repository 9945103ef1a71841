"""ngspice deck text and runner."""

import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor, wait, FIRST_COMPLETED
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cache, rawfile
from .errors import SpiceError

MARKER = re.compile(r"^baselinedrift point (\d+)\s*$")
FAILURE = re.compile(r"aborted|Error|ERROR|too small")
TIMESTEP = re.compile(r"Timestep too small")
OPERATING_POINT = re.compile(r"Transient op failed|operating point could not be simulated")
# Two copies of OAI31xp33_R in one playback deck at ff_a10y fail every stepping of ngspice's operating point
# with the decks' shunt of 1e12 ohm and converge with 1e10, which makes the cell's output cross 0.05 to
# 0.07 ps later in the decks that converge either way.
OPERATING_POINT_OPTIONS = ("rshunt=1e10",)
TAIL_LINES = 20
STOP_ABSOLUTE = 1e-15
STOP_RELATIVE = 1e-9


class Unsettled(Exception):
    def __init__(self, reason: str):
        super().__init__(reason)
        self.reason = reason


@dataclass
class Point:
    index: int
    params: dict[str, float]
    analysis: list[str]
    vectors: list[str]
    stop: float | None
    attempt: int = 0
    # ngspice options of this point alone, set after its reset
    options: tuple[str, ...] = ()


class Job:
    """A deck's circuit and sweep points; callers subclass it."""

    name: str
    includes: list[Path]
    init: list[str]
    points: list[Point]

    def circuit(self) -> str:
        raise NotImplementedError

    def retry(self, point: Point) -> Point:
        raise NotImplementedError

    def measure(self, point: Point, vectors: dict[str, np.ndarray]) -> dict:
        raise NotImplementedError


# Deck text

def number(value: float) -> str:
    text = f"{value:.12g}"
    if float(text) != value:
        text = repr(float(value))
    return text


def deck_text(job: Job, points: list[Point], raw_name: str = "out.raw") -> str:
    circuit = job.circuit().rstrip("\n")
    lines = circuit.splitlines()
    if not lines:
        raise SpiceError(f"{job.name}: empty circuit")

    # Refuse a title that matches the failure pattern, because ngspice echoes
    # the title into every point's log section.
    if FAILURE.search(lines[0]):
        raise SpiceError(f"{job.name}: title line {lines[0]!r} matches the log failure pattern")
    for line in lines:
        word = line.strip().lower().split(maxsplit=1)
        if word and word[0] in (".control", ".endc", ".end"):
            raise SpiceError(f"{job.name}: circuit text holds its own {word[0]} line")

    if not points:
        raise SpiceError(f"{job.name}: no points")
    indices = [point.index for point in points]
    if any(later <= earlier for earlier, later in zip(indices, indices[1:])):
        raise SpiceError(f"{job.name}: point indices are not unique and ascending")

    # Every point of a deck must set the same parameters, because alterparam
    # values persist from one point to the next.
    names = set(points[0].params)
    for point in points:
        if set(point.params) != names:
            raise SpiceError(f"{job.name}: point {point.index} sets other parameters than point "
                             f"{points[0].index}")
        if not point.analysis or not point.vectors:
            raise SpiceError(f"{job.name}: point {point.index} has no analysis or no vectors")
        for name, value in point.params.items():
            if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise SpiceError(f"{job.name}: point {point.index} parameter name {name!r}")
            if not math.isfinite(value):
                raise SpiceError(f"{job.name}: point {point.index} parameter {name} = {value}")

    control = [".control", "set filetype=binary", "set appendwrite", "set num_threads=1"]
    # Turn off the progress value that batch ngspice prints to stderr every
    # quarter second of a long transient, to keep the log small.
    control.append("set norefvalue")
    for point in points:
        control.append(f"echo baselinedrift point {point.index}")
        control.extend(f"alterparam {name}={number(value)}" for name, value in point.params.items())
        control.append("reset")
        control.extend(f"option {option}" for option in point.options)
        control.extend(point.analysis)
        if point.stop is None:
            control.append(f"let point_index = {point.index}")
        else:
            control.append(f"let point_index = time*0 + {point.index}")
        control.append(f"write {raw_name} {' '.join(point.vectors)} point_index")
        control.append("destroy all")
    control.extend([".endc", ".end"])
    return circuit + "\n" + "\n".join(control) + "\n"


# Log and plot checks

def scan_log(text: str) -> tuple[list[str], dict[int, list[str]]]:
    setup = []
    sections = {}
    current = setup
    for line in text.splitlines():
        match = MARKER.match(line)
        if match:
            index = int(match.group(1))
            if index in sections:
                raise SpiceError(f"log holds the marker of point {index} twice")
            current = sections[index] = []
        else:
            current.append(line)
    return setup, sections


def first_failure(lines: list[str]) -> str | None:
    for line in lines:
        if FAILURE.search(line):
            return line.strip()
    return None


def collect(plots, log_text, points) -> tuple[dict[int, dict[str, np.ndarray]], tuple[int, str] | None]:
    setup, sections = scan_log(log_text)
    good = {}
    if not points:
        return good, None
    if len(plots) > len(points):
        reason = f"{len(plots)} plots for {len(points)} points, stale plots in the raw file"
        return good, (points[0].index, reason)

    bad = first_failure(setup)
    if bad:
        return good, (points[0].index, f"log before the first point: {bad}")

    for position, point in enumerate(points):
        reason = check_point(point, plots[position] if position < len(plots) else None,
                             sections.get(point.index))
        if reason:
            return good, (point.index, reason)
        good[point.index] = plots[position].vectors
    return good, None


def check_point(point: Point, plot: rawfile.Plot | None, lines: list[str] | None) -> str | None:
    if lines is None:
        return "never reached in the log"
    bad = first_failure(lines)
    if bad:
        return f"log: {bad}"
    if plot is None:
        return "no plot"

    marks = plot.vectors.get("point_index")
    if marks is None or len(marks) == 0:
        return f"plot {plot.name!r} carries no point index"
    if not np.all(marks == point.index):
        found = sorted({float(value) for value in marks})[:3]
        return f"plot carries point index {found}"
    for name in point.vectors:
        if name.lower() not in plot.vectors:
            return f"plot lacks {name}"

    if point.stop is not None:
        time = plot.vectors.get("time")
        if time is None:
            return f"plot {plot.name!r} has no time vector"
        if abs(time[-1] - point.stop) > STOP_ABSOLUTE + STOP_RELATIVE * abs(point.stop):
            return f"plot ends at {time[-1]:.9g} s, not at its stop {point.stop:.9g} s ({len(time)} rows)"
    return None


# Runner

@dataclass
class Context:
    cache_dir: Path
    digest: str
    version: str
    keep_raw: bool
    settle_retries: int
    watchdog: float | None
    stopping: threading.Event = field(default_factory=threading.Event)
    processes: set = field(default_factory=set)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def kill_all(self) -> None:
        self.stopping.set()
        with self.lock:
            for process in self.processes:
                process.kill()


@dataclass
class Deck:
    folder: Path
    log: str
    tail: list[str]


def tail(text: str) -> list[str]:
    return text.splitlines()[-TAIL_LINES:]


def point_tail(text: str, index: int) -> list[str]:
    """The last log lines up to the end of one point's section."""
    lines = text.splitlines()
    end = len(lines)
    inside = False
    for position, line in enumerate(lines):
        match = MARKER.match(line)
        if match and inside:
            end = position
            break
        if match and int(match.group(1)) == index:
            inside = True
    return lines[:end][-TAIL_LINES:]


def last_marker(text: str) -> str:
    markers = [line for line in text.splitlines() if MARKER.match(line)]
    return f"point {MARKER.match(markers[-1]).group(1)}" if markers else "no point marker"


def run_deck(job: Job, points: list[Point], folder: Path, context: Context) -> Deck:
    folder.mkdir()
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in job.init))
    (folder / "deck.sp").write_text(deck_text(job, points))
    log_path = folder / "deck.log"
    limit = context.watchdog if context.watchdog is not None else 120 + 20 * len(points)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Run ngspice under stdbuf so that its stdout is line-buffered like stderr.
    # Otherwise error lines land in the log ahead of the point markers.
    command = ["stdbuf", "-oL", "ngspice", "-b", "deck.sp"]
    with open(log_path, "wb") as log:
        try:
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise SpiceError(f"{job.name}: cannot start {command[0]}: {error}") from None
        with context.lock:
            context.processes.add(process)
        try:
            if context.stopping.is_set():
                process.kill()
            process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            text = log_path.read_text(errors="replace")
            raise SpiceError(f"{job.name}: ngspice timed out after {limit:g} s at {last_marker(text)}\n"
                             + indent(tail(text))) from None
        finally:
            with context.lock:
                context.processes.discard(process)

    text = log_path.read_text(errors="replace")
    # a deck whose last analysis aborted exits 1 ("no simulations run"); collect() names that point
    if process.returncode != 0 and not any(first_failure(lines) for lines in scan_log(text)[1].values()):
        raise SpiceError(f"{job.name}: ngspice exited with {process.returncode} at {last_marker(text)}\n"
                         + indent(tail(text)))
    return Deck(folder, text, tail(text))


def indent(lines: list[str]) -> str:
    return "\n".join("    " + line for line in lines)


def as_json(value):
    return json.loads(json.dumps(value, allow_nan=False))


def measure_point(job: Job, point: Point, vectors) -> tuple[str, object]:
    try:
        result = job.measure(point, vectors)
    except Unsettled as unsettled:
        return "unsettled", unsettled.reason
    except Exception as error:
        return "failed", f"measure: {type(error).__name__}: {error}"
    try:
        return "done", as_json(result)
    except (TypeError, ValueError) as error:
        return "failed", f"result is not plain JSON: {error}"


def run_job(job: Job, key: str, context: Context) -> None:
    root = context.cache_dir / "tmp"
    root.mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(dir=root, prefix=key[:12] + "."))
    decks = []
    kept = False
    try:
        results, failures = run_points(job, run_folder, decks, context)
        if failures:
            lines = [f"{job.name}: {len(failures)} of {len(job.points)} points failed"]
            for index in sorted(failures):
                reason, log_tail = failures[index]
                lines.append(f"  point {index}: {reason}")
                lines.append(indent(log_tail))
            raise SpiceError("\n".join(lines))

        cache.write_entry(cache.entry_path(context.cache_dir, key), job, key, results, decks[-1].tail)
        if context.keep_raw:
            keep_raw_files(decks, context.cache_dir / "raw" / key)
    except SpiceError as error:
        if not context.keep_raw:
            raise
        kept = True
        raise SpiceError(f"{error}\n  run folder kept in {run_folder}") from None
    finally:
        if not kept:
            shutil.rmtree(run_folder, ignore_errors=True)


def retried(job: Job, point: Point) -> Point:
    """The job's retry of a point, which keeps the point's own options."""
    again = job.retry(point)
    again.options = point.options
    return again


def run_points(job: Job, run_folder: Path, decks: list[Deck], context: Context):
    results = {}
    failures = {}
    pending = list(job.points)
    limit = len(job.points) + 3 * context.settle_retries + 3

    while pending:
        if context.stopping.is_set():
            raise SpiceError(f"{job.name}: stopped")
        if len(decks) == limit:
            raise SpiceError(f"{job.name}: {len(pending)} points still pending after {limit} decks")

        folder = run_folder / f"deck{len(decks) + 1}"
        deck = run_deck(job, pending, folder, context)
        decks.append(deck)
        raw = folder / "out.raw"
        plots = rawfile.read_raw(raw) if raw.exists() else []
        good, failure = collect(plots, deck.log, pending)

        following = []
        for point in pending:
            if point.index not in good:
                continue
            state, value = measure_point(job, point, good[point.index])
            if state == "done":
                results[point.index] = value
            elif state == "failed":
                failures[point.index] = (value, point_tail(deck.log, point.index))
            elif point.attempt + 1 > context.settle_retries:
                failures[point.index] = (f"not settled after {point.attempt} retries: {value}",
                                         point_tail(deck.log, point.index))
            else:
                try:
                    again = retried(job, point)
                except Exception as error:
                    reason = f"not settled ({value}), and the retry failed: {type(error).__name__}: {error}"
                    failures[point.index] = (reason, point_tail(deck.log, point.index))
                    continue
                if again.index != point.index or again.attempt != point.attempt + 1:
                    raise SpiceError(f"{job.name}: retry of point {point.index} gave point {again.index} "
                                     f"attempt {again.attempt}")
                following.append(again)

        # ngspice is deterministic, so a failed point is recorded, not rerun as it was. A time step that
        # collapses depends on the step grid, though, so that point is tried again with a wider window.
        if failure is not None:
            index, reason = failure
            point = next(point for point in pending if point.index == index)
            if OPERATING_POINT.search(reason) and not point.options and point.attempt < context.settle_retries:
                try:
                    again = retried(job, point)
                    again.options = OPERATING_POINT_OPTIONS
                    following.append(again)
                except Exception as error:
                    failures[index] = (f"{reason}, and the retry failed: {type(error).__name__}: {error}",
                                       point_tail(deck.log, index))
            elif OPERATING_POINT.search(reason) and point.options:
                failures[index] = (f"{reason} (also with option {' '.join(point.options)})",
                                   point_tail(deck.log, index))
            elif TIMESTEP.search(reason) and point.attempt < context.settle_retries:
                try:
                    following.append(retried(job, point))
                except Exception as error:
                    failures[index] = (f"{reason}, and the retry failed: {type(error).__name__}: {error}",
                                       point_tail(deck.log, index))
            elif TIMESTEP.search(reason):
                failures[index] = (f"{reason} (also after {point.attempt} retries with a wider window)",
                                   point_tail(deck.log, index))
            else:
                failures[index] = (reason, point_tail(deck.log, index))
            following.extend(point for point in pending if point.index > index)
        pending = sorted(following, key=lambda point: point.index)
    return results, failures


def keep_raw_files(decks: list[Deck], target: Path) -> None:
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for deck in decks:
        raw = deck.folder / "out.raw"
        if raw.exists():
            shutil.move(raw, target / f"{deck.folder.name}.raw")


def run_jobs(jobs: list[Job], *, workers: int, cache_dir: Path, digest: str, keep_raw: bool = False,
             settle_retries: int = 3, report=print, watchdog: float | None = None,
             tally: dict | None = None) -> dict[str, dict[int, dict]]:
    if workers < 1:
        raise SpiceError(f"workers = {workers}, at least one is needed")
    names = [job.name for job in jobs]
    shared = sorted({name for name in names if names.count(name) > 1})
    if shared:
        raise SpiceError("two jobs share a name: " + ", ".join(shared))

    cache_dir = Path(cache_dir)
    version = cache.ngspice_version()
    context = Context(cache_dir, digest, version, keep_raw, settle_retries, watchdog)
    ordered = sorted(jobs, key=lambda job: len(job.points), reverse=True)
    total_points = sum(len(job.points) for job in jobs)
    width = len(str(len(jobs)))

    output = {}
    errors = []
    points_done = 0
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        futures = {pool.submit(serve_job, job, context): job for job in ordered}
        remaining = set(futures)
        while remaining:
            finished, remaining = wait(remaining, return_when=FIRST_COMPLETED)
            for future in finished:
                job = futures[future]
                try:
                    output[job.name], how = future.result()
                    points_done += len(job.points)
                    if tally is not None:
                        tally[how] = tally.get(how, 0) + len(job.points)
                    state = f"{len(job.points)} points, {how}"
                except Exception as error:
                    errors.append(error)
                    state = f"{len(job.points)} points, failed"
                count = len(output) + len(errors)
                report(f"[{count:>{width}}/{len(jobs)}] {job.name}: {state} "
                       f"({points_done}/{total_points} points done)")
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        context.kill_all()
        raise
    finally:
        pool.shutdown(wait=True)

    for error in errors:
        if not isinstance(error, SpiceError):
            raise error
    if errors:
        raise SpiceError("\n".join(str(error) for error in errors))
    return output


def serve_job(job: Job, context: Context) -> tuple[dict[int, dict], str]:
    key = cache.cache_key(deck_text(job, job.points), job.includes, context.version, context.digest)
    path = cache.entry_path(context.cache_dir, key)
    if path.exists():
        return cache.read_entry(path, job, key), "cached"
    run_job(job, key, context)
    return cache.read_entry(path, job, key), "ran"
