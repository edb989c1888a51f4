"""Fixtures that several test files share."""

from pathlib import Path

import pytest

from urban_sizer import design, emit, schematic


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    """xschem's netlist of the committed design point, rendered afresh."""
    folder = tmp_path_factory.mktemp("ldo")
    emit.render("ldo", design.load(Path("design/ldo.toml")), folder)
    return schematic.netlist(folder / "xschem" / "ldo.sch", folder / "ldo.spice")
