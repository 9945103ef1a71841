"""Plays back the configured cells at the centre of the first grid cell, where the smallest slews and loads are.

A cell whose first load interval centres below --least-load, which must exceed the receiver's own input
capacitance, is played back in its first load interval above it instead.
"""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baselinedrift import cli, config as configs, kit as kits, playback  # noqa: E402


def first_cell(least_load):
    def where(index_1, index_2):
        loads = [math.sqrt(low * high) for low, high in zip(index_2, index_2[1:])]
        load = next((load for load in loads if load >= least_load), None)
        if load is None:
            raise ValueError(f"no load interval of {list(index_2)} centres above {least_load} fF")
        return [("first", math.sqrt(index_1[0] * index_1[1]), load)]
    return where


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="config/sample.toml")
    parser.add_argument("--corners", help="comma-separated subset of the configured corners")
    parser.add_argument("--least-load", type=float, default=0.7, help="fF")
    parser.add_argument("--out", default="build/sample/playback/first-cell.json")
    arguments = parser.parse_args()

    config = configs.load(arguments.config)
    cli.select_corners(config, arguments.corners)
    summaries = playback.run(config, kits.Kit.from_environment(), where=first_cell(arguments.least_load), write=False)
    passed = playback.verdict(summaries, {})
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summaries, indent=1) + "\n")
    print(f"wrote {out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
