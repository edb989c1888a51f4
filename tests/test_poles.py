"""The loop model: its arithmetic against hand results, its inputs, and its figures against the loop bench."""

import copy
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from urban_sizer import bench, design, kit, limits, parasitics, poles, sim

SPECIFICATION = limits.load("signoff/ldo.limits.toml")
POINT = design.load(Path("design/ldo.toml"))
FIT = kit.load()


def integrator_with_pole(frequencies, unity, pole):
    s = 1j * frequencies
    return unity / s / (1 + s / pole)


def test_margin_of_an_integrator_with_a_pole_at_its_unity_gain():
    # |T| = 1 where x (1 + x) = 1 for x = (f / fu)^2, so f = 0.786 fu and PM = 90 - atan(0.786) = 51.8 deg.
    frequencies = np.logspace(2, 8, 3001)
    crossover, margin = poles.margin(frequencies, integrator_with_pole(frequencies, 1e5, 1e5))
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossover == pytest.approx(1e5 * ratio, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.1)


def test_margin_of_an_integrator_with_a_far_pole():
    frequencies = np.logspace(2, 8, 3001)
    crossover, margin = poles.margin(frequencies, integrator_with_pole(frequencies, 1e4, 1e7))
    assert crossover == pytest.approx(1e4, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(1e-3)), abs=0.1)


def test_gain_just_above_one_crosses_and_just_below_does_not():
    frequencies = np.logspace(0, 6, 601)
    crossover, _ = poles.margin(frequencies, 1.01 / (1 + 1j * frequencies / 1e3))
    assert crossover == pytest.approx(1e3 * math.sqrt(1.01**2 - 1), rel=0.01)
    with pytest.raises(poles.ModelError):
        poles.margin(frequencies, 0.99 / (1 + 1j * frequencies / 1e3))


@pytest.mark.parametrize("first, second", [(30.0, 60.0), (60.0, 30.0)])
def test_margin_reads_the_first_fall_through_unity(first, second):
    frequencies = np.array([1e3, 2e3, 3e3, 4e3, 5e3])
    gains = np.array([2.0, 0.5, 2.0, 0.5, 0.5])
    phases = np.radians([-180 + first, -180 + first, -180 + second, -180 + second, -180 + second])
    _, margin = poles.margin(frequencies, gains * np.exp(1j * phases))
    assert margin == pytest.approx(first)


def test_device_follows_the_square_law_in_strong_inversion():
    fit_point, thermal = poles.corner_constants(FIT, "tt_27")
    device = poles.device_of(fit_point, thermal, "hv_nmos", 10.0, 1.0)
    current = device.current(device.vth + 1.0, 0.0, 3.0)
    assert current == pytest.approx(device.kprime / 2 * 10.0 * 1.0**2, rel=1e-3)


def test_device_in_weak_inversion_has_gm_of_current_over_n_vt():
    fit_point, thermal = poles.corner_constants(FIT, "tt_27")
    device = poles.device_of(fit_point, thermal, "lv_nmos", 10.0, 1.0)
    gate = device.gate_for(1e-9, 0.0, 1.0)
    values = poles.small_signal(device, gate, 0.0, 1.0)
    assert values.gm == pytest.approx(1e-9 / (poles.SLOPE_FACTOR * thermal), rel=0.01)


def test_early_voltage_reads_its_table_and_holds_at_its_edges():
    assert poles.early_voltage("hv_pmos_short", 0.45, 2.4, 2e-6) == pytest.approx(34.9)
    assert poles.early_voltage("lv_nmos", 3.0, 0.4, 0.2e-6) == pytest.approx(1.58)
    assert poles.early_voltage("hv_pmos", 2.0, 5.0, 20e-6) == pytest.approx(386.0)


