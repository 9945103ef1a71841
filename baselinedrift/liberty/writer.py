"""Liberty writer."""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import LibertyError
from .expressions import expression
from .reader import _EDGES, _SENSES, _TABLES, _THRESHOLDS, _TRANSITIONS, _UNITS, Header, Receiver, Table, WaveformSet
from .syntax import parse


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
    # ECSM receiver models by input edge; an NLDM file has none
    receivers: dict[str, Receiver] = field(default_factory=dict)


@dataclass
class ArcModel:
    output: str
    related_pin: str
    timing_sense: str
    when: str | None
    tables: dict[str, Table]
    timing_type: str = "combinational"
    # ECSM waveform sets by transition table; an NLDM file has none
    waveforms: dict[str, WaveformSet] = field(default_factory=dict)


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


def _values_lines(values, indent: str) -> list[str]:
    lines = [f"{indent}values ( \\"]
    rows = [f"{indent}  {_list(row)}" for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{indent});")
    return lines


def _table_lines(kind: str, template: str, index_1, index_2, values, indent: str,
                 waveforms: WaveformSet | None = None) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{",
             f"{indent}  index_1 ({_list(index_1)});",
             f"{indent}  index_2 ({_list(index_2)});"]
    lines += _values_lines(values, indent + "  ")
    if waveforms is not None:
        lines += [f"{indent}  ecsm_waveform_set ({ecsm_template(waveforms.fractions)}) {{",
                  f"{indent}    index_1 ({_list(waveforms.fractions)});"]
        lines += _values_lines(waveforms.values, indent + "    ")
        lines.append(f"{indent}  }}")
    lines.append(f"{indent}}}")
    return lines


def ecsm_template(fractions) -> str:
    return f"ecsm_template_{len(fractions)}"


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


def _header_lines(name: str, header: Header, comments) -> list[str]:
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
    return lines


# The groups that ECSM adds at pin level, declared as ECSM libraries declare them.
_RECEIVER_DEFINES = ["  define_group (ecsm_capacitance, pin);",
                     "  define (threshold_pct, ecsm_capacitance, float);",
                     "  define (index_1, ecsm_capacitance, string);",
                     "  define (values, ecsm_capacitance, string);"]


def _receiver_lines(receivers: dict[str, Receiver], where: str) -> list[str]:
    lines = []
    for edge, model in receivers.items():
        if edge not in _EDGES:
            raise LibertyError(f"{where}: receiver model of edge {edge!r}")
        # checked as written, because seven digits can make two thresholds or transitions equal
        Receiver([float(_number(value)) for value in model.thresholds],
                 [float(_number(value)) for value in model.index_1],
                 [[float(_number(value)) for value in row] for row in model.values])
        for threshold, row in zip(model.thresholds, model.values):
            lines += [f"      ecsm_capacitance ({edge}) {{",
                      f"        threshold_pct : {_number(threshold)};",
                      f"        index_1 : {_list(model.index_1)};",
                      f"        values : {_list(row)};",
                      "      }"]
    return lines


def _templates_lines(templates: dict[str, tuple], header: Header, fractions) -> list[str]:
    lines = []
    for template, (index_1, index_2) in templates.items():
        lines += _template_lines(template, "input_net_transition", "total_output_net_capacitance",
                                 index_1, index_2)
    if fractions is not None:
        lines += [f"  lu_table_template ({ecsm_template(fractions)}) {{",
                  "    variable_1 : normalized_voltage;",
                  f"    index_1 ({_list(fractions)});",
                  "  }"]

    # driver waveform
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
        for kind, waveforms in arc.waveforms.items():
            if kind not in _TRANSITIONS:
                raise LibertyError(f"cell {model.name} arc {arc.related_pin}->{arc.output}: waveforms in {kind}")
            # judged as written, because seven digits can make two rising times equal
            WaveformSet([float(_number(value)) for value in waveforms.fractions],
                        [[float(_number(value)) for value in row] for row in waveforms.values])
            points = len(model.index_1) * len(model.index_2)
            if len(waveforms.values) != points:
                raise LibertyError(f"cell {model.name} arc {arc.related_pin}->{arc.output}: {kind} waveform set "
                                   f"has {len(waveforms.values)} rows for {points} grid points")

    for pin in model.pins:
        lines += _pin_lines(model, pin, inputs)
    lines.append("  }")
    return lines


def _pin_lines(model: CellModel, pin: PinModel, inputs: list[str]) -> list[str]:
    lines = [f"    pin ({pin.name}) {{",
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
    if pin.receivers and pin.direction != "input":
        raise LibertyError(f"cell {model.name} pin {pin.name}: a receiver model on an {pin.direction}")
    lines += _receiver_lines(pin.receivers, f"cell {model.name} pin {pin.name}")

    for arc in model.arcs:
        if arc.output == pin.name:
            lines += _timing_lines(arc, model.template)
    lines.append("    }")
    return lines


def _timing_lines(arc: ArcModel, template: str) -> list[str]:
    lines = ["      timing () {",
             f'        related_pin : "{arc.related_pin}";',
             f"        timing_sense : {arc.timing_sense};",
             f"        timing_type : {arc.timing_type};"]
    if arc.when is not None:
        lines.append(f'        when : "{arc.when}";')
    for kind in _TABLES:
        table = arc.tables[kind]
        lines += _table_lines(kind, template, table.index_1, table.index_2, table.values, "        ",
                              arc.waveforms.get(kind))
    lines.append("      }")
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

    # every waveform set of a library shares one template of fractions
    fraction_lists = {tuple(waveforms.fractions) for model in cells for arc in model.arcs
                      for waveforms in arc.waveforms.values()}
    if len(fraction_lists) > 1:
        raise LibertyError(f"library {name}: waveform sets use {len(fraction_lists)} lists of fractions")
    fractions = list(fraction_lists.pop()) if fraction_lists else None
    if fractions is not None and ecsm_template(fractions) in templates:
        raise LibertyError(f"library {name}: template name {ecsm_template(fractions)} is reserved")

    lines = _header_lines(name, header, comments)
    if any(pin.receivers for model in cells for pin in model.pins):
        lines += _RECEIVER_DEFINES
    lines += _templates_lines(templates, header, fractions)
    for model in cells:
        lines += _cell_lines(model)
    lines.append("}")
    text = "\n".join(lines) + "\n"

    parse(text, str(path))
    _write(path, text)
