"""Characterisation of the configured cells, flavours and corners."""

import copy
import dataclasses
import json
import math
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import (ageing, arcs, cache, capacitance, config as configs, ecsm, kit as kits, leftout, liberty, limits,
               logic, measure, netlist, pincap, receiver, spice, tables)
from .config import Config
from .errors import BaselinedriftError

TABLE_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARC_CLASS = {"cell_rise": "delay rise", "cell_fall": "delay fall",
             "rise_transition": "transition rise", "fall_transition": "transition fall"}
FORMATS = ("liberty", "ecsm")
# rounds of refinement, by check points and by playback together
REFINE_ROUNDS = 2
# The receiver model's index is refined to half its bound, because a second simulation integrates the charge
# on other time steps and differed from ours by up to 0.4% on the CI sample; a bend where the largest state
# changes needed a third round at 1%.
RECEIVER_REFINE_PERCENT = limits.RECEIVER_PERCENT / 2
RECEIVER_ROUNDS = 4


RECEIVER_COMMENT = ("ECSM receiver models: each input pin's capacitance by input transition, from the start of the "
                    "edge to the delay threshold and from there to the upper slew threshold, the largest over its "
                    "sensitising states, at the smallest load of the cell's grid")


class CharacteriseError(BaselinedriftError):
    pass


@dataclass
class CellPlan:
    cell: str
    setting: arcs.Setting
    header: liberty.Header
    shipped: liberty.Cell
    netlist: Path
    ports: netlist.Ports
    area: float
    index_1: list[float]
    index_2: list[float]
    table: dict = field(default_factory=dict)
    states: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    references: dict = field(default_factory=dict)
    differences: list = field(default_factory=list)
    function: str = ""
    measured: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    receiver: dict = field(default_factory=dict)
    pincap: dict = field(default_factory=dict)
    receiver_index: list = field(default_factory=list)
    receiver_checks: list = field(default_factory=list)
    receiver_rounds: int = 0
    checks: list = field(default_factory=list)
    rounds: int = 0

    @property
    def key(self) -> str:
        return f"{self.setting.corner}/{self.setting.flavour}/{self.cell}"


def shipped_grid(cell: liberty.Cell) -> tuple[list[float], list[float]]:
    """The cell's own shipped index grid; every shipped table of the cell must use it."""
    grids = {(tuple(table.index_1), tuple(table.index_2))
             for arc in cell.arcs for table in arc.tables.values()}
    if len(grids) != 1:
        raise CharacteriseError(f"{cell.name}: shipped tables use {len(grids)} index grids, expected one")
    index_1, index_2 = grids.pop()
    return list(index_1), list(index_2)


def thresholds(header: liberty.Header) -> measure.Thresholds:
    return measure.Thresholds.from_percent(header.thresholds, header.slew_derate)


def check_units(header: liberty.Header) -> None:
    if header.time_unit != "1ps" or tuple(header.capacitive_load_unit) != (1.0, "ff"):
        raise CharacteriseError(f"{header.library}: expected time in 1ps and load in (1, ff), found "
                                f"{header.time_unit} and {header.capacitive_load_unit}")


def plan(config: Config, kit: kits.Kit) -> list[CellPlan]:
    write_netlists(config, kit)
    plans = []
    for flavour in config.flavours:
        areas = kits.areas(kit, flavour, config.cells)
        source = kit.netlist(flavour)
        text = kits.read_text(source)
        shipped_by_corner = {}
        for corner in config.corners:
            base_corner = configs.base_corner(corner)
            if base_corner not in shipped_by_corner:
                shipped_by_corner[base_corner] = kits.shipped(kit, flavour, base_corner, config.cells)
            shipped = shipped_by_corner[base_corner]
            header = shipped.header
            check_units(header)
            setting = arcs.Setting(
                corner=corner, flavour=flavour, vdd=header.nom_voltage, temperature=header.nom_temperature,
                model_card=kit.model_card(base_corner), osdi=kit.osdi(), shape=arcs.shape(header),
                thresholds=thresholds(header), settle_tolerance=config.settle_tolerance,
                window_steps=config.window_steps, fractions=tuple(config.fractions))
            for base in config.cells:
                cell = kits.full_name(base, flavour)
                path = config.netlist_dir / corner / f"{cell}.sp"
                index_1, index_2 = shipped_grid(shipped.cells[cell])
                plans.append(CellPlan(cell, setting, header, shipped.cells[cell], path, netlist.ports(text, cell),
                                      areas[cell], index_1, index_2))
    return plans


def cell_netlist(config: Config, kit: kits.Kit, text: str, source: Path, cell: str, corner: str) -> str:
    """The cut netlist, and at an aged corner its pMOS moved onto shifted copies of the kit cards."""
    fresh = netlist.cell_netlist(text, cell, source.name)
    years = configs.corner_age(corner)
    if years is None:
        return fresh
    shift = configs.shift_mv(config, years) * 1e-3
    card = kits.read_text(kit.model_card(configs.base_corner(corner)))
    return ageing.aged_netlist(fresh, card, shift, ageing.suffix(years))


def ageing_comment(config: Config, corner: str) -> list[str]:
    years = configs.corner_age(corner)
    if years is None:
        return []
    return [f"aged: every pMOS threshold raised by {configs.shift_mv(config, years):.2f} mV, "
            f"{years:g} years of NBTI stress at {config.amplitude_mv:g} mV after one year and exponent "
            f"{config.exponent:g}"]


