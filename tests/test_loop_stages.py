"""The loop-stages study deck on toy loops, the schematic netlist and a fresh extraction, and its runner."""

import cmath
import importlib.util
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest
from scipy.optimize import brentq

from urban_sizer import bench, limits, sim
from urban_sizer.limits import Corner

SPECIFICATION = limits.load("signoff/ldo.limits.toml")
LOW_LINE, _ = SPECIFICATION.supply_range("psrr_10k")

DECK = Path("studies/loop_stages.sp")
RUNNER = Path("studies/loop_stages.py")
CASES = Path("tests/cases")
TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
FULL_LOAD = {"vdd": 1.5, "iload": "20m"}
STAGES = ["divider_10k_db", "amplifier_10k_db", "driver_10k_db", "pass_10k_db"]
LOOP = ["t_10k_db", *STAGES, "crossover_hz", "pm_deg", "hertz_10k", "vout_dc", "vout_open_dc", "op_fault"]
RIPPLES = ["ripple_open_10k_db", "ea_out_ripple_open_10k_db", "gate_ripple_open_10k_db",
           "amplifier_input_ripple_10k_db"]


def study(name: str, netlist: Path, corner: Corner, expect: list[str], params: dict) -> dict[str, float]:
    text = bench.deck(DECK, netlist, corner, params)
    return sim.run(f"loop_stages_tests/{name}/{corner.name}", text, expect)


def shown(figures: dict[str, float], names: list[str]) -> str:
    return " ".join(f"{name}={figures[name]:.6g}" for name in names)


def db(value: complex) -> float:
    return 20 * math.log10(abs(value))


# Toy loops at 10 kHz

def impedances_at_10k() -> tuple[complex, complex]:
    """The amplifier node, 1 MOhm with 1.5915 nF, and the output, 100 nF with 10 mOhm."""
    s = 2j * math.pi * 10e3
    return 1 / (1 / 1e6 + s * 1.5915e-9), 0.01 + 1 / (s * 100e-9)


AMPLIFIER_NODE, OUTPUT_LOAD = impedances_at_10k()


def test_stages_of_the_toy_loop_match_the_hand_calculation():
    figures = study("toy_loop", CASES / "toy_loop.spice", TYPICAL, LOOP, FULL_LOAD)
    print(f"toy loop: {shown(figures, LOOP)}")
    load_with_divider = 1 / (1 / OUTPUT_LOAD + 1 / 200e3)
    assert figures["hertz_10k"] == pytest.approx(10e3, rel=1e-9)
    assert figures["divider_10k_db"] == pytest.approx(db(0.5), abs=0.1)
    assert figures["amplifier_10k_db"] == pytest.approx(db(1e-3 * AMPLIFIER_NODE), abs=0.1)
    assert figures["driver_10k_db"] == pytest.approx(0.0, abs=0.1)
    assert figures["pass_10k_db"] == pytest.approx(db(load_with_divider / (30 + load_with_divider)), abs=0.1)
    assert sum(figures[name] for name in STAGES) == pytest.approx(figures["t_10k_db"], abs=0.5)
    assert figures["vout_open_dc"] == pytest.approx(figures["vout_dc"], abs=1e-6)
    assert figures["op_fault"] == 0


def test_crossover_of_the_toy_loop_matches_the_hand_calculation():
    def loop_gain(frequency: float) -> complex:
        s = 2j * math.pi * frequency
        load = 1 / (1 / (0.01 + 1 / (s * 100e-9)) + 1 / 200e3)
        return 1000 / (1 + s * 1e6 * 1.5915e-9) * 0.5 * load / (30 + load)

    crossover = brentq(lambda frequency: abs(loop_gain(frequency)) - 1, 1e3, 1e7)
    margin = 180 + math.degrees(cmath.phase(loop_gain(crossover)))
    figures = study("toy_loop_crossover", CASES / "toy_loop.spice", TYPICAL, LOOP, FULL_LOAD)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_toy_loop_without_a_path_from_vin_gives_no_ripple_figure():
    """The toy has no path from VIN, so its ripple is exactly zero and has no value in dB."""
    figures = study("toy_loop_ripple", CASES / "toy_loop.spice", TYPICAL, ["t_10k_db"], FULL_LOAD)
    assert not [name for name in RIPPLES if name in figures]


