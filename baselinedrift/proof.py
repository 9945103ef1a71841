"""Proof of the pMOS threshold shift: model names in the built netlists, then Id-Vgs offsets."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cache, decks, limits, spice
from .errors import BaselinedriftError
from .spice import Job, Point


KIT_CARDS = {"nmos": ("nmos_rvt", "nmos_lvt", "nmos_slvt"), "pmos": ("pmos_rvt", "pmos_lvt", "pmos_slvt")}
CARD_NAME = re.compile(r"(nmos|pmos)_(rvt|lvt|slvt)(?:_(a\w+))?")
AGE = re.compile(r"a\w+")
CORNER = re.compile(r"(tt|ff|ss)(?:_(a\w+))?")
CARD_TYPE = {"nmos": 1, "pmos": -1}

STEP = 1e-3
LINEAR_DRAIN = 0.05
DRAINS = ("saturation", "linear")
CURRENTS = 13


class ProofError(BaselinedriftError):
    pass


# Netlist text

def cards(text: str) -> list[str]:
    """SPICE cards with continuation lines joined and comments removed."""
    joined: list[str] = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ProofError(f"continuation line {line!r} ahead of any card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def instance_models(text: str) -> list[tuple[str, str]]:
    pairs = []
    for card in cards(text):
        if card[0].lower() not in "mn":
            continue
        tokens = card.split()
        if len(tokens) < 6 or not re.fullmatch(r"[A-Za-z_][\w.]*", tokens[5]):
            raise ProofError(f"transistor card {card!r} has no model name as its sixth field")
        pairs.append((tokens[0], tokens[5]))
    return pairs


def defined_models(text: str) -> dict[str, str]:
    blocks: dict[str, str] = {}
    lines = text.splitlines()
    position = 0
    while position < len(lines):
        head = re.match(r"\s*\.model\s+(\S+)", lines[position], re.I)
        if not head:
            position += 1
            continue
        name = head.group(1).lower()
        if name in blocks:
            raise ProofError(f".model {head.group(1)} is defined twice")

        # comment and blank lines belong to the card only when a continuation line follows them
        end = position + 1
        scan = end
        while scan < len(lines):
            line = lines[scan]
            if line.startswith("+"):
                end = scan + 1
            elif line.strip() and not line.lstrip().startswith("*"):
                break
            scan += 1
        blocks[name] = "\n".join(lines[position:end]) + "\n"
        position = end
    return blocks


def name_problems(text: str, source: str, age: str | None) -> list[str]:
    if age is not None and not AGE.fullmatch(age):
        raise ProofError(f"{source}: age {age!r} is not a suffix such as a10y")
    try:
        instances = instance_models(text)
        defined = defined_models(text)
    except ProofError as error:
        raise ProofError(f"{source}: {error}") from None

    problems = []
    if not instances:
        problems.append(f"{source}: holds no transistor instance")
    shifted = re.compile(r"pmos_(rvt|lvt|slvt)_" + re.escape(age.lower())) if age else None
    for name in defined:
        if age is None:
            problems.append(f"{source}: a fresh netlist defines .model {name}")
        elif not shifted.fullmatch(name):
            problems.append(f"{source}: defines .model {name}, which is not a shifted pMOS card of age {age}")

    for instance, model in instances:
        name = model.lower()
        if name.startswith("nmos_"):
            if name not in KIT_CARDS["nmos"]:
                problems.append(f"{source}: {instance} names {model}, but an nMOS must name a kit card "
                                f"({', '.join(KIT_CARDS['nmos'])})")
        elif name.startswith("pmos_"):
            if age is None:
                if name not in KIT_CARDS["pmos"]:
                    problems.append(f"{source}: {instance} names {model}, but a pMOS of a fresh netlist must "
                                    f"name a kit card ({', '.join(KIT_CARDS['pmos'])})")
            elif not shifted.fullmatch(name):
                problems.append(f"{source}: {instance} names {model}, but a pMOS of an aged netlist must name "
                                f"a shifted card of age {age} (such as pmos_rvt_{age})")
            elif name not in defined:
                problems.append(f"{source}: {instance} names {model}, whose .model the file does not define")
        else:
            problems.append(f"{source}: {instance} names {model}, which is neither an nmos_ nor a pmos_ card")
    return problems


# Offsets

def log_curve(values, what: str, size: int) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.shape != (size,):
        raise ProofError(f"{what} has shape {array.shape}, the sweep has {size} points")
    if not np.all(np.isfinite(array)):
        raise ProofError(f"{what} holds a value that is not finite")
    if np.any(array <= 0):
        first = int(np.argmax(array <= 0))
        raise ProofError(f"{what} is {array[first]:.6g} A at point {first}, a log needs a positive current")
    return np.log(array)


def crossing(vgs: np.ndarray, logs: np.ndarray, level: float, what: str) -> float:
    below = logs < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])
    if len(rising) != 1 or len(falling):
        raise ProofError(f"{what} crosses {math.exp(level):.6g} A {len(rising)} times rising and "
                         f"{len(falling)} times falling, exactly one rising crossing is needed")
    index = rising[0]
    fraction = (level - logs[index]) / (logs[index + 1] - logs[index])
    return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))


def offsets(vgs, current_kit, current_aged, vdd, count=CURRENTS) -> list[tuple[float, float]]:
    grid = np.asarray(vgs, dtype=float)
    if grid.ndim != 1 or len(grid) < 2:
        raise ProofError(f"the Vgs sweep has shape {grid.shape}, at least two points are needed")
    if not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise ProofError("the Vgs sweep does not rise strictly")
    if count < 2:
        raise ProofError(f"count = {count}, at least two currents are needed")
    if not grid[0] <= 0 <= vdd <= grid[-1]:
        raise ProofError(f"the sweep from {grid[0]:g} V to {grid[-1]:g} V does not hold 0 V and the supply "
                         f"{vdd:g} V")
    kit = log_curve(current_kit, "the kit curve", len(grid))
    aged = log_curve(current_aged, "the aged curve", len(grid))

    # off current from the leakier curve, top from the weaker one (design review R7)
    off = max(np.interp(0.0, grid, kit), np.interp(0.0, grid, aged))
    on = min(np.interp(vdd, grid, kit), np.interp(vdd, grid, aged))
    low = off + math.log(10)
    high = on - math.log(2)
    if not low < high:
        raise ProofError(f"no common range: ten times the off current ({math.exp(low):.6g} A) is not below "
                         f"half the on current ({math.exp(high):.6g} A)")
    levels = np.linspace(low, high, count)
    for logs, what in ((kit, "the kit curve"), (aged, "the aged curve")):
        inside = int(np.count_nonzero((logs >= low) & (logs <= high)))
        if inside < count:
            raise ProofError(f"{what} has {inside} points between {math.exp(low):.6g} A and "
                             f"{math.exp(high):.6g} A, too few for {count} distinct currents")

    result = []
    for level in levels:
        offset = crossing(grid, aged, level, "the aged curve") - crossing(grid, kit, level, "the kit curve")
        result.append((float(math.exp(level)), offset))
    return result


def bounds(requested: float, device: str) -> tuple[float, float]:
    """The offset every current must show, and how far it may stray."""
    if device == "pmos":
        return requested, max(limits.SHIFT_FLOOR_V, limits.SHIFT_RELATIVE * abs(requested))
    if device == "nmos":
        return 0.0, limits.NMOS_OFFSET_V
    raise ProofError(f"device {device!r} is neither pmos nor nmos")


def judge(offsets, requested: float, device: str) -> tuple[bool, float]:
    centre, bound = bounds(requested, device)
    values = [offset for _, offset in offsets]
    if not values:
        raise ProofError("no offsets to judge")
    if not all(math.isfinite(value) for value in values) or not math.isfinite(centre):
        raise ProofError("an offset or the requested shift is not finite")
    worst = max(abs(value - centre) for value in values)
    return worst <= bound, worst


# Id-Vgs deck

@dataclass
class Pair:
    """A card the netlists name, swept against the kit card of the same device and flavour."""
    device: str
    name: str
    kit: str
    text: str
    sources: list[str]

    def label(self) -> str:
        more = f" and {len(self.sources) - 1} more" if len(self.sources) > 1 else ""
        return f"{self.name} against {self.kit} (from {self.sources[0]}{more})"


@dataclass
class SweepJob(Job):
    name: str
    corner: str
    kit_card: Path
    osdi: Path
    vdd: float
    temperature: float
    pairs: list[Pair]
    largest: float
    points: list[Point] = field(default_factory=list)

    def __post_init__(self):
        if not self.pairs:
            raise ProofError(f"{self.name}: no cards to sweep")
        self.kit_card = Path(self.kit_card).resolve()
        self.osdi = Path(self.osdi).resolve()
        self.includes = [self.kit_card, self.osdi]
        self.init = [f"osdi {self.osdi}", "set num_threads=1"]
        self.steps = math.ceil(round((self.vdd + self.largest) / STEP, 6))
        self.vgs = np.arange(self.steps + 1) * STEP
        vectors = ["v(gate)"] + [f"i({self.source(index, kind, drain)})" for index in range(len(self.pairs))
                                 for kind in ("kit", "card") for drain in DRAINS]
        # A dc plot has no time vector, so the point carries no stop and measure() checks the sweep.
        # There is one point only, because ngspice pads the scalar point index of a dc plot with
        # zeros and a second point would read back as point 0 after its first row.
        self.points = [Point(0, {}, [f"dc vg 0 {spice.number(self.steps * STEP)} {spice.number(STEP)}"],
                             vectors, None)]

    @staticmethod
    def source(index: int, kind: str, drain: str) -> str:
        return f"vdrain_{index}_{kind}_{drain}"

    def drain_voltage(self, drain: str) -> float:
        return self.vdd if drain == "saturation" else LINEAR_DRAIN

    def circuit(self) -> str:
        models = []
        devices = []
        for index, pair in enumerate(self.pairs):
            card = f"card_{index}"
            models.append(f"* {card} is {pair.name} against {pair.kit}")
            models.append(re.sub(r"^(\s*\.model\s+)\S+", lambda match: match.group(1) + card, pair.text,
                                 count=1, flags=re.I).rstrip("\n"))
            for kind, model in (("kit", pair.kit), ("card", card)):
                for drain in DRAINS:
                    source = self.source(index, kind, drain).upper()
                    node = f"drain_{index}_{kind}_{drain}"
                    side = "p" if pair.device == "pmos" else "n"
                    # both orientations make the measured current negative while the device conducts
                    ends = f"0 {node}" if pair.device == "pmos" else f"{node} 0"
                    devices.append(f"{source} {ends} 0")
                    devices.append(f"N{index}_{kind}_{drain} {node} gate_{side}_{drain} source_{side}_{drain} "
                                   f"source_{side}_{drain} {model} L=2e-08 nfin=1")
        template = decks.template("idvgs")
        return template.substitute(corner=self.corner, kit_card=self.kit_card, models="\n".join(models),
                                   temperature=f"{self.temperature:g}", vdd=spice.number(self.vdd),
                                   linear=spice.number(LINEAR_DRAIN), devices="\n".join(devices))

    def measure(self, point: Point, vectors: dict[str, np.ndarray]) -> dict:
        gate = vectors["v(gate)"]
        if len(gate) != len(self.vgs) or np.max(np.abs(gate - self.vgs)) > 1e-9:
            raise ProofError(f"{self.name}: the sweep holds {len(gate)} points up to {gate[-1]:.6g} V, "
                             f"expected {len(self.vgs)} up to {self.vgs[-1]:.6g} V")
        return {name: [-float(value) for value in vectors[name]] for name in self.points[0].vectors[1:]}

    def curves(self, result: dict) -> dict[tuple[int, str], tuple[np.ndarray, np.ndarray]]:
        """(pair index, drain) -> (kit |Id|, card |Id|) over the job's vgs."""
        measured = result[0]
        found = {}
        for index in range(len(self.pairs)):
            for drain in DRAINS:
                kit = np.array(measured[f"i({self.source(index, 'kit', drain)})"])
                card = np.array(measured[f"i({self.source(index, 'card', drain)})"])
                found[(index, drain)] = (kit, card)
        return found


