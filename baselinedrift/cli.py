"""Command line: characterise, merge, and our own checks."""

import argparse
import dataclasses
import shutil
import sys
from pathlib import Path

from . import (bench, chain as chains, characterise as flow, checks, compare, config as configs, findings,
               kit as kits, liberty, limits, mapping, playback, proof, report)
from .errors import BaselinedriftError


def select_corners(config, corners: str | None) -> None:
    """Narrows the configuration to a comma-separated subset of its corners."""
    if corners:
        chosen = corners.split(",")
        unknown = [corner for corner in chosen if corner not in config.corners]
        if unknown:
            raise configs.ConfigError(f"{config.source} does not list the corners {', '.join(unknown)}")
        config.corners = chosen


def characterise(arguments) -> int:
    config = configs.load(arguments.config)
    select_corners(config, arguments.corners)
    kit = kits.Kit.from_environment()
    formats = arguments.formats.split(",")
    if "liberty" in formats:
        # a whole characterisation starts without the grid lines an earlier playback added
        for corner in config.corners:
            shutil.rmtree(config.build_dir / "grid" / corner, ignore_errors=True)
    summaries = flow.run(config, kit, formats=formats)
    for summary in summaries:
        state = "written" if summary["passed"] else "left out, its tables miss the check-point bound"
        print(f"{summary['corner']}/{summary['flavour']}/{summary['cell']}: {state} ({', '.join(formats)})")
    return 0


def listed(config, corner: str, flavour: str):
    """The configuration, which must list the corner and the flavour."""
    if corner not in config.corners or flavour not in config.flavours:
        raise configs.ConfigError(f"{config.source} does not list corner {corner} with flavour {flavour}")
    return config