def test_open_loop_ripple_of_a_toy_with_known_paths_from_vin():
    figures = study("toy_loop_vin_path", CASES / "toy_loop_vin_path.spice", TYPICAL, LOOP + RIPPLES, FULL_LOAD)
    print(f"toy loop with paths from VIN: {shown(figures, LOOP + RIPPLES)}")
    ea_out = AMPLIFIER_NODE / (1e6 + AMPLIFIER_NODE)
    gate = ea_out + 0.1
    assert figures["ea_out_ripple_open_10k_db"] == pytest.approx(db(ea_out), abs=0.1)
    assert figures["amplifier_input_ripple_10k_db"] == pytest.approx(db(ea_out / (1e-3 * AMPLIFIER_NODE)), abs=0.1)
    assert figures["gate_ripple_open_10k_db"] == pytest.approx(db(gate), abs=0.1)
    assert figures["ripple_open_10k_db"] == pytest.approx(db(gate * OUTPUT_LOAD / (30 + OUTPUT_LOAD)), abs=0.1)
    assert figures["vout_open_dc"] == pytest.approx(figures["vout_dc"], abs=1e-6)


# The regulator's schematic

def test_stages_add_up_to_the_loop_gain_at_slow_hot_and_low_line(netlist):
    figures = study("schematic", netlist, SPECIFICATION.corner("slow_hot"), LOOP + RIPPLES,
                    {"vdd": LOW_LINE, "iload": "20m"})
    print(f"schematic slow_hot {LOW_LINE:g} V 20 mA: {shown(figures, LOOP + RIPPLES)}")
    print(f"sum of the stages: {sum(figures[name] for name in STAGES):.6g}")
    assert figures["op_fault"] == 0
    assert sum(figures[name] for name in STAGES) == pytest.approx(figures["t_10k_db"], abs=0.5)
    assert figures["vout_open_dc"] == pytest.approx(figures["vout_dc"], abs=1e-6)


# The runner

def run_study(netlist: Path, report: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(RUNNER), str(netlist), "--report", str(report), "--workers", "1",
                           "--source", "a test case"], capture_output=True, text=True)


def test_runner_fails_on_a_missing_netlist(tmp_path):
    result = run_study(CASES / "nothing.spice", tmp_path / "report.md")
    assert result.returncode != 0
    assert "nothing.spice: no such netlist" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_runner_fails_where_a_run_prints_no_figure(tmp_path):
    result = run_study(CASES / "toy_loop.spice", tmp_path / "report.md")
    assert result.returncode != 0
    assert "printed no ripple_open_10k_db" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_a_run_out_of_regulation_prints_no_figures():
    specification = importlib.util.spec_from_file_location("loop_stages", RUNNER)
    runner = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(runner)
    figures = {name: 1.0 for name in runner.FIGURES}
    assert "out of regulation" not in runner.table_line("typical", 1.5, {**figures, "op_fault": 0})
    line = runner.table_line("typical", 1.5, {**figures, "op_fault": 1})
    assert "out of regulation" in line
    assert line.count("|") == 15


INPUT_RIPPLE_TARGET_DB = -62.0


@pytest.fixture(scope="module")
def extracted_ripples(extracted) -> dict[str, dict[str, float]]:
    """The loop-stage deck on a fresh extraction at every corner, 1.5 V and 20 mA."""
    with ProcessPoolExecutor(max_workers=4) as pool:
        jobs = {corner.name: pool.submit(study, "extracted", extracted, corner, RIPPLES + ["op_fault"],
                                         {"vdd": LOW_LINE, "iload": "20m"})
                for corner in SPECIFICATION.corners}
        return {name: job.result() for name, job in jobs.items()}


@pytest.mark.parametrize("corner", [corner.name for corner in SPECIFICATION.corners])
def test_amplifier_input_ripple_after_extraction_meets_its_target(extracted_ripples, corner):
    figures = extracted_ripples[corner]
    assert figures["op_fault"] == 0
    assert figures["amplifier_input_ripple_10k_db"] < INPUT_RIPPLE_TARGET_DB, shown(figures, RIPPLES)
