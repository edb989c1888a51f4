"""The benches' solve sequence on toys: a second DC state, a circuit with no DC state, and the solve counts."""

import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from urban_sizer import bench, sim
from urban_sizer.limits import Corner

TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
CASES = Path("tests/cases")
LATCH = CASES / "toy_latch.spice"
COUNTS = ["solves", "solve_fallbacks", "solve_failures"]


def transient_starts(name: str) -> int:
    """How often ngspice started a transient operating point in a run of tests/test_solve.py."""
    return (sim.RUNS / name / TYPICAL.name / "run.out").read_text().count("Transient op started")


def held_bias() -> float:
    """The latch toy's bias node in its set state, where 1 uA times its sigmoid flows in 1 MOhm."""
    return brentq(lambda s: s - 1 / (1 + math.exp(-(s - 0.5) / 0.05)), 0.9, 1.1)


def latch_vout(vin: float, load: float) -> float:
    pull = 0.73 / (1 + math.exp(-(held_bias() - 0.5) / 0.05))
    return 0.47 + pull + 1e-3 * (vin - 3.3) - load / 1e4


def test_restart_reads_the_second_dc_state():
    figures = bench.run("solve/restart_latch", "restart", LATCH, TYPICAL,
                        ["vout_error_pct", "op_fault", *COUNTS], params={"iload": "0.1m"})
    assert figures["vout_error_pct"] == 100
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (1, 1, 1)
    assert transient_starts("solve/restart_latch") == 0


def test_a_transient_operating_point_would_hide_the_second_state():
    text = bench.deck(Path("benches/restart.sp"), LATCH, TYPICAL, {"iload": "0.1m"})
    assert text.count("\n  op\n") == 1
    figures = sim.run("solve/restart_latch_transient", text.replace("\n  op\n", "\n  optran 0 0 0 1u 2m 0\n  op\n"),
                      ["vout_error_pct", "op_fault"])
    assert figures["op_fault"] == 0
    assert figures["vout_error_pct"] == pytest.approx(100 * abs(latch_vout(3.3, 0.1e-3) - 1.2) / 1.2, abs=1e-3)


def test_an_analysis_that_converges_to_the_second_state_fails_every_step():
    """A converged state takes no transient operating point, whose start from zero would reach the set state."""
    figures = bench.run("solve/psrr_latch", "psrr", LATCH, TYPICAL,
                        ["psrr_10k_db", "op_fault", *COUNTS], params={"iload": "20m"})
    assert figures["op_fault"] == 1
    assert figures["psrr_10k_db"] == 0
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (1, 1, 1)
    assert transient_starts("solve/psrr_latch") == 0


def test_a_sweep_that_converges_to_the_second_state_fails_every_step():
    """ngspice takes a sweep's transient operating point only where its first point does not converge."""
    figures = bench.run("solve/line_load_latch", "line_load", LATCH, TYPICAL, ["vout_error_pct", "op_fault", *COUNTS])
    assert figures["op_fault"] == 1
    assert figures["vout_error_pct"] == 100
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (4, 4, 4)


@pytest.mark.parametrize("deck, toy, params, solves", [
    ("line_load", "toy_regulator.spice", {}, 4),
    ("dropout", "toy_regulator.spice", {}, 1),
    ("quiescent", "toy_regulator.spice", {"vdd": 3.6}, 2),
    ("loop", "toy_loop.spice", {"iload": "0.1m"}, 2),
    ("psrr", "toy_ripple.spice", {"iload": "20m"}, 1),
    ("load_step", "toy_regulator.spice", {}, 1),
    ("line_step", "toy_regulator.spice", {"iload": "20m", "vdd": 3.6}, 1),
    ("restart", "toy_regulator.spice", {"iload": "0.1m"}, 1),
    ("disabled", "toy_disabled.spice", {"iload": "0.1m"}, 1),
    ("startup", "toy_startup.spice", {"iload": "0.1m"}, 1),
    ("powerup", "toy_startup.spice", {"iload": "0.1m"}, 1),
    ("zero", "toy_zero.spice", {"iload": "0.1m"}, 1),
])
def test_each_bench_counts_its_solves(deck, toy, params, solves):
    figures = bench.run(f"solve/counts_{deck}", deck, CASES / toy, TYPICAL, ["op_fault", *COUNTS], params=params)
    assert figures["op_fault"] == 0
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (solves, 0, 0)


@pytest.mark.parametrize("deck, params, solves", [
    ("line_load", {}, 4),
    ("quiescent", {"vdd": 3.6}, 2),
    ("loop", {"iload": "0.1m"}, 2),
    ("psrr", {"iload": "20m"}, 1),
    ("zero", {"iload": "0.1m"}, 1),
])
def test_a_block_with_no_dc_state_fails_every_step_of_every_solve(deck, params, solves):
    figures = bench.run(f"solve/no_state_{deck}", deck, CASES / "toy_no_operating_point.spice", TYPICAL,
                        ["op_fault", *COUNTS], params=params)
    assert figures["op_fault"] == 1
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (solves, solves, solves)


@pytest.mark.parametrize("toy, iload, starts", [("toy_runaway.spice", "0.1m", 3),
                                                ("toy_no_operating_point.spice", "20m", 2)])
def test_the_transient_step_follows_only_a_solve_that_left_current_in_cout(toy, iload, starts):
    """The runaway toy has no DC solution, so ngspice's short transient after steps 0 and 1 ends with VOUT
    still charging and step 2 runs its own. The other toy's 5 mA into a 20 mA load that folds back holds
    VOUT at 50 mV, where the short transient settles with no current in Cout, a DC state that step 2 skips."""
    name = f"solve/transient_step_{Path(toy).stem}"
    figures = bench.run(name, "psrr", CASES / toy, TYPICAL, ["op_fault", *COUNTS], params={"iload": iload})
    assert figures["op_fault"] == 1
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (1, 1, 1)
    assert transient_starts(name) == starts


def test_the_second_step_solves_with_sparse_and_the_others_with_klu():
    """The runaway toy fails every step, so each step's solver shows in ngspice's output in turn."""
    name = "solve/solvers_runaway"
    figures = bench.run(name, "psrr", CASES / "toy_runaway.spice", TYPICAL, ["op_fault", *COUNTS], params={"iload": "0.1m"})
    assert figures["solve_failures"] == 1
    output = (sim.RUNS / name / TYPICAL.name / "run.out").read_text()
    assert re.findall(r"Using (KLU|SPARSE) ", output) == ["KLU", "SPARSE", "KLU"]


def test_a_missing_sequence_include_fails():
    with pytest.raises(sim.SimulationError, match="solve_begin.inc"):
        bench.resolve_includes([".include solve_begin.inc"], Path("tests/cases"))


def test_a_start_that_is_not_off_fails(tmp_path):
    netlist = tmp_path / "always_on.spice"
    netlist.write_text((CASES / "toy_startup.spice").read_text().replace("(v(EN, VSS) > 0.6) * ", ""))
    figures = bench.run("solve/startup_always_on", "startup", netlist, TYPICAL,
                        ["peak_error_pct", "inrush_ma", "op_fault", *COUNTS], params={"iload": "0.1m"})
    assert figures["op_fault"] == 1
    assert figures["peak_error_pct"] == 100 and figures["inrush_ma"] == 1000
    assert (figures["solves"], figures["solve_fallbacks"], figures["solve_failures"]) == (1, 1, 1)
