"""Truth tables, functions and timing arcs derived from the netlist."""

import itertools
from dataclasses import dataclass

import numpy as np

from . import decks, liberty
from .errors import BaselinedriftError
from .spice import Job, Point, Unsettled

HIGH = 0.9
LOW = 0.1


class LogicError(BaselinedriftError):
    pass


def level(fraction: float, where: str) -> int:
    if fraction > HIGH:
        return 1
    if fraction < LOW:
        return 0
    raise LogicError(f"{where}: output at {fraction:.3f} of the supply, between the 10% and 90% levels")


def vectors(inputs: list[str]) -> list[tuple[int, ...]]:
    return list(itertools.product((0, 1), repeat=len(inputs)))


def truth_table(inputs: list[str], outputs: list[str], levels: dict[tuple, dict[str, float]],
                cell: str) -> dict[tuple, dict[str, int]]:
    """Output bits per input vector from the DC output levels (fractions of the supply)."""
    table = {}
    for vector in vectors(inputs):
        if vector not in levels:
            raise LogicError(f"{cell}: no DC result for input vector {vector}")
        row = {}
        for output in outputs:
            if output not in levels[vector]:
                raise LogicError(f"{cell}: no level of {output} for input vector {vector}")
            where = f"{cell} {output} at " + " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, vector))
            row[output] = level(levels[vector][output], where)
        table[vector] = row
    return table


@dataclass(frozen=True)
class State:
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    sense: str

    def when(self) -> str | None:
        if not self.side:
            return None
        literals = [pin if bit else "!" + pin for pin, bit in sorted(self.side)]
        return literals[0] if len(literals) == 1 else "(" + " * ".join(literals) + ")"

    def label(self) -> str:
        return f"{self.pin}->{self.output}" + (f" when {self.when()}" if self.side else "")


@dataclass
class Arc:
    output: str
    related_pin: str
    timing_sense: str
    when: str | None
    states: list[State]

    def label(self) -> str:
        return (f"{self.related_pin}->{self.output} {self.timing_sense}"
                + (f" when {self.when}" if self.when else " default"))


def sensitising_states(inputs: list[str], output: str, table: dict[tuple, dict[str, int]]) -> list[State]:
    found = []
    for position, pin in enumerate(inputs):
        others = [other for other in inputs if other != pin]
        for side_bits in itertools.product((0, 1), repeat=len(others)):
            low = list(side_bits)
            low.insert(position, 0)
            high = list(side_bits)
            high.insert(position, 1)
            before, after = table[tuple(low)][output], table[tuple(high)][output]
            if before == after:
                continue
            sense = "positive_unate" if after == 1 else "negative_unate"
            found.append(State(pin, output, tuple(zip(others, side_bits)), sense))
    return found


def arcs(inputs: list[str], states: list[State]) -> list[Arc]:
    """State arcs with `when`, plus one default arc per pin holding the slowest state.

    A pin with a single sensitising state gets only the default arc, as the kit writes it. A
    binate pin gets a non_unate default, because a unate one would contradict the function.
    """
    result = []
    for pin in inputs:
        own = [state for state in states if state.pin == pin]
        if not own:
            continue
        output = own[0].output
        if len(own) > 1:
            result.extend(Arc(output, pin, state.sense, state.when(), [state]) for state in own)
        senses = {state.sense for state in own}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        result.append(Arc(output, pin, sense, None, own))
    return result


# function strings

def implicants(inputs: list[str], minterms: set[tuple]) -> list[tuple]:
    """Prime implicants by Quine-McCluskey; a term is a tuple of 0, 1 or None per input."""
    terms = {tuple(minterm) for minterm in minterms}
    primes = set()
    while terms:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and first[differ[0]] is not None and second[differ[0]] is not None:
                term = list(first)
                term[differ[0]] = None
                merged.add(tuple(term))
                used.update((first, second))
        primes |= terms - used
        terms = merged
    return sorted(primes, key=lambda term: (sum(bit is not None for bit in term), str(term)))


def covers(term: tuple, minterm: tuple) -> bool:
    return all(bit is None or bit == value for bit, value in zip(term, minterm))


