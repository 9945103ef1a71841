"""Chains of one cell through one pin, timed by OpenSTA on our Liberty and by ngspice on the cell netlists."""

import copy
import json
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from . import arcs, cache, characterise, decks, kit as kits, liberty, limits, logic, measure, spice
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


def label(cell: str, pin: str, ties: dict) -> str:
    text = f"{cell} through {pin}"
    if ties:
        text += " with " + " ".join(f"{name}={value}" for name, value in ties.items())
    return text


@dataclass(frozen=True)
class Chain:
    """A cell by its base name, the pin the chain runs through, and each side input tied to 0 or 1."""
    cell: str
    pin: str
    ties: tuple[tuple[str, int], ...] = ()

    def __post_init__(self):
        ties = dict(self.ties)
        wrong = [f"{name}={value!r}" for name, value in ties.items() if type(value) is not int or value not in (0, 1)]
        if wrong:
            raise ChainError(f"{label(self.cell, self.pin, {})}: tie {', '.join(wrong)} is not 0 or 1")
        if self.pin in ties:
            raise ChainError(f"{label(self.cell, self.pin, {})}: pin {self.pin} is tied as well")
        object.__setattr__(self, "ties", tuple(sorted(ties.items())))

    @property
    def name(self) -> str:
        return "_".join([self.cell, self.pin] + [f"{name}={value}" for name, value in self.ties])

    def label(self, cell: str | None = None) -> str:
        return label(cell or self.cell, self.pin, dict(self.ties))


# INVx1 comes first, because readers older than the other chains take a corner's first row as its chain
STANDARD = (Chain(CELL, "A"), Chain("NAND2xp5", "B", (("A", 1),)), Chain("NOR3x1", "A", (("B", 0), ("C", 0))))


def tie(text: str) -> tuple[str, int]:
    """One --tie option, PIN=0 or PIN=1."""
    match = re.fullmatch(r"([A-Za-z_]\w*)=([01])", text)
    if match is None:
        raise ChainError(f"--tie {text!r} is not PIN=0 or PIN=1")
    return match.group(1), int(match.group(2))


def selected(cell: str | None, pin: str | None, ties: list[str]) -> list[Chain]:
    """The chain that --cell, --pin and --tie name, or the standard chains when none of them is given."""
    if cell is None and pin is None and not ties:
        return list(STANDARD)
    if not cell or not pin:
        raise ChainError("a chain of one's own needs both --cell and --pin, and a --tie for each side input")
    pairs = [tie(text) for text in ties]
    names = [name for name, _ in pairs]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ChainError(f"--tie names {', '.join(twice)} more than once")
    return [Chain(cell, pin, tuple(pairs))]


def check(chain: Chain, inputs: list[str], output: str, function: str, cell: str | None = None) -> None:
    """Fails unless the ties leave the chain's pin the only free input and the cell inverts it there."""
    where = chain.label(cell)
    ties = dict(chain.ties)
    if chain.pin not in inputs:
        raise ChainError(f"{where}: the cell has no input {chain.pin} (its inputs are {', '.join(inputs)})")
    unknown = [name for name in ties if name not in inputs]
    if unknown:
        raise ChainError(f"{where}: ties {', '.join(unknown)}, which the cell lacks (its inputs are "
                         f"{', '.join(inputs)})")
    untied = [name for name in inputs if name != chain.pin and name not in ties]
    if untied:
        raise ChainError(f"{where}: side input {', '.join(untied)} is not tied")

    expression = liberty.expression(function)
    strange = sorted(expression.variables() - set(inputs))
    if strange:
        raise ChainError(f"{where}: {output} = {function} names {', '.join(strange)}, not an input of the cell")
    table = {vector: {output: int(expression.evaluate(dict(zip(inputs, map(bool, vector)))))}
             for vector in logic.vectors(inputs)}
    senses = [state.sense for state in logic.sensitising_states(inputs, output, table)
              if state.pin == chain.pin and dict(state.side) == ties]
    if not senses:
        raise ChainError(f"{where}: {output} = {function} does not follow {chain.pin} in that state")
    # the ngspice measurement and the edge names assume an odd chain of inverting stages
    if senses != ["negative_unate"]:
        raise ChainError(f"{where}: {output} = {function} follows {chain.pin} without inverting it")


