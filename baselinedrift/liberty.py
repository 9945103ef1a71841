"""Liberty reading, writing and merging."""

from __future__ import annotations

import bisect
import gzip
import itertools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BaselinedriftError


class LibertyError(BaselinedriftError):
    pass


def _fail(source: str, line: int | None, message: str) -> LibertyError:
    where = f"{source}:{line}" if line is not None else source
    return LibertyError(f"{where}: {message}")


# Syntax tree

@dataclass
class Group:
    kind: str
    args: list[str]
    attributes: list[tuple[str, object]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0

    def attribute(self, name: str) -> object | None:
        for key, value in self.attributes:
            if key == name:
                return value
        return None

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]


# Tokenizer

_TOKEN = re.compile(r"""
    \s*+(?:\\\r?\n\s*+)*+
    (?:
        (?P<end>\Z)
      | (?P<comment>/\*.*?\*/)
      | (?P<open_comment>/\*)
      | (?P<string>"[^"\\\n]*(?:(?:\\\r?\n|\\.)[^"\\\n]*)*")
      | (?P<open_string>")
      | (?P<punct>[{}():;,])
      | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
      | (?P<bad>.)
    )
""", re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\\r?\n")


class _Lines:
    def __init__(self, text: str):
        self.breaks = [match.start() for match in re.finditer("\n", text)]

    def __call__(self, offset: int) -> int:
        return bisect.bisect_left(self.breaks, offset) + 1


def _tokens(text: str, source: str, lines: _Lines) -> list[tuple[str, str, int, int]]:
    tokens = []
    for match in _TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "comment":
            continue
        if kind == "end":
            break
        value = match.group(kind)
        start = match.start(kind)
        if kind == "string":
            value = _CONTINUATION.sub("", value[1:-1])
        elif kind == "open_comment":
            raise _fail(source, lines(start), "comment is not closed")
        elif kind == "open_string":
            raise _fail(source, lines(start), "string is not closed on its line")
        elif kind == "bad":
            raise _fail(source, lines(start), f"unexpected character {value!r}")
        tokens.append((kind, value, start, match.end()))
    return tokens


# Parser

class _Parser:
    def __init__(self, text: str, source: str):
        self.text = text
        self.source = source
        self.lines = _Lines(text)
        self.tokens = _tokens(text, source, self.lines)
        self.position = 0

    def error(self, message: str, token: tuple | None = None):
        if token is None:
            token = self.peek()
        if token is None:
            token = self.tokens[-1] if self.tokens else ("", "", 0)
        return _fail(self.source, self.lines(token[2]), message)

    def peek(self) -> tuple | None:
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self) -> tuple:
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of text")
        self.position += 1
        return token

    def expect(self, punct: str, context: str) -> None:
        token = self.peek()
        if token is None or token[0] != "punct" or token[1] != punct:
            found = "end of text" if token is None else repr(token[1])
            raise self.error(f"expected '{punct}' {context}, found {found}", token)
        self.position += 1

    def arguments(self, name: str) -> list[str]:
        self.expect("(", f"after {name}")
        values = []
        token = self.take()
        if token[0] == "punct" and token[1] == ")":
            return values
        while True:
            if token[0] not in ("word", "string"):
                raise self.error(f"expected a value in the arguments of {name}, found {token[1]!r}", token)
            values.append(token[1])
            token = self.take()
            if token[0] == "punct" and token[1] == ")":
                return values
            if token[0] != "punct" or token[1] != ",":
                raise self.error(f"expected ',' or ')' in the arguments of {name}, found {token[1]!r}", token)
            token = self.take()

    def statement(self, parent: Group) -> None:
        token = self.take()
        if token[:2] == ("punct", "}"):
            raise self.error("'}' closes no open group", token)
        if token[0] != "word":
            raise self.error(f"expected an attribute or group name, found {token[1]!r}", token)
        name = token[1]
        following = self.peek()
        if following is None:
            raise self.error(f"unexpected end of text after {name}", token)

        # simple attribute
        if following[:2] == ("punct", ":"):
            self.position += 1
            value = self.take()
            if value[0] not in ("word", "string"):
                raise self.error(f"expected a value for {name}, found {value[1]!r}", value)
            end = self.peek()
            if end is not None and end[:2] == ("punct", ";"):
                self.position += 1

            # The kit's INVBUF and SEQ files end some area lines without ';', as OpenSTA
            # and Yosys accept. We take that only where the value ends its line.
            elif end is None or "\n" in self.text[value[3]:end[2]]:
                pass
            else:
                raise self.error(f"missing ';' after the value of {name}", token)
            parent.attributes.append((name, value[1]))
            return

        if following[:2] != ("punct", "("):
            raise self.error(f"expected ':' or '(' after {name}, found {following[1]!r}", following)
        args = self.arguments(name)
        end = self.peek()

        # complex attribute
        if end is not None and end[:2] == ("punct", ";"):
            self.position += 1
            parent.attributes.append((name, args))
            return

        # group
        if end is None or end[:2] != ("punct", "{"):
            raise self.error(f"missing ';' or '{{' after {name} (...)", token)
        self.position += 1
        group = Group(name, args, line=self.lines(token[2]))
        self.body(group)
        parent.groups.append(group)

    def body(self, group: Group) -> None:
        while True:
            token = self.peek()
            if token is None:
                raise self.error(f"group {group.kind} from line {group.line} is not closed")
            if token[:2] == ("punct", "}"):
                self.position += 1
                return
            self.statement(group)


