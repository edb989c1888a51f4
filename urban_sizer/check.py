"""Quick typical-corner simulations of the schematic netlist, beside the sizer's predictions."""

from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import bench, kit, limits, poles, sim

NETLIST = Path("build/ldo.spice")
LIMITS = Path("signoff/ldo.limits.toml")
LOOP_POINTS = [(3.6, 20e-3), (3.6, 0.1e-3)]


def deck(netlist: Path) -> str:
    return "\n".join([
        "quick check of the regulator",
        sim.corner_libraries("tt"),
        f".include {netlist.resolve()}",
        ".temp 27",
        "Xdut vin 0 vout vout vref en ldo",
        "Vin vin 0 3.3",
        "Vref vref 0 0.6",
        "Ven en 0 1.2",
        "Iload vout 0 0.1m",
        "Cout vout 0 100n",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "let iq_ua = 1e6 * (-i(Vin) - 0.1m)",
        "let vout_v = v(vout)",
        "print iq_ua vout_v",
        "alter @iload[dc] = 20m",
        "dc Vin 1.5 1.0 -0.005",
        "write dropout.raw v(vin) v(vout)",
        ".endc",
        ".end",
        "",
    ])


def dropout_mv(vin: np.ndarray, vout: np.ndarray, target: float = 1.2) -> float:
    """VIN - VOUT where VOUT first falls 1% below its value at the top of a falling sweep.

    As in the sign-off's dropout bench, an output that starts more than 1% below the target never
    regulated, and its dropout is all of its headroom at the top of the sweep.
    """
    if len(vin) < 2 or vin[0] < vin[-1]:
        raise sim.SimulationError("the dropout sweep must fall from its first point")
    if vout[0] < 0.99 * target:
        return 1000.0 * (vin[0] - vout[0])
    below = np.nonzero(vout < 0.99 * vout[0])[0]
    if len(below) == 0:
        raise sim.SimulationError("VOUT never fell 1% in the dropout sweep")
    index = below[0]
    if index == 0:
        return 1000.0 * (vin[0] - vout[0])
    fraction = (0.99 * vout[0] - vout[index - 1]) / (vout[index] - vout[index - 1])
    crossing_vin = vin[index - 1] + fraction * (vin[index] - vin[index - 1])
    return 1000.0 * (crossing_vin - 0.99 * vout[0])


def loop_figures(figures: dict[str, float]) -> dict[str, float]:
    """The loop bench's figures, refused where it found no crossover and printed its zero fallback."""
    missing = [key for key in ("pm_deg", "crossover_hz", "ea_gain_db") if key not in figures]
    if missing:
        raise sim.SimulationError(f"the loop bench printed no {', '.join(missing)}")
    if not figures["crossover_hz"] > 0:
        raise sim.SimulationError("the loop gain never fell through 0 dB, so the loop bench has no phase margin")
    return figures


def loop_rows(point: dict, netlist: Path) -> list[tuple[str, float, float]]:
    """Amplifier gain, phase margin and crossover beside the pole model's, at the typical corner.

    The schematic netlist has no series metal at the pass array, so the model leaves it out here too.
    """
    corner = limits.load(LIMITS).corner("typical")
    key = f"{corner.process}_{corner.temp:g}"
    fit = kit.load()
    schematic = poles.without_series_metal(point)
    rows = []
    for supply, load in LOOP_POINTS:
        where = f"{supply:g} V, {load * 1e3:g} mA"
        figures = loop_figures(bench.run(f"check/loop_{supply:g}_{load * 1e3:g}", "loop", netlist, corner,
                                         ["pm_deg", "crossover_hz", "ea_gain_db"],
                                         params={"vdd": supply, "iload": load}))
        predicted = poles.predict(schematic, fit, key, supply, load)
        rows += [
            (f"ea gain at {where} (dB)", predicted.ea_gain_db, figures["ea_gain_db"]),
            (f"phase margin at {where} (deg)", predicted.pm_deg, figures["pm_deg"]),
            (f"crossover at {where} (kHz)", predicted.crossover_hz / 1e3, figures["crossover_hz"] / 1e3),
        ]
    return rows


def run(block: str, point: dict) -> list[str]:
    if not NETLIST.is_file():
        raise sim.SimulationError(f"{NETLIST} is missing; run `urban-sizer netlist {block}`")
    figures, folder = sim.run_in_folder("check/ldo", deck(NETLIST), expect=["iq_ua", "vout_v"])
    raw = RawRead(str(folder / "dropout.raw"), verbose=False)
    vin = np.real(raw.get_trace("v(vin)").get_wave())
    vout = np.real(raw.get_trace("v(vout)").get_wave())
    predicted = point.get("predicted", {})
    rows = [
        ("VOUT at 0.1 mA, 3.3 V (V)", predicted.get("vout_v"), figures["vout_v"]),
        ("quiescent current (uA)", predicted.get("iq_ua"), figures["iq_ua"]),
        ("dropout at 20 mA (mV)", predicted.get("dropout_mv"), dropout_mv(vin, vout)),
        *loop_rows(point, NETLIST),
    ]
    lines = [f"{'figure at tt, 27 C':36} {'predicted':>10} {'simulated':>10}"]
    for name, expected, simulated in rows:
        shown = f"{expected:10.4g}" if expected is not None else f"{'-':>10}"
        lines.append(f"{name:36} {shown} {simulated:10.4g}")
    metal = point["pass"]
    lines.append(f"Loop predictions are of the schematic, without the pass array's {metal['vin_side_ohm']:g} Ohm "
                 f"(VIN side) and {metal['vout_side_ohm']:g} Ohm (VOUT side) of series metal that the design "
                 "point's predictions include.")
    return lines