def cover(inputs: list[str], minterms: set[tuple]) -> list[tuple]:
    primes = implicants(inputs, minterms)
    chosen = []
    left = set(minterms)
    for minterm in sorted(minterms):
        holders = [term for term in primes if covers(term, minterm)]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    for term in chosen:
        left -= {minterm for minterm in left if covers(term, minterm)}
    while left:
        best = max(primes, key=lambda term: (sum(covers(term, minterm) for minterm in left),
                                             -sum(bit is not None for bit in term)))
        chosen.append(best)
        left -= {minterm for minterm in left if covers(best, minterm)}
    return chosen


def sum_of_products(inputs: list[str], minterms: set[tuple]) -> str:
    if not minterms:
        return "0"
    if len(minterms) == 2 ** len(inputs):
        return "1"
    products = []
    for term in cover(inputs, minterms):
        literals = [pin if bit else "!" + pin
                    for pin, bit in sorted(zip(inputs, term)) if bit is not None]
        products.append(literals[0] if len(literals) == 1 else "(" + " * ".join(literals) + ")")
    return " + ".join(sorted(products))


def function(inputs: list[str], output: str, table: dict[tuple, dict[str, int]]) -> str:
    """The shorter of the sum of products of the output and the negated one of its complement."""
    ones = {vector for vector, row in table.items() if row[output]}
    zeros = set(table) - ones
    direct = sum_of_products(inputs, ones)
    if not ones or not zeros:
        return direct
    negated = "!(" + sum_of_products(inputs, zeros) + ")"
    return negated if len(negated) < len(direct) else direct


# comparison with the shipped cell

def when_key(when: str | None, inputs: list[str]) -> frozenset | None:
    if when is None:
        return None
    expression = liberty.expression(when)
    unknown = expression.variables() - set(inputs)
    if unknown:
        raise LogicError(f"when {when!r} names pins {sorted(unknown)} that the cell does not have")
    return frozenset(vector for vector in vectors(inputs)
                     if expression.evaluate(dict(zip(inputs, map(bool, vector)))))


def arc_key(related_pin, sense, timing_type, when, inputs):
    return (related_pin, sense, timing_type, when_key(when, inputs))


