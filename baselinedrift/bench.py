"""CPU time of one arc point at the corners of a cell's grid."""

import copy
import resource
import tempfile
from pathlib import Path

from . import arcs, characterise, kit as kits, spice
from .config import Config
from .errors import BaselinedriftError


class BenchError(BaselinedriftError):
    pass


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_cpu(item, state, point, copies, digest) -> float:
    """CPU seconds of one ngspice run of `copies` equal points, with an empty cache."""
    job = arcs.grid_job(f"bench/{item.key}/{copies}", item.setting, item.cell, item.netlist, item.ports,
                        "arc-grid", [state], item.references, [point] * copies)
    with tempfile.TemporaryDirectory() as folder:
        before = children_cpu()
        spice.run_jobs([job], workers=1, cache_dir=Path(folder), digest=digest, report=lambda line: None)
        return children_cpu() - before


def grid_corners(config: Config, kit: kits.Kit, cells: list[str], corner: str, flavour: str,
                 copies: int = 4) -> list[dict]:
    """Per-point CPU at the four grid corners: the run of `copies` points less the run of one, over copies - 1,
    so that ngspice's start-up and model loading drop out."""
    if copies < 2:
        raise BenchError("at least two copies are needed to remove the start-up time")
    local = copy.copy(config)
    local.cells, local.corners, local.flavours = cells, [corner], [flavour]
    plans = characterise.plan(local, kit)
    digest = characterise.digest(local, plans)
    characterise.run_logic(plans, local, digest, report=lambda line: None)

    rows = []
    for item in plans:
        state = item.states[0]
        for slew in (item.index_1[0], item.index_1[-1]):
            for load in (item.index_2[0], item.index_2[-1]):
                single = deck_cpu(item, state, (slew, load), 1, digest)
                several = deck_cpu(item, state, (slew, load), copies, digest)
                rows.append({"cell": item.cell, "state": state.label(), "slew": slew, "load": load,
                             "cpu_per_point": (several - single) / (copies - 1), "cpu_single": single})
    return rows
