import numpy as np
import pytest

from urban_sizer import check, sim


def sweep(drop):
    vin = np.linspace(1.5, 1.0, 501)
    return vin, np.minimum(1.2, vin - drop)


def test_dropout_of_a_clean_knee():
    vin, vout = sweep(0.1)
    assert check.dropout_mv(vin, vout) == pytest.approx(100.0, abs=0.5)


def test_dropout_just_past_the_limit():
    vin, vout = sweep(0.201)
    assert check.dropout_mv(vin, vout) == pytest.approx(201.0, abs=0.5)


def test_output_that_never_regulated_reads_its_headroom():
    vin = np.linspace(1.5, 1.0, 501)
    assert check.dropout_mv(vin, vin - 0.6) == pytest.approx(600.0, abs=0.5)


def test_flat_output_that_never_regulated_reads_its_headroom():
    vin = np.linspace(1.5, 1.0, 11)
    assert check.dropout_mv(vin, np.full(11, 0.5)) == pytest.approx(1000.0, abs=1e-9)


def test_output_just_below_the_regulation_band_reads_its_headroom():
    vin = np.linspace(1.5, 1.0, 11)
    assert check.dropout_mv(vin, np.full(11, 0.99 * 1.2 - 0.001)) == pytest.approx(313.0, abs=1e-6)


def test_flat_output_just_inside_the_regulation_band_fails():
    vin = np.linspace(1.5, 1.0, 11)
    with pytest.raises(sim.SimulationError, match="never fell"):
        check.dropout_mv(vin, np.full(11, 0.99 * 1.2 + 0.001))


def test_rising_sweep_fails():
    vin, vout = sweep(0.1)
    with pytest.raises(sim.SimulationError):
        check.dropout_mv(vin[::-1], vout[::-1])


def test_flat_output_fails():
    vin = np.linspace(1.5, 1.0, 11)
    with pytest.raises(sim.SimulationError):
        check.dropout_mv(vin, np.full(11, 1.2))


LOOP = {"pm_deg": 70.8, "crossover_hz": 1.94e6, "ea_gain_db": 79.9, "gate_over_ea_db": 3.5}


def test_loop_figures_pass_through():
    assert check.loop_figures(dict(LOOP)) == LOOP


def test_loop_with_the_least_crossover_is_read():
    assert check.loop_figures(dict(LOOP, crossover_hz=1e-3))["pm_deg"] == 70.8


def test_loop_without_a_crossover_fails():
    with pytest.raises(sim.SimulationError):
        check.loop_figures(dict(LOOP, crossover_hz=0.0, pm_deg=0.0))


@pytest.mark.parametrize("key", ["pm_deg", "crossover_hz", "ea_gain_db"])
def test_loop_missing_a_figure_fails(key):
    figures = dict(LOOP)
    del figures[key]
    with pytest.raises(sim.SimulationError, match=key):
        check.loop_figures(figures)