def merge(arguments) -> int:
    config = listed(configs.load(arguments.config), arguments.corner, arguments.flavour)
    pending = checks.read_pending(Path(arguments.pending))
    paths = flow.written_cells(config, arguments.corner, arguments.flavour, pending)
    if not paths:
        print("merge: no configured cell passed its checks", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.merge(paths, out, arguments.name)
    print(f"merged {len(paths)} cells into {out}")
    return 0


def merge_ecsm(arguments) -> int:
    """The ECSM files of the cells that passed, without the waveform sets of groups that missed playback."""
    config = listed(configs.load(arguments.config), arguments.corner, arguments.flavour)
    pending = checks.read_pending(Path(arguments.pending))
    cells = flow.written_cells(config, arguments.corner, arguments.flavour, pending)
    if not cells:
        print("merge-ecsm: no configured cell passed its checks", file=sys.stderr)
        return 1
    paths = [flow.ecsm_path(config, arguments.corner, arguments.flavour, path.stem) for path in cells]
    edit, left = playback.leave_out_missed(config, arguments.corner, arguments.flavour, [path.stem for path in paths],
                                           pending)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    liberty.merge(paths, out, arguments.name, edit)
    print(f"merged {len(paths)} ECSM cells into {out}; {left} waveform sets left out, by a playback miss or a "
          "pending row")
    return 0


def play(arguments) -> int:
    config = configs.load(arguments.config)
    select_corners(config, arguments.corners)
    pending = checks.read_pending(Path(arguments.pending))
    # only the recording run of a build refines the grid; the verdict judges what was built
    summaries = playback.run(config, kits.Kit.from_environment(), refine=arguments.record)
    if arguments.record:
        print(f"playback: results of {len(summaries)} cells recorded, ahead of the merge; the verdict comes from "
              "the same command without --record")
        return 0
    return 0 if playback.verdict(config, summaries, pending) else 1


def chain(arguments) -> int:
    chosen = chains.selected(arguments.cell, arguments.pin, arguments.tie)
    config = configs.load(arguments.config)
    select_corners(config, arguments.corners)
    libs = Path(arguments.libs) if arguments.libs else config.build_dir / "lib"
    rows = chains.run(config, kits.Kit.from_environment(), libs, chosen)
    out = Path(arguments.out) if arguments.out else config.build_dir / "chain" / "chain.json"
    chains.write(rows, out)
    failed = [row for row in rows if not row["passed"]]
    counts = ", ".join(f"{number} {noun}{'' if number == 1 else 's'}" for number, noun in (
        (len(chosen), "chain"), (len(config.corners), "corner"), (len(config.flavours), "flavour")))
    print(f"chain: {len(rows) - len(failed)} of {len(rows)} within {limits.PATH_PERCENT:g}% of ngspice "
          f"({counts}); wrote {out}")
    return 1 if failed else 0


def check_points(arguments) -> int:
    config = configs.load(arguments.config)
    return checks.check_points(config, Path(arguments.pending))


def pending_guard(arguments) -> int:
    return checks.pending_guard(Path(arguments.pending))


def map_adder(arguments) -> int:
    return mapping.main(Path(arguments.lib), Path(arguments.work))


def write_report(arguments) -> int:
    config = configs.load(arguments.config)
    text = report.first_cells(config, Path(arguments.signoff), arguments.command, arguments.note,
                              arguments.run_commit)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


def library_reports(arguments) -> int:
    config = configs.load(arguments.config)
    config.corners = arguments.corners.split(",")
    kit = kits.Kit.from_environment()
    reports = Path(arguments.reports)
    reports.mkdir(parents=True, exist_ok=True)
    # an earlier build of the same library, to set the tables and their cost beside
    sections = {"kit-accuracy.md": [], "arcs.md": [], "performance.md": []}
    if arguments.before:
        [(label, folder)] = labelled([arguments.before], "--before")
        before = dataclasses.replace(config, build_dir=folder)
        after = f"`{arguments.command}`" + (f" at {arguments.run_commit}" if arguments.run_commit else "")
        for name, parts in (("kit-accuracy.md", (compare.kit_medians, compare.check_points)),
                            ("arcs.md", (compare.table_changes, compare.ecsm_changes)),
                            ("performance.md", (compare.run_cost,))):
            for part in parts:
                sections[name] += part(before, config, label, after)

    # the kit's tables, and so the kit accuracy and the arcs against them, are those of the fresh corners
    fresh = dataclasses.replace(config, corners=[corner for corner in config.corners
                                                 if configs.corner_age(corner) is None])
    if not fresh.corners:
        raise configs.ConfigError(f"--corners {arguments.corners} names no fresh corner for the kit accuracy")
    kit_text = report.kit_accuracy(fresh, Path(arguments.signoff), arguments.command, arguments.run_commit)
    arcs_text = report.arc_report(fresh, arguments.command, arguments.run_commit)
    rows = bench.grid_corners(config, kit, ["INVx1", "BUFx8", "XOR2xp5", "AOI222xp33"], "tt", "R")
    performance_text = report.performance(config, rows, config.cache_dir, arguments.command, arguments.note,
                                          arguments.run_commit, [Path(folder) for folder in arguments.timing])
    for name, text in (("kit-accuracy.md", kit_text), ("arcs.md", arcs_text), ("performance.md", performance_text)):
        (reports / name).write_text("\n".join([text.rstrip("\n"), ""] + sections[name]))
    pending = checks.read_pending(Path(arguments.pending))
    written = sample_files(config, Path(arguments.samples), pending, arguments.run_commit, "library-reports")
    print(f"wrote {reports}/kit-accuracy.md, arcs.md, performance.md and {len(written)} samples")
    return 0


def sample_files(config, folder: Path, pending: dict[str, str], run_commit: str | None, generator: str) -> list[Path]:
    """The small NLDM sample of three R cells and the ECSM sample of INVx1, per corner."""
    written = report.samples(config, ["INVx1", "NAND2xp5", "XOR2xp5"], "R", folder, pending, run_commit,
                             generator=generator)
    return written + report.samples(config, ["INVx1"], "R", folder, pending, run_commit, "ecsm", generator)


def write_samples(arguments) -> int:
    config = configs.load(arguments.config)
    config.corners = arguments.corners.split(",")
    pending = checks.read_pending(Path(arguments.pending))
    written = sample_files(config, Path(arguments.samples), pending, arguments.run_commit, "samples")
    print(f"wrote {len(written)} samples")
    return 0


def labelled(entries: list[str], option: str) -> list[tuple[str, Path]]:
    """LABEL=PATH options as (label, path) pairs."""
    pairs = []
    for entry in entries:
        label, _, path = entry.partition("=")
        if not label or not path:
            raise configs.ConfigError(f"{option} {entry!r} is not LABEL=PATH")
        pairs.append((label, Path(path)))
    return pairs


def capacitance_report(arguments) -> int:
    config = configs.load(arguments.config)
    select_corners(config, arguments.corners)
    receiver_corners = arguments.receiver_corners.split(",") if arguments.receiver_corners else None
    text = report.capacitance_report(config, kits.Kit.from_environment(), labelled(arguments.chain, "--chain"),
                                     arguments.command, arguments.run_commit, labelled(arguments.sweep, "--sweep"),
                                     receiver_corners)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


def ecsm_report(arguments) -> int:
    if not arguments.part or len(arguments.command) != len(arguments.part) \
            or len(arguments.run_commit) not in (0, len(arguments.part)):
        raise configs.ConfigError("give one --command for each --part, and one --run-commit or none for each --part")
    commits = arguments.run_commit or [None] * len(arguments.part)
    corners = {label: str(value) for label, value in labelled(arguments.part_corners, "--part-corners")}
    parts = []
    for (label, path), command, run_commit in zip(labelled(arguments.part, "--part"), arguments.command, commits):
        config = configs.load(path)
        select_corners(config, corners.pop(label, None))
        parts.append((label, playback.load_results(config), command, run_commit))
    if corners:
        raise configs.ConfigError(f"--part-corners names {', '.join(corners)}, which is no --part")
    Path(arguments.out).write_text(report.ecsm_report(parts, arguments.note))
    print(f"wrote {arguments.out}")
    return 0


def write_netlists(arguments) -> int:
    config = configs.load(arguments.config)
    written = flow.write_netlists(config, kits.Kit.from_environment())
    print(f"wrote {len(written)} netlists under {config.netlist_dir}")
    return 0


def shift_proof(arguments) -> int:
    config = configs.load(arguments.config)
    kit = kits.Kit.from_environment()
    largest = configs.shift_mv(config, max(config.stress_years)) * 1e-3
    headers = {}
    passed = True
    for corner in config.corners:
        base_corner, years = configs.base_corner(corner), configs.corner_age(corner)
        if base_corner not in headers:
            headers[base_corner] = kits.shipped(kit, config.flavours[0], base_corner, config.cells[:1]).header
        header = headers[base_corner]
        requested = None if years is None else configs.shift_mv(config, years) * 1e-3
        netlists = [config.netlist_dir / corner / f"{kits.full_name(base, flavour)}.sp"
                    for flavour in config.flavours for base in config.cells]
        passed &= proof.prove(corner, netlists, kit.model_card(base_corner), kit.osdi(), header.nom_voltage,
                              header.nom_temperature, requested, largest,
                              config.build_dir / "proof" / f"{corner}.txt", config.cache_dir, config.worker_count())
    print(f"shift proof: {'pass' if passed else 'FAIL'} at {', '.join(config.corners)}")
    return 0 if passed else 1


def ageing_report(arguments) -> int:
    config = configs.load(arguments.config)
    Path(arguments.out).write_text(report.ageing_report(config, arguments.command, arguments.run_commit))
    print(f"wrote {arguments.out}")
    return 0


def write_findings(arguments) -> int:
    config = configs.load(arguments.config)
    pending = checks.read_pending(Path(arguments.pending))
    found = findings.collect(config, kits.Kit.from_environment(), pending)
    out = Path(arguments.out) if arguments.out else config.build_dir / "findings" / "findings.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    header = [f"baselinedrift findings of {config.source}: the kit's delay tables with a flat guard-band of "
              f"{config.guard_band_percent:g}% against our aged delays",
              f"written by python3 -m baselinedrift.cli findings --config {arguments.config} at commit "
              f"{report.commit()}"]
    out.write_text(findings.text(found, header))
    plots = findings.plots(found, out.parent)
    for row in findings.summaries(found):
        smallest = "n/a" if row.smallest_percent is None else f"{row.smallest_percent:+.2f}%"
        print(f"findings {row.corner}/{row.flavour}: {row.uncovered} of {row.arcs} arcs and edges not covered at "
              f"{config.guard_band_percent:g}%, smallest covering guard-band {smallest} ({row.set_by or 'n/a'}), "
              f"{row.apart} uncovered points under 1 ps")
    print(f"wrote {out} and {len(plots)} histograms")
    return 0


