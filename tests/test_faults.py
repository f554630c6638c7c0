"""Planted faults caught by the matching check."""

import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "refbias.toml"


def matching_faults():
    """The configuration's faults that the matching check must catch, with the cell and the property."""
    entries = tomllib.loads(CONFIG.read_text())["fault"]
    found = {}
    for entry in entries:
        command = entry.get("command", "")
        if "cliprim.matching" not in command:
            continue
        cells = re.findall(r"build/(\w+)", command)
        prop = re.fullmatch(r"fail (.+):", entry["says"])
        assert len(cells) == 1 and prop, entry
        found[entry["name"]] = (entry["patch"], cells[0], prop[1])
    return found


FAULT_LIST = matching_faults()


def test_every_fault_patch_is_listed():
    listed = {Path(entry["patch"]).stem for entry in tomllib.loads(CONFIG.read_text())["fault"] if "patch" in entry}
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(listed)


@pytest.mark.parametrize("name", sorted(FAULT_LIST))
def test_patch_is_marked_as_a_deliberate_bug(name):
    first = (ROOT / FAULT_LIST[name][0]).read_text().splitlines()[0]
    assert "Deliberate test bug" in first


@pytest.mark.parametrize("patch_file", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_applies_at_its_exact_lines(patch_file):
    with open(FAULTS / patch_file) as patch:
        tried = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "--force"], cwd=ROOT, stdin=patch,
                               capture_output=True, text=True)
    assert tried.returncode == 0, tried.stdout + tried.stderr
    assert not re.search(r"offset|fuzz", tried.stdout, re.I), tried.stdout


@pytest.mark.parametrize("name", sorted(FAULT_LIST))
def test_matching_catches_fault(tmp_path, name):
    patch_file, cell, prop = FAULT_LIST[name]

    # Copy the package and plant the fault in the copy
    shutil.copytree(ROOT / "cliprim", tmp_path / "cliprim", ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / patch_file) as patch:
        planted = subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch,
                                 capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr

    # Build the faulty cell and check it
    print(f"building {cell} with {name}")
    built = subprocess.run([sys.executable, "-m", "cliprim.build", "--out", "build", cell], cwd=tmp_path,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    checked = subprocess.run([sys.executable, "-m", "cliprim.matching", f"build/{cell}"], cwd=tmp_path,
                             capture_output=True, text=True)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert any(line.startswith(f"  fail {prop}:") for line in checked.stdout.splitlines()), checked.stdout
