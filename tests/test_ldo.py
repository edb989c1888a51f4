import copy
from pathlib import Path

import pytest

from urban_sizer import kit, ldo, limits, sim
from urban_sizer.equations import SizingError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def specification():
    return limits.load(ROOT / "signoff/ldo.limits.toml")


@pytest.fixture(scope="module")
def fit():
    return kit.load(ROOT / "design/kit_fit.toml")


def flat_fit(fit, per_um):
    changed = copy.deepcopy(fit)
    for entry in changed.values():
        entry["pass_triode_ua_per_um"] = per_um
    return changed


def test_pass_width_against_hand_calculation(specification, fit):
    # 20 mA at 10 uA/um needs 2,000 um.
    point = ldo.size_pass(specification, flat_fit(fit, 10.0), ldo.CHOICES)
    assert point["w_min_um"] == pytest.approx(2000.0, rel=0.01)
    assert point["vsd_v"] == pytest.approx(0.18)


def test_pass_width_takes_the_weakest_corner(specification, fit):
    changed = flat_fit(fit, 10.0)
    changed["ss_125"]["pass_triode_ua_per_um"] = 5.0
    assert ldo.size_pass(specification, changed, ldo.CHOICES)["w_min_um"] == pytest.approx(4000.0, rel=0.01)
    changed = flat_fit(fit, 5.0)
    changed["ss_125"]["pass_triode_ua_per_um"] = 10.0
    assert ldo.size_pass(specification, changed, ldo.CHOICES)["w_min_um"] == pytest.approx(4000.0, rel=0.01)


def test_pass_width_just_under_the_margin_fails(specification, fit):
    choices = copy.deepcopy(ldo.CHOICES)
    choices["pass"]["w_um"] = 2000.0 * 1.5 * 0.99
    with pytest.raises(SizingError, match="pass width"):
        ldo.size_pass(specification, flat_fit(fit, 10.0), choices)
    choices["pass"]["w_um"] = 2000.0 * 1.5 * 1.01
    ldo.size_pass(specification, flat_fit(fit, 10.0), choices)


def test_pass_records_its_series_metal_and_refuses_none(specification, fit):
    point = ldo.size_pass(specification, fit, ldo.CHOICES)
    assert (point["vin_side_ohm"], point["vout_side_ohm"]) == (0.65, 0.65)
    choices = copy.deepcopy(ldo.CHOICES)
    choices["pass"]["vout_side_ohm"] = 0.0
    with pytest.raises(SizingError, match="vout_side_ohm"):
        ldo.size_pass(specification, fit, choices)


def test_divider_ratio_and_value(specification, fit):
    point = ldo.size(specification, fit)
    divider = point["divider"]
    # 1.2 V over two legs at 2.5 uA is 240 kOhm a leg, 928.6 um of 1 um wide rppd at 260 Ohm per square.
    assert divider["leg_kohm"] == pytest.approx(240.0)
    total = divider["units"] * divider["unit_l_um"]
    assert total == pytest.approx(240e3 * 1.006 / 260.0, rel=0.005)
    assert ldo.VREF * 2 == pytest.approx(ldo.VOUT)


def test_quiescent_sum_against_hand_calculation(specification, fit):
    point = ldo.size(specification, fit)
    budget = point["budget"]
    assert budget["bias_ua"] == pytest.approx(1.6)
    assert budget["first_stage_ua"] == pytest.approx(4.8)
    assert budget["second_stage_ua"] == pytest.approx(3.2)
    assert budget["divider_ua"] == pytest.approx(2.5)
    # One bias unit for the supply cascodes' diode and half of one for the driver cascode's.
    assert budget["cascode_bias_ua"] == pytest.approx(1.2)
    # Gate resistor of 32.8 kOhm holding a VSG of about 0.63 V at 0.1 mA.
    assert budget["driver_ua"] == pytest.approx(0.63 / 32.8e3 * 1e6, rel=0.05)
    assert point["predicted"]["iq_ua"] == pytest.approx(sum(budget.values()), rel=1e-3)
    assert 30 < point["predicted"]["iq_ua"] < 40


def test_start_sink_against_a_direct_operating_point(specification, fit):
    size = ldo.size(specification, fit)["devices"]["start_sink"]
    deck = "\n".join([
        "start sink alone",
        sim.corner_libraries("tt"),
        "Vgate gate 0 0.6",
        "Vdrain drain 0 0.6",
        f"Xsink drain gate 0 0 {size['kind']} w={size['w_um']}u l={size['l_um']}u ng=1",
        ".control", "op", "let sink_ua = -1e6 * i(Vdrain)", "print sink_ua", ".endc", ".end", ""])
    simulated = sim.run("ldo/start_sink", deck, ["sink_ua"])["sink_ua"]
    planned = ldo.size(specification, fit)["budget"]["start_ua"]
    print(f"start sink: planned {planned:.4g} uA, simulated {simulated:.4g} uA")
    assert planned == pytest.approx(simulated, rel=0.3)


@pytest.mark.parametrize("length_um, holds_on", [(21.0, True), (23.0, False)])
def test_start_sink_on_either_side_of_half_the_sense_current(specification, fit, length_um, holds_on):
    """At ff, -40 C the sink takes 0.22 uA at 80 um, so 0.84 uA at 21 um and 0.77 uA at 23 um, against half of
    the sense's 1.6 uA. Its 0.149 uA at tt, 27 C is 0.52 uA at 23 um."""
    choices = copy.deepcopy(ldo.CHOICES)
    choices["start"]["sink_l_um"] = length_um
    if holds_on:
        with pytest.raises(SizingError, match="start sink"):
            ldo.size(specification, fit, choices)
    else:
        assert ldo.size(specification, fit, choices)["budget"]["start_ua"] == pytest.approx(0.52, abs=0.01)


def test_quiescent_just_past_the_limit_fails(specification, fit):
    choices = copy.deepcopy(ldo.CHOICES)
    base = ldo.size(specification, fit)["predicted"]["iq_ua"]
    choices["divider_current"] = ldo.CHOICES["divider_current"] + (40.0 - base + 0.1) * 1e-6
    with pytest.raises(SizingError, match="quiescent"):
        ldo.size(specification, fit, choices)


def test_missing_fit_corner_fails(specification, fit):
    changed = copy.deepcopy(fit)
    del changed["sf_-40"]
    with pytest.raises(SizingError, match="sf_-40"):
        ldo.size(specification, changed)


def test_fingers_sit_on_the_grid(specification, fit):
    point = ldo.size(specification, fit)
    for name, device in point["devices"].items():
        finger = device["w_um"] / device["ng"]
        assert abs(finger * 100 - round(finger * 100)) < 1e-6, name


def test_numpy_numbers_store_as_plain_numbers(tmp_path):
    import numpy as np
    from urban_sizer import design
    path = tmp_path / "point.toml"
    design.write({"predicted": {"pm_deg": np.float64(72.94)}}, path, "test point")
    assert design.load(path)["predicted"]["pm_deg"] == 72.94