# The proof

def age_suffix(corner: str, requested: float | None, largest: float) -> str | None:
    match = CORNER.fullmatch(corner)
    if not match:
        raise ProofError(f"corner {corner!r} is not tt, ff or ss with an optional age such as _a10y")
    age = match.group(2)
    if (age is None) != (requested is None):
        raise ProofError(f"corner {corner} and requested shift {requested} disagree on whether it is aged")
    if requested is not None and not (math.isfinite(requested) and requested > 0):
        raise ProofError(f"{corner}: requested shift {requested} V is not positive")
    if not math.isfinite(largest) or largest < 0 or (requested is not None and largest < requested):
        raise ProofError(f"{corner}: largest shift {largest} V is below the requested shift or negative")
    return age


def gather_pairs(named: dict[str, dict[str | None, list[str]]], kit_models: dict[str, str],
                 failures: list[str]) -> list[Pair]:
    pairs = []
    for name in sorted(named):
        match = CARD_NAME.fullmatch(name)
        if not match:
            failures.append(f"{name}: no kit card of the same device and flavour to sweep against")
            continue
        device, flavour = match.group(1), match.group(2)
        kit = f"{device}_{flavour}"
        if kit not in kit_models:
            failures.append(f"{name}: the kit card file does not define {kit}")
            continue
        for text, sources in named[name].items():
            if text is None:
                failures.append(f"{name}: defined neither in {sources[0]} nor in the kit card file")
                continue
            kind = re.search(r"\btype\s*=\s*([-+]?\d+)", text)
            if not kind or int(kind.group(1)) != CARD_TYPE[device]:
                found = f"type {kind.group(1)}" if kind else "no type"
                failures.append(f"{name} from {sources[0]}: the card has {found}, a {device} card has "
                                f"type {CARD_TYPE[device]}")
                continue
            pairs.append(Pair(device, name, kit, text, sources))
    return pairs


