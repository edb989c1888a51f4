"""Sign-off bench decks run on a schematic netlist at one corner, for studies and tests."""

import re
from pathlib import Path

from . import sim
from .limits import Corner

BENCHES = Path("benches")
INCLUDE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE)


def resolve_includes(lines: list[str], folder: Path, inline: bool = False) -> list[str]:
    """Relative includes are read beside the bench, as ngspice and the sign-off read them. Inline writes
    each included file out in place, as the sign-off's decks do."""
    resolved = []
    for line in lines:
        match = INCLUDE.match(line.strip())
        if match:
            path = Path(match.group(2).strip("'\""))
            if not path.is_absolute():
                path = (folder / path).resolve()
            if not path.is_file():
                raise sim.SimulationError(f"{folder}: the bench includes {match.group(2)}, which is missing")
            if inline:
                resolved += resolve_includes(path.read_text().splitlines(), path.parent, inline)
                continue
            line = f"{match.group(1)}{path}"
        resolved.append(line)
    return resolved


def deck(bench: Path, netlist: Path, corner: Corner, params: dict | None = None, extra: list[str] | None = None,
         inline: bool = False) -> str:
    """The bench with the corner's models, temperature and parameters in front, and extra lines before .end."""
    if not bench.is_file():
        raise sim.SimulationError(f"{bench}: no such bench")
    if not netlist.is_file():
        raise sim.SimulationError(f"{netlist}: no such netlist")
    title, *body = resolve_includes(bench.read_text().splitlines(), bench.parent, inline)
    values = {"vdd": corner.vdd, **corner.params, **(params or {})}
    header = [
        title,
        sim.corner_libraries(corner.process, corner.res, corner.cap),
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        *(f".param {name}={value}" for name, value in values.items()),
    ]
    if extra:
        end = max(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
        body = body[:end] + extra + body[end:]
    return "\n".join(header + body) + "\n"


def run(name: str, bench: str, netlist: Path, corner: Corner, expect: list[str],
        params: dict | None = None, extra: list[str] | None = None) -> dict[str, float]:
    text = deck(BENCHES / f"{bench}.sp", netlist, corner, params, extra)
    return sim.run(f"{name}/{corner.name}", text, expect)
