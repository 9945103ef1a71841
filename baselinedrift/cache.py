"""Run cache key and entries."""

from __future__ import annotations

import hashlib
import json
import os
import subprocess
import tempfile
from pathlib import Path
from typing import TYPE_CHECKING

from .errors import SpiceError

if TYPE_CHECKING:
    from .spice import Job


class CacheError(SpiceError):
    pass


# Cache key

def ngspice_version() -> str:
    try:
        run = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CacheError(f"ngspice --version failed: {error}") from None
    for line in run.stdout.splitlines():
        if "ngspice" in line:
            return line.strip("* \t")
    raise CacheError(f"ngspice --version names no ngspice (exit {run.returncode})")


def file_digest(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise CacheError(f"cannot hash {path}: {error}") from None


def canonical(value) -> str:
    try:
        return json.dumps(value, sort_keys=True, separators=(",", ":"), allow_nan=False)
    except (TypeError, ValueError) as error:
        raise CacheError(f"not a JSON value: {error}") from None


def definition_digest(definition: dict, sources: list[Path]) -> str:
    document = {
        "definition": definition,
        "sources": [[Path(source).name, file_digest(source)] for source in sources],
    }
    return hashlib.sha256(canonical(document).encode()).hexdigest()


def cache_key(deck: str, includes: list[Path], version: str, digest: str) -> str:
    document = {
        "deck": hashlib.sha256(deck.encode()).hexdigest(),
        "includes": [[Path(path).name, file_digest(path)] for path in includes],
        "version": version,
        "definition": digest,
    }
    return hashlib.sha256(canonical(document).encode()).hexdigest()


# Cache entries

def entry_path(cache_dir: Path, key: str) -> Path:
    return cache_dir / key[:2] / f"{key}.json"


def read_entry(path: Path, job: Job, key: str) -> dict[int, dict]:
    try:
        entry = json.loads(path.read_text())
        results = {int(index): value for index, value in entry["results"].items()}
        matches = entry["key"] == key
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise CacheError(f"{job.name}: garbled cache entry {path} ({error}); remove it to rerun") from None
    # the key covers the whole deck, so a job of another name with the same deck shares the entry
    if not matches or set(results) != {point.index for point in job.points}:
        raise CacheError(f"{job.name}: cache entry {path} holds another key or misses points; "
                         f"remove it to rerun")
    return results


def write_entry(path: Path, job: Job, key: str, results: dict[int, dict], log_tail: list[str]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {
        "job": job.name,
        "key": key,
        "results": {str(index): results[index] for index in sorted(results)},
        "log_tail": log_tail,
    }
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{key}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(entry, stream, indent=1)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
