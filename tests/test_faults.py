"""Planted faults caught by the matching check."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CELL = "pnp_array_W3p40L3p40"

EXPECTED = {
    "pnp_ratio_1to4": "ratio",
    "pnp_centre_moved": "centroid",
    "pnp_dummies_removed": "dummy count",
    "pnp_ring_deleted": "ring",
}


def test_every_fault_patch_is_listed():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_patch_is_marked_as_a_deliberate_bug(name):
    first = (FAULTS / f"{name}.patch").read_text().splitlines()[0]
    assert "Deliberate test bug" in first


@pytest.mark.parametrize("name, prop", sorted(EXPECTED.items()))
def test_matching_catches_fault(tmp_path, name, prop):
    # Copy the package and plant the fault in the copy
    shutil.copytree(ROOT / "cliprim", tmp_path / "cliprim", ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULTS / f"{name}.patch") as patch:
        planted = subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch,
                                 capture_output=True, text=True)
    assert planted.returncode == 0, planted.stdout + planted.stderr

    # Build the faulty cell and check it
    print(f"building {CELL} with {name}")
    built = subprocess.run([sys.executable, "-m", "cliprim.build", "--out", "build", CELL], cwd=tmp_path,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    checked = subprocess.run([sys.executable, "-m", "cliprim.matching", f"build/{CELL}"], cwd=tmp_path,
                             capture_output=True, text=True)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert any(line.startswith(f"  fail {prop}:") for line in checked.stdout.splitlines()), checked.stdout