def write_netlists(config: Config, kit: kits.Kit) -> list[Path]:
    """The per-corner netlists alone, which is all that a planted netlist fault needs rebuilt."""
    written = []
    for flavour in config.flavours:
        kits.netlist_cells(kit, flavour, config.cells)
        source = kit.netlist(flavour)
        text = kits.read_text(source)
        for corner in config.corners:
            for base in config.cells:
                cell = kits.full_name(base, flavour)
                path = config.netlist_dir / corner / f"{cell}.sp"
                netlist.write(path, cell_netlist(config, kit, text, source, cell, corner), cell, source)
                written.append(path)
    return written


def digest(config: Config, plans: list[CellPlan], kind: str = "arcs") -> str:
    """The measurement definition in the cache key: of the logic and arc decks, of the capacitance decks, of
    the receiver decks, or of the fan-out-one and capacitor sweep decks of the NLDM pin capacitance.

    The capacitance decks also hash capacitance.py, and the receiver decks capacitance.py and receiver.py, so
    that a change to a charge window reruns only the decks that read it.
    """
    definition = {
        "thresholds": {f"{item.setting.corner}/{item.setting.flavour}": vars(item.setting.thresholds)
                       for item in plans},
        "settle_tolerance": config.settle_tolerance,
        "window_steps": config.window_steps,
        "fractions": config.fractions,
    }
    sources = [Path(measure.__file__), Path(arcs.__file__), Path(logic.__file__)]
    if kind == "pincap":
        sources.append(Path(pincap.__file__))
    elif kind == "capacitance":
        sources.append(Path(capacitance.__file__))
    elif kind == "receiver":
        sources += [Path(capacitance.__file__), Path(receiver.__file__)]
    elif kind != "arcs":
        raise CharacteriseError(f"no measurement definition for {kind!r} decks")
    return cache.definition_digest(definition, sources)


def run_logic(plans, config, key, report):
    jobs = {item.key: logic.LogicJob(f"{item.key}/logic", item.setting, item.cell, item.netlist, item.ports)
            for item in plans}
    results = spice.run_jobs(list(jobs.values()), workers=config.worker_count(), cache_dir=config.cache_dir,
                             digest=key, keep_raw=config.keep_raw, settle_retries=config.settle_retries,
                             report=report)
    for item in plans:
        job = jobs[item.key]
        levels = {job.vector(index): value for index, value in results[job.name].items()}
        item.table = logic.truth_table(item.ports.inputs, item.ports.outputs, levels, item.cell)
        if len(item.ports.outputs) != 1:
            raise CharacteriseError(f"{item.cell}: only single-output cells are characterised")
        output = item.ports.outputs[0]
        item.function = logic.function(item.ports.inputs, output, item.table)
        item.states = logic.sensitising_states(item.ports.inputs, output, item.table)
        item.arcs = logic.arcs(item.ports.inputs, item.states)
        item.differences = logic.compare(item.cell, item.ports.inputs, item.ports.outputs, item.table,
                                         item.arcs, item.shipped)
        item.references = {state: logic.state_reference(state, item.shipped) for state in item.states}


def arc_jobs(item, kind, points, round_index) -> list[arcs.ArcJob]:
    """One deck per sensitising state, so that a long run resumes from whole states and spreads over workers."""
    jobs = []
    for number, state in enumerate(item.states):
        todo = [point for point in points if (state,) + point not in item.measured]
        if todo:
            jobs.append(arcs.grid_job(f"{item.key}/{kind}/r{round_index}/s{number}", item.setting, item.cell,
                                      item.netlist, item.ports, kind, [state], item.references, todo))
    return jobs


def run_round(plans, round_index, config, key, report, tally, grid_points, check_points):
    owned = []
    for item in plans:
        jobs = arc_jobs(item, "arc-grid", grid_points[item.key], round_index)
        jobs += arc_jobs(item, "arc-check", check_points[item.key], round_index)
        owned += [(item, job) for job in jobs]
    # a rising and a falling input point per sweep, each with the tables of its output edge
    for item, sweep, value in run_owned(owned, config, key, report, tally):
        item.measured.setdefault((sweep.state, sweep.slew, sweep.load), {}).update(value)


def run_owned(owned, config, key, report, tally):
    """Runs the jobs of (plan, job) pairs and gives every point's result with its plan and sweep."""
    results = spice.run_jobs([job for _, job in owned], workers=config.worker_count(), cache_dir=config.cache_dir,
                             digest=key, keep_raw=config.keep_raw, settle_retries=config.settle_retries,
                             report=report, tally=tally)
    for item, job in owned:
        for index, value in results[job.name].items():
            yield item, job.sweeps[index], value


def capacitance_point(item) -> tuple[float, float]:
    """The input slew of the capacitance decks and the smallest load of the cell's grid."""
    return capacitance.SLEW_PS, item.index_2[0]


def run_capacitance(plans, config, key, report, tally):
    """One capacitance deck per sensitising state, with its own measurement definition in the cache key."""
    owned = []
    for item in plans:
        slew, load = capacitance_point(item)
        for number, state in enumerate(item.states):
            owned.append((item, capacitance.job(f"{item.key}/capacitance/s{number}", item.setting, item.cell,
                                                  item.netlist, item.ports, state, item.references, slew, load)))
    # a rising and a falling point per state, each with the figures of its edge
    for item, sweep, value in run_owned(owned, config, key, report, tally):
        item.capacitance.setdefault((sweep.state, sweep.slew, sweep.load), {}).update(value)


