"""The greatest spread of each spec row's figures between sign-off runs of one commit, from their values.csv."""

import argparse
import csv
import sys
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class SpreadError(Exception):
    pass


def read(path: Path) -> dict[tuple[str, str], tuple[float, str]]:
    if not path.is_file():
        raise SpreadError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise SpreadError(f"{path}: the header is not {','.join(COLUMNS)}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise SpreadError(f"{path}, line {number}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise SpreadError(f"{path}, line {number}: {fields[2]!r} is not a number") from None
            values[(fields[0], fields[1])] = (value, fields[3])
    if not values:
        raise SpreadError(f"{path}: no figures")
    return values


def spreads(runs: list[dict]) -> dict[str, tuple[float, str, str]]:
    """For each row, the greatest spread over its points, with the unit and the point where it is."""
    if len(runs) < 2:
        raise SpreadError("at least two runs are needed")
    keys = set(runs[0])
    for index, run in enumerate(runs[1:], start=2):
        if set(run) != keys:
            missing = sorted(keys ^ set(run))[:3]
            raise SpreadError(f"run {index} does not have the points of run 1, for example {missing}")
    worst = {}
    for row, where in sorted(keys):
        values = [run[(row, where)][0] for run in runs]
        spread = max(values) - min(values)
        if row not in worst or spread > worst[row][0]:
            worst[row] = (spread, runs[0][(row, where)][1], where)
    return worst


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", type=Path, help="values.csv of each run")
    arguments = parser.parse_args()
    try:
        worst = spreads([read(path) for path in arguments.values])
    except SpreadError as error:
        print(f"signoff_spread: {error}", file=sys.stderr)
        return 1
    print("| Row | Greatest spread | Unit | Where |")
    print("|---|---|---|---|")
    for row, (spread, unit, where) in worst.items():
        print(f"| {row} | {spread:.4g} | {unit} | {where} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
