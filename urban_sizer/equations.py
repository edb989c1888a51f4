"""Square-law and resistor equations used by the sizer."""

import math

RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_BIAS_UM = 0.006
CMIM_FF_PER_UM2 = 1.5


class SizingError(Exception):
    pass


def saturation_ratio(current: float, kprime: float, overdrive: float) -> float:
    """W/L that carries CURRENT (A) at OVERDRIVE (V) with k' (A/V^2)."""
    if current <= 0 or kprime <= 0 or overdrive <= 0:
        raise SizingError(f"no W/L for {current} A at {overdrive} V overdrive")
    return 2.0 * current / (kprime * overdrive**2)


def overdrive(current: float, kprime: float, ratio: float) -> float:
    return math.sqrt(2.0 * current / (kprime * ratio))


def triode_current_per_um(kprime: float, length_um: float, vth: float, vsg: float, vsd: float) -> float:
    """Drain current per um of width (A/um) in the linear region."""
    vov = vsg - vth
    if vov <= vsd:
        raise SizingError(f"VSG {vsg} V does not hold the device in triode at VSD {vsd} V")
    return kprime / length_um * (vov * vsd - vsd**2 / 2.0)


def width_for_dropout(load: float, per_um: float) -> float:
    """Least width (um) that passes LOAD (A) at a measured current per um."""
    if per_um <= 0:
        raise SizingError("the pass device carries no current at the dropout point")
    return load / per_um


def rppd_resistance(width_um: float, length_um: float, corner: str = "typ") -> float:
    return RPPD_SHEET[corner] * length_um / (width_um + RPPD_WIDTH_BIAS_UM)


def rppd_length(resistance: float, width_um: float, corner: str = "typ") -> float:
    return resistance * (width_um + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET[corner]


def cmim_side(capacitance: float) -> float:
    """Side (um) of a square cap_cmim of CAPACITANCE (F)."""
    return math.sqrt(capacitance / (CMIM_FF_PER_UM2 * 1e-15))


def weak_inversion_width(current: float, per_square: float, length_um: float) -> float:
    return current / per_square * length_um


def snap(value_um: float, grid_um: float = 0.01) -> float:
    return round(round(value_um / grid_um) * grid_um, 4)