def driver_parts(config: Config, kit: kits.Kit, plans) -> dict[tuple[str, str], tuple[pincap.Part, liberty.Cell]]:
    """The INVx1 that drives each pin in the pin capacitance decks, by corner and flavour, with its shipped cell."""
    found = {}
    drivers = [item for item in plans if item.cell == kits.full_name(pincap.DRIVER, item.setting.flavour)]
    if len(drivers) < len({(item.setting.corner, item.setting.flavour) for item in plans}):
        local = copy.copy(config)
        local.cells = [pincap.DRIVER]
        drivers = plan(local, kit)
    for item in drivers:
        part = pincap.Part(item.cell, item.netlist, item.ports.order, item.ports.inputs, item.ports.outputs)
        found[(item.setting.corner, item.setting.flavour)] = (part, item.shipped)
    return found


def run_fanout(plans, drivers, config, key, report, tally) -> dict[tuple[str, str], dict[str, float]]:
    """The input transition (ps) at which each corner and flavour's INVx1 gives the same output transition at
    fan-out one, by edge, iterated from START_SLEW_PS until both edges agree within FANOUT_TOLERANCE_PS."""
    settings = {(item.setting.corner, item.setting.flavour): item.setting for item in plans}
    slews = {name: {edge: pincap.START_SLEW_PS for edge in measure.DIRECTIONS} for name in settings}
    found = {}
    for round_index in range(pincap.FANOUT_ROUNDS):
        jobs = {}
        for name, setting in settings.items():
            if name in found:
                continue
            part, shipped = drivers[name]
            largest = max(slews[name].values())
            delay, transition = arcs.expected(shipped.arcs, largest, shipped_grid(shipped)[1][0])
            jobs[name] = pincap.FanoutJob(f"{name[0]}/{name[1]}/fanout/r{round_index}", setting, part,
                                          dict(slews[name]), arcs.window(setting.shape, largest, delay, transition))
        if not jobs:
            break
        results = spice.run_jobs(list(jobs.values()), workers=config.worker_count(), cache_dir=config.cache_dir,
                                 digest=key, keep_raw=config.keep_raw, settle_retries=config.settle_retries,
                                 report=report, tally=tally)
        for name, job in jobs.items():
            outputs = {}
            for value in results[job.name].values():
                outputs |= {edge: value[result] / arcs.PICO for edge, result in pincap.FANOUT.items()
                            if result in value}
            following, agreed = pincap.fanout_next(slews[name], outputs)
            if agreed:
                found[name] = dict(slews[name], rounds=round_index + 1)
            slews[name] = following
    missing = sorted(set(settings) - set(found))
    if missing:
        raise CharacteriseError(f"{pincap.DRIVER} at {missing[0][0]} {missing[0][1]}: the input and output "
                                f"transitions at fan-out one did not agree within {pincap.FANOUT_TOLERANCE_PS} ps "
                                f"in {pincap.FANOUT_ROUNDS} rounds")
    return found


def pincap_window(item, shipped_driver, state, slew, capacitors) -> float:
    """One edge's window (ps): the driver, and then the cell, each at the sweep's largest capacitor."""
    setting = item.setting
    delay, transition = arcs.expected(shipped_driver.arcs, slew, capacitors[-1] / arcs.FEMTO)
    cell_delay, cell_transition = arcs.expected(item.references[state].arcs, max(transition, slew),
                                                capacitors[-1] / arcs.FEMTO)
    return arcs.window(setting.shape, slew, delay + cell_delay, transition + cell_transition)


def run_pincap(plans, drivers, fanout, config, key, report, tally, rounds=pincap.MATCH_ROUNDS) -> None:
    """The capacitor sweep of every pin, state and edge, around the pin's charge at a 1 ps input, and then
    across the matched bracket while the match's interpolation error exceeds MATCH_PERCENT."""
    sweeps = {}
    for item in plans:
        slew, load = capacitance_point(item)
        for state in item.states:
            measured = item.capacitance.get((state, slew, load), {})
            for edge in measure.DIRECTIONS:
                centre = measured.get(capacitance.CAPACITANCES[edge])
                if not capacitance_value(centre):
                    raise CharacteriseError(f"{item.cell}: pin {state.pin} state {state.label()} has no {edge} "
                                            f"capacitance at {slew:g} ps to centre its sweep on")
                sweeps[(item.key, state, edge)] = pincap.sweep(centre)

    todo = {(item.key, state, edge): item for item in plans for state in item.states for edge in measure.DIRECTIONS}
    for round_index in range(rounds):
        owned = {}
        for (name, state, edge), item in todo.items():
            number = item.states.index(state)
            part = pincap.Part(item.cell, item.netlist, item.ports.order, item.ports.inputs, item.ports.outputs)
            driver, shipped_driver = drivers[(item.setting.corner, item.setting.flavour)]
            # the driver's input falls while the pin rises
            slew = fanout[(item.setting.corner, item.setting.flavour)][pincap.OTHER[edge]]
            capacitors = sweeps[(name, state, edge)]
            owned[(name, state, edge)] = pincap.MatchJob(
                f"{name}/pincap/r{round_index}/s{number}/{edge}", item.setting, driver, part, state, edge, slew,
                capacitors, pincap_window(item, shipped_driver, state, slew, capacitors))
        results = spice.run_jobs(list(owned.values()), workers=config.worker_count(), cache_dir=config.cache_dir,
                                 digest=key, keep_raw=config.keep_raw, settle_retries=config.settle_retries,
                                 report=report, tally=tally)
        again = {}
        for index, job in owned.items():
            item = todo[index]
            value = results[job.name][0]
            label = f"{item.key} pin {job.state.pin} {job.state.label()} {job.direction}"
            try:
                found = pincap.match(value["capacitors"], value["arrivals"], value["arrival"], label)
            except pincap.MatchError as error:
                raise CharacteriseError(str(error)) from None
            item.pincap[(job.state, job.direction)] = {
                "capacitance": found.capacitance, "error_percent": found.error_percent, "arrival": value["arrival"],
                "slew": job.slew, "rounds": round_index + 1}
            if found.error_percent > pincap.MATCH_PERCENT:
                sweeps[index] = pincap.across(found.bracket)
                again[index] = item
        if not again:
            return
        todo = again
    name, state, edge = next(iter(todo))
    raise CharacteriseError(f"{name} pin {state.pin} {state.label()} {edge}: the matched capacitor's interpolation "
                            f"error stayed above {pincap.MATCH_PERCENT}% after {rounds} sweeps")