def findings_report(arguments) -> int:
    config = configs.load(arguments.config)
    pending = checks.read_pending(Path(arguments.pending))
    found = findings.collect(config, kits.Kit.from_environment(), pending)
    heading = report.heading("Findings: the kit's tables with a flat guard-band against the aged library",
                             arguments.command, None, "findings-report", arguments.run_commit)
    if arguments.note:
        heading += [arguments.note, ""]
    Path(arguments.out).write_text(findings.report(found, heading))
    print(f"wrote {arguments.out}")
    return 0


def proof_report(arguments) -> int:
    config = configs.load(arguments.config)
    Path(arguments.out).write_text(report.proof_report(config, arguments.command, arguments.run_commit))
    print(f"wrote {arguments.out}")
    return 0


def run_options(command, config: str, run: str) -> None:
    """The options every report takes: its configuration and the run it reports on."""
    command.add_argument("--config", default=config)
    command.add_argument("--command", default=run, help="the command of the run")
    command.add_argument("--run-commit", help="the commit or commits whose code made the run")


def merge_options(command) -> None:
    command.add_argument("--config", default="config/default.toml")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--corner", required=True)
    command.add_argument("--flavour", required=True)
    command.add_argument("--name", required=True)
    command.add_argument("--out", required=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="baselinedrift")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("characterise", help="characterise the configured cells")
    command.add_argument("--config", default="config/default.toml")
    command.add_argument("--corners", help="comma-separated subset of the configured corners")
    command.add_argument("--formats", default=",".join(flow.FORMATS),
                         help="the per-cell files to write: liberty, ecsm or both (default), comma-separated")
    command.set_defaults(run=characterise)

    command = commands.add_parser("merge", help="merge the per-cell libraries of the configured cells that passed")
    merge_options(command)
    command.set_defaults(run=merge)

    command = commands.add_parser("merge-ecsm", help="merge the ECSM files of the cells that passed, leaving out "
                                  "the waveform sets that missed playback")
    merge_options(command)
    command.set_defaults(run=merge_ecsm)

    command = commands.add_parser("playback", help="ECSM playback against the real driver, at three off-grid points "
                                  "of every timing group and edge and the state-change cells of default arcs")
    command.add_argument("--config", default="config/default.toml")
    command.add_argument("--corners", help="comma-separated subset of the configured corners")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--record", action="store_true",
                         help="refine the grid where a state-change cell misses, and exit 0 once every group "
                              "has run, whatever its figures, so that Make merges the ECSM files without the "
                              "groups that missed")
    command.set_defaults(run=play)

    command = commands.add_parser("check-points", help="table check points against direct simulation")
    command.add_argument("--config", default="config/default.toml")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=check_points)

    command = commands.add_parser("chain", help="OpenSTA on 7-stage chains against ngspice at every corner: INVx1, "
                                  "NAND2xp5 through B (A high) and NOR3x1 through A (B and C low), or the one chain "
                                  "that --cell, --pin and --tie name")
    command.add_argument("--config", default="config/default.toml")
    command.add_argument("--corners", help="comma-separated subset of the configured corners")
    command.add_argument("--cell", help="the cell of one chain, by its base name (for example NAND2xp5)")
    command.add_argument("--pin", help="the input the chain runs through")
    command.add_argument("--tie", action="append", default=[],
                         help="PIN=0 or PIN=1, a side input tied low or high, once for each side input")
    command.add_argument("--libs", help="the folder of merged libraries by corner (default: the build's lib)")
    command.add_argument("--out", help="the results as JSON (default: chain/chain.json in the build)")
    command.set_defaults(run=chain)

    command = commands.add_parser("pending-guard", help="fail when an accuracy check stands on the list")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=pending_guard)

    command = commands.add_parser("map", help="map a 4-bit adder with one library")
    command.add_argument("--lib", required=True)
    command.add_argument("--work", default="build/map")
    command.set_defaults(run=map_adder)

    command = commands.add_parser("report", help="write the first-cells report of a finished run")
    run_options(command, "config/sample.toml", "make test")
    command.add_argument("--signoff", default="build/signoff/baselinedrift/report.json")
    command.add_argument("--out", default="reports/first-cells.md")
    command.add_argument("--note", default="", help="a sentence on the conditions of the run")
    command.set_defaults(run=write_report)

    command = commands.add_parser("library-reports", help="write the whole-library reports and samples")
    run_options(command, "config/default.toml", "make library")
    command.add_argument("--signoff", default="build/signoff/library/report.json")
    command.add_argument("--reports", default="reports")
    command.add_argument("--samples", default="samples")
    command.add_argument("--corners", default="tt,ff,ss", help="the library corners that were run")
    command.add_argument("--note", default="", help="a sentence on the conditions of the run")
    command.add_argument("--before", help="LABEL=BUILD of an earlier build of the same library to compare with")
    command.add_argument("--timing", action="append", default=[],
                         help="a folder of run-<corner>.json files to take each corner's first simulated arc and "
                              "receiver decks from, searched in order (default: the build)")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=library_reports)

    command = commands.add_parser("capacitance-report", help="write the pin capacitance report of a finished run")
    run_options(command, "config/default.toml", "make library")
    command.add_argument("--corners", default="tt,ff,ss", help="the library corners that were run")
    command.add_argument("--chain", action="append", default=[], help="LABEL=PATH of a chain run's JSON")
    command.add_argument("--sweep", action="append", default=[], help="LABEL=PATH of scripts/capacitance_slew.py's JSON")
    command.add_argument("--receiver-corners", help="the library corners of the receiver model's tables, "
                                                    "comma-separated (default: --corners)")
    command.add_argument("--out", default="reports/capacitance.md")
    command.set_defaults(run=capacitance_report)

    command = commands.add_parser("ecsm-report", help="write the ECSM playback report of finished runs")
    command.add_argument("--part", action="append", default=[], help="LABEL=CONFIG of one run's section")
    command.add_argument("--part-corners", action="append", default=[],
                         help="LABEL=CORNERS, the comma-separated corners of a part's run (default: its configuration's)")
    command.add_argument("--command", action="append", default=[], help="the command of each part's run")
    command.add_argument("--run-commit", action="append", default=[], help="the commit of each part's run")
    command.add_argument("--out", default="reports/ecsm.md")
    command.add_argument("--note", default="", help="a paragraph on the runs and what they found")
    command.set_defaults(run=ecsm_report)

    command = commands.add_parser("netlists", help="write the per-corner netlists only")
    command.add_argument("--config", default="config/default.toml")
    command.set_defaults(run=write_netlists)

    command = commands.add_parser("proof", help="model names and Id-Vgs offsets of the built netlists")
    command.add_argument("--config", default="config/default.toml")
    command.set_defaults(run=shift_proof)

    command = commands.add_parser("ageing-report", help="write the aged delay increase of a finished run")
    run_options(command, "config/default.toml", "make library")
    command.add_argument("--out", default="reports/ageing.md")
    command.set_defaults(run=ageing_report)

    command = commands.add_parser("findings", help="the kit's tables with the guard-band against our aged delays, "
                                  "per arc and output edge, with histograms")
    command.add_argument("--config", default="config/default.toml")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--out", help="the findings file (default: findings/findings.txt in the build)")
    command.set_defaults(run=write_findings)

    command = commands.add_parser("findings-report", help="write the findings report of a finished run")
    run_options(command, "config/default.toml", "make library")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--out", default="reports/findings.md")
    command.add_argument("--note", default="", help="a paragraph on the runs")
    command.set_defaults(run=findings_report)

    command = commands.add_parser("samples", help="write the small NLDM and ECSM samples of some library corners")
    run_options(command, "config/default.toml", "make library")
    command.add_argument("--corners", required=True, help="the library corners to sample, comma-separated")
    command.add_argument("--samples", default="samples")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=write_samples)

    command = commands.add_parser("proof-report", help="write the shift proof verdicts of a finished run")
    run_options(command, "config/default.toml", "make proof")
    command.add_argument("--out", default="reports/proof.md")
    command.set_defaults(run=proof_report)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except BaselinedriftError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
