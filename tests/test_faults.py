"""The planted faults' patches against the tree they are planted in."""

import subprocess
import tomllib
from pathlib import Path

import pytest

FAULTS = tomllib.loads(Path("signoff/ldo.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_applies_to_the_tree(fault):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", fault["patch"]],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout, result.stdout


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault["name"])
def test_patch_says_it_is_a_deliberate_test_bug(fault):
    assert Path(fault["patch"]).read_text().startswith("Deliberate test bug:")


def test_a_patch_that_no_longer_fits_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(Path("tests/faults/pass_quarter_width.patch").read_text().replace("w_um = 1000.0", "w_um = 999.0"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(stale)], capture_output=True, text=True)
    assert result.returncode != 0
