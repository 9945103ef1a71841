"""Plays back the configured cells at the centre of the first grid cell, where the smallest slews and loads are."""

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baselinedrift import cli, config as configs, kit as kits, playback  # noqa: E402


def first_cell(index_1, index_2):
    return [("first", math.sqrt(index_1[0] * index_1[1]), math.sqrt(index_2[0] * index_2[1]))]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="config/sample.toml")
    parser.add_argument("--corners", help="comma-separated subset of the configured corners")
    parser.add_argument("--out", default="build/sample/playback/first-cell.json")
    arguments = parser.parse_args()

    config = configs.load(arguments.config)
    cli.select_corners(config, arguments.corners)
    summaries = playback.run(config, kits.Kit.from_environment(), where=first_cell, write=False)
    passed = playback.verdict(summaries, {})
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(summaries, indent=1) + "\n")
    print(f"wrote {out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
