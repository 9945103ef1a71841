"""ECSM waveform tables: the output's crossing times at voltage fractions of its swing, per grid point."""

from __future__ import annotations

import math

import numpy as np

from . import arcs, liberty, tables
from .errors import BaselinedriftError
from .liberty.reader import _group_spans

DELAYS = {"rise": "cell_rise", "fall": "cell_fall"}
TRANSITIONS = {"rise": "rise_transition", "fall": "fall_transition"}


class EcsmError(BaselinedriftError):
    pass


def check_times(fractions, times, where: str) -> list[float]:
    """The crossing times (ps) of one waveform, which must be finite and rise with the fraction."""
    if len(times) != len(fractions):
        raise EcsmError(f"{where}: {len(times)} crossing times for {len(fractions)} fractions")
    checked = []
    for fraction, time in zip(fractions, times):
        if not isinstance(time, (int, float)) or not math.isfinite(time):
            raise EcsmError(f"{where}: crossing time at fraction {fraction:g} is {time!r}")
        if checked and not time > checked[-1]:
            raise EcsmError(f"{where}: crossing time {time:.6g} ps at fraction {fraction:g} does not rise above "
                            f"{checked[-1]:.6g} ps at fraction {fractions[len(checked) - 1]:g}")
        checked.append(float(time))
    return checked


def slowest(delays: list[tuple[object, float]]):
    """The state of the largest delay among (state, delay) pairs; the first of equal ones."""
    if not delays:
        raise EcsmError("no state to choose the slowest from")
    chosen, largest = delays[0]
    for state, delay in delays[1:]:
        if delay > largest:
            chosen, largest = state, delay
    return chosen


def arc_waveforms(item, measured, arc, edge: str, fractions) -> liberty.WaveformSet:
    """The waveform set of one arc and output edge on the cell's grid, slew outer and load inner.

    A default arc takes at each point the waveform of the state that sets its delay there, which is the
    state its pointwise-maximum delay table took.
    """
    rows = []
    for slew in item.index_1:
        for load in item.index_2:
            state = slowest([(state, measured[(state, slew, load)][DELAYS[edge]]) for state in arc.states])
            where = (f"{item.key} {arc.label()} {edge} output at slew {slew:g} ps, load {load:g} fF, "
                     f"state {state.label()}")
            seconds = measured[(state, slew, load)].get(arcs.WAVEFORMS[edge])
            if seconds is None:
                raise EcsmError(f"{where}: no crossing times were measured")
            rows.append(check_times(fractions, [time / arcs.PICO for time in seconds], where))
    return liberty.WaveformSet(list(fractions), rows)


def interpolate(waveforms: liberty.WaveformSet, index_1, index_2, slew: float, load: float) -> list[float]:
    """The crossing times (ps) at an off-grid point, each fraction bilinear in slew and load as tables.py does it."""
    values = np.asarray(waveforms.values, dtype=float)
    points = len(index_1) * len(index_2)
    if values.shape != (points, len(waveforms.fractions)):
        raise EcsmError(f"waveform set has shape {values.shape}, expected ({points}, {len(waveforms.fractions)})")
    grid = values.reshape(len(index_1), len(index_2), len(waveforms.fractions))
    times = [tables.interpolate(index_1, index_2, grid[:, :, position], slew, load)
             for position in range(len(waveforms.fractions))]
    return check_times(waveforms.fractions, times, f"waveform interpolated at slew {slew:g} ps, load {load:g} fF")


def pwl(fractions, times, direction: str, vdd: float, zero: float) -> list[tuple[float, float]]:
    """(time s, voltage V) pairs of a PWL source that plays one waveform, time zero at `zero` (s).

    Before the first and after the last fraction, the wave goes on at the slope of its first and last
    segment to the rail and stays flat there.
    """
    if direction not in DELAYS:
        raise EcsmError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    times = check_times(fractions, list(times), "waveform to play")
    levels = [0.0] + list(fractions) + [1.0]
    first_slope = (fractions[1] - fractions[0]) / (times[1] - times[0])
    last_slope = (fractions[-1] - fractions[-2]) / (times[-1] - times[-2])
    start = times[0] - fractions[0] / first_slope
    end = times[-1] + (1.0 - fractions[-1]) / last_slope
    pairs = []
    for level, time in zip(levels, [start] + times + [end]):
        share = level if direction == "rise" else 1.0 - level
        pairs.append((zero + time * arcs.PICO, share * vdd))
    return pairs


def leave_out(text: str, cell: str, missed: set[tuple], source: str = "<ecsm>") -> str:
    """The library text without the waveform sets of the missed timing groups of one cell.

    Each entry of `missed` is (related pin, timing sense, when or None, transition table). The timing
    groups keep their NLDM tables, and every entry must be found.
    """
    cells = [(start, end) for name, start, end in _group_spans(text, "cell") if name == cell]
    if len(cells) != 1:
        raise EcsmError(f"{source}: {len(cells)} cells named {cell}")
    cell_start, cell_end = cells[0]
    body = text[cell_start:cell_end]
    found = set()
    # from the last group and table back, so that the offsets ahead of each cut stay valid
    for _, group_start, group_end in reversed(_group_spans(body, "timing")):
        group = liberty.parse(body[group_start:group_end], source)
        for kind in reversed(TRANSITIONS.values()):
            key = (group.attribute("related_pin"), group.attribute("timing_sense"), group.attribute("when"), kind)
            if key not in missed:
                continue
            group_text = body[group_start:group_end]
            tables_found = _group_spans(group_text, kind)
            if len(tables_found) != 1:
                raise EcsmError(f"{source}: cell {cell} timing group {key[:3]} has {len(tables_found)} {kind}")
            _, table_start, table_end = tables_found[0]
            table_text = group_text[table_start:table_end]
            sets = _group_spans(table_text, "ecsm_waveform_set")
            if len(sets) != 1:
                raise EcsmError(f"{source}: cell {cell} timing group {key[:3]} {kind} has {len(sets)} waveform sets")
            _, set_start, set_end = sets[0]
            # whole lines
            cut_start = group_start + table_start + table_text.rfind("\n", 0, set_start) + 1
            cut_end = group_start + table_start + table_text.index("\n", set_end) + 1
            body = body[:cut_start] + body[cut_end:]
            group_end -= cut_end - cut_start
            found.add(key)
    unknown = missed - found
    if unknown:
        raise EcsmError(f"{source}: cell {cell} has no waveform set of {sorted(unknown, key=str)[0]}")
    result = text[:cell_start] + body + text[cell_end:]
    liberty.parse(result, source)
    return result
