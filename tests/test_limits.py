from pathlib import Path

import pytest

from urban_sizer import limits

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_locked_file_reads():
    specification = limits.load(ROOT / "signoff/ldo.limits.toml")
    assert specification.bound("dropout", "max") == 200
    assert specification.bound("quiescent_current", "max") == 40
    assert specification.supply_range("quiescent_current") == (1.5, 3.6)
    assert specification.loads("phase_margin") == pytest.approx([1e-4, 5e-4, 2e-3, 8e-3, 2e-2])
    assert specification.loads("psrr_10k") == pytest.approx([2e-2])
    assert len(specification.corners) == 7


def test_missing_file_fails():
    with pytest.raises(limits.LimitsError, match="no such limits file"):
        limits.load(CASES / "absent.limits.toml")


def test_garbled_file_fails():
    with pytest.raises(limits.LimitsError, match="not a readable TOML"):
        limits.load(CASES / "garbled.limits.toml")


def test_wrong_kit_fails(tmp_path):
    text = (ROOT / "signoff/ldo.limits.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    (tmp_path / "ldo.limits.toml").write_text(text)
    with pytest.raises(limits.LimitsError, match="nokit"):
        limits.load(tmp_path / "ldo.limits.toml")


def test_missing_bound_fails():
    specification = limits.load(ROOT / "signoff/ldo.limits.toml")
    with pytest.raises(limits.LimitsError, match="no min bound"):
        specification.bound("dropout", "min")


@pytest.mark.parametrize("text, value", [("0.1m", 1e-4), ("20m", 0.02), ("12k", 12e3), (60, 60.0)])
def test_values(text, value):
    assert limits.parse_value(text) == pytest.approx(value)


def test_garbled_value_fails():
    with pytest.raises(limits.LimitsError):
        limits.parse_value("twentym")


def test_a_single_supply_and_load_read_as_one_value(tmp_path):
    text = (ROOT / "signoff/ldo.limits.toml").read_text().replace(
        'at = { iload = "20m", vdd = [1.5, 3.6] }\nabout = "VOUT ripple', 'at = { iload = "20m", vdd = 1.5 }\nabout = "VOUT ripple')
    (tmp_path / "ldo.limits.toml").write_text(text)
    specification = limits.load(tmp_path / "ldo.limits.toml")
    assert specification.supply_range("psrr_10k") == (1.5, 1.5)
    assert specification.loads("psrr_10k") == pytest.approx([2e-2])