def free_pin(cell: str, inputs: list[str], ties) -> str:
    """The one input that the ties leave free."""
    ties = dict(ties)
    unknown = [name for name in ties if name not in inputs]
    free = [name for name in inputs if name not in ties]
    if unknown or len(free) != 1:
        raise ChainError(f"{cell}: ties {', '.join(f'{name}={value}' for name, value in ties.items()) or 'none'} "
                         f"on inputs {', '.join(inputs)} leave {len(free)} of them free, not one")
    return free[0]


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

def verilog(cell: str, inputs: list[str], outputs: list[str], ties=()) -> str:
    """The timed stages and the one that loads them, as a Verilog netlist of the library's cells."""
    pin, out = free_pin(cell, inputs, ties), outputs[0]
    constants = {name: f"1'b{value}" for name, value in dict(ties).items()}
    # the last timed stage drives the port out, so that OpenSTA ends the path there
    nets = ["in"] + [f"n{stage}" for stage in range(1, STAGES)] + ["out", "tail"]
    lines = ["// baselinedrift chain, written by baselinedrift/chain.py", "module chain (in, out, tail);",
             "  input in;", "  output out, tail;", f"  wire {', '.join(nets[1:STAGES])};"]
    for stage in range(1, STAGES + 2):
        connections = [f".{name}({constants.get(name, nets[stage - 1])})" for name in inputs]
        lines.append(f"  {cell} x{stage} ({', '.join(connections)}, .{out}({nets[stage]}));")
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


def run_sta(library: Path, cell: str, inputs: list[str], outputs: list[str], work: Path, ties=()) -> Timed:
    work.mkdir(parents=True, exist_ok=True)
    if not library.is_file():
        raise ChainError(f"{library}: no library to time the chain with")
    netlist = work / "chain.v"
    netlist.write_text(verilog(cell, inputs, outputs, ties))
    script = work / "chain.tcl"
    script.write_text(decks.tcl_template("chain").substitute(
        stages=STAGES, cell=cell, output=outputs[0], liberty=library.resolve(), verilog=netlist.resolve(),
        slew=START_SLEW_PS, tolerance=TOLERANCE_PS, rounds=ROUNDS))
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
    ties: tuple = ()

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
        pin = free_pin(self.cell, self.inputs, self.ties)
        rails = {name: "vdd" if value else "vss" for name, value in dict(self.ties).items()}
        stages = []
        for stage in range(-SHAPING + 1, STAGES + LOADING + 1):
            nets = {"VSS": "vss", "VDD": "vdd", **rails, pin: node(stage - 1), self.outputs[0]: node(stage)}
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


def library_cell(library: Path, text: str, cell: str) -> liberty.Cell:
    """The cell as the merged library writes it."""
    body = liberty.cell_text(text, cell)
    if body is None:
        raise ChainError(f"{library}: no cell {cell} to time its chain with")
    return liberty.cell(liberty.parse("library (cut) {\n" + body + "\n}\n", str(library)), cell, str(library))


def digest(config, chain: Chain, plans) -> str:
    """The measurement definition in the cache key, with the chain's cell, pin and ties."""
    definition = {"settle_tolerance": config.settle_tolerance,
                  "thresholds": {item.key: vars(item.setting.thresholds) for item in plans},
                  "chain": {"cell": chain.cell, "pin": chain.pin, "ties": dict(chain.ties)}}
    return cache.definition_digest(definition, [Path(__file__), Path(measure.__file__)])


