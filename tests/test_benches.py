"""The sign-off benches on toy regulators whose figures follow from a hand calculation."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from urban_sizer import bench, sim
from urban_sizer.limits import Corner


TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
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



def test_loop_reads_the_amplifier_gain_beside_a_path_from_vout():
    """0.5 uS from VOUT into ea_out beside the 1 MOhm load, so R g = 0.5.

    At DC the current injection reads 2 (500 - R g) = 999, and the voltage injection would read
    1000 / (1 - R g) = 2000, because the loop there holds the differential input far below VOUT's swing.
    """
    figures = bench.run("benches/loop_feed", "loop", CASES / "toy_loop_feed.spice", TYPICAL, ["ea_gain_db"],
                        params={"iload": "0.1m"})
    assert figures["ea_gain_db"] == pytest.approx(20 * math.log10(999), abs=0.05)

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


def test_loop_with_positive_feedback_at_dc_reads_no_margin(tmp_path):
    """The toy with its amplifier's inputs swapped still sits at 600/499 V, within the operating-point check."""
    netlist = tmp_path / "swapped.spice"
    netlist.write_text((CASES / "toy_loop.spice").read_text().replace("ea_out ref_ramp fb 1m", "ea_out fb ref_ramp 1m"))
    figures = bench.run("benches/loop_swapped", "loop", netlist, TYPICAL, ["pm_deg", "positive_feedback", "op_fault"],
                        params={"iload": "0.1m"})
    assert figures["op_fault"] == 0
    assert figures["positive_feedback"] == 1
    assert figures["pm_deg"] == 0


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


# The toy charges 100 nF at 12 mA to the band's edge at 1.188 V, less the 0.1 mA load above 0.2 V and
# half of it below, and EN crosses 0.6 V 5 ns into its edge.
TOY_CHARGE_US = 1e6 * 100e-9 * (0.2 / 11.95e-3 + 0.988 / 11.9e-3)


@pytest.mark.parametrize("deck, delay_us", [("startup", 0.005), ("powerup", 10 * 1.4 / 3.3)])
def test_start_of_the_toy_regulator(deck, delay_us):
    figures = bench.run(f"benches/{deck}", deck, CASES / "toy_startup.spice", TYPICAL,
                        ["settle_time_us", "inrush_ma", "settle_error_pct"], params={"iload": "0.1m"})
    # The powerup toy starts when VIN passes 1.4 V on its way to 3.3 V in 10 us.
    assert figures["op_fault"] == 0
    assert figures["settle_time_us"] == pytest.approx(delay_us + TOY_CHARGE_US, abs=0.1)
    assert figures["inrush_ma"] == pytest.approx(12 + 3.3 / 75e3 * 1e3, abs=0.01)
    assert figures["settle_error_pct"] == pytest.approx(0, abs=0.001)
    assert figures["peak_error_pct"] == pytest.approx(0, abs=0.001)


@pytest.mark.parametrize("deck", ["startup", "powerup"])
def test_overshoot_of_a_ringing_toy_just_past_the_bar(deck):
    figures = bench.run(f"benches/{deck}_ringing", deck, CASES / "toy_startup_ringing.spice", TYPICAL,
                        ["peak_error_pct"], params={"iload": "0.1m"})
    damping = 15.925e3 / 2 * math.sqrt(1e-9 / 100e-3)
    overshoot = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert overshoot == pytest.approx(0.016, abs=1e-4)
    assert figures["peak_error_pct"] == pytest.approx(100 * overshoot, abs=0.01)
    assert figures["peak_error_pct"] > 1.5
    assert figures["settle_error_pct"] < 0.01


def test_start_that_settles_just_outside_the_band(tmp_path):
    netlist = tmp_path / "high.spice"
    netlist.write_text((CASES / "toy_startup.spice").read_text().replace("(1.2 -", "(1.2 * 1.011 -"))
    figures = bench.run("benches/startup_high", "startup", netlist, TYPICAL,
                        ["settle_error_pct", "settle_time_us"], params={"iload": "0.1m"})
    # 1.1% high is inside the operating-point check's 2% and outside the 1% band, for the whole 249 us.
    assert figures["op_fault"] == 0
    assert figures["settle_error_pct"] == pytest.approx(1.1, abs=0.001)
    assert figures["peak_error_pct"] == pytest.approx(1.1, abs=0.001)
    assert figures["settle_time_us"] == pytest.approx(249, abs=1e-6)


def test_inrush_just_past_the_bar(tmp_path):
    netlist = tmp_path / "strong.spice"
    netlist.write_text((CASES / "toy_startup.spice").read_text().replace("min(12m,", "min(41m,"))
    figures = bench.run("benches/startup_strong", "startup", netlist, TYPICAL, ["inrush_ma"], params={"iload": "0.1m"})
    assert figures["inrush_ma"] == pytest.approx(41 + 3.3 / 75e3 * 1e3, abs=0.01)