def matched_capacitances(item) -> dict[str, tuple[float, float]]:
    """Rise and fall NLDM pin capacitance (fF) per pin, the largest matched capacitor over its sensitising states."""
    result = {}
    for pin in item.ports.inputs:
        states = [state for state in item.states if state.pin == pin]
        if not states:
            raise CharacteriseError(f"{item.cell}: pin {pin} has no sensitising state to measure")
        values = {}
        for edge in measure.DIRECTIONS:
            found = []
            for state in states:
                value = item.pincap.get((state, edge), {}).get("capacitance")
                if value is None:
                    raise CharacteriseError(f"{item.cell}: pin {pin} state {state.label()} has no {edge} matched "
                                            "capacitance")
                if not capacitance_value(value):
                    raise CharacteriseError(f"{item.cell}: pin {pin} state {state.label()} has the {edge} matched "
                                            f"capacitance {value!r}, not a positive capacitance")
                found.append(value)
            values[edge] = max(found) / arcs.FEMTO
        result[pin] = (values["rise"], values["fall"])
    return result


def capacitance_value(value) -> bool:
    """Whether a measured value, as the cache gives it back, is a positive finite capacitance."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0.0


def receiver_slews(item) -> list[float]:
    """The input transitions the receiver model starts from: the cell's shipped slew grid."""
    return shipped_grid(item.shipped)[0]


def run_receiver(plans, config, key, report, tally, rounds=RECEIVER_ROUNDS, percent=RECEIVER_REFINE_PERCENT):
    """The receiver decks, one per sensitising state and round, at the smallest load of the grid.

    The model starts on the shipped slews and is checked at the geometric centre of every interval. Where
    linear interpolation misses the direct simulation there by more than `percent`, in any pin, edge or part,
    that slew joins the cell's index and the centres of the new intervals are checked too, at most `rounds`
    times. Earlier check slews that are not nodes are judged again each round.
    """
    for item in plans:
        item.receiver_index = receiver_slews(item)
        item.receiver_checks = tables.centres(item.receiver_index)
        item.receiver_rounds = 0
    todo = plans
    for round_index in range(rounds + 1):
        owned = []
        for item in todo:
            for number, state in enumerate(item.states):
                slews = sorted(slew for slew in set(item.receiver_index) | set(item.receiver_checks)
                               if (state, slew, item.index_2[0]) not in item.receiver)
                if slews:
                    owned.append((item, receiver.job(f"{item.key}/receiver/r{round_index}/s{number}", item.setting,
                                                     item.cell, item.netlist, item.ports, state, item.references,
                                                     slews, item.index_2[0])))
        # a rising and a falling point per slew and state, each with the two parts of its edge
        for item, sweep, value in run_owned(owned, config, key, report, tally):
            item.receiver.setdefault((sweep.state, sweep.slew, sweep.load), {}).update(value)

        again = []
        for item in todo:
            missed = sorted({check["slew"] for check in receiver_checks(item, percent) if not check["passed"]})
            if not missed or round_index == rounds:
                continue
            index = sorted(set(item.receiver_index) | set(missed))
            fresh = [centre for low, high, centre in zip(index, index[1:], tables.centres(index))
                     if (low, high) not in set(zip(item.receiver_index, item.receiver_index[1:]))]
            report(f"{item.key}: the receiver model misses {len(missed)} check slews, refining its index to "
                   f"{len(index)} slews (round {round_index + 1})")
            item.receiver_index, item.receiver_checks = index, item.receiver_checks + fresh
            item.receiver_rounds = round_index + 1
            again.append(item)
        if not again:
            break
        todo = again


def receiver_value(item, pin: str, edge: str, slew: float) -> list[float]:
    """Both parts of one pin and input edge at one slew (fF), each the largest over the pin's sensitising states."""
    states = [state for state in item.states if state.pin == pin]
    if not states:
        raise CharacteriseError(f"{item.cell}: pin {pin} has no sensitising state to measure")
    name = receiver.RESULTS[edge]
    found = []
    for state in states:
        value = item.receiver.get((state, slew, item.index_2[0]), {}).get(name)
        if not isinstance(value, list) or len(value) != 2:
            raise CharacteriseError(f"{item.cell}: pin {pin} state {state.label()} has no {edge} receiver "
                                    f"point at {slew:g} ps")
        if not all(capacitance_value(part) for part in value):
            raise CharacteriseError(f"{item.cell}: pin {pin} state {state.label()} has the {edge} receiver "
                                    f"point {value} at {slew:g} ps, not two positive capacitances")
        found.append(value)
    return [max(value[part] for value in found) / arcs.FEMTO for part in (0, 1)]


