"""Each make target that simulates the core builds the logic and the core's netlist first."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATING = ["typ", "corners", "crossed", "cv", "model"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The project's tracked files, as in a fresh clone, with no build folder."""
    tree = tmp_path_factory.mktemp("clean")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, tree / name)
    assert not (tree / "build").exists()
    return tree


def first_line(lines, words):
    for index, line in enumerate(lines):
        if words in line:
            return index
    raise AssertionError(f"no line with '{words}'")


@pytest.mark.parametrize("target", SIMULATING)
def test_target_builds_before_it_simulates(clean_tree, target):
    result = subprocess.run(["make", "-n", "--no-print-directory", target], cwd=clean_tree,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    simulate = first_line(lines, "signoff sim")
    assert first_line(lines, "ngspice vlnggen") < simulate
    assert first_line(lines, "signoff extract layout/dco_core.toml") < simulate
    assert first_line(lines, "merge_fingers.py") < simulate


def test_check_sees_a_target_that_builds_nothing(clean_tree):
    result = subprocess.run(["make", "-n", "--no-print-directory", "datasheet"], cwd=clean_tree,
                            capture_output=True, text=True)
    with pytest.raises(AssertionError):
        first_line(result.stdout.splitlines(), "ngspice vlnggen")
