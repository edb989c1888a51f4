"""Design points: nested tables of numbers and words, kept as TOML."""

import math
import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise DesignError(f"cannot store the number {value}")
        value = float(value)
        return repr(round(value, 6)) if abs(value) >= 1e-3 or value == 0 else f"{value:.6g}"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise DesignError(f"cannot store {value!r}")


def dumps(point: dict, header: str) -> str:
    lines = [f"# {line}" for line in header.splitlines()] + [""]

    def table(prefix: str, data: dict) -> None:
        scalars = {key: value for key, value in data.items() if not isinstance(value, dict)}
        if scalars:
            if prefix:
                lines.append(f"[{prefix}]")
            for key, value in scalars.items():
                lines.append(f"{key} = {_value(value)}")
            lines.append("")
        for key, value in data.items():
            if isinstance(value, dict):
                table(f"{prefix}.{key}" if prefix else key, value)

    table("", point)
    return "\n".join(lines).rstrip() + "\n"


def write(point: dict, path: Path, header: str) -> None:
    text = dumps(point, header)
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design point did not survive a round trip ({error})") from None
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def load(path: Path) -> dict:
    if not Path(path).is_file():
        raise DesignError(f"{path}: no design point; run `urban-sizer size` first")
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not a readable design point ({error})") from None