def parse(text: str, source: str = "<text>") -> Group:
    parser = _Parser(text, source)
    top = Group("", [])
    while parser.peek() is not None:
        parser.statement(top)
    if top.attributes or len(top.groups) != 1:
        raise _fail(source, None, f"expected exactly one top-level group, found "
                    f"{len(top.groups)} groups and {len(top.attributes)} attributes")
    return top.groups[0]


def read_text(path) -> str:
    path = Path(path)
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rb") as stream:
                data = stream.read()
        else:
            data = path.read_bytes()
    except (OSError, EOFError) as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error})") from error
    return data.decode("latin-1")


def read(path) -> Group:
    return parse(read_text(path), str(path))


def numbers(text_or_list) -> list[float]:
    parts = [text_or_list] if isinstance(text_or_list, str) else list(text_or_list)
    result = []
    for part in parts:
        if not isinstance(part, str):
            raise LibertyError(f"expected a quoted list of numbers, found {part!r}")
        for item in part.split(","):
            try:
                value = float(item)
            except ValueError:
                raise LibertyError(f"not a number: {item!r} in {part!r}") from None
            if not math.isfinite(value):
                raise LibertyError(f"not a finite number: {item!r} in {part!r}")
            result.append(value)
    if not result:
        raise LibertyError(f"empty list of numbers: {text_or_list!r}")
    return result


# Tables

@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def __post_init__(self):
        for name, index in (("index_1", self.index_1), ("index_2", self.index_2)):
            if not index:
                raise LibertyError(f"table has an empty {name}")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"table {name} is not strictly increasing: {index}")
        if len(self.values) != len(self.index_1):
            raise LibertyError(f"table has {len(self.values)} rows for {len(self.index_1)} index_1 values")
        for number, row in enumerate(self.values, 1):
            if len(row) != len(self.index_2):
                raise LibertyError(f"table row {number} has {len(row)} values "
                                   f"for {len(self.index_2)} index_2 values")


@dataclass
class DriverWaveform:
    slews: list[float]
    voltages: list[float]
    times: list[list[float]]


def _templates(library: Group) -> dict[str, Group]:
    return {group.args[0]: group for group in library.all("lu_table_template") if group.args}


def _table(group: Group, templates: dict[str, Group], source: str) -> Table:
    template = templates.get(group.args[0]) if group.args else None
    try:
        indices = []
        for name in ("index_1", "index_2"):
            value = group.attribute(name)
            if value is None and template is not None:
                value = template.attribute(name)
            if value is None:
                raise LibertyError(f"{group.kind} has no {name}")
            indices.append(numbers(value))
        rows = group.attribute("values")
        if rows is None:
            raise LibertyError(f"{group.kind} has no values")
        if isinstance(rows, str):
            rows = [rows]
        return Table(indices[0], indices[1], [numbers(row) for row in rows])
    except LibertyError as error:
        raise _fail(source, group.line, str(error)) from None


# Header

_THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
]

_UNITS = ["time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"]


@dataclass
class Header:
    library: str
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    thresholds: dict[str, float]
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    voltage_map: list[tuple[str, float]]
    driver_waveform: DriverWaveform