def receiver_models(item) -> dict[str, dict[str, liberty.Receiver]]:
    """ECSM's receiver model of each input pin and edge on the cell's receiver index, each part at each slew the
    largest over the pin's sensitising states (fF)."""
    models = {}
    for pin in item.ports.inputs:
        models[pin] = {}
        for edge in receiver.RESULTS:
            rows = [receiver_value(item, pin, edge, slew) for slew in item.receiver_index]
            shares = receiver.ends(item.setting.thresholds, edge)
            models[pin][edge] = liberty.Receiver([100.0 * share for share in shares], list(item.receiver_index),
                                                 [[row[part] for row in rows] for part in (0, 1)])
    return models


def receiver_checks(item, percent=limits.RECEIVER_PERCENT) -> list[dict]:
    """The receiver model, interpolated linearly between the slews of its index, against the direct simulation at
    every check slew that is not a node, for every pin, edge and part."""
    results = []
    active = [slew for slew in item.receiver_checks if slew not in item.receiver_index]
    for pin, by_edge in receiver_models(item).items():
        for edge, model in by_edge.items():
            for slew in active:
                simulated = receiver_value(item, pin, edge, slew)
                for part, (row, value) in enumerate(zip(model.values, simulated)):
                    written = tables.interpolate_1d(model.index_1, row, slew)
                    error = 100.0 * (written - value) / value
                    results.append({"pin": pin, "edge": edge, "part": part, "slew": slew, "written": written,
                                    "simulated": value, "error_pct": error, "passed": abs(error) <= percent})
    return results


def judge(item, percent, floor):
    """Tables of every arc on the current grid, and their check results at every off-grid check point."""
    grids, checks = {}, {}
    active = tables.off_grid(item.checks, item.index_1, item.index_2)
    for arc in item.arcs:
        grids[arc.label()], checks[arc.label()] = arc_checks(item, item.measured, item.measured, arc, active,
                                                             percent, floor)
    return grids, checks


def failing(checks) -> list[tuple[float, float]]:
    points = {(result.x, result.y) for by_kind in checks.values() for results in by_kind.values()
              for result in results if not result.passed}
    return sorted(points)


def extra_lines_path(config: Config, item) -> Path:
    return config.build_dir / "grid" / item.setting.corner / item.setting.flavour / f"{item.cell}.json"


def read_extra_lines(config: Config, item) -> list[list[tuple[float, float]]]:
    """The points that playback made grid lines of, one list per round; none where playback made none."""
    path = extra_lines_path(config, item)
    if not path.exists():
        return []
    try:
        rounds = json.loads(path.read_text())
        found = [[(float(slew), float(load)) for slew, load in points] for points in rounds]
    except (OSError, ValueError, TypeError) as error:
        raise CharacteriseError(f"{path}: garbled grid lines from playback ({error})") from None
    if len(found) > REFINE_ROUNDS or not all(found):
        raise CharacteriseError(f"{path}: {len(found)} rounds of grid lines, at most {REFINE_ROUNDS} and none empty")
    return found


def write_extra_lines(config: Config, item, rounds) -> None:
    path = extra_lines_path(config, item)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps([[list(point) for point in points] for points in rounds]) + "\n")


def run_arcs(plans, config, key, report, tally=None, rounds=REFINE_ROUNDS, extra=None):
    """Grid and check points, then at most `rounds` rounds of refinement where a check point misses.

    `extra` gives, by plan key, the points that playback found missing in each round; they join that
    round's missed check points.
    """
    extra = extra or {}
    grid_points, check_points = {}, {}
    for item in plans:
        item.checks = tables.check_points(item.index_1, item.index_2)
        grid_points[item.key] = [(slew, load) for slew in item.index_1 for load in item.index_2]
        check_points[item.key] = list(item.checks)
    run_round(plans, 0, config, key, report, tally, grid_points, check_points)

    outcome = {}
    todo = plans
    for round_index in range(1, rounds + 2):
        again = []
        grid_points, check_points = {}, {}
        for item in todo:
            grids, checks = judge(item, config.check_percent, config.check_floor_ps)
            outcome[item.key] = (grids, checks)
            misses = failing(checks)
            played = extra.get(item.key, [])
            from_playback = played[round_index - 1] if round_index <= min(rounds, len(played)) else []
            if not misses and not from_playback or round_index > rounds:
                continue
            index_1, index_2, fresh = tables.refine(item.index_1, item.index_2,
                                                    sorted(set(misses) | set(from_playback)))
            grid_points[item.key] = [(slew, load) for slew in index_1 for load in index_2
                                     if slew not in item.index_1 or load not in item.index_2]
            check_points[item.key] = fresh
            item.index_1, item.index_2 = index_1, index_2
            item.checks = item.checks + fresh
            item.rounds = round_index
            report(f"{item.key}: {len(misses)} check points and {len(from_playback)} playback points miss, "
                   f"refining to a {len(index_1)} by {len(index_2)} grid (round {round_index})")
            again.append(item)
        if not again:
            break
        run_round(again, round_index, config, key, report, tally, grid_points, check_points)
        todo = again
    return outcome


def state_table(item, measured, state, kind) -> list[list[float]]:
    return [[measured[(state, slew, load)][kind] / arcs.PICO for load in item.index_2] for slew in item.index_1]


def arc_tables(item, measured, arc) -> dict[str, list[list[float]]]:
    """An arc's four tables; each table of a default arc is the pointwise maximum over its states."""
    return {kind: tables.pointwise_max([state_table(item, measured, state, kind) for state in arc.states])
            for kind in TABLE_KINDS}


def arc_checks(item, grid_measured, check_measured, arc, points, percent, floor):
    """Every check point of every table of the arc against its direct simulation."""
    grid = arc_tables(item, grid_measured, arc)
    results = {}
    for x, y in points:
        for kind in TABLE_KINDS:
            simulated = max(check_measured[(state, x, y)][kind] / arcs.PICO for state in arc.states)
            result = tables.check(item.index_1, item.index_2, grid[kind], x, y, simulated, percent, floor)
            results.setdefault(kind, []).append(result)
    return grid, results


