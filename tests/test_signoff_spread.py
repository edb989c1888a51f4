"""The spread of figures between sign-off runs, on small values.csv files."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

RUNNER = Path("studies/signoff_spread.py")
HEADER = "row,where,value,unit,netlist\n"


def load():
    specification = importlib.util.spec_from_file_location("signoff_spread", RUNNER)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


spread = load()


def write(folder: Path, name: str, text: str) -> Path:
    path = folder / name
    path.write_text(HEADER + text)
    return path


@pytest.mark.parametrize("first, second", [("0.20", "0.26"), ("0.26", "0.20")])
def test_the_greatest_spread_of_a_row_in_either_order(tmp_path, first, second):
    one = write(tmp_path, "one.csv", f"vout_accuracy,typical,{first},%,layout\nvout_accuracy,fast_hot,0.5,%,layout\n")
    two = write(tmp_path, "two.csv", f"vout_accuracy,typical,{second},%,layout\nvout_accuracy,fast_hot,0.51,%,layout\n")
    worst = spread.spreads([spread.read(one), spread.read(two)])
    assert worst["vout_accuracy"][0] == pytest.approx(0.06)
    assert worst["vout_accuracy"][1:] == ("%", "typical")


def test_three_runs_take_the_highest_less_the_lowest(tmp_path):
    runs = [write(tmp_path, f"{index}.csv", f"dropout,slow_hot,{value},mV,layout\n")
            for index, value in enumerate(["68.60", "68.66", "68.57"])]
    worst = spread.spreads([spread.read(path) for path in runs])
    assert worst["dropout"][0] == pytest.approx(0.09)


def test_a_point_missing_from_one_run_fails(tmp_path):
    one = write(tmp_path, "one.csv", "dropout,slow_hot,68.6,mV,layout\ndropout,typical,50,mV,layout\n")
    two = write(tmp_path, "two.csv", "dropout,slow_hot,68.6,mV,layout\n")
    with pytest.raises(spread.SpreadError, match="does not have the points"):
        spread.spreads([spread.read(one), spread.read(two)])


def test_a_garbled_value_fails(tmp_path):
    path = write(tmp_path, "bad.csv", "dropout,slow_hot,sixty,mV,layout\n")
    with pytest.raises(spread.SpreadError, match="not a number"):
        spread.read(path)


def test_a_short_line_fails(tmp_path):
    path = write(tmp_path, "short.csv", "dropout,slow_hot\n")
    with pytest.raises(spread.SpreadError, match="2 fields"):
        spread.read(path)


def test_a_missing_file_fails_the_command(tmp_path):
    one = write(tmp_path, "one.csv", "dropout,slow_hot,68.6,mV,layout\n")
    done = subprocess.run([sys.executable, str(RUNNER), str(one), str(tmp_path / "none.csv")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such file" in done.stderr


def test_one_run_is_not_enough(tmp_path):
    one = write(tmp_path, "one.csv", "dropout,slow_hot,68.6,mV,layout\n")
    with pytest.raises(spread.SpreadError, match="two runs"):
        spread.spreads([spread.read(one)])