def test_early_voltages_match_the_kit():
    # One point of each tabulated device at 0.2 uA per square, W = 10 um, tt and 27 C.
    points = [("hv_pmos", 0.45, 2.4), ("hv_pmos", 2.0, 1.0), ("hv_nmos", 1.0, 0.4), ("lv_nmos", 3.0, 0.4),
              ("lv_nmos", 16.0, 0.2), ("lv_pmos", 1.0, 1.0)]
    lines = ["early voltages", sim.corner_libraries("tt"), ".temp 27", "Vg g 0 0", "Egn gn 0 g 0 -1"]
    saves = []
    for index, (kind, length, vds) in enumerate(points):
        sign, gate = (-1, "gn") if kind.endswith("pmos") else (1, "g")
        lines += [f"Vd{index} d{index} 0 {sign * vds}",
                  f"X{index} d{index} {gate} 0 0 sg13_{kind} w=10u l={length}u ng=1"]
        saves += [f"@n.x{index}.nsg13_{kind}[ids]", f"@n.x{index}.nsg13_{kind}[gds]"]
    lines += [".save " + " ".join(saves), ".control", "set num_threads=1", "dc Vg 0 1.6 0.001",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end", ""]
    _, folder = sim.run_in_folder("poles/early", "\n".join(lines))
    data = np.loadtxt(folder / "sweep.txt")
    for index, (kind, length, vds) in enumerate(points):
        current, conductance = np.abs(data[:, 4 * index + 1]), np.abs(data[:, 4 * index + 3])
        measured = np.interp(math.log(0.2e-6 * 10 / length), np.log(current + 1e-30), current / conductance)
        assert poles.early_voltage(kind, length, vds, 0.2e-6) == pytest.approx(measured, rel=0.05), (kind, length)


@pytest.mark.parametrize("corner", ["tt27", "xx_27", "tt_99"])
def test_unknown_corner_key_fails(corner):
    with pytest.raises(poles.ModelError):
        poles.predict(POINT, FIT, corner, 3.6, 20e-3)


def edited(point: dict, path: tuple, value) -> dict:
    """A copy of the design point with the entry at PATH removed where VALUE is None, or else set to VALUE."""
    copied = copy.deepcopy(point)
    table = copied
    for key in path[:-1]:
        table = table[key]
    if value is None:
        del table[path[-1]]
    else:
        table[path[-1]] = value
    return copied


@pytest.mark.parametrize("path, value", [
    (("capacitors", "miller"), None),
    (("resistors", "zero", "kohm"), "353k"),
    (("divider", "leg_kohm"), -240.0),
    (("devices", "drive"), None),
    (("currents", "bias_ua"), True),
    (("pass", "vin_side_ohm"), None),
    (("pass", "vout_side_ohm"), None),
    (("pass", "vout_side_ohm"), -0.65),
])
def test_missing_or_garbled_design_point_fails(path, value):
    with pytest.raises(poles.ModelError, match=path[-1]):
        poles.predict(edited(POINT, path, value), FIT, "tt_27", 3.6, 20e-3)


def test_supply_at_the_output_voltage_fails():
    with pytest.raises(poles.ModelError):
        poles.predict(POINT, FIT, "tt_27", 1.2, 20e-3)


def test_wiring_at_an_unknown_node_fails():
    with pytest.raises(poles.ModelError):
        poles.predict(POINT, FIT, "tt_27", 3.6, 20e-3, wiring={"nowhere": 1e-12})


def test_wiring_at_the_gate_lowers_the_gate_pole():
    def gate_pole(wiring):
        prediction = poles.predict(POINT, FIT, "tt_27", 3.6, 20e-3, wiring=wiring)
        return min(abs(frequency) for frequency, node in prediction.poles_hz if node == "gate")

    assert gate_pole({"gate": 22e-12}) < 0.7 * gate_pole({})


def with_series_metal(vin_side: float, vout_side: float) -> dict:
    point = copy.deepcopy(POINT)
    point["pass"].update(vin_side_ohm=vin_side, vout_side_ohm=vout_side)
    return point


@pytest.mark.parametrize("vin_side, vout_side", [(0.4, 0.9), (0.9, 0.4)])
def test_series_metal_costs_loop_gain_at_slow_hot_and_low_line(vin_side, vout_side):
    def gain(point):
        return poles.predict(point, FIT, "ss_125", 1.5, 20e-3).loop_gain_10k_db

    assert gain(with_series_metal(vin_side, vout_side)) < gain(with_series_metal(0.0, 0.0)) - 1.0


@pytest.mark.parametrize("vin_side, vout_side", [(0.4, 0.9), (0.9, 0.4)])
def test_series_metal_raises_the_margin_at_fast_cold_and_high_line(vin_side, vout_side):
    def margin(point):
        return poles.predict(point, FIT, "ff_-40", 3.6, 20e-3).pm_deg

    assert margin(with_series_metal(vin_side, vout_side)) > margin(with_series_metal(0.0, 0.0)) + 3.0


def test_pass_stage_transconductance_with_series_metal():
    # With the well and VIN at AC ground and VOUT held, I = gm vg - gms Rs I - gds Rd I.
    vin_side, vout_side = 1.0, 0.3
    network, bias = poles.build(with_series_metal(vin_side, vout_side), FIT, "tt_27", 3.6, 20e-3)
    current = 20e-3 + 1.2 / (2 * POINT["divider"]["leg_kohm"] * 1e3)
    assert bias["pass_source_v"] == pytest.approx(current * vin_side, rel=1e-9)
    assert bias["pass_drain_v"] == pytest.approx(3.6 - 1.2 - current * vout_side, rel=1e-9)

    fit_point, thermal = poles.corner_constants(FIT, "tt_27")
    passing = poles.device_of(fit_point, thermal, "hv_pmos", POINT["pass"]["w_total_um"], POINT["pass"]["l_um"])
    values = poles.small_signal(passing, bias["vsg_v"], bias["pass_source_v"], bias["pass_drain_v"])
    hand = values.gm / (1 + values.gms * vin_side + values.gds * vout_side)

    inner = [network.index[name] for name in (poles.PASS_SOURCE, poles.PASS_DRAIN)]
    outer = [network.index[name] for name in ("vout", "gate")]
    g = network.g
    reduced = g[np.ix_(outer, outer)] - g[np.ix_(outer, inner)] @ np.linalg.solve(g[np.ix_(inner, inner)],
                                                                                    g[np.ix_(inner, outer)])
    assert reduced[0, 1] == pytest.approx(hand, rel=1e-6)


def test_schematic_copy_drops_the_series_metal_and_needs_its_keys():
    schematic = poles.without_series_metal(POINT)
    assert schematic["pass"]["vin_side_ohm"] == schematic["pass"]["vout_side_ohm"] == 0.0
    assert POINT["pass"]["vin_side_ohm"] > 0
    point = copy.deepcopy(POINT)
    del point["pass"]["vout_side_ohm"]
    with pytest.raises(poles.ModelError, match="vout_side_ohm"):
        poles.without_series_metal(point)


# 35% catches a model off by a factor of 2 either way. The model reads 10 to 20% low at the
# typical corner, because the EKV fit puts the lv devices deeper in moderate inversion than the kit does.
# The schematic has no series metal at the pass array, so neither does the model here.
@pytest.mark.parametrize("load, amps", [("0.1m", 0.1e-3), ("20m", 20e-3)])
def test_model_agrees_with_the_loop_bench(netlist, load, amps):
    corner = SPECIFICATION.corner("typical")
    figures = bench.run(f"poles/loop_{load}", "loop", netlist, corner, ["pm_deg", "crossover_hz", "ea_gain_db"],
                        params={"vdd": 3.6, "iload": load})
    schematic = poles.without_series_metal(POINT)
    predicted = poles.predict(schematic, FIT, f"{corner.process}_{corner.temp:g}", 3.6, amps)
    assert predicted.crossover_hz == pytest.approx(figures["crossover_hz"], rel=0.35)
    assert abs(predicted.ea_gain_db - figures["ea_gain_db"]) <= 6.0


def without_hold(point: dict) -> dict:
    # The hold's bias diode stays, because the supply cascodes' bias sink mirrors it too.
    plain = copy.deepcopy(point)
    for name in ("hold", "hold_reference", "hold_sink"):
        del plain["devices"][name]
    return plain


def model_mos(point: dict, corner: str):
    fit_point, vt = poles.corner_constants(FIT, corner)
    return lambda name: poles.device(point, fit_point, vt, name)


def test_hold_keeps_the_gate_diode_drain_near_vout_at_low_line():
    vsg = 1.0
    held = poles.gate_hold(POINT, model_mos(POINT, "ss_125"), 1.5, vsg)
    assert held is not None
    # dd, counted down from VIN, lies between VIN - VOUT and the gate's VSG, within 0.1 V of VOUT.
    assert 0.3 - 0.1 < held["dd"] < vsg
    assert abs(held["dd"] - 0.3) < 0.1


def test_hold_lets_the_diode_go_plain_where_the_gate_sits_above_vout():
    assert poles.gate_hold(POINT, model_mos(POINT, "ss_125"), 3.6, 0.9) is None


def test_a_design_point_without_hold_has_a_plain_diode():
    assert poles.gate_hold(without_hold(POINT), model_mos(POINT, "ss_125"), 1.5, 1.0) is None


def test_hold_raises_the_loop_gain_and_lowers_the_ripple_at_slow_hot_and_low_line():
    held = poles.predict(POINT, FIT, "ss_125", 1.5, 20e-3)
    plain = poles.predict(without_hold(POINT), FIT, "ss_125", 1.5, 20e-3)
    assert held.loop_gain_10k_db > plain.loop_gain_10k_db + 1.0
    assert held.psrr_10k_db < plain.psrr_10k_db - 6.0


def test_a_hold_without_its_reference_current_fails():
    point = copy.deepcopy(POINT)
    del point["currents"]["hold_reference_ua"]
    with pytest.raises(poles.ModelError):
        poles.predict(point, FIT, "ss_125", 1.5, 20e-3)


def cascode_devices(corner: str) -> tuple[poles.Mos, poles.Mos, float]:
    mos = model_mos(POINT, corner)
    return mos("fold_diode"), mos("fold_mirror_cascode"), mos("cascode_bias").gate_for(0.8e-6)


def test_cascoded_diode_carries_its_current_through_both_devices():
    diode, cascode, cascode_gate = cascode_devices("tt_27")
    gate, drain = poles.cascoded_diode(diode, cascode, 1.6e-6, cascode_gate, "fold mirror cascode")
    assert 0 < drain < gate
    assert diode.current(gate, 0.0, drain) == pytest.approx(1.6e-6, rel=1e-5)
    assert cascode.current(cascode_gate, drain, gate) == pytest.approx(1.6e-6, rel=1e-5)


def test_a_cascode_gate_near_vin_leaves_no_vsd():
    diode, cascode, _ = cascode_devices("tt_27")
    with pytest.raises(poles.ModelError, match="fold mirror cascode"):
        poles.cascoded_diode(diode, cascode, 1.6e-6, 0.3, "fold mirror cascode")
    with pytest.raises(poles.ModelError, match="tail cascode"):
        poles.cascode_source(cascode, 4e-6, 0.3, 1.0, "tail cascode")


def test_cascode_bias_mirrors_the_hold_bias():
    _, bias = poles.build(POINT, FIT, "ss_125", 1.5, 20e-3)

    def ratio(name):
        return POINT["devices"][name]["w_um"] / POINT["devices"][name]["l_um"]

    copies = ratio("hold_bias") / ratio("bias_diode") * ratio("cascode_sink") / ratio("hold_diode")
    assert bias["cascode_bias_ua"] == pytest.approx(POINT["currents"]["bias_ua"] * copies)
    # Each cascode's source lies between VIN and the level of its drain.
    assert 1.5 > bias["cst_v"] > bias["pc_v"]
    assert 1.5 > bias["p5t_v"] > bias["p5_v"]
    assert 1.5 > bias["eat_v"] > bias["ea_out_v"]


@pytest.mark.parametrize("path, value", [
    (("devices", "tail_cascode"), None),
    (("devices", "fold_mirror_cascode"), None),
    (("devices", "source_cascode"), None),
    (("devices", "cascode_bias"), None),
    (("devices", "cascode_sink"), None),
    (("devices", "source_cascode", "l_um"), 0.0),
    (("devices", "cascode_sink", "w_um"), "2u"),
])
def test_a_design_point_without_its_supply_cascodes_fails(path, value):
    with pytest.raises(poles.ModelError, match=path[-1]):
        poles.predict(edited(POINT, path, value), FIT, "ss_125", 1.5, 20e-3)


# The loop bench sweeps 20 points a decade from 1 mHz, which puts 10 kHz at index 140.
EXTRACTED_POINTS = [("slow_hot", 1.5), ("fast_cold", 3.6)]
EXTRACTED_LOADS = ["0.1m", "0.5m", "20m"]
LOOP_GAIN_10K = ["let loop_gain_10k_db = gain_db[140]", "let loop_gain_10k_hz = hertz[140]",
                 "print loop_gain_10k_db loop_gain_10k_hz"]
EXTRACTED_FIGURES = ["loop_gain_10k_db", "pm_deg", "crossover_hz"]
TOLERANCE = {"loop_gain_10k_db": {"abs": 3.0}, "pm_deg": {"abs": 10.0}, "crossover_hz": {"rel": 0.30}}

# Pieces of VIN and VOUT, and the bench's ESR node, have no net of their own in the extraction.
MODEL_ONLY = {"esr", poles.PASS_SOURCE, poles.PASS_DRAIN}


def extracted_wiring(extraction: Path, nodes: tuple[str, ...]) -> dict[str, float]:
    """Wiring capacitance of each model node, from the net that the extraction names xcore_NODE or NODE."""
    totals = parasitics.wiring(parasitics.read(extraction))
    wiring = {}
    for node in nodes:
        if node in MODEL_ONLY:
            continue
        spellings = [name for name in (f"xcore_{node}", node) if name in totals]
        if len(spellings) != 1:
            raise parasitics.ParasiticsError(f"{extraction}: node {node} is extracted as {spellings or 'no net'}")
        wiring[node] = totals[spellings[0]]
    return wiring


@pytest.fixture(scope="module")
def extracted_loop(extracted):
    """Predicted and simulated loop figures at each corner point and load, by (corner name, load)."""
    jobs, predicted = {}, {}
    with ProcessPoolExecutor(max_workers=4) as pool:
        for name, supply in EXTRACTED_POINTS:
            corner = SPECIFICATION.corner(name)
            key = f"{corner.process}_{corner.temp:g}"
            for load in EXTRACTED_LOADS:
                amps = limits.parse_value(load)
                network, _ = poles.build(POINT, FIT, key, supply, amps)
                wiring = extracted_wiring(extracted, network.nodes)
                predicted[name, load] = poles.predict(POINT, FIT, key, supply, amps, wiring=wiring)
                jobs[name, load] = pool.submit(
                    bench.run, f"poles/extracted_{supply:g}v_{load}", "loop", extracted, corner,
                    ["pm_deg", "crossover_hz", "crossings", "op_fault", "positive_feedback", "loop_gain_10k_db",
                     "loop_gain_10k_hz"],
                    params={"vdd": supply, "iload": load}, extra=LOOP_GAIN_10K)
        simulated = {where: job.result() for where, job in jobs.items()}

    # The bench reads the least margin of every fall through 0 dB and the model the first, so only one may fall.
    for where, figures in simulated.items():
        if figures["op_fault"] or figures["positive_feedback"] or not figures["crossover_hz"] > 0:
            raise sim.SimulationError(f"the loop bench at {where} has no margin to compare: {figures}")
        if figures["crossings"] != 1:
            raise sim.SimulationError(f"the loop gain at {where} falls through 0 dB {figures['crossings']:g} times")
        if figures["loop_gain_10k_hz"] != pytest.approx(1e4, rel=1e-6):
            raise sim.SimulationError(f"the loop bench's point 140 is at {figures['loop_gain_10k_hz']} Hz, not 10 kHz")
    return predicted, simulated


def extracted_cases() -> list:
    return [pytest.param(name, load, figure, id=f"{name}-{supply:g}V-{load}A-{figure}")
            for name, supply in EXTRACTED_POINTS for load in EXTRACTED_LOADS for figure in EXTRACTED_FIGURES]


@pytest.mark.parametrize("name, load, figure", extracted_cases())
def test_model_holds_to_the_extracted_block(extracted_loop, name, load, figure):
    predicted, simulated = extracted_loop
    model = getattr(predicted[name, load], figure)
    measured = simulated[name, load][figure]
    assert model == pytest.approx(measured, **TOLERANCE[figure]), f"model {model:.4g}, extracted {measured:.4g}"
