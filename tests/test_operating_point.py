"""The benches' operating-point check, alone and in every bench."""

from pathlib import Path

import pytest

from urban_sizer import bench, limits, sim
from urban_sizer.limits import Corner

TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
CASES = Path("tests/cases")
CHECK = Path("benches/operating_point.inc").resolve()
SPECIFICATION = limits.load("signoff/ldo.limits.toml")


def check(expression: str, vectors: dict[str, list[float]], name: str) -> float:
    """One of the checks alone, on vectors composed in the deck."""
    deck = "\n".join([
        "operating-point check alone",
        f".include {CHECK}",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "op",
        *(f"compose {key} values {' '.join(f'{value:.9g}' for value in values)}" for key, values in vectors.items()),
        f"let op_fault = {expression}",
        "print op_fault",
        ".endc",
        ".end",
    ]) + "\n"
    return sim.run(f"operating_point/{name}", deck, ["op_fault"])["op_fault"]


def regulation_fault(vout: list[float], ramp: list[float], cout: list[float], name: str) -> float:
    return check("regulation_fault(vout, 1.2, ramp, 0.6, cout)", {"vout": vout, "ramp": ramp, "cout": cout}, name)


@pytest.mark.parametrize("name, vout, ramp, cout, fault", [
    ("nominal", [1.2], [0.6], [0.0], 0),
    ("vout_just_high", [1.2 * 1.0201], [0.6], [0.0], 1),
    ("vout_just_low", [1.2 * 0.9799], [0.6], [0.0], 1),
    ("vout_high_inside", [1.2 * 1.0199], [0.6], [0.0], 0),
    ("vout_low_inside", [1.2 * 0.9801], [0.6], [0.0], 0),
    ("ramp_just_high", [1.2], [0.6 * 1.0101], [0.0], 1),
    ("ramp_just_low", [1.2], [0.6 * 0.9899], [0.0], 1),
    ("ramp_inside", [1.2], [0.6 * 1.0099], [0.0], 0),
    ("cout_just_over", [1.2], [0.6], [1.01e-6], 1),
    ("cout_just_over_outward", [1.2], [0.6], [-1.01e-6], 1),
    ("cout_inside", [1.2], [0.6], [0.99e-6], 0),
])
def test_each_limit_of_the_check(name, vout, ramp, cout, fault):
    assert regulation_fault(vout, ramp, cout, name) == fault


@pytest.mark.parametrize("name, vout, cout", [
    ("vout_bad_last", [1.2, 1.25], [0.0, 0.0]),
    ("vout_bad_first", [1.25, 1.2], [0.0, 0.0]),
    ("cout_bad_last", [1.2, 1.2], [0.0, 2e-6]),
    ("cout_bad_first", [1.2, 1.2], [2e-6, 0.0]),
])
def test_one_bad_point_of_a_sweep_in_either_order_is_a_fault(name, vout, cout):
    assert regulation_fault(vout, [0.6, 0.6], cout, name) == 1



def off_fault(vout: list[float], cout: list[float], name: str) -> float:
    return check("off_fault(vout, cout)", {"vout": vout, "cout": cout}, f"off_{name}")


@pytest.mark.parametrize("name, vout, cout, fault", [
    ("off", [0.0], [0.0], 0),
    ("vout_just_over", [0.0601], [0.0], 1),
    ("vout_just_under", [0.0599], [0.0], 0),
    ("vout_just_over_below_ground", [-0.0601], [0.0], 1),
    ("cout_just_over", [0.0], [1.01e-6], 1),
    ("cout_just_over_outward", [0.0], [-1.01e-6], 1),
    ("cout_inside", [0.0], [0.99e-6], 0),
    ("bad_first", [0.07, 0.0], [0.0, 0.0], 1),
    ("bad_last", [0.0, 0.07], [0.0, 0.0], 1),
])
def test_each_limit_of_the_off_state_check(name, vout, cout, fault):
    assert off_fault(vout, cout, name) == fault

def test_a_missing_check_file_fails(tmp_path):
    text = Path("benches/psrr.sp").read_text().replace("operating_point.inc", "no_such_check.inc")
    (tmp_path / "psrr.sp").write_text(text)
    with pytest.raises(sim.SimulationError):
        bench.deck(tmp_path / "psrr.sp", CASES / "toy_ripple.spice", TYPICAL, {"iload": "20m"})


# Each bench with the figure that a row judges, the row, and the bench's parameters. The load step has no
# bound of its own, so its undershoot is held to the whole of VOUT.
BENCHES = [
    ("line_load", "vout_error_pct", "vout_accuracy", {}),
    ("dropout", "dropout_mv", "dropout", {}),
    ("quiescent", "iq_ua", "quiescent_current", {}),
    ("loop", "pm_deg", "phase_margin", {"iload": "0.1m"}),
    ("loop", "ea_gain_db", "ea_gain", {"iload": "0.1m"}),
    ("psrr", "psrr_10k_db", "psrr_10k", {"iload": "20m"}),
    ("load_step", "undershoot_mv", None, {}),
    ("restart", "vout_error_pct", "vout_accuracy", {"iload": "0.1m"}),
]


def fails(value: float, row: str | None) -> bool:
    if row is None:
        return value >= 1200
    bounds = SPECIFICATION.rows[row]
    if bounds.min is not None:
        return value < bounds.min
    return value > bounds.max


@pytest.mark.parametrize("deck, figure, row, params", BENCHES)
def test_a_circuit_without_an_operating_point_reads_a_failing_number(deck, figure, row, params):
    figures = bench.run(f"operating_point/no_point_{deck}_{figure}", deck, CASES / "toy_no_operating_point.spice",
                        TYPICAL, [figure, "op_fault"], params=params)
    print(f"{deck}: {figure} = {figures[figure]:.6g}")
    assert figures["op_fault"] == 1
    assert fails(figures[figure], row)


# The toy regulator without its ref_ramp net, and settling 2.1% high. The loop bench needs the toy loop.
BROKEN_TOYS = {"no_ramp": ("Rramp VREF ref_ramp 1\n", ""), "high": ("min(1.2,", "min(1.2 * 1.021,")}


@pytest.mark.parametrize("toy", BROKEN_TOYS)
@pytest.mark.parametrize("deck, figure, row, params", [entry for entry in BENCHES if entry[0] != "loop"])
def test_a_broken_toy_regulator_reads_a_failing_number(tmp_path, toy, deck, figure, row, params):
    netlist = tmp_path / f"{toy}.spice"
    netlist.write_text((CASES / "toy_regulator.spice").read_text().replace(*BROKEN_TOYS[toy]))
    figures = bench.run(f"operating_point/{toy}_{deck}", deck, netlist, TYPICAL, [figure, "op_fault"], params=params)
    assert figures["op_fault"] == 1
    assert fails(figures[figure], row)


@pytest.mark.parametrize("deck, netlist, params", [
    ("line_load", "toy_regulator.spice", {}),
    ("dropout", "toy_regulator.spice", {}),
    ("quiescent", "toy_regulator.spice", {}),
    ("loop", "toy_loop.spice", {"iload": "0.1m"}),
    ("psrr", "toy_ripple.spice", {"iload": "20m"}),
    ("load_step", "toy_regulator.spice", {}),
    ("restart", "toy_regulator.spice", {"iload": "0.1m"}),
])
def test_a_regulating_toy_passes_the_check(deck, netlist, params):
    figures = bench.run(f"operating_point/regulating_{deck}", deck, CASES / netlist, TYPICAL, ["op_fault"],
                        params=params)
    assert figures["op_fault"] == 0
