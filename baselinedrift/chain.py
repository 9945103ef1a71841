"""A chain of INVx1 timed by OpenSTA on our Liberty and by ngspice on the cell netlists."""

import copy
import json
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from . import arcs, cache, characterise, decks, kit as kits, limits, measure, spice
from .errors import BaselinedriftError
from .spice import Job, Point, Unsettled

CELL = "INVx1"
STAGES = 7
SHAPING = 2                 # stages ahead of the timed ones in ngspice
LOADING = 2                 # stages after them: the eighth loads the seventh, the ninth loads the eighth
TOLERANCE_PS = 0.1          # input and output transitions agree within this
ROUNDS = 5
START_SLEW_PS = 20.0        # OpenSTA's first input transition and the ngspice source's slew
STEP_PS = 0.1               # ngspice time step
WINDOW_PS = 400.0           # one edge; a retry doubles it
EDGES = ("rise", "fall")    # launching edges
LINE = re.compile(r"^chain converged (?P<converged>[01]) rounds (?P<rounds>\d+)"
                  + "".join(rf" {name} (?P<{name}>-?\d+(?:\.\d+)?)"
                            for name in ("input_rise", "input_fall", "output_rise", "output_fall",
                                         "rise_launched", "fall_launched")) + r"$")


class ChainError(BaselinedriftError):
    pass


@dataclass(frozen=True)
class Timed:
    """OpenSTA's chain, in ps: the converged transitions and the delay of each launching edge."""
    converged: bool
    rounds: int
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    rise_launched: float
    fall_launched: float


@dataclass(frozen=True)
class Comparison:
    edge: str               # the launching edge at the chain's input
    sta_ps: float
    ngspice_ps: float
    error_pct: float
    allowed_pct: float
    passed: bool


def compare(edge: str, sta_ps: float, ngspice_ps: float, percent: float = limits.PATH_PERCENT) -> Comparison:
    """OpenSTA's chain delay against ngspice's; the error is a share of the ngspice delay."""
    if not ngspice_ps > 0.0:
        raise ChainError(f"{edge}-launched ngspice chain delay is {ngspice_ps} ps, not positive")
    error = 100.0 * (sta_ps - ngspice_ps) / ngspice_ps
    return Comparison(edge, sta_ps, ngspice_ps, error, percent, abs(error) <= percent)


# OpenSTA

