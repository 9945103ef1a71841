"""Plays back the configured cells at the centre of the first grid cell, where the smallest slews and loads are.

A cell whose first load interval centres below --least-load, which must exceed the receiver's own input
capacitance, is played back in its first load interval above it instead.
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baselinedrift import cli, config as configs, kit as kits, playback  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="config/sample.toml")
    parser.add_argument("--corners", help="comma-separated subset of the configured corners")
    parser.add_argument("--least-load", type=float, default=0.7, help="fF")
    parser.add_argument("--out", default="build/sample/playback/first-cell.json")
    arguments = parser.parse_args()

    config = configs.load(arguments.config)
    cli.select_corners(config, arguments.corners)
    where = playback.first_cell(arguments.least_load)
    summaries = playback.run(config, kits.Kit.from_environment(), where=where, write=False)
    passed = playback.verdict(summaries, {})
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summaries, indent=1) + "\n")
    print(f"wrote {out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
