#!/usr/bin/env python3
"""Plays the nine timing groups that the whole library's playback charged to INVx1's pin capacitance, at the
points where they missed, with INVx1's ECSM receiver model of one value (the charge up to 50% in both parts)
and of two.

Run from the project's root on a build of the whole library whose ECSM files carry the receiver model, for
example: python3 scripts/receiver_trial.py --config config/default.toml --corners tt,ss --out trial.json
"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baselinedrift import characterise, config as configs, kit as kits, playback  # noqa: E402

# corner, flavour, cell, timing group and edge, and the point where it missed (the pending rows before the
# receiver model, from the whole library played at a35e6d8 and 6a9dc18)
GROUPS = [
    ("tt", "L", "AOI222xp33", "A2->Y/negative_unate/default/fall", 226.3, 0.5091),
    ("ss", "R", "OAI31xp33", "B->Y/negative_unate/default/rise", 246.8, 0.4669),
    ("ss", "SL", "OAI31xp33", "B->Y/negative_unate/default/rise", 113.1, 0.5091),
    ("ss_a10y", "R", "OAI31xp33", "B->Y/negative_unate/default/rise", 113.1, 0.5091),
    ("ss_a1y", "R", "OAI31xp33", "B->Y/negative_unate/default/rise", 113.1, 0.5091),
    ("ss_a1y", "L", "OAI31xp33", "B->Y/negative_unate/default/rise", 113.1, 0.6054),
    ("ss_a1y", "SL", "OAI31xp33", "B->Y/negative_unate/default/rise", 113.1, 0.5091),
    ("ff_a10y", "L", "AOI222xp33", "A1->Y/negative_unate/default/fall", 226.3, 1.018),
    ("ff_a1y", "L", "AOI222xp33", "A1->Y/negative_unate/default/fall", 226.3, 0.6145),
]
MODELS = ("one value", "two values")


def one_value(found: playback.Receiver) -> playback.Receiver:
    """The receiver with the first part's values in both parts."""
    models = {edge: dataclasses.replace(model, values=[model.values[0], model.values[0]])
              for edge, model in found.models.items()}
    return dataclasses.replace(found, models=models)


def play(config, kit, corner, flavour, base, group, slew, load, model):
    config = dataclasses.replace(config, corners=[corner], flavours=[flavour], cells=[base, playback.RECEIVER])
    plans = characterise.plan(config, kit)
    characterise.run_logic(plans, config, characterise.digest(config, plans), lambda line: None)
    read = playback.receiver
    if model == "one value":
        playback.receiver = lambda config, item: one_value(read(config, item))
    try:
        found = [entry for entry in playback.jobs(config, plans, lambda index_1, index_2: [("trial", slew, load)])
                 if entry[0].cell == kits.full_name(base, flavour) and playback.group_name(entry[1], entry[2]) == group]
    finally:
        playback.receiver = read
    if len(found) != 1:
        raise SystemExit(f"{corner}/{flavour}/{base} {group}: {len(found)} timing groups found")
    results = playback.run_found(config, plans, found, lambda line: None)
    item, arc, edge, job = found[0]
    return playback.judge(item, arc, edge, job, results[job.name])["points"][0]


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="config/default.toml")
    parser.add_argument("--corners", help="only the groups at these corners, comma-separated")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    config = configs.load(arguments.config)
    kit = kits.Kit.from_environment()
    chosen = arguments.corners.split(",") if arguments.corners else None
    rows = []
    for corner, flavour, base, group, slew, load in GROUPS:
        if chosen and corner not in chosen:
            continue
        for model in MODELS:
            row = play(config, kit, corner, flavour, base, group, slew, load, model)
            rows.append({"corner": corner, "flavour": flavour, "cell": base, "group": group, "model": model, **row})
            parts = "; ".join(f"{part} " + ", ".join(f"{figure['name']} {figure['error_ps']:+.2f} of "
                                                     f"{figure['allowed_ps']:.2f} ps" for figure in row[part])
                              for part in ("figures", "receiver", "waveform", "nldm"))
            print(f"{corner}/{flavour}/{base} {group} at {slew:g} ps, {load:g} fF, {model} "
                  f"({row['reader']['first']:.3f} and {row['reader']['second']:.3f} fF): {parts}", flush=True)
    Path(arguments.out).write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
