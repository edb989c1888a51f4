"""Fixtures that several test files share."""

import shutil
import subprocess
from pathlib import Path

import pytest

from urban_sizer import design, emit, schematic


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    """xschem's netlist of the committed design point, rendered afresh."""
    folder = tmp_path_factory.mktemp("ldo")
    emit.render("ldo", design.load(Path("design/ldo.toml")), folder)
    return schematic.netlist(folder / "xschem" / "ldo.sch", folder / "ldo.spice")


@pytest.fixture(scope="session")
def extracted(tmp_path_factory) -> Path:
    """A fresh signoff extraction of build/ldo.gds, drawn anew from the committed views first."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    # The extraction reads build/ and compares the layout with the schematic netlist, so both are drawn
    # from the committed schematic and layout script rather than taken from an earlier build.
    emit.netlist("ldo")
    emit.layout("ldo")

    folder = tmp_path_factory.mktemp("extracted")
    result = subprocess.run(["signoff", "extract", "signoff/ldo.toml", "--to", str(folder),
                             "--out", str(folder / "signoff")], capture_output=True, text=True)
    (folder / "extract.out").write_text(result.stdout + result.stderr)
    extraction = folder / "ldo.spice"
    if result.returncode != 0 or not extraction.is_file():
        pytest.fail(f"signoff extract failed (exit {result.returncode}); see {folder / 'extract.out'}")
    return extraction
