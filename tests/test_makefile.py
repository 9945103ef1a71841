import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ("build/characterised-tt", "build/sample/characterised")
CHARACTERISE = "python3 -m baselinedrift.cli characterise"


@pytest.fixture
def tree(tmp_path):
    """The Makefile and the package in a copy, every source an hour old and both targets half an hour old."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "baselinedrift", tmp_path / "baselinedrift", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "config", tmp_path / "config")
    hour_ago = time.time() - 3600
    for path in tmp_path.rglob("*"):
        os.utime(path, (hour_ago, hour_ago))
    for target in TARGETS:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / target).touch()
        os.utime(tmp_path / target, (hour_ago + 1800, hour_ago + 1800))
    return tmp_path


def planned(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", TARGETS)
def test_untouched_sources_leave_the_target_up_to_date(tree, target):
    assert CHARACTERISE not in planned(tree, target)


@pytest.mark.parametrize("source", ["baselinedrift/liberty/writer.py", "baselinedrift/liberty/merging.py",
                                    "baselinedrift/decks/chain.tcl", "baselinedrift/decks/arc.sp",
                                    "baselinedrift/decks/__init__.py", "baselinedrift/measure.py"])
@pytest.mark.parametrize("target", TARGETS)
def test_a_touched_source_remakes_the_target(tree, target, source):
    assert (tree / source).is_file()
    os.utime(tree / source)
    assert CHARACTERISE in planned(tree, target)