@pytest.mark.parametrize("deck", ["startup", "powerup"])
def test_start_that_never_regulates_fails_every_figure(deck):
    figures = bench.run(f"benches/{deck}_weak", deck, CASES / "toy_startup.spice", TYPICAL,
                        ["peak_error_pct", "settle_error_pct", "settle_time_us", "inrush_ma"], params={"iload": "20m"})
    # 12 mA cannot carry the 20 mA load, which holds VOUT at 0.12 V.
    assert figures["op_fault"] == 1
    assert figures["peak_error_pct"] == 100
    assert figures["settle_error_pct"] == 100
    assert figures["settle_time_us"] == pytest.approx(249, abs=1e-6)
    assert figures["inrush_ma"] == 1000


@pytest.mark.parametrize("iload", ["0.1m", "20m"])
def test_line_step_dip_of_a_toy_with_a_high_pass_from_vin(iload):
    figures = bench.run(f"benches/line_step_{iload}", "line_step", CASES / "toy_line_step.spice", TYPICAL,
                        ["line_step_error_pct", "line_step_dip_pct"], params={"iload": iload, "vdd": 3.6})
    # 2.1 V in 10 us through 1 nF into 1 kOhm is 0.21 V, of which a tenth reaches VOUT; 20 mA through 1000 S adds 20 uV.
    assert figures["op_fault"] == 0
    assert figures["line_step_dip_pct"] == pytest.approx(100 * 0.021 / 1.2, abs=0.01)
    assert figures["line_step_error_pct"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("case, old, new, error_pct, op_fault", [
    ("sloped", "min(1.2, v(VIN, VSS) - 0.1)", "1.2 + 0.0192 / 2.1 * (v(VIN, VSS) - 3.6)", 1.6, 0),
    ("starved", "v(VIN, VSS) - 0.1", "v(VIN, VSS) - 0.5", 100 * 0.2 / 1.2, 0),
    ("low", "min(1.2,", "min(1.2 * 0.9,", 100, 1),
])
def test_line_step_that_ends_out_of_regulation_fails(tmp_path, case, old, new, error_pct, op_fault):
    netlist = tmp_path / f"{case}.spice"
    netlist.write_text((CASES / "toy_regulator.spice").read_text().replace(old, new))
    figures = bench.run(f"benches/line_step_{case}", "line_step", netlist, TYPICAL,
                        ["line_step_error_pct", "line_step_dip_pct"], params={"iload": "20m", "vdd": 3.6})
    # VOUT falls with VIN and holds at 1.5 V: 1.6% low on a slope, 1.0 V with 0.5 V headroom, or 10% low from the start.
    assert figures["op_fault"] == op_fault
    assert figures["line_step_error_pct"] == pytest.approx(error_pct, abs=0.01)
    assert figures["line_step_dip_pct"] == pytest.approx(error_pct, abs=0.01)
    assert figures["line_step_error_pct"] > 1.5


def test_line_step_reads_the_largest_error_of_its_last_10_us():
    """The toy's 24 mV sine crosses 1.2 V at the end of the run, so one instant there reads none of it."""
    extra = ["let instant_error_pct = 100 * error_v[last] / 1.2", "print instant_error_pct"]
    figures = bench.run("benches/line_step_ringing", "line_step", CASES / "toy_line_ringing.spice", TYPICAL,
                        ["line_step_error_pct", "instant_error_pct"], params={"iload": "0.1m", "vdd": 3.6},
                        extra=extra)
    assert figures["op_fault"] == 0
    assert figures["instant_error_pct"] < 0.01
    assert figures["line_step_error_pct"] == pytest.approx(100 * 0.024 / 1.2, abs=0.01)
    assert figures["line_step_error_pct"] > 1.5


def disabled_toy(tmp_path, leak: str) -> Path:
    netlist = tmp_path / f"leak_{leak}.spice"
    netlist.write_text((CASES / "toy_disabled.spice").read_text().replace("Rleak VIN VOUT 1meg", f"Rleak VIN VOUT {leak}"))
    return netlist


def test_disabled_toy_that_stays_off():
    figures = bench.run("benches/disabled", "disabled", CASES / "toy_disabled.spice", TYPICAL,
                        ["vout_mv", "vin_current_ua"], params={"iload": "0.1m"})
    # 1 MOhm into the 0.1 mA load, which folds back to 2 kOhm below 0.2 V, beside 75 kOhm to ground.
    assert figures["op_fault"] == 0
    assert figures["vout_mv"] == pytest.approx(1000 * 3.3 * 2e3 / 1.002e6, rel=1e-3)
    assert figures["vin_current_ua"] == pytest.approx(1e6 * (3.3 / 75e3 + 3.3 / 1.002e6), rel=1e-3)


@pytest.mark.parametrize("leak, vout_mv, passes", [("120k", 1000 * 3.3 * 2 / 122, True),
                                                   ("100k", 1000 * 3.3 * 2 / 102, False)])
def test_disabled_toy_that_leaks_up_on_either_side_of_the_bar(tmp_path, leak, vout_mv, passes):
    figures = bench.run(f"benches/disabled_{leak}", "disabled", disabled_toy(tmp_path, leak), TYPICAL,
                        ["vout_mv"], params={"iload": "0.1m"})
    assert figures["op_fault"] == 0
    assert figures["vout_mv"] == pytest.approx(vout_mv, rel=1e-3)
    assert (figures["vout_mv"] < 60) == passes


def test_disabled_reads_the_output_of_a_toy_that_ignores_en():
    figures = bench.run("benches/disabled_on", "disabled", CASES / "toy_regulator.spice", TYPICAL,
                        ["vout_mv"], params={"iload": "20m"})
    assert figures["op_fault"] == 0
    assert figures["vout_mv"] == pytest.approx(1200 - 20e-3 / 1000 * 1000, abs=0.01)


def test_disabled_without_a_dc_state_reads_failing_numbers():
    figures = bench.run("benches/disabled_no_state", "disabled", CASES / "toy_runaway.spice", TYPICAL,
                        ["vout_mv", "vin_current_ua"], params={"iload": "0.1m"})
    assert figures["op_fault"] == 1
    assert figures["vout_mv"] == 1200
    assert figures["vin_current_ua"] == 1000


def test_disabled_toy_that_drives_its_output_with_en_low():
    figures = bench.run("benches/disabled_driven", "disabled", CASES / "toy_no_operating_point.spice", TYPICAL,
                        ["vout_mv", "vin_current_ua"], params={"iload": "0.1m"})
    # 5 mA less the 0.1 mA load above 0.2 V, into the disabled bench's 10 GOhm shunt.
    assert figures["op_fault"] == 0
    assert figures["vout_mv"] == pytest.approx(1000 * 4.9e-3 * 1e10, rel=1e-3)
    assert figures["vin_current_ua"] == pytest.approx(5000, rel=1e-3)


def test_disabled_fails_without_a_netlist():
    with pytest.raises(sim.SimulationError):
        bench.run("benches/missing_disabled", "disabled", CASES / "nothing.spice", TYPICAL, ["vout_mv"],
                  params={"iload": "0.1m"})


FAILING = {
    "startup": {"peak_error_pct": 100, "settle_error_pct": 100, "inrush_ma": 1000},
    "powerup": {"peak_error_pct": 100, "settle_error_pct": 100, "inrush_ma": 1000},
    "line_step": {"line_step_error_pct": 100, "line_step_dip_pct": 100},
}


@pytest.mark.parametrize("deck, toy, params", [
    ("startup", "toy_startup.spice", {"iload": "0.1m"}),
    ("powerup", "toy_startup.spice", {"iload": "0.1m"}),
    ("line_step", "toy_regulator.spice", {"iload": "20m", "vdd": 3.6}),
])
@pytest.mark.parametrize("broken", ["no_operating_point", "no_ramp"])
def test_start_and_line_benches_out_of_regulation_read_failing_numbers(tmp_path, deck, toy, params, broken):
    netlist = CASES / "toy_no_operating_point.spice"
    if broken == "no_ramp":
        netlist = tmp_path / "no_ramp.spice"
        netlist.write_text((CASES / toy).read_text().replace("Rramp VREF ref_ramp 1\n", ""))
    figures = bench.run(f"benches/{broken}_{deck}", deck, netlist, TYPICAL, [*FAILING[deck], "op_fault"], params=params)
    assert figures["op_fault"] == 1
    assert {name: figures[name] for name in FAILING[deck]} == FAILING[deck]


@pytest.mark.parametrize("deck", ["startup", "powerup", "line_step"])
def test_start_and_line_benches_fail_without_a_netlist(deck):
    with pytest.raises(sim.SimulationError):
        bench.run(f"benches/missing_{deck}", deck, CASES / "nothing.spice", TYPICAL, ["op_fault"],
                  params={"iload": "0.1m"})


def test_zero_matches_the_hand_calculation():
    """10 pF and 159.15 kOhm: 1 / (2 pi R C) = 100.0 kHz."""
    figures = bench.run("benches/zero", "zero", CASES / "toy_zero.spice", TYPICAL, ["zero_khz", "op_fault"],
                        params={"iload": "0.1m"})
    assert figures["op_fault"] == 0
    assert figures["zero_khz"] == pytest.approx(1 / (2 * math.pi * 159.15e3 * 10e-12) / 1e3, rel=0.01)


def test_zero_of_a_branch_whose_resistor_carries_no_current_reads_0():
    figures = bench.run("benches/zero_shorted", "zero", CASES / "toy_zero_shorted.spice", TYPICAL, ["zero_khz"],
                        params={"iload": "0.1m"})
    assert figures["zero_khz"] == 0


def test_zero_of_a_block_without_the_mz_net_is_not_printed():
    with pytest.raises(sim.SimulationError, match="printed no zero_khz"):
        bench.run("benches/zero_no_mz", "zero", CASES / "toy_zero_no_mz.spice", TYPICAL, ["zero_khz"],
                  params={"iload": "0.1m"})


def test_disabled_bench_fails_on_a_garbled_netlist():
    with pytest.raises(sim.SimulationError):
        bench.run("benches/garbled_disabled", "disabled", CASES / "garbled_netlist.spice", TYPICAL, ["vout_mv"],
                  params={"iload": "0.1m"})