def verilog(cell: str, inputs: list[str], outputs: list[str]) -> str:
    """The timed stages and the one that loads them, as a Verilog netlist of the library's cells."""
    pin, out = inputs[0], outputs[0]
    # the last timed stage drives the port out, so that OpenSTA ends the path there
    nets = ["in"] + [f"n{stage}" for stage in range(1, STAGES)] + ["out", "tail"]
    lines = ["// baselinedrift chain, written by baselinedrift/chain.py", "module chain (in, out, tail);",
             "  input in;", "  output out, tail;", f"  wire {', '.join(nets[1:STAGES])};"]
    for stage in range(1, STAGES + 2):
        lines.append(f"  {cell} x{stage} (.{pin}({nets[stage - 1]}), .{out}({nets[stage]}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def parse_sta(text: str) -> Timed:
    """The one result line of the chain script; any warning, error or garbled line fails."""
    bad = [line for line in text.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    if bad:
        raise ChainError(f"OpenSTA: {bad[0].strip()}")
    found = [LINE.match(line.strip()) for line in text.splitlines() if line.startswith("chain")]
    if len(found) != 1 or found[0] is None:
        raise ChainError(f"OpenSTA printed {len(found)} chain lines, or a garbled one; expected one:\n"
                         + "\n".join(text.strip().splitlines()[-5:]))
    values = found[0].groupdict()
    timed = Timed(converged=values.pop("converged") == "1", rounds=int(values.pop("rounds")),
                  **{name: float(value) for name, value in values.items()})
    if not timed.converged:
        raise ChainError(f"the input and output transitions did not agree within {TOLERANCE_PS} ps in "
                         f"{ROUNDS} rounds (input {timed.input_rise}/{timed.input_fall}, output "
                         f"{timed.output_rise}/{timed.output_fall} ps, rise/fall)")
    return timed


def run_sta(library: Path, cell: str, inputs: list[str], outputs: list[str], work: Path) -> Timed:
    work.mkdir(parents=True, exist_ok=True)
    if not library.is_file():
        raise ChainError(f"{library}: no library to time the chain with")
    netlist = work / "chain.v"
    netlist.write_text(verilog(cell, inputs, outputs))
    script = work / "chain.tcl"
    script.write_text(decks.tcl_template("chain").substitute(
        stages=STAGES, cell=cell, liberty=library.resolve(), verilog=netlist.resolve(), slew=START_SLEW_PS,
        tolerance=TOLERANCE_PS, rounds=ROUNDS))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise ChainError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ChainError(f"OpenSTA did not finish the chain with {library}") from None
    text = result.stdout + result.stderr
    (work / "sta.out").write_text(text)
    if result.returncode != 0:
        raise ChainError(f"OpenSTA failed on the chain with {library} (exit {result.returncode}):\n"
                         + "\n".join(text.strip().splitlines()[-5:]))
    return parse_sta(text)


# ngspice

@dataclass
class ChainJob(Job):
    """One point: a rising then a falling edge through the whole chain."""
    name: str
    setting: arcs.Setting
    cell: str
    netlist: Path
    port_order: list[str]
    inputs: list[str]
    outputs: list[str]
    window: float = WINDOW_PS

    def __post_init__(self):
        self.includes = [self.setting.model_card, self.netlist, self.setting.osdi]
        self.init = [f"osdi {self.setting.osdi}", "set num_threads=1"]
        self.points = [self.point(0)]

    def point(self, attempt: int) -> Point:
        window = self.window * arcs.PICO
        t1 = 10 * arcs.PICO
        t2 = t1 + window
        stop = t2 + window
        step = STEP_PS * arcs.PICO
        params = {"slew": START_SLEW_PS * arcs.PICO, "t1": t1, "t2": t2}
        vectors = [f"v({node(stage)})" for stage in (-1, 0, STAGES)]
        return Point(index=0, params=params, analysis=[f"tran {step!r} {stop!r} 0 {step!r}"], vectors=vectors,
                     stop=stop, attempt=attempt)

    def retry(self, point: Point) -> Point:
        self.window *= 2
        return self.point(point.attempt + 1)

    def circuit(self) -> str:
        setting = self.setting
        pin = self.inputs[0]
        stages = []
        for stage in range(-SHAPING + 1, STAGES + LOADING + 1):
            nets = {"VSS": "vss", "VDD": "vdd", pin: node(stage - 1), self.outputs[0]: node(stage)}
            missing = [port for port in self.port_order if port not in nets]
            if missing:
                raise ChainError(f"{self.cell}: port {missing[0]} is neither supply, input nor output")
            stages.append(f"X{node(stage)} {' '.join(nets[port] for port in self.port_order)} {self.cell}")
        return decks.template("chain").substitute(
            cell=self.cell, corner=f"{setting.corner} {setting.flavour}", model_card=setting.model_card,
            netlist=self.netlist.resolve(), temperature=f"{setting.temperature:g}", vdd=f"{setting.vdd:g}",
            slew="1e-11", t1="1e-11", t2="1e-10", source=source(node(-SHAPING), setting.shape),
            stages="\n".join(stages))

    def measure(self, point: Point, vectors: dict) -> dict:
        setting = self.setting
        time = vectors["time"]
        before, first, last = (vectors[f"v({node(stage)})"] for stage in (-1, 0, STAGES))
        t1, t2 = point.params["t1"], point.params["t2"]
        stop = float(time[-1])
        vdd = setting.vdd
        tolerance = setting.settle_tolerance
        # an odd number of inverting stages: the last node starts high while the first is low
        if not measure.settled(time, last, t1, vdd, vdd, tolerance):
            raise measure.MeasureError(f"{self.cell} chain: the last stage is not high before the first edge")
        if not measure.settled(time, last, t2, 0.0, vdd, tolerance):
            raise Unsettled(f"last stage not within {tolerance:.0%} of its rail before the second edge")
        if not measure.settled(time, last, stop, vdd, vdd, tolerance):
            raise Unsettled(f"last stage not within {tolerance:.0%} of its rail at the end")

        result = {}
        for start, end, edge, other in ((t1, t2, "rise", "fall"), (t2, stop, "fall", "rise")):
            timed = measure.edge(time, first, last, vdd=vdd, start=start, end=end, input_direction=edge,
                                 output_direction=other, thresholds=setting.thresholds)
            shaped = measure.edge(time, before, first, vdd=vdd, start=start, end=end, input_direction=other,
                                  output_direction=edge, thresholds=setting.thresholds)
            result[f"{edge}_launched"] = timed.delay
            result[f"input_{edge}"] = shaped.transition
            result[f"output_{other}"] = timed.transition
        return result


def node(stage: int) -> str:
    """The net that stage `stage` drives, n1 to n7 for the timed stages.

    The shaping stages are numbered up to 0, so n0 is the chain's input, and the source drives m2.
    """
    return f"n{stage}" if stage >= 0 else f"m{-stage}"


def source(net: str, shape: arcs.Shape) -> str:
    """A PWL source on `net` that makes the rising then the falling driver waveform edge."""
    pairs = ["0 0"]
    for edge, start in (("rise", "t1"), ("fall", "t2")):
        for time, voltage in zip(shape.times, shape.voltages):
            level = voltage if edge == "rise" else 1 - voltage
            pairs.append(f"{{{start}+slew*{time:.9g}}} {{vdd*{level:.9g}}}")
    return "\n".join([f"Vsource {net} 0 pwl("] + ["+ " + pair for pair in pairs] + ["+ )"])


# Both sides at one corner and flavour

def library_path(libs: Path, corner: str, flavour: str) -> Path:
    return libs / corner / f"baselinedrift_{flavour}_{corner}.lib"


def run(config, kit: kits.Kit, libs: Path, report=print) -> list[dict]:
    """The chain of every configured flavour and corner: ngspice through the runner, then OpenSTA."""
    local = copy.copy(config)
    local.cells = [CELL]
    plans = characterise.plan(local, kit)
    jobs = [ChainJob(f"chain/{item.key}", item.setting, item.cell, item.netlist, item.ports.order,
                     item.ports.inputs, item.ports.outputs) for item in plans]
    definition = {"settle_tolerance": config.settle_tolerance,
                  "thresholds": {item.key: vars(item.setting.thresholds) for item in plans}}
    digest = cache.definition_digest(definition, [Path(__file__), Path(measure.__file__)])
    results = spice.run_jobs(jobs, workers=config.worker_count(), cache_dir=config.cache_dir, digest=digest,
                             keep_raw=config.keep_raw, settle_retries=config.settle_retries, report=report)
    rows = []
    for item, job in zip(plans, jobs):
        corner, flavour = item.setting.corner, item.setting.flavour
        library = library_path(libs, corner, flavour)
        timed = run_sta(library, item.cell, item.ports.inputs, item.ports.outputs,
                        config.build_dir / "chain" / corner / flavour)
        simulated = {name: value / arcs.PICO for name, value in results[job.name][0].items()}
        comparisons = [compare(edge, getattr(timed, f"{edge}_launched"), simulated[f"{edge}_launched"])
                       for edge in EDGES]
        rows.append({"corner": corner, "flavour": flavour, "cell": item.cell, "library": str(library),
                     "sta": asdict(timed), "ngspice": simulated,
                     "comparisons": [asdict(comparison) for comparison in comparisons],
                     "passed": all(comparison.passed for comparison in comparisons)})
        report(line(rows[-1]))
    return rows


def line(row: dict) -> str:
    parts = [f"{row['corner']} {row['flavour']} {row['cell']}:"]
    for comparison in row["comparisons"]:
        parts.append(f"{comparison['edge']}-launched OpenSTA {comparison['sta_ps']:.2f} ps, ngspice "
                     f"{comparison['ngspice_ps']:.2f} ps, {comparison['error_pct']:+.2f}% "
                     f"({'pass' if comparison['passed'] else 'FAIL'}, bound {comparison['allowed_pct']:g}%)")
    return " ".join(parts)


def write(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1) + "\n")