def capacitances(item, measured, names=capacitance.CAPACITANCES) -> dict[str, tuple[float, float]]:
    """Rise and fall input capacitance (fF) per pin, the largest over the pin's sensitising states.

    `names` picks the figure by input edge: the charge between the slew thresholds, which is written,
    or the charge over the whole edge, which is only reported.
    """
    result = {}
    for pin in item.ports.inputs:
        values = [value for (state, _, _), value in measured.items() if state.pin == pin]
        if not values:
            raise CharacteriseError(f"{item.cell}: pin {pin} has no sensitising state to measure")
        for value in values:
            missing = [name for name in names.values() if name not in value]
            if missing:
                raise CharacteriseError(f"{item.cell}: pin {pin} has a capacitance point without {missing[0]}")
            garbled = [name for name in names.values() if not capacitance_value(value[name])]
            if garbled:
                raise CharacteriseError(f"{item.cell}: pin {pin} has the capacitance point {garbled[0]} = "
                                        f"{value[garbled[0]]!r}, not a positive capacitance")
        rise = max(value[names["rise"]] for value in values) / arcs.FEMTO
        fall = max(value[names["fall"]] for value in values) / arcs.FEMTO
        result[pin] = (rise, fall)
    return result


def cell_model(item, grids, caps) -> liberty.CellModel:
    pins = []
    for pin in item.ports.inputs:
        rise, fall = caps[pin]
        pins.append(liberty.PinModel(pin, "input", capacitance=max(rise, fall), rise_capacitance=rise,
                                     fall_capacitance=fall, max_transition=item.index_1[-1]))
    output = item.ports.outputs[0]
    pins.append(liberty.PinModel(output, "output", function=item.function, max_capacitance=item.index_2[-1]))
    models = []
    for arc in item.arcs:
        models.append(liberty.ArcModel(
            output=arc.output, related_pin=arc.related_pin, timing_sense=arc.timing_sense, when=arc.when,
            tables={kind: liberty.Table(item.index_1, item.index_2, grids[arc.label()][kind])
                    for kind in TABLE_KINDS}))
    return liberty.CellModel(item.cell, item.area, pins, models, f"delay_{item.cell}",
                             item.index_1, item.index_2)


def ecsm_model(item, measured, model: liberty.CellModel, receivers) -> liberty.CellModel:
    """The NLDM cell with an ECSM waveform set in each transition table of each arc, and ECSM's receiver model
    on each input pin."""
    pins = [dataclasses.replace(pin, receivers=receivers[pin.name]) if pin.direction == "input" else pin
            for pin in model.pins]
    arcs_out = []
    for arc, arc_model in zip(item.arcs, model.arcs):
        if (arc.related_pin, arc.output, arc.when) != (arc_model.related_pin, arc_model.output, arc_model.when):
            raise CharacteriseError(f"{item.cell}: arc models are not in the order of the arcs")
        waveforms = {ecsm.TRANSITIONS[edge]: ecsm.arc_waveforms(item, measured, arc, edge, item.setting.fractions)
                     for edge in ("rise", "fall")}
        arcs_out.append(dataclasses.replace(arc_model, waveforms=waveforms))
    return dataclasses.replace(model, pins=pins, arcs=arcs_out)


def ecsm_path(config: Config, corner: str, flavour: str, cell: str) -> Path:
    return config.build_dir / "ecsm" / corner / flavour / f"{cell}.lib"


def summarise(item, checks) -> dict:
    arcs_out = []
    classes = {}
    for label, by_kind in checks.items():
        for kind, results in by_kind.items():
            worst = tables.worst(results)
            entry = {"arc": label, "table": kind, "class": ARC_CLASS[kind], "points": len(results),
                     "failed": sum(not result.passed for result in results), **result_fields(worst),
                     "results": [[result.x, result.y, result.table, result.simulated] for result in results]}
            arcs_out.append(entry)
            current = classes.get(ARC_CLASS[kind])
            if current is None or ratio(entry) > ratio(current):
                classes[ARC_CLASS[kind]] = entry
    return {"cell": item.cell, "corner": item.setting.corner, "flavour": item.setting.flavour,
            "passed": all(entry["failed"] == 0 for entry in arcs_out), "tables": arcs_out, "classes": classes}


def kit_errors(item, grids) -> list[dict]:
    """Our tables against their reference arcs in the shipped file, at the shipped grid nodes."""
    shipped_1, shipped_2 = shipped_grid(item.shipped)
    rows = []
    for arc in item.arcs:
        reference = logic.reference(arc, item.shipped)
        for kind in TABLE_KINDS:
            kit_tables = [shipped.tables[kind].values for shipped in reference.arcs if kind in shipped.tables]
            if len(kit_tables) != len(reference.arcs):
                raise CharacteriseError(f"{item.cell}: reference {reference.description} lacks {kind}")
            kit = tables.pointwise_max(kit_tables)
            ours = grids[arc.label()][kind]
            percents, differences = [], []
            for row, slew in enumerate(shipped_1):
                for column, load in enumerate(shipped_2):
                    value = ours[item.index_1.index(slew)][item.index_2.index(load)]
                    difference = value - kit[row][column]
                    differences.append(difference)
                    # a percentage of a delay near zero says nothing
                    if abs(kit[row][column]) >= 1.0:
                        percents.append(100 * difference / abs(kit[row][column]))
            rows.append({"arc": arc.label(), "table": kind, "class": ARC_CLASS[kind],
                         "reference": reference.description,
                         "worst_ps": max(differences, key=abs), "worst_pct": max(percents, key=abs),
                         "percents": [round(value, 4) for value in percents]})
    return rows