def compare(cell: str, inputs: list[str], outputs: list[str], table, derived: list[Arc],
            shipped: liberty.Cell) -> list[str]:
    """Every difference between the derived and the shipped function and arcs, one line each."""
    lines = []
    if sorted(shipped.inputs) != sorted(inputs):
        lines.append(f"{cell}: inputs differ, derived {sorted(inputs)}, shipped {sorted(shipped.inputs)}")
        return lines
    for output in outputs:
        if output not in shipped.outputs:
            lines.append(f"{cell}: output {output} is not in the shipped cell")
            continue
        expression = liberty.expression(shipped.outputs[output])
        for vector in vectors(inputs):
            if expression.evaluate(dict(zip(inputs, map(bool, vector)))) != bool(table[vector][output]):
                lines.append(f"{cell}: function of {output} differs from {shipped.outputs[output]!r} at "
                             + " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, vector)))
                break

    ours = {}
    for arc in derived:
        ours[arc_key(arc.related_pin, arc.timing_sense, "combinational", arc.when, inputs) + (arc.output,)] = arc
    theirs = {}
    for arc in shipped.arcs:
        key = arc_key(arc.related_pin, arc.timing_sense, arc.timing_type, arc.when, inputs) + (arc.output,)
        theirs[key] = arc
    for key, arc in ours.items():
        if key not in theirs:
            lines.append(f"{cell}: derived only: {arc.label()}")
    for key, arc in theirs.items():
        if key not in ours:
            label = f"{arc.related_pin}->{arc.output} {arc.timing_sense}" + (
                f" when {arc.when}" if arc.when else " default")
            lines.append(f"{cell}: shipped only: {label}")
    return lines


@dataclass
class Reference:
    arcs: list[liberty.Arc]
    description: str


def compatible(shipped_sense: str, sense: str) -> bool:
    return shipped_sense == sense or shipped_sense == "non_unate"


def implied(state: State, when: str) -> bool:
    expression = liberty.expression(when)
    values = {pin: bool(bit) for pin, bit in state.side}
    for bit in (False, True):
        values[state.pin] = bit
        missing = expression.variables() - set(values)
        if missing:
            return False
        if not expression.evaluate(values):
            return False
    return True


def describe(arc: liberty.Arc) -> str:
    return (f"{arc.related_pin}->{arc.output} {arc.timing_sense}"
            + (f" when {arc.when}" if arc.when else " default"))


def state_reference(state: State, shipped: liberty.Cell) -> Reference:
    candidates = [arc for arc in shipped.arcs
                  if arc.related_pin == state.pin and arc.output == state.output]
    for arc in candidates:
        if arc.when and compatible(arc.timing_sense, state.sense) and implied(state, arc.when):
            return Reference([arc], describe(arc))
    for arc in candidates:
        if arc.when is None and compatible(arc.timing_sense, state.sense):
            return Reference([arc], describe(arc))
    raise LogicError(f"{shipped.name}: no shipped arc can serve as reference for {state.label()}")


def reference(arc: Arc, shipped: liberty.Cell) -> Reference:
    """The shipped arc that the derived arc is compared against (design review R6)."""
    if arc.when is not None:
        return state_reference(arc.states[0], shipped)
    for candidate in shipped.arcs:
        if (candidate.related_pin == arc.related_pin and candidate.output == arc.output
                and candidate.when is None and compatible(candidate.timing_sense, arc.timing_sense)):
            return Reference([candidate], describe(candidate))
    parts = [state_reference(state, shipped) for state in arc.states]
    shipped_arcs = []
    for part in parts:
        shipped_arcs.extend(item for item in part.arcs if item not in shipped_arcs)
    return Reference(shipped_arcs, "slowest of " + "; ".join(describe(item) for item in shipped_arcs))


# DC job

class LogicJob(Job):
    """The settled output of every input vector, as a fraction of the supply.

    Each vector is a transient from zero initial conditions rather than a DC operating point,
    because the operating point of MAJx2_ASAP7_75t_R does not converge in ngspice 45 after a
    reset (gmin and source stepping fail and the transient fallback runs for minutes).
    """

    STOP = 1e-9

    def __init__(self, name, setting, cell, netlist, ports):
        self.name = name
        self.setting = setting
        self.cell = cell
        self.netlist = netlist
        self.ports = ports
        self.includes = [setting.model_card, netlist, setting.osdi]
        self.init = [f"osdi {setting.osdi}", "set num_threads=1"]
        self.inputs = ports.inputs
        self.points = [self.point(index, vector, self.STOP) for index, vector in enumerate(vectors(ports.inputs))]

    def point(self, index, vector, stop, attempt=0) -> Point:
        params = {f"level_{pin.lower()}": float(bit) for pin, bit in zip(self.inputs, vector)}
        step = stop / 500
        return Point(index=index, params=params, analysis=[f"tran {step!r} {stop!r} 0 {step!r} uic"],
                     vectors=[f"v({output.lower()})" for output in self.ports.outputs], stop=stop,
                     attempt=attempt)

    def circuit(self) -> str:
        setting = self.setting
        template = decks.template("logic")
        return template.substitute(
            cell=self.cell, corner=f"{setting.corner} {setting.flavour}", model_card=setting.model_card,
            netlist=self.netlist.resolve(), temperature=f"{setting.temperature:g}", vdd=f"{setting.vdd:g}",
            levels=" ".join(f"level_{pin.lower()}=0" for pin in self.inputs),
            sources="\n".join(f"V{pin} {pin.lower()} 0 {{vdd*level_{pin.lower()}}}" for pin in self.inputs),
            nodes=" ".join(port.lower() for port in self.ports.order))

    def retry(self, point):
        return self.point(point.index, self.vector(point.index), 2 * point.stop, point.attempt + 1)

    def measure(self, point, values) -> dict:
        time = values["time"]
        levels = {}
        for output in self.ports.outputs:
            trace = values[f"v({output.lower()})"]
            # the last fifth of the run must be flat to within the settle tolerance
            late = float(np.interp(0.8 * time[-1], time, trace))
            if abs(late - trace[-1]) > self.setting.settle_tolerance * self.setting.vdd:
                raise Unsettled(f"{output} still moves over the last fifth of the run")
            levels[output] = float(trace[-1]) / self.setting.vdd
        return levels

    def vector(self, index: int) -> tuple:
        return vectors(self.inputs)[index]
