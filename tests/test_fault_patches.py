"""The planted faults of signoff/*.toml are patches on the current sources.

A patch that no longer applies makes its fault run fail instead of planting the
bug, so each one is checked here against the tree with a dry run of patch.
"""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch):
    run = subprocess.run(
        ["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "offset" not in run.stdout and "fuzz" not in run.stdout, run.stdout