def cpu_seconds(before, after) -> float:
    return round((after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime), 2)


def result_fields(result: tables.CheckResult) -> dict:
    return {"slew": result.x, "load": result.y, "table_ps": result.table, "ngspice_ps": result.simulated,
            "error_ps": result.error, "error_pct": result.error_pct if math.isfinite(result.error_pct) else None,
            "allowed_ps": result.allowed, "passed": result.passed}


def ratio(entry: dict) -> float:
    return abs(entry["error_ps"]) / entry["allowed_ps"]


def logic_report(item) -> str:
    lines = [f"cell {item.cell} at {item.setting.corner}, flavour {item.setting.flavour}",
             f"inputs {' '.join(item.ports.inputs)}, output {' '.join(item.ports.outputs)}",
             f"derived function {item.function}",
             f"shipped function {item.shipped.outputs.get(item.ports.outputs[0])}",
             f"sensitising states {len(item.states)}, timing groups {len(item.arcs)}", ""]
    for arc in item.arcs:
        reference = (logic.reference(arc, item.shipped)).description
        lines.append(f"arc {arc.label()}: reference {reference}")
    lines.append("")
    lines.extend(f"difference {line}" for line in item.differences)
    if not item.differences:
        lines.append("no difference in function or arcs")
    return "\n".join(lines) + "\n"


def passed_checks(config: Config, corner: str, flavour: str, cell: str) -> bool:
    """Whether a cell passed its check points, so that its NLDM and ECSM files were written."""
    summary_path = config.build_dir / "checks" / corner / flavour / f"{cell}.json"
    try:
        passed = json.loads(summary_path.read_text())["passed"]
    except OSError:
        raise CharacteriseError(f"{summary_path}: no check results for {cell} at {corner}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{summary_path}: garbled check results ({error})") from None
    if passed is not True and passed is not False:
        raise CharacteriseError(f"{summary_path}: 'passed' is {passed!r}, not true or false")
    return passed


def written_cells(config: Config, corner: str, flavour: str, pending: dict[str, str]) -> list[Path]:
    """The per-cell libraries of the configured cells to merge, sorted by name.

    These are the cells that passed their checks, less those a check-points row of the pending list
    leaves out. A cell that is no longer configured is not merged, even where its file is still in the build.
    """
    listed = leftout.listed_cells(pending, corner, flavour)
    paths = []
    for base in config.cells:
        cell = kits.full_name(base, flavour)
        lib_path = config.build_dir / "cells" / corner / flavour / f"{cell}.lib"
        passed = passed_checks(config, corner, flavour, cell)
        if passed and not lib_path.is_file():
            raise CharacteriseError(f"{cell} at {corner} passed its checks but {lib_path} is missing")
        if passed and cell not in listed:
            paths.append(lib_path)
    return sorted(paths)


def merged_path(config: Config, corner: str, flavour: str, kind: str) -> Path:
    """The merged library of one corner and flavour, NLDM ("liberty") or ECSM, as the Makefile names it."""
    if kind == "liberty":
        return config.build_dir / "lib" / corner / f"baselinedrift_{flavour}_{corner}.lib"
    if kind == "ecsm":
        return config.build_dir / "ecsm" / corner / f"baselinedrift_{flavour}_{corner}_ecsm.lib"
    raise CharacteriseError(f"no merged library of kind {kind!r}")


def timing_path(config: Config) -> Path:
    return config.build_dir / f"run-{'-'.join(config.corners)}.json"


