"""Renders a design point into schematics and a layout script, and builds from them."""

import os
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import schematic
from .design import DesignError

TEMPLATES = Path("templates")
CELLS = {"ldo": ["ldo_divider", "ldo_core", "ldo"]}
BUILD = Path("build")
LIBRARY = Path("layout/library")


def context(point: dict, design_path: str) -> dict:
    return {"design": point, "design_path": design_path, "design_point_file": design_path}


def render(block: str, point: dict, out: Path, design_path: str = "design/ldo.toml") -> list[Path]:
    written = schematic.render(CELLS[block], context(point, design_path), TEMPLATES / "xschem", out / "xschem")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES / "magic"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = environment.get_template(f"{block}.tcl.j2").render(**context(point, design_path))
    except jinja2.TemplateError as error:
        raise DesignError(f"layout template for {block}: {error}") from None
    script = out / "layout" / f"{block}.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(text)
    return written + [script]


def netlist(block: str) -> Path:
    out = BUILD / f"{block}.spice"
    schematic.netlist(Path("xschem") / f"{block}.sch", out)
    return out


def layout(block: str) -> Path:
    """Runs Magic in batch in build/, since its GDS writer fails into another folder."""
    if shutil.which("magic") is None:
        raise DesignError("magic is not on PATH")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = root / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    BUILD.mkdir(exist_ok=True)
    gds = BUILD / f"{block}.gds"
    if gds.exists():
        gds.unlink()
    script = Path("layout") / f"{block}.tcl"
    if not script.is_file():
        raise DesignError(f"{script} is missing; run `urban-sizer emit {block}`")
    environment = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2",
                       URBAN_SIZER_LAYOUT=str(LIBRARY.resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())],
                            cwd=BUILD, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (BUILD / f"{block}_magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
        raise DesignError(f"Magic did not write {gds}; see {BUILD / f'{block}_magic.out'}")
    return gds
