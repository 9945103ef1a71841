"""Our own checks on what characterisation wrote, and the pending list."""

import json
from pathlib import Path

from . import characterise, kit as kits, leftout, liberty, limits
from .config import Config
from .errors import BaselinedriftError

# rows that would excuse a missed accuracy figure, which must never be pending
SIGNOFF_ACCURACY = ("arcs", "reference")
OWN_ACCURACY = ("check-points", "kit-median", "playback", "ring-ratio", "ring-drift", "ring-period",
                "mapped-path", "chain", "capacitance", "receiver-model")


class CheckError(BaselinedriftError):
    pass


def read_pending(path: Path) -> dict[str, str]:
    try:
        text = path.read_text()
    except OSError:
        raise CheckError(f"{path}: the pending list cannot be read") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise CheckError(f"{path}:{number}: row {parts[0]!r} has no reason")
        if ":" not in parts[0]:
            raise CheckError(f"{path}:{number}: {parts[0]!r} is not a key of the form NAME:CHECK[:ITEM]")
        if parts[0] in rows:
            raise CheckError(f"{path}:{number}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    found = []
    for key in rows:
        fields = key.split(":")
        if fields[0] == "baselinedrift-own":
            if len(fields) >= 3 and fields[1] == "check" and fields[2] in OWN_ACCURACY:
                found.append(key)
        elif len(fields) >= 2 and fields[1] in SIGNOFF_ACCURACY:
            found.append(key)
    return found


def pending_guard(path: Path) -> int:
    rows = read_pending(path)
    for key, reason in rows.items():
        print(f"pending {key}: {reason}")
    accuracy = accuracy_rows(rows)
    for key in accuracy:
        print(f"FAIL {key} is an accuracy check, which may not stand on the pending list")
    print(f"{len(rows)} pending rows, {len(accuracy)} of them accuracy checks")
    return 1 if accuracy else 0


def load_summary(path: Path) -> dict:
    try:
        summary = json.loads(path.read_text())
    except OSError:
        raise CheckError(f"{path}: no check-point results (was the cell characterised?)") from None
    except ValueError as error:
        raise CheckError(f"{path}: garbled check-point results ({error})") from None
    for key in ("cell", "passed", "tables", "classes"):
        if key not in summary:
            raise CheckError(f"{path}: check-point results lack {key!r}")
    for entry in summary["tables"]:
        for key in ("arc", "table", "class", "points", "failed", "error_ps", "allowed_ps", "slew", "load"):
            if key not in entry:
                raise CheckError(f"{path}: a table entry lacks {key!r}")
    if not summary["tables"]:
        raise CheckError(f"{path}: check-point results hold no table")
    return summary


def describe(entry: dict) -> str:
    percent = "n/a" if entry.get("error_pct") is None else f"{entry['error_pct']:+.2f}%"
    return (f"{entry['error_ps']:+.3f} ps ({percent}) at slew {entry['slew']:.4g} ps, load {entry['load']:.4g} fF, "
            f"allowed {entry['allowed_ps']:.3f} ps")


def worst_entry(entries: list[dict]) -> dict:
    if not entries:
        raise CheckError("no check-point result to judge")
    best = entries[0]
    for entry in entries[1:]:
        if abs(entry["error_ps"]) / entry["allowed_ps"] > abs(best["error_ps"]) / best["allowed_ps"]:
            best = entry
    return best


def describe_receiver(check: dict) -> str:
    return (f"{check['where']} pin {check['pin']} {check['edge']} part {check['part'] + 1} at {check['slew']:.4g} ps, "
            f"{check['written']:.4f} fF interpolated against {check['simulated']:.4f} fF, "
            f"{check['error_pct']:+.2f}% (allowed {limits.RECEIVER_PERCENT:g}%)")


def receiver_model(summary: dict, where: str, found: list[dict]) -> int:
    """The ECSM receiver model of one cell against its check slews: a missing section or a check outside its
    bound fails. Adds the cell's checks to `found`."""
    try:
        model = summary["receiver"]
        checks = [dict(check, where=where) for check in model["checks"]]
        for check in checks:
            if check["passed"] is not (abs(check["error_pct"]) <= limits.RECEIVER_PERCENT):
                raise TypeError("a check's verdict disagrees with its error")
    except (KeyError, TypeError) as error:
        print(f"FAIL {where}: the check results hold no readable receiver model ({error})")
        return 1
    found += checks
    missed = [check for check in checks if not check["passed"]]
    for check in missed:
        print(f"FAIL {where}: the receiver model misses a check slew after {model.get('rounds')} rounds: "
              f"{describe_receiver(check)}")
    return len(missed)


def merged_cells(path: Path) -> set[str]:
    """The cells of a merged library; a missing or unreadable one fails."""
    if not path.is_file():
        raise CheckError(f"{path}: no merged library to find the written cells in")
    return {group.args[0] for group in liberty.read(path).all("cell")}


def check_points(config: Config, pending_path: Path) -> int:
    pending = read_pending(pending_path)
    failures = 0
    models = []
    receivers: list[dict] = []
    by_class: dict[str, list[dict]] = {}
    for corner in config.corners:
        for flavour in config.flavours:
            try:
                merged = merged_cells(characterise.merged_path(config, corner, flavour, "liberty"))
            except BaselinedriftError as error:
                print(f"FAIL {corner}/{flavour}: {error}")
                failures += 1
                continue
            for base in config.cells:
                cell = kits.full_name(base, flavour)
                where = f"{corner}/{flavour}/{cell}"
                path = config.build_dir / "checks" / corner / flavour / f"{cell}.json"
                try:
                    summary = load_summary(path)
                except CheckError as error:
                    print(f"FAIL {where}: {error}")
                    failures += 1
                    continue
                passed = all(entry["failed"] == 0 for entry in summary["tables"])
                for entry in summary["tables"]:
                    verdict = "pass" if entry["failed"] == 0 else f"FAIL {entry['failed']} of {entry['points']}"
                    print(f"{verdict} {where} {entry['arc']} {entry['table']}: worst {describe(entry)}")
                    by_class.setdefault(entry["class"], []).append(dict(entry, where=where))
                if passed != summary["passed"]:
                    print(f"FAIL {where}: the summary's verdict disagrees with its tables")
                    failures += 1
                failures += receiver_model(summary, where, receivers)
                missed = [entry for entry in summary["tables"] if entry["failed"]]
                chosen = worst_entry(missed) if missed else None
                error = (f"{chosen['arc']} {chosen['table']} {describe(chosen)}" if chosen
                         else "every table within its bound")
                models.append(leftout.Model("check-points", corner, flavour, cell, None, not passed,
                                            cell in merged, error))
    failures += leftout.judge(config, pending, "check-points", models)

    for name in sorted(by_class):
        entry = worst_entry(by_class[name])
        print(f"worst {name}: {entry['where']} {entry['arc']} {entry['table']}, {describe(entry)}")
    if not by_class:
        print("FAIL no check-point result was read")
        failures += 1
    if receivers:
        worst = max(receivers, key=lambda check: abs(check["error_pct"]))
        print(f"worst receiver model check: {describe_receiver(worst)}")
    print(f"check points: {'FAIL' if failures else 'pass'}, {failures} problems")
    return 1 if failures else 0
