"""ngspice runs in their own folders, one thread each, with the kit's models."""

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
RUNS = Path("build/runs")


class SimulationError(Exception):
    pass


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {root}")
    return root


def corner_libraries(process: str, res: str = "typ", cap: str = "typ") -> str:
    return "\n".join([
        f".lib cornerMOShv.lib mos_{process}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{res}",
        f".lib cornerCAP.lib cap_{cap}",
    ])


def parse_figures(text: str) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run(name: str, deck: str, expect: list[str] | None = None) -> dict[str, float]:
    """Runs one deck in build/runs/NAME and returns the figures it printed."""
    return run_in_folder(name, deck, expect)[0]


def run_in_folder(name: str, deck: str, expect: list[str] | None = None) -> tuple[dict[str, float], Path]:
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    root = pdk_root()
    shutil.copy(root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode})")
    figures = parse_figures(result.stdout)
    missing = [key for key in (expect or []) if key not in figures]
    if missing:
        raise SimulationError(f"ngspice in {folder} printed no {', '.join(missing)}")
    return figures, folder


def run_many(jobs: list[tuple[str, str, list[str]]], workers: int | None = None) -> list[dict[str, float]]:
    workers = workers or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, name, deck, expect) for name, deck, expect in jobs]
        return [future.result() for future in futures]
