"""The sign-off benches on toy regulators whose figures follow from a hand calculation."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from urban_sizer import bench, sim
from urban_sizer.limits import Corner


TYPICAL = Corner("typical", "tt", 3.3, 27)
CASES = Path("tests/cases")


def toy_loop_gain(frequency: float) -> complex:
    s = 2j * math.pi * frequency
    amplifier = 1000 / (1 + s * 1e6 * 1.5915e-9)
    load = 1 / (1 / (0.01 + 1 / (s * 100e-9)) + 1 / 200e3)
    return amplifier * 0.5 * load / (30 + load)


def test_loop_phase_margin_matches_the_hand_calculation():
    crossover = brentq(lambda f: abs(toy_loop_gain(f)) - 1, 1e3, 1e7)
    margin = 180 + math.degrees(np.angle(toy_loop_gain(crossover)))
    figures = bench.run("benches/loop", "loop", CASES / "toy_loop.spice", TYPICAL,
                        ["pm_deg", "crossover_hz", "ea_gain_db"], params={"iload": "0.1m"})
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.03)
    assert figures["ea_gain_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["gate_over_ea_db"] == pytest.approx(0.0, abs=0.1)


def toy_base(frequency):
    s = 2j * np.pi * frequency
    amplifier = 1000 / (1 + s * 1e6 * 1.5915e-9)
    load = 1 / (1 / (0.01 + 1 / (s * 100e-9)) + 1 / 200e3)
    return amplifier * 0.5 * load / (0.01 + load)


def toy_peak(frequency):
    s = 2j * np.pi * frequency
    tank = 1 / (1 / 630 + 1 / (s * 16.711e-6) + s * 1.5158e-9)
    return toy_base(frequency) * (10 + tank) / 10


def toy_notch(frequency):
    s = 2j * np.pi * frequency
    shunt = 1 / (1 / 31.4 + 1 / (2 + s * 1e-3 + 1 / (s * 1.0132e-6)))
    return toy_base(frequency) * 31.4e-3 * shunt


def least_margin_on_the_bench_grid(loop_gain):
    """Every fall through 0 dB on the bench's grid of 20 points a decade, interpolated as the bench does."""
    frequencies = np.logspace(-3, 8, 221)
    values = loop_gain(frequencies)
    gain = 20 * np.log10(np.abs(values))
    phase = np.degrees(np.unwrap(np.angle(values)))
    crossings = []
    for index in range(1, len(frequencies)):
        if gain[index - 1] >= 0 > gain[index]:
            fraction = gain[index - 1] / (gain[index - 1] - gain[index])
            margin = 180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            where = math.exp(math.log(frequencies[index - 1])
                             + fraction * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            crossings.append((margin, where))
    return min(crossings), len(crossings)


@pytest.mark.parametrize("case, loop_gain, worse", [("peak", toy_peak, "second"), ("notch", toy_notch, "first")])
def test_loop_reads_the_least_margin_of_two_crossings(case, loop_gain, worse):
    (margin, crossover), count = least_margin_on_the_bench_grid(loop_gain)
    assert count == 2
    figures = bench.run(f"benches/loop_{case}", "loop", CASES / f"toy_loop_{case}.spice", TYPICAL,
                        ["pm_deg", "crossover_hz", "crossings"], params={"iload": "0.1m"})
    assert figures["crossings"] == 2
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert (figures["crossover_hz"] > 1e5) == (worse == "second")


def test_loop_without_gain_reads_no_margin(tmp_path):
    netlist = tmp_path / "weak.spice"
    netlist.write_text((CASES / "toy_loop.spice").read_text().replace("ea_out ref_ramp fb 1m", "ea_out ref_ramp fb 1n"))
    figures = bench.run("benches/loop_weak", "loop", netlist, TYPICAL, ["pm_deg"], params={"iload": "0.1m"})
    assert figures["pm_deg"] == 0


def test_dropout_of_the_toy_regulator():
    figures = bench.run("benches/dropout", "dropout", CASES / "toy_regulator.spice", TYPICAL,
                        ["dropout_mv", "vout_peak_error_pct"])
    # VOUT leaves 1.188 V at VIN = 1.288 V.
    assert figures["dropout_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["vout_peak_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_dropout_of_a_regulator_that_never_regulated(tmp_path):
    netlist = tmp_path / "low.spice"
    netlist.write_text((CASES / "toy_regulator.spice").read_text().replace("v(VIN, VSS) - 0.1", "v(VIN, VSS) - 0.4"))
    figures = bench.run("benches/dropout_low", "dropout", netlist, TYPICAL, ["dropout_mv", "op_fault"])
    # VOUT sits at 1.1 V at VIN = 1.5 V, out of regulation, so the dropout reads all of VIN.
    assert figures["op_fault"] == 1
    assert figures["dropout_mv"] == pytest.approx(1500.0, abs=0.5)


def test_dropout_of_a_regulator_just_inside_the_operating_point_check(tmp_path):
    netlist = tmp_path / "low.spice"
    netlist.write_text((CASES / "toy_regulator.spice").read_text().replace("min(1.2,", "min(1.2 * 0.985,"))
    figures = bench.run("benches/dropout_inside", "dropout", netlist, TYPICAL, ["dropout_mv", "op_fault"])
    # VOUT sits 1.5% low, inside the check's 2% but below 99% of 1.2 V, so it reads its headroom at 1.5 V.
    assert figures["op_fault"] == 0
    assert figures["dropout_mv"] == pytest.approx(1000 * (1.5 - 1.2 * 0.985), abs=0.5)


@pytest.mark.parametrize("supply", [1.5, 3.6])
def test_quiescent_current_of_the_toy_regulator(supply):
    figures = bench.run(f"benches/quiescent_{supply}", "quiescent", CASES / "toy_regulator.spice", TYPICAL,
                        ["iq_ua", "ignd_full_ua"], params={"vdd": supply})
    assert figures["iq_ua"] == pytest.approx(supply / 75e3 * 1e6, rel=1e-3)
    assert figures["ignd_full_ua"] == pytest.approx(supply / 75e3 * 1e6, rel=1e-3)


def test_missing_netlist_fails():
    with pytest.raises(sim.SimulationError):
        bench.run("benches/missing", "dropout", CASES / "nothing.spice", TYPICAL, ["dropout_mv"])


def test_line_load_error_of_a_soft_toy_regulator(tmp_path):
    netlist = tmp_path / "soft.spice"
    netlist.write_text((CASES / "toy_regulator.spice").read_text().replace("I = 1000 *", "I = 1 *"))
    figures = bench.run("benches/line_load", "line_load", netlist, TYPICAL, ["vout_error_pct"])
    # 20 mA through 1 S leaves VOUT 20 mV low.
    assert figures["vout_error_pct"] == pytest.approx(100 * 0.02 / 1.2, rel=1e-3)


def test_ripple_of_the_toy_regulator():
    figures = bench.run("benches/psrr", "psrr", CASES / "toy_ripple.spice", TYPICAL,
                        ["psrr_10k_db", "psrr_100k_db"], params={"iload": "20m"})
    assert figures["psrr_10k_db"] == pytest.approx(-40 - 10 * math.log10(2), abs=0.05)
    assert figures["psrr_100k_db"] == pytest.approx(-40 - 10 * math.log10(101), abs=0.05)


def test_load_step_of_a_toy_regulator_with_output_resistance(tmp_path):
    netlist = tmp_path / "resistive.spice"
    netlist.write_text((CASES / "toy_regulator.spice").read_text().replace("I = 1000 *", "I = 10 *"))
    figures = bench.run("benches/load_step", "load_step", netlist, TYPICAL, ["undershoot_mv", "fom_ns"])
    # 19.9 mA through 0.1 Ohm, and 3.3 V over 75 kOhm is 44 uA of quiescent current.
    assert figures["undershoot_mv"] == pytest.approx(1.99, rel=0.01)
    expected = 1e9 * 100e-9 * 1.99e-3 / 20e-3 * (3.3 / 75e3) / 20e-3
    assert figures["fom_ns"] == pytest.approx(expected, rel=0.02)
