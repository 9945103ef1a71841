"""OpenSTA's INVx1 chain error against the input slew of the capacitance decks.

Each slew's INVx1 capacitance replaces the library's own in a copy, which OpenSTA times against the ngspice
delays of an earlier chain run. For example:

    python3 scripts/capacitance_slew.py --corners tt,ff --libs build/lib --chain build/chain/chain.json \
        --out build/chain/slews.json
"""

import argparse
import copy
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from baselinedrift import capacitance, chain, characterise, config as configs, kit as kits, spice  # noqa: E402


def with_capacitance(text: str, cell: str, rise: float, fall: float) -> str:
    """The library text with the input pin capacitances of one single-input cell replaced."""
    start = text.index(f"cell ({cell})")
    end = text.index("timing ()", start)
    part = re.sub(r"(\n\s*)capacitance : [-+\d.eE]+;", rf"\g<1>capacitance : {max(rise, fall):.7g};", text[start:end])
    part = re.sub(r"rise_capacitance : [-+\d.eE]+;", f"rise_capacitance : {rise:.7g};", part)
    part = re.sub(r"fall_capacitance : [-+\d.eE]+;", f"fall_capacitance : {fall:.7g};", part)
    return text[:start] + part + text[end:]


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="config/default.toml")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--libs", required=True)
    parser.add_argument("--chain", required=True, help="the JSON of a chain run on the same libraries")
    parser.add_argument("--slews", default="1,2.5,5")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    config = configs.load(arguments.config)
    config.corners = arguments.corners.split(",")
    config.cells = [chain.CELL]
    slews = [float(value) for value in arguments.slews.split(",")]
    # the INVx1 rows only, since a chain run times the NAND2xp5 and NOR3x1 chains too
    simulated = {(row["corner"], row["flavour"]): row["ngspice"]
                 for row in json.loads(Path(arguments.chain).read_text())
                 if row["cell"].startswith(chain.CELL + "_") and row.get("pin", "A") == "A"}

    plans = characterise.plan(config, kits.Kit.from_environment())
    characterise.run_logic(plans, config, characterise.digest(config, plans), report=lambda line: None)
    jobs = {}
    for item in plans:
        for slew in slews:
            jobs[(item.key, slew)] = capacitance.job(f"slews/{item.key}/{slew:g}", item.setting, item.cell,
                                                     item.netlist, item.ports, item.states[0], item.references,
                                                     slew, item.index_2[0])
    key = characterise.digest(config, plans, "capacitance")
    results = spice.run_jobs(list(jobs.values()), workers=config.worker_count(), cache_dir=config.cache_dir,
                             digest=key, settle_retries=config.settle_retries, report=lambda line: None)

    rows = []
    work = Path(arguments.out).parent / "slews"
    for item in plans:
        corner, flavour = item.setting.corner, item.setting.flavour
        library = chain.library_path(Path(arguments.libs), corner, flavour)
        text = library.read_text()
        for slew in slews:
            figures = {}
            for value in results[jobs[(item.key, slew)].name].values():
                figures.update(value)
            rise = figures[capacitance.CAPACITANCES["rise"]] * 1e15
            fall = figures[capacitance.CAPACITANCES["fall"]] * 1e15
            folder = work / corner / flavour / f"{slew:g}"
            folder.mkdir(parents=True, exist_ok=True)
            copied = folder / library.name
            copied.write_text(with_capacitance(text, item.cell, rise, fall))
            timed = chain.run_sta(copied, item.cell, item.ports.inputs, item.ports.outputs, folder)
            errors = {edge: chain.compare(edge, getattr(timed, f"{edge}_launched"),
                                          simulated[(corner, flavour)][f"{edge}_launched"]).error_pct
                      for edge in chain.EDGES}
            rows.append({"corner": corner, "flavour": flavour, "slew": slew, "rise_capacitance": rise,
                         "fall_capacitance": fall, "rise_launched_pct": errors["rise"],
                         "fall_launched_pct": errors["fall"]})
            print(f"{corner} {flavour} {slew:g} ps: {rise:.4f}/{fall:.4f} fF, chain {errors['rise']:+.2f}% "
                  f"{errors['fall']:+.2f}%")
    Path(arguments.out).write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
