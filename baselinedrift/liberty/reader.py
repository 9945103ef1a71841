"""Liberty header, cells and tables from the syntax tree, and cuts of the raw text."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from .errors import LibertyError, _fail
from .syntax import Group, numbers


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
class WaveformSet:
    """An ECSM waveform set: the output's crossing times at voltage fractions of its swing.

    One row per point of the transition table that holds it, slew outer and load inner, in the library's
    time unit from the input's threshold crossing. The fractions rise, and so must the times of each row.
    """
    fractions: list[float]
    values: list[list[float]]

    def __post_init__(self):
        if len(self.fractions) < 2:
            raise LibertyError(f"waveform set has {len(self.fractions)} fractions, at least two are needed")
        for fraction in self.fractions:
            if not 0.0 < fraction < 1.0:
                raise LibertyError(f"waveform fraction {fraction:g} lies outside (0, 1)")
        if any(later <= earlier for earlier, later in zip(self.fractions, self.fractions[1:])):
            raise LibertyError(f"waveform fractions do not rise: {self.fractions}")
        if not self.values:
            raise LibertyError("waveform set has no rows")
        for number, row in enumerate(self.values, 1):
            if len(row) != len(self.fractions):
                raise LibertyError(f"waveform row {number} has {len(row)} times for {len(self.fractions)} fractions")
            for position, (earlier, later) in enumerate(zip(row, row[1:]), 1):
                if not later > earlier:
                    raise LibertyError(f"waveform row {number}: time {later:g} at fraction "
                                       f"{self.fractions[position]:g} does not rise above {earlier:g} at "
                                       f"{self.fractions[position - 1]:g}")


@dataclass
class Receiver:
    """ECSM's receiver model of one input edge: the pin's capacitance by input transition, one row per part.

    The first part runs from the start of the edge to its first threshold, each later part from the threshold
    before it to its own. A threshold is the share of the swing in percent (ECSM's `threshold_pct`).
    """
    thresholds: list[float]
    index_1: list[float]
    values: list[list[float]]

    def __post_init__(self):
        if not self.thresholds:
            raise LibertyError("receiver model has no part")
        if any(not 0.0 < threshold < 100.0 for threshold in self.thresholds) \
                or any(later <= earlier for earlier, later in zip(self.thresholds, self.thresholds[1:])):
            raise LibertyError(f"receiver thresholds {self.thresholds} do not rise inside (0, 100)")
        if not self.index_1 or any(later <= earlier for earlier, later in zip(self.index_1, self.index_1[1:])):
            raise LibertyError(f"receiver index_1 {self.index_1} is empty or not strictly increasing")
        if self.index_1[0] <= 0.0:
            raise LibertyError(f"receiver index_1 starts at {self.index_1[0]:g}, not a transition")
        if len(self.values) != len(self.thresholds):
            raise LibertyError(f"receiver model has {len(self.values)} rows for {len(self.thresholds)} thresholds")
        for threshold, row in zip(self.thresholds, self.values):
            if len(row) != len(self.index_1):
                raise LibertyError(f"receiver row at {threshold:g}% has {len(row)} values for {len(self.index_1)} "
                                   "transitions")
            if any(not math.isfinite(value) or value <= 0.0 for value in row):
                raise LibertyError(f"receiver row at {threshold:g}% holds a value that is not a positive capacitance")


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


_ECSM_TEMPLATE = re.compile(r"ecsm_template_(\d+)\Z")
_TRANSITIONS = ("rise_transition", "fall_transition")


def _waveform_set(group: Group, table: Table, templates: dict[str, Group], source: str) -> WaveformSet:
    """The ECSM waveform set inside a transition group, whose rows follow that table's points."""
    try:
        if len(group.args) != 1:
            raise LibertyError("ecsm_waveform_set needs one template name")
        template = templates.get(group.args[0])
        value = group.attribute("index_1")
        if value is None and template is not None:
            value = template.attribute("index_1")
        if value is None:
            raise LibertyError(f"ecsm_waveform_set ({group.args[0]}) has no index_1")
        fractions = numbers(value)
        named = _ECSM_TEMPLATE.match(group.args[0])
        if named and int(named.group(1)) != len(fractions):
            raise LibertyError(f"ecsm_waveform_set ({group.args[0]}) lists {len(fractions)} fractions")
        if template is not None and template.attribute("index_1") is not None \
                and numbers(template.attribute("index_1")) != fractions:
            raise LibertyError(f"ecsm_waveform_set index_1 differs from template {group.args[0]}")
        rows = group.attribute("values")
        if rows is None:
            raise LibertyError("ecsm_waveform_set has no values")
        if isinstance(rows, str):
            rows = [rows]
        points = len(table.index_1) * len(table.index_2)
        if len(rows) != points:
            raise LibertyError(f"ecsm_waveform_set has {len(rows)} rows for the {points} points of its table")
        return WaveformSet(fractions, [numbers(row) for row in rows])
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
    waveforms: dict[str, WaveformSet] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    inputs: list[str]
    outputs: dict[str, str]
    capacitance: dict[str, float]
    arcs: list[Arc]
    rise_capacitance: dict[str, float] = field(default_factory=dict)
    fall_capacitance: dict[str, float] = field(default_factory=dict)
    # ECSM receiver models by pin and input edge
    receivers: dict[str, dict[str, Receiver]] = field(default_factory=dict)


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
    rise_capacitance, fall_capacitance, receivers = {}, {}, {}
    for pin in group.all("pin"):
        if len(pin.args) != 1:
            raise _fail(source, pin.line, f"cell {name}: pin group needs one name")
        pin_name = pin.args[0]
        direction = _simple(pin, "direction", source)
        if direction == "input":
            inputs.append(pin_name)
            if pin.attribute("capacitance") is not None:
                capacitance[pin_name] = _float(pin, "capacitance", source)
            for attribute, found in (("rise_capacitance", rise_capacitance), ("fall_capacitance", fall_capacitance)):
                if pin.attribute(attribute) is not None:
                    found[pin_name] = _float(pin, attribute, source)
            if pin.all("ecsm_capacitance"):
                receivers[pin_name] = _receivers(pin, f"cell {name} pin {pin_name}", source)
        elif direction == "output":
            outputs[pin_name] = _simple(pin, "function", source)
        else:
            raise _fail(source, pin.line, f"cell {name} pin {pin_name}: direction {direction} is not supported")
        if direction != "input" and pin.all("ecsm_capacitance"):
            raise _fail(source, pin.line, f"cell {name} pin {pin_name}: ecsm_capacitance on an output")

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
            tables, waveforms = {}, {}
            for kind in _TABLES:
                kind_groups = timing.all(kind)
                if len(kind_groups) > 1:
                    raise _fail(source, kind_groups[1].line, f"cell {name}: {kind} appears twice in one timing group")
                if kind_groups:
                    tables[kind] = _table(kind_groups[0], templates, source)
                    sets = kind_groups[0].all("ecsm_waveform_set")
                    if len(sets) > 1:
                        raise _fail(source, sets[1].line, f"cell {name}: two ecsm_waveform_set groups in one {kind}")
                    if sets and kind not in _TRANSITIONS:
                        raise _fail(source, sets[0].line, f"cell {name}: ecsm_waveform_set inside {kind}")
                    if sets:
                        waveforms[kind] = _waveform_set(sets[0], tables[kind], templates, source)
            arcs.append(Arc(pin_name, _simple(timing, "related_pin", source), sense,
                            str(timing_type), when, tables, waveforms))

    try:
        area = numbers(_simple(group, "area", source))
    except LibertyError as error:
        raise _fail(source, group.line, f"cell {name}: area {error}") from None
    if len(area) != 1:
        raise _fail(source, group.line, f"cell {name}: area must be one number")
    return Cell(name, area[0], inputs, outputs, capacitance, arcs, rise_capacitance, fall_capacitance, receivers)


_EDGES = ("rise", "fall")


def _receivers(pin: Group, where: str, source: str) -> dict[str, Receiver]:
    """The pin-level `ecsm_capacitance` groups of an input pin, one receiver model per input edge.

    Each group names its edge and carries one part: its `threshold_pct`, the input transitions in `index_1`
    and one capacitance per transition in `values`. An edge needs its parts on one index.
    """
    parts: dict[str, list[tuple[float, list[float], list[float]]]] = {}
    for group in pin.all("ecsm_capacitance"):
        try:
            if len(group.args) != 1 or group.args[0] not in _EDGES:
                raise LibertyError(f"ecsm_capacitance ({', '.join(group.args)}) names no edge, rise or fall")
            found = []
            for attribute in ("threshold_pct", "index_1", "values"):
                value = group.attribute(attribute)
                if value is None:
                    raise LibertyError(f"ecsm_capacitance ({group.args[0]}) has no {attribute}")
                if isinstance(value, list):
                    value = ", ".join(value)
                found.append(numbers(value))
            threshold, index_1, values = found
            if len(threshold) != 1:
                raise LibertyError(f"ecsm_capacitance ({group.args[0]}) threshold_pct is not one number")
        except LibertyError as error:
            raise _fail(source, group.line, f"{where}: {error}") from None
        parts.setdefault(group.args[0], []).append((threshold[0], index_1, values))

    models = {}
    for edge, found in parts.items():
        found.sort(key=lambda part: part[0])
        try:
            if any(index_1 != found[0][1] for _, index_1, _ in found):
                raise LibertyError("its parts use different index_1")
            models[edge] = Receiver([threshold for threshold, _, _ in found], found[0][1],
                                    [values for _, _, values in found])
        except LibertyError as error:
            raise _fail(source, pin.line, f"{where}: {edge} ecsm_capacitance: {error}") from None
    return models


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