def sweep_table(job: SweepJob, pair: Pair, drain: str, found) -> list[str]:
    lines = [f"{pair.label()}, |Vds| {job.drain_voltage(drain):g} V", "  current (A)   offset (mV)"]
    lines.extend(f"  {current:.6e}  {offset * 1e3:9.4f}" for current, offset in found)
    return lines


def prove(corner: str, netlists: list[Path], kit_card: Path, osdi: Path, vdd: float, temperature: float,
          requested: float | None, largest: float, out: Path, cache_dir: Path, workers: int) -> bool:
    age = age_suffix(corner, requested, largest)
    try:
        kit_models = defined_models(Path(kit_card).read_text())
    except (OSError, ProofError) as error:
        raise ProofError(f"kit card {kit_card}: {error}") from None

    shift = f"{requested * 1e3:.4g} mV" if requested is not None else "none"
    lines = [f"* baselinedrift shift proof {corner}",
             f"supply {vdd:g} V, {temperature:g} C, requested shift {shift}, sweep to {vdd + largest:.4g} V"]
    failed = 0

    def item(passed: bool, text: str) -> None:
        nonlocal failed
        line = f"{'pass' if passed else 'FAIL'} {text}"
        print(line)
        lines.append(line)
        failed += not passed

    # names
    if not netlists:
        item(False, f"{corner}: no netlists to prove")
    named: dict[str, dict[str | None, list[str]]] = {}
    for path in netlists:
        try:
            text = Path(path).read_text()
            problems = name_problems(text, str(path), age)
            defined = defined_models(text)
            models = {model.lower() for _, model in instance_models(text)}
        except (OSError, ProofError) as error:
            item(False, f"names {path}: cannot be checked ({error})")
            continue
        for problem in problems:
            item(False, problem)
        if not problems:
            item(True, f"names {path}: {len(models)} cards")
        for name in sorted(models):
            card = defined.get(name, kit_models.get(name))
            named.setdefault(name, {}).setdefault(card, []).append(str(path))

    failures: list[str] = []
    pairs = gather_pairs(named, kit_models, failures)
    for failure in failures:
        item(False, failure)

    # Id-Vgs
    worst = None
    if pairs:
        job = SweepJob(f"proof/{corner}", corner, Path(kit_card), Path(osdi), vdd, temperature, pairs, largest)
        digest = cache.definition_digest({"step": STEP, "linear_drain": LINEAR_DRAIN}, [Path(__file__)])
        try:
            result = spice.run_jobs([job], workers=workers, cache_dir=cache_dir, digest=digest,
                                    report=lambda line: None)
            curves = job.curves(result[job.name])
        except spice.SpiceError as error:
            item(False, f"{corner}: the Id-Vgs sweep failed: {error}")
            curves = {}

        for index, pair in enumerate(pairs):
            if not curves:
                item(False, f"{pair.label()}: not swept")
                continue
            target, bound = bounds(requested or 0.0, pair.device)
            passed = True
            deviations = []
            for drain in DRAINS:
                kit, card = curves[(index, drain)]
                try:
                    found = offsets(job.vgs, kit, card, vdd)
                    ok, deviation = judge(found, requested or 0.0, pair.device)
                except ProofError as error:
                    item(False, f"{pair.label()}, |Vds| {job.drain_voltage(drain):g} V: {error}")
                    passed = False
                    continue
                lines.extend(sweep_table(job, pair, drain, found))
                passed = passed and ok
                deviations.append(deviation)
                worst = deviation if worst is None else max(worst, deviation)
            spread = f"{max(deviations) * 1e3:.4f} mV" if deviations else "unknown"
            item(passed, f"{pair.label()}: worst deviation {spread} from {target * 1e3:.4g} mV, "
                         f"bound {bound * 1e3:.4g} mV")

    passed = failed == 0
    spread = f"{worst * 1e3:.4f} mV" if worst is not None else "not measured"
    item(passed, f"shift proof {corner}: {len(pairs)} cards, {failed} failures, worst deviation {spread}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return passed