def _simple(group: Group, name: str, source: str) -> str:
    value = group.attribute(name)
    if value is None:
        raise _fail(source, group.line, f"{group.kind} {' '.join(group.args)} has no {name}")
    if not isinstance(value, str):
        raise _fail(source, group.line, f"{name} must be a simple attribute")
    return value


def _float(group: Group, name: str, source: str) -> float:
    value = _simple(group, name, source)
    try:
        result = numbers(value)
    except LibertyError:
        result = []
    if len(result) != 1:
        raise _fail(source, group.line, f"{name} is not a number: {value!r}")
    return result[0]


def header(library: Group, source: str) -> Header:
    if library.kind != "library" or len(library.args) != 1:
        raise _fail(source, library.line, "expected a library group with one name")

    load = library.attribute("capacitive_load_unit")
    if load is None:
        raise _fail(source, library.line, "library has no capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise _fail(source, library.line, f"capacitive_load_unit must be (number, unit), found {load!r}")
    try:
        load_unit = (numbers(load[0])[0], load[1])
    except LibertyError:
        raise _fail(source, library.line, f"capacitive_load_unit is not a number: {load[0]!r}") from None

    voltage_map = []
    for key, value in library.attributes:
        if key != "voltage_map":
            continue
        if not isinstance(value, list) or len(value) != 2:
            raise _fail(source, library.line, f"voltage_map must be (name, voltage), found {value!r}")
        try:
            voltage_map.append((value[0], numbers(value[1])[0]))
        except LibertyError:
            raise _fail(source, library.line, f"voltage_map {value[0]} is not a number: {value[1]!r}") from None
    if not voltage_map:
        raise _fail(source, library.line, "library has no voltage_map")

    # driver waveform
    groups = library.all("normalized_driver_waveform")
    if not groups:
        raise _fail(source, library.line, "library has no normalized_driver_waveform")
    templates = _templates(library)
    tables = [_table(group, templates, source) for group in groups]
    for group, table in zip(groups[1:], tables[1:]):
        if table != tables[0]:
            raise _fail(source, group.line, f"normalized_driver_waveform differs from the one "
                        f"at line {groups[0].line}")
    waveform = DriverWaveform(tables[0].index_1, tables[0].index_2, tables[0].values)

    units = {name: _simple(library, name, source) for name in _UNITS}
    return Header(
        library=library.args[0],
        capacitive_load_unit=load_unit,
        thresholds={name: _float(library, name, source) for name in _THRESHOLDS},
        slew_derate=_float(library, "slew_derate_from_library", source),
        nom_voltage=_float(library, "nom_voltage", source),
        nom_temperature=_float(library, "nom_temperature", source),
        nom_process=_float(library, "nom_process", source),
        voltage_map=voltage_map,
        driver_waveform=waveform,
        **units,
    )


# Cells

_SENSES = ("positive_unate", "negative_unate", "non_unate")
_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class Arc:
    output: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    tables: dict[str, Table]


@dataclass
class Cell:
    name: str
    area: float
    inputs: list[str]
    outputs: dict[str, str]
    capacitance: dict[str, float]
    arcs: list[Arc]


def cell(library: Group, name: str, source: str) -> Cell:
    # The group may be the cell itself, as parsed from cell_text().
    if library.kind == "cell" and library.args == [name]:
        group = library
    else:
        found = [group for group in library.all("cell") if group.args == [name]]
        if not found:
            raise _fail(source, None, f"cell {name} is not in the library")
        if len(found) > 1:
            raise _fail(source, found[1].line, f"cell {name} appears twice")
        group = found[0]
    templates = _templates(library)

    inputs, outputs, capacitance, arcs = [], {}, {}, []
    for pin in group.all("pin"):
        if len(pin.args) != 1:
            raise _fail(source, pin.line, f"cell {name}: pin group needs one name")
        pin_name = pin.args[0]
        direction = _simple(pin, "direction", source)
        if direction == "input":
            inputs.append(pin_name)
            if pin.attribute("capacitance") is not None:
                capacitance[pin_name] = _float(pin, "capacitance", source)
        elif direction == "output":
            outputs[pin_name] = _simple(pin, "function", source)
        else:
            raise _fail(source, pin.line, f"cell {name} pin {pin_name}: direction {direction} is not supported")

        for timing in pin.all("timing"):
            if direction != "output":
                raise _fail(source, timing.line, f"cell {name}: timing group under input pin {pin_name} "
                            "(constraint arcs are not read)")
            sense = _simple(timing, "timing_sense", source)
            if sense not in _SENSES:
                raise _fail(source, timing.line, f"cell {name}: unknown timing_sense {sense}")
            when = timing.attribute("when")
            if when is not None and not isinstance(when, str):
                raise _fail(source, timing.line, f"cell {name}: when must be a simple attribute")
            timing_type = timing.attribute("timing_type")
            if timing_type is None:
                timing_type = "combinational"
            tables = {}
            for kind in _TABLES:
                kind_groups = timing.all(kind)
                if len(kind_groups) > 1:
                    raise _fail(source, kind_groups[1].line, f"cell {name}: {kind} appears twice in one timing group")
                if kind_groups:
                    tables[kind] = _table(kind_groups[0], templates, source)
            arcs.append(Arc(pin_name, _simple(timing, "related_pin", source), sense,
                            str(timing_type), when, tables))

    try:
        area = numbers(_simple(group, "area", source))
    except LibertyError as error:
        raise _fail(source, group.line, f"cell {name}: area {error}") from None
    if len(area) != 1:
        raise _fail(source, group.line, f"cell {name}: area must be one number")
    return Cell(name, area[0], inputs, outputs, capacitance, arcs)


# Text spans

_SKIP = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[{}]', re.DOTALL)


def _in_comment(text: str, offset: int) -> bool:
    return text.rfind("/*", 0, offset) > text.rfind("*/", 0, offset)


def _group_end(text: str, brace: int) -> int:
    """Offset just past the '}' that closes the '{' at brace."""
    depth = 0
    for match in _SKIP.finditer(text, brace):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    raise LibertyError(f"group opened on line {text.count(chr(10), 0, brace) + 1} is not closed")


def _group_spans(text: str, kind: str) -> list[tuple[str, int, int]]:
    """(name, start, end) of every group of one kind, by brace matching."""
    pattern = re.compile(r"\b" + re.escape(kind) + r'\s*\(\s*"?([^\s")]*)"?\s*\)\s*\{')
    spans = []
    position = 0
    while True:
        match = pattern.search(text, position)
        if match is None:
            return spans
        if _in_comment(text, match.start()):
            position = match.end()
            continue
        close = _group_end(text, match.end() - 1)
        spans.append((match.group(1), match.start(), close))
        position = close


def cell_text(text: str, name: str) -> str | None:
    pattern = re.compile(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{')
    position = 0
    while True:
        match = pattern.search(text, position)
        if match is None:
            return None
        if not _in_comment(text, match.start()):
            return text[match.start():_group_end(text, match.end() - 1)]
        position = match.end()


_FIRST_CELL = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|\bcell\s*\(', re.DOTALL)


def header_text(text: str) -> str:
    for match in _FIRST_CELL.finditer(text):
        if match.group().startswith("cell"):
            return text[:match.start()].rstrip() + "\n}\n"
    return text


# Boolean expressions

_EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'^*&+|()]))")


class Expr:
    def __init__(self, node: tuple):
        self.node = node

    def variables(self) -> set[str]:
        found = set()
        stack = [self.node]
        while stack:
            node = stack.pop()
            if node[0] == "var":
                found.add(node[1])
            elif node[0] != "const":
                stack.extend(node[1:])
        return found

    def evaluate(self, values: dict[str, bool]) -> bool:
        return _evaluate(self.node, values)

    def __repr__(self) -> str:
        return f"Expr({self.node!r})"


def _evaluate(node: tuple, values: dict[str, bool]) -> bool:
    kind = node[0]
    if kind == "var":
        if node[1] not in values:
            raise LibertyError(f"no value given for variable {node[1]}")
        return bool(values[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], values)
    left, right = _evaluate(node[1], values), _evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


class _ExpressionParser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = []
        position = 0
        stripped = text.rstrip()
        while position < len(stripped):
            match = _EXPRESSION_TOKEN.match(stripped, position)
            if match is None:
                character = stripped[position:].lstrip()[:1]
                raise LibertyError(f"unexpected character {character!r} in expression {text!r}")
            if match.group(1):
                self.tokens.append(("var", match.group(1)))
            elif match.group(2):
                self.tokens.append(("const", match.group(2) == "1"))
            else:
                self.tokens.append(("op", match.group(3)))
            position = match.end()
        self.position = 0

    def peek(self) -> tuple | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def error(self, message: str) -> LibertyError:
        return LibertyError(f"{message} in expression {self.text!r}")

    def disjunction(self) -> tuple:
        node = self.conjunction()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.position += 1
            node = ("or", node, self.conjunction())
        return node

    def conjunction(self) -> tuple:
        node = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "*"), ("op", "&")):
                self.position += 1
            elif token is None or not (token[0] in ("var", "const") or token in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.exclusive())

    def exclusive(self) -> tuple:
        node = self.unary()
        while self.peek() == ("op", "^"):
            self.position += 1
            node = ("xor", node, self.unary())
        return node

    def unary(self) -> tuple:
        if self.peek() == ("op", "!"):
            self.position += 1
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.position += 1
            node = ("not", node)
        return node

    def primary(self) -> tuple:
        token = self.peek()
        if token is None:
            raise self.error("unexpected end")
        self.position += 1
        if token[0] in ("var", "const"):
            return token
        if token == ("op", "("):
            node = self.disjunction()
            if self.peek() != ("op", ")"):
                raise self.error("missing ')'")
            self.position += 1
            return node
        raise self.error(f"unexpected {token[1]!r}")


def expression(text: str) -> Expr:
    parser = _ExpressionParser(text)
    if not parser.tokens:
        raise LibertyError(f"empty expression {text!r}")
    node = parser.disjunction()
    if parser.peek() is not None:
        raise parser.error(f"unexpected {parser.peek()[1]!r}")
    return Expr(node)


def equivalent(a: Expr, b: Expr, variables: list[str]) -> bool:
    for states in itertools.product((False, True), repeat=len(variables)):
        values = dict(zip(variables, states))
        if a.evaluate(values) != b.evaluate(values):
            return False
    return True


# Writer

@dataclass
class PinModel:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass
class ArcModel:
    output: str
    related_pin: str
    timing_sense: str
    when: str | None
    tables: dict[str, Table]
    timing_type: str = "combinational"


@dataclass
class CellModel:
    name: str
    area: float
    pins: list[PinModel]
    arcs: list[ArcModel]
    template: str
    index_1: list[float]
    index_2: list[float]


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_WAVEFORM_TEMPLATE = "waveform_template_name"


def _number(value: float) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write a non-finite number ({value})")
    return format(value, ".7g")


def _list(values: list[float]) -> str:
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _check_name(kind: str, name: str) -> None:
    if not isinstance(name, str) or not _NAME.match(name):
        raise LibertyError(f"{kind} name {name!r} is not a plain identifier")


def _check_string(kind: str, text: str) -> None:
    if not text.isascii() or not text.isprintable() or '"' in text or "\\" in text:
        raise LibertyError(f"{kind} {text!r} must be printable ASCII without quotes or backslashes")


def _table_lines(kind: str, template: str, index_1, index_2, values, indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{",
             f"{indent}  index_1 ({_list(index_1)});",
             f"{indent}  index_2 ({_list(index_2)});",
             f"{indent}  values ( \\"]
    rows = [f"{indent}    {_list(row)}" for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def _template_lines(name: str, variable_1: str, variable_2: str, index_1, index_2) -> list[str]:
    return [f"  lu_table_template ({name}) {{",
            f"    variable_1 : {variable_1};",
            f"    variable_2 : {variable_2};",
            f"    index_1 ({_list(index_1)});",
            f"    index_2 ({_list(index_2)});",
            "  }"]


def _condition_name(header: Header) -> str:
    def part(value: float) -> str:
        text = format(value, "g").replace(".", "P")
        return "M" + text[1:] if text.startswith("-") else text
    return f"PVT_{part(header.nom_voltage)}V_{part(header.nom_temperature)}C"


def _header_lines(name: str, header: Header, templates: dict[str, tuple], comments) -> list[str]:
    lines = [f"library ({name}) {{"]
    for comment in comments:
        _check_string("comment", comment)
        lines.append(f'  comment : "{comment}";')
    lines.append("  delay_model : table_lookup;")

    # units
    for unit in _UNITS:
        text = getattr(header, unit)
        _check_string(unit, text)
        lines.append(f'  {unit} : "{text}";')
    load_value, load_unit = header.capacitive_load_unit
    _check_name("capacitive_load_unit", load_unit)
    lines.append(f"  capacitive_load_unit ({_number(load_value)}, {load_unit});")

    # thresholds and nominal point
    for threshold in _THRESHOLDS:
        if threshold not in header.thresholds:
            raise LibertyError(f"header has no {threshold}")
        lines.append(f"  {threshold} : {_number(header.thresholds[threshold])};")
    lines.append(f"  slew_derate_from_library : {_number(header.slew_derate)};")
    lines.append(f"  nom_process : {_number(header.nom_process)};")
    lines.append(f"  nom_voltage : {_number(header.nom_voltage)};")
    lines.append(f"  nom_temperature : {_number(header.nom_temperature)};")
    for supply, voltage in header.voltage_map:
        _check_name("voltage_map", supply)
        lines.append(f"  voltage_map ({supply}, {_number(voltage)});")

    condition = _condition_name(header)
    lines += [f"  operating_conditions ({condition}) {{",
              f"    process : {_number(header.nom_process)};",
              f"    temperature : {_number(header.nom_temperature)};",
              f"    voltage : {_number(header.nom_voltage)};",
              "  }",
              f"  default_operating_conditions : {condition};"]

    # templates
    for template, (index_1, index_2) in templates.items():
        lines += _template_lines(template, "input_net_transition", "total_output_net_capacitance",
                                 index_1, index_2)
    waveform = header.driver_waveform
    Table(waveform.slews, waveform.voltages, waveform.times)  # shape check
    lines += _template_lines(_WAVEFORM_TEMPLATE, "input_net_transition", "normalized_voltage",
                             waveform.slews, waveform.voltages)
    lines += _table_lines("normalized_driver_waveform", _WAVEFORM_TEMPLATE,
                          waveform.slews, waveform.voltages, waveform.times, "  ")
    return lines


def _cell_lines(model: CellModel) -> list[str]:
    _check_name("cell", model.name)
    _check_name("template", model.template)
    lines = [f"  cell ({model.name}) {{",
             f"    area : {_number(model.area)};",
             "    pg_pin (VDD) {",
             "      voltage_name : VDD;",
             "      pg_type : primary_power;",
             "    }",
             "    pg_pin (VSS) {",
             "      voltage_name : VSS;",
             "      pg_type : primary_ground;",
             "    }"]

    # pin checks
    inputs = [pin.name for pin in model.pins if pin.direction == "input"]
    outputs = [pin.name for pin in model.pins if pin.direction == "output"]
    for pin in model.pins:
        _check_name("pin", pin.name)
        if pin.direction not in ("input", "output"):
            raise LibertyError(f"cell {model.name} pin {pin.name}: direction {pin.direction!r}")
    if len(set(inputs + outputs)) != len(model.pins):
        raise LibertyError(f"cell {model.name} has a pin name twice")
    for arc in model.arcs:
        if arc.output not in outputs:
            raise LibertyError(f"cell {model.name}: arc output {arc.output} is not an output pin")
        if arc.related_pin not in inputs:
            raise LibertyError(f"cell {model.name}: arc related_pin {arc.related_pin} is not an input pin")
        if arc.timing_sense not in _SENSES:
            raise LibertyError(f"cell {model.name}: timing_sense {arc.timing_sense!r}")
        _check_name("timing_type", arc.timing_type)
        if arc.when is not None:
            _check_string("when", arc.when)
            unknown = expression(arc.when).variables() - set(inputs)
            if unknown:
                raise LibertyError(f"cell {model.name}: when {arc.when!r} names {sorted(unknown)}")
        if set(arc.tables) != set(_TABLES):
            raise LibertyError(f"cell {model.name} arc {arc.related_pin}->{arc.output}: tables "
                               f"{sorted(arc.tables)}, expected {sorted(_TABLES)}")
        for kind, table in arc.tables.items():
            Table(table.index_1, table.index_2, table.values)
            if list(table.index_1) != list(model.index_1) or list(table.index_2) != list(model.index_2):
                raise LibertyError(f"cell {model.name} arc {arc.related_pin}->{arc.output}: {kind} "
                                   f"indices differ from template {model.template}")

    for pin in model.pins:
        lines += [f"    pin ({pin.name}) {{",
                  f"      direction : {pin.direction};",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        if pin.direction == "output":
            if pin.function is None:
                raise LibertyError(f"cell {model.name} output {pin.name} has no function")
            _check_string("function", pin.function)
            unknown = expression(pin.function).variables() - set(inputs)
            if unknown:
                raise LibertyError(f"cell {model.name}: function {pin.function!r} names {sorted(unknown)}")
            lines.append(f'      function : "{pin.function}";')
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance",
                          "max_capacitance", "max_transition"):
            value = getattr(pin, attribute)
            if value is not None:
                lines.append(f"      {attribute} : {_number(value)};")

        for arc in model.arcs:
            if arc.output != pin.name:
                continue
            lines += ["      timing () {",
                      f'        related_pin : "{arc.related_pin}";',
                      f"        timing_sense : {arc.timing_sense};",
                      f"        timing_type : {arc.timing_type};"]
            if arc.when is not None:
                lines.append(f'        when : "{arc.when}";')
            for kind in _TABLES:
                table = arc.tables[kind]
                lines += _table_lines(kind, model.template, table.index_1, table.index_2,
                                      table.values, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def _write(path: Path, text: str) -> None:
    # Write beside the target and rename, so Make never sees half a library.
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def write_library(path, name: str, header: Header, cells: list[CellModel], comments: list[str] = ()) -> None:
    _check_name("library", name)
    supplies = [supply for supply, _ in header.voltage_map]
    for supply in ("VDD", "VSS"):
        if supply not in supplies:
            raise LibertyError(f"library {name}: voltage_map has no {supply}")

    templates: dict[str, tuple] = {}
    names = set()
    for model in cells:
        if model.name in names:
            raise LibertyError(f"library {name}: cell {model.name} appears twice")
        names.add(model.name)
        if model.template == _WAVEFORM_TEMPLATE:
            raise LibertyError(f"cell {model.name}: template name {_WAVEFORM_TEMPLATE} is reserved")
        indices = (list(model.index_1), list(model.index_2))
        if templates.setdefault(model.template, indices) != indices:
            raise LibertyError(f"library {name}: template {model.template} has different indices "
                               f"in cell {model.name}")

    lines = _header_lines(name, header, templates, comments)
    for model in cells:
        lines += _cell_lines(model)
    lines.append("}")
    text = "\n".join(lines) + "\n"

    parse(text, str(path))
    _write(path, text)


# Merge

_LIBRARY_NAME = re.compile(r"\blibrary\s*\(\s*\"?[^\s\")]*\"?\s*\)")


def merge(paths: list[Path], out: Path, name: str) -> None:
    _check_name("library", name)
    if not paths:
        raise LibertyError(f"{out}: nothing to merge")

    common = None
    common_path = None
    templates: dict[str, tuple[str, Path]] = {}
    cells: dict[str, tuple[str, Path]] = {}
    for path in paths:
        text = read_text(path)
        library = parse(text, str(path))
        head = header_text(text)

        # templates
        spans = _group_spans(head, "lu_table_template")
        if not spans:
            raise LibertyError(f"{path}: no lu_table_template")
        for template, start, end in spans:
            span = head[start:end]
            if template in templates and templates[template][0] != span:
                raise LibertyError(f"template {template} differs between {templates[template][1]} and {path}")
            templates.setdefault(template, (span, path))

        # header without name and templates
        before, count = _LIBRARY_NAME.subn(f"library ({name})", head[:spans[0][1]].rstrip(" "), count=1)
        if count != 1:
            raise LibertyError(f"{path}: no library group ahead of the templates")
        gaps = [head[end:start] for (_, _, end), (_, start, _) in zip(spans, spans[1:])]
        after = "".join(f"  {gap.strip()}\n" for gap in gaps if gap.strip()) + head[spans[-1][2]:].lstrip("\n")
        if common is None:
            common, common_path = (before, after), path
        elif (before, after) != common:
            raise LibertyError(f"headers of {common_path} and {path} differ")

        # cells
        for group in library.all("cell"):
            cell_name = group.args[0] if group.args else ""
            if cell_name in cells:
                raise LibertyError(f"cell {cell_name} is in both {cells[cell_name][1]} and {path}")
            span = cell_text(text, cell_name)
            if span is None:
                raise LibertyError(f"{path}: cannot cut out cell {cell_name}")
            cells[cell_name] = ("  " + span, path)

    before, after = common
    template_text = "".join(f"  {span}\n" for span, _ in templates.values())
    head = before + template_text + after
    body = head.rstrip()[:-1].rstrip() + "\n" + "\n".join(span for span, _ in cells.values()) + "\n}\n"

    merged = parse(body, str(out))
    found = [group.args[0] for group in merged.all("cell")]
    if found != list(cells):
        raise LibertyError(f"{out}: merged library holds cells {found}, expected {list(cells)}")
    _write(out, body)
