"""Reads a locked limits file, the one source of every target the sizer meets."""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}


class LimitsError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    at: dict = field(default_factory=dict)


@dataclass
class Limits:
    path: Path
    kind: str
    kit: str
    corners: list[Corner]
    rows: dict[str, Row]

    def bound(self, row: str, side: str) -> float:
        if row not in self.rows:
            raise LimitsError(f"{self.path}: no row named {row}")
        value = getattr(self.rows[row], side)
        if value is None:
            raise LimitsError(f"{self.path}: row {row} has no {side} bound")
        return float(value)

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise LimitsError(f"{self.path}: no corner named {name}")

    def supply_range(self, row: str) -> tuple[float, float]:
        values = self.rows[row].at.get("vdd") if row in self.rows else None
        if not values:
            raise LimitsError(f"{self.path}: row {row} gives no supply values")
        if not isinstance(values, list):
            values = [values]
        return float(min(values)), float(max(values))

    def loads(self, row: str) -> list[float]:
        values = self.rows[row].at.get("iload") if row in self.rows else None
        if not values:
            raise LimitsError(f"{self.path}: row {row} gives no load values")
        if not isinstance(values, list):
            values = [values]
        return sorted(parse_value(value) for value in values)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def parse_value(text) -> float:
    if isinstance(text, (int, float)):
        return float(text)
    word = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise LimitsError(f"cannot read the value {text!r}") from None


def load(path: Path | str) -> Limits:
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LimitsError(f"{path}: not a readable TOML file ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise LimitsError(f"{path}: kit {kit!r} is not supported; urban-sizer sizes for {KIT}")
    if data.get("kind") != "analog":
        raise LimitsError(f"{path}: kind {data.get('kind')!r} is not an analog specification")

    corners = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise LimitsError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
        if corner.process not in PROCESSES:
            raise LimitsError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        corners.append(corner)
    if not corners:
        raise LimitsError(f"{path}: no corners")

    rows = {}
    for entry in data.get("spec", []):
        try:
            row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                      bool(entry.get("stretch", False)), int(entry.get("samples", 0)), dict(entry.get("at", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise LimitsError(f"{path}: a spec row is incomplete ({error})") from None
        if not row.stretch and row.min is None and row.max is None:
            raise LimitsError(f"{path}: binding row {row.name} has no bound")
        rows[row.name] = row
    if not rows:
        raise LimitsError(f"{path}: no spec rows")

    return Limits(path, data["kind"], kit, corners, rows)