def result(chain: Chain, corner: str, flavour: str, cell: str, library: Path, timed: Timed,
           simulated: dict) -> dict:
    comparisons = [compare(edge, getattr(timed, f"{edge}_launched"), simulated[f"{edge}_launched"])
                   for edge in EDGES]
    return {"corner": corner, "flavour": flavour, "cell": cell, "pin": chain.pin, "ties": dict(chain.ties),
            "library": str(library), "sta": asdict(timed), "ngspice": simulated,
            "comparisons": [asdict(comparison) for comparison in comparisons],
            "passed": all(comparison.passed for comparison in comparisons)}


def run(config, kit: kits.Kit, libs: Path, chains=STANDARD, report=print) -> list[dict]:
    """Each chain at every configured flavour and corner: ngspice through the runner, then OpenSTA."""
    if not chains:
        raise ChainError("no chain to time")
    names = [chain.name for chain in chains]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ChainError(f"the chain {', '.join(twice)} is asked for twice")
    local = copy.copy(config)
    local.cells = list(dict.fromkeys(chain.cell for chain in chains))
    plans = characterise.plan(local, kit)
    chosen = {chain: [item for item in plans if item.cell == kits.full_name(chain.cell, item.setting.flavour)]
              for chain in chains}

    # every chain against the function its merged libraries write, before any run
    texts = {}
    for chain, items in chosen.items():
        for item in items:
            library = library_path(libs, item.setting.corner, item.setting.flavour)
            if library not in texts:
                if not library.is_file():
                    raise ChainError(f"{library}: no library to time the chain with")
                texts[library] = liberty.read_text(library)
            model = library_cell(library, texts[library], item.cell)
            if sorted(model.inputs) != sorted(item.ports.inputs) or list(model.outputs) != item.ports.outputs:
                raise ChainError(f"{library}: {item.cell} has inputs {', '.join(model.inputs)} and outputs "
                                 f"{', '.join(model.outputs)}, its netlist inputs {', '.join(item.ports.inputs)} "
                                 f"and outputs {', '.join(item.ports.outputs)}")
            output = item.ports.outputs[0]
            check(chain, item.ports.inputs, output, model.outputs[output], item.key)

    rows = []
    for chain, items in chosen.items():
        jobs = [ChainJob(f"chain/{item.setting.corner}/{item.setting.flavour}/{chain.name}", item.setting, item.cell,
                         item.netlist, item.ports.order, item.ports.inputs, item.ports.outputs, ties=chain.ties)
                for item in items]
        results = spice.run_jobs(jobs, workers=config.worker_count(), cache_dir=config.cache_dir,
                                 digest=digest(config, chain, items), keep_raw=config.keep_raw,
                                 settle_retries=config.settle_retries, report=report)
        for item, job in zip(items, jobs):
            corner, flavour = item.setting.corner, item.setting.flavour
            library = library_path(libs, corner, flavour)
            timed = run_sta(library, item.cell, item.ports.inputs, item.ports.outputs,
                            config.build_dir / "chain" / corner / flavour / chain.name, chain.ties)
            simulated = {name: value / arcs.PICO for name, value in results[job.name][0].items()}
            rows.append(result(chain, corner, flavour, item.cell, library, timed, simulated))
            report(line(rows[-1]))
    return rows


def line(row: dict) -> str:
    parts = [f"{row['corner']} {row['flavour']} {label(row['cell'], row['pin'], row['ties'])}:"]
    for comparison in row["comparisons"]:
        parts.append(f"{comparison['edge']}-launched OpenSTA {comparison['sta_ps']:.2f} ps, ngspice "
                     f"{comparison['ngspice_ps']:.2f} ps, {comparison['error_pct']:+.2f}% "
                     f"({'pass' if comparison['passed'] else 'FAIL'}, bound {comparison['allowed_pct']:g}%)")
    return " ".join(parts)


def write(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rows, indent=1) + "\n")