def run(config: Config, kit: kits.Kit, report=print, formats=FORMATS, cells=None) -> list[dict]:
    """Characterises the configured cells and writes the per-cell files of the given formats.

    Without "liberty" only the ECSM files are written, and the check results, logic reports and NLDM
    files of the build are left as they are. `cells` narrows the run to some plan keys, as playback's
    refinement needs, and such a run leaves the run's timing file as it is.
    """
    unknown = [name for name in formats if name not in FORMATS]
    if unknown or not formats:
        raise CharacteriseError(f"formats {list(formats)}: each must be one of {', '.join(FORMATS)}")
    plans = plan(config, kit)
    # the keys of the whole configuration, so that a narrowed run shares the cache
    key, capacitance_key = digest(config, plans), digest(config, plans, "capacitance")
    receiver_key, pincap_key = digest(config, plans, "receiver"), digest(config, plans, "pincap")
    if cells is not None:
        missing = set(cells) - {item.key for item in plans}
        if missing:
            raise CharacteriseError(f"no configured cell {sorted(missing)[0]}")
    drivers = driver_parts(config, kit, plans)
    if cells is not None:
        plans = [item for item in plans if item.key in cells]
    run_logic(plans, config, key, report)
    tally = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    extra = {item.key: read_extra_lines(config, item) for item in plans}
    outcome = run_arcs(plans, config, key, report, tally, extra=extra)
    run_capacitance(plans, config, capacitance_key, report, tally)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    arc_wall = time.monotonic() - started
    receiver_tally = {}
    run_receiver(plans, config, receiver_key, report, receiver_tally)
    last = resource.getrusage(resource.RUSAGE_CHILDREN)
    receiver_wall = time.monotonic() - started - arc_wall
    pincap_tally = {}
    fanout = run_fanout(plans, drivers, config, pincap_key, report, pincap_tally)
    run_pincap(plans, drivers, fanout, config, pincap_key, report, pincap_tally)
    final = resource.getrusage(resource.RUSAGE_CHILDREN)
    timing = {"arc_points_ran": tally.get("ran", 0), "arc_points_cached": tally.get("cached", 0),
              "arc_cpu_seconds": cpu_seconds(before, after), "arc_wall_seconds": round(arc_wall, 2),
              "receiver_points_ran": receiver_tally.get("ran", 0),
              "receiver_points_cached": receiver_tally.get("cached", 0),
              "receiver_cpu_seconds": cpu_seconds(after, last),
              "receiver_wall_seconds": round(receiver_wall, 2),
              "pincap_points_ran": pincap_tally.get("ran", 0), "pincap_points_cached": pincap_tally.get("cached", 0),
              "pincap_cpu_seconds": cpu_seconds(last, final),
              "pincap_wall_seconds": round(time.monotonic() - started - arc_wall - receiver_wall, 2),
              "workers": config.worker_count()}
    config.build_dir.mkdir(parents=True, exist_ok=True)
    if "liberty" in formats and cells is None:
        timing_path(config).write_text(json.dumps(timing, indent=1) + "\n")
    report(f"arc points: {timing['arc_points_ran']} ran, {timing['arc_points_cached']} cached, "
           f"ngspice CPU {timing['arc_cpu_seconds']} s, wall {timing['arc_wall_seconds']} s, "
           f"{timing['workers']} workers")
    report(f"receiver points: {timing['receiver_points_ran']} ran, {timing['receiver_points_cached']} cached, "
           f"ngspice CPU {timing['receiver_cpu_seconds']} s, wall {timing['receiver_wall_seconds']} s")
    report(f"pin capacitance points: {timing['pincap_points_ran']} ran, {timing['pincap_points_cached']} cached, "
           f"ngspice CPU {timing['pincap_cpu_seconds']} s, wall {timing['pincap_wall_seconds']} s")

    summaries = []
    for item in plans:
        corner, flavour = item.setting.corner, item.setting.flavour
        grids, checks = outcome[item.key]
        summary = summarise(item, checks)
        summary["grid"] = {"index_1": item.index_1, "index_2": item.index_2, "rounds": item.rounds}
        summary["kit"] = kit_errors(item, grids)
        caps = matched_capacitances(item)
        summary["capacitance"] = {pin: {"rise": rise, "fall": fall} for pin, (rise, fall) in caps.items()}
        charge = capacitances(item, item.capacitance)
        summary["capacitance_1ps"] = {pin: {"rise": rise, "fall": fall} for pin, (rise, fall) in charge.items()}
        summary["capacitance_match"] = {
            pin: {edge: [{"state": state.label(), "capacitance": value["capacitance"] / arcs.FEMTO,
                          "arrival": value["arrival"] / arcs.PICO, "error_percent": value["error_percent"],
                          "rounds": value["rounds"]}
                         for (state, direction), value in item.pincap.items() if state.pin == pin and direction == edge]
                  for edge in measure.DIRECTIONS} for pin in item.ports.inputs}
        summary["fanout_slew"] = {edge: fanout[(corner, flavour)][edge] for edge in measure.DIRECTIONS}
        whole = capacitances(item, item.capacitance, capacitance.WHOLE_EDGE)
        summary["capacitance_whole_edge"] = {pin: {"rise": rise, "fall": fall} for pin, (rise, fall) in whole.items()}
        slew, load = capacitance_point(item)
        summary["capacitance_point"] = {"slew": slew, "load": load}
        receivers = receiver_models(item)
        checked = receiver_checks(item)
        summary["receiver"] = {
            "load": item.index_2[0], "rounds": item.receiver_rounds, "passed": all(row["passed"] for row in checked),
            "pins": {pin: {edge: {"thresholds": model.thresholds, "slews": model.index_1, "values": model.values}
                           for edge, model in by_edge.items()} for pin, by_edge in receivers.items()},
            "checks": checked}
        summaries.append(summary)

        lib_path = config.build_dir / "cells" / corner / flavour / f"{item.cell}.lib"
        ecsm_file = ecsm_path(config, corner, flavour, item.cell)
        if "liberty" in formats:
            logic_path = config.build_dir / "logic" / corner / flavour / f"{item.cell}.txt"
            logic_path.parent.mkdir(parents=True, exist_ok=True)
            logic_path.write_text(logic_report(item))
            check_path = config.build_dir / "checks" / corner / flavour / f"{item.cell}.json"
            check_path.parent.mkdir(parents=True, exist_ok=True)
            check_path.write_text(json.dumps(summary, indent=1) + "\n")

        comment = "; ".join(["generated by baselinedrift from the kit netlists with ngspice"]
                            + ageing_comment(config, corner))
        model = cell_model(item, grids, caps) if summary["passed"] else None
        if "liberty" in formats and model is not None:
            liberty.write_library(lib_path, f"baselinedrift_{flavour}_{corner}", item.header, [model],
                                  comments=[comment])
        elif "liberty" in formats and lib_path.exists():
            lib_path.unlink()
        if "ecsm" in formats and model is not None:
            waveform_comment = (f"ECSM waveforms: the output's crossing times at {len(item.setting.fractions)} "
                                "fractions of its swing, from the input's threshold crossing")
            liberty.write_library(ecsm_file, f"baselinedrift_{flavour}_{corner}_ecsm", item.header,
                                  [ecsm_model(item, item.measured, model, receivers)],
                                  comments=[comment, waveform_comment, RECEIVER_COMMENT])
        elif "ecsm" in formats and ecsm_file.exists():
            ecsm_file.unlink()
    return summaries
