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


def test_rising_sweep_fails():
    vin, vout = sweep(0.1)
    with pytest.raises(sim.SimulationError):
        check.dropout_mv(vin[::-1], vout[::-1])


def test_flat_output_fails():
    vin = np.linspace(1.5, 1.0, 11)
    with pytest.raises(sim.SimulationError):
        check.dropout_mv(vin, np.full(11, 1.2))
