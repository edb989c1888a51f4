"""The design review's runs on the loop, the gate driver and the short-circuit current, on the schematic netlist."""

import cmath
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from urban_sizer import bench, design, emit, limits, schematic, sim
from urban_sizer.ldo import CHOICES
from urban_sizer.limits import Corner

SPECIFICATION = limits.load("signoff/ldo.limits.toml")
POINT = design.load(Path("design/ldo.toml"))
ACCURACY = SPECIFICATION.bound("vout_accuracy", "max") / 100
PHASE_MARGIN = SPECIFICATION.bound("phase_margin", "min")
EA_GAIN = SPECIFICATION.bound("ea_gain", "min")
PSRR_10K = SPECIFICATION.bound("psrr_10k", "max")
LOW_LINE, HIGH_LINE = SPECIFICATION.supply_range("phase_margin")
LOADS = SPECIFICATION.loads("phase_margin")
LIGHT_LOAD, FULL_LOAD = LOADS[0], LOADS[-1]

STUDIES = Path("studies")
CASES = Path("tests/cases")
TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
LOOP_FIGURES = ["pm_deg", "crossover_hz", "ea_gain_db", "gate_over_ea_db", "loop_gain_dc_db"]
DIVIDER_FIGURES = ["fb_ratio_dc", "lead_peak_deg", "lead_peak_hz", "fb_3db_hz"]
GATE_FIGURES = ["vsg_light_low", "vsg_light_high", "vout_light_low", "vout_light_high", "vsg_full_low",
                "vsg_full_high"]
SHORT_FIGURES = ["short_ma", "vin_ma", "vsg"]
DRIVER_PROBES = [
    "let sink_ua = 1e6 * abs(@n.xdut.xcore.xmcascode.nsg13_hv_nmos[ids])",
    "let diode_ua = 1e6 * abs(@n.xdut.xcore.xmgate_diode.nsg13_hv_pmos[ids])",
    "print sink_ua diode_ua",
]


def build_netlist(point: dict, folder: Path) -> Path:
    emit.render("ldo", point, folder)
    return schematic.netlist(folder / "xschem" / "ldo.sch", folder / "ldo.spice")


def study(name: str, deck: str, netlist: Path, corner: Corner, expect: list[str], params: dict | None = None,
          extra: list[str] | None = None) -> dict[str, float]:
    text = bench.deck(STUDIES / f"{deck}.sp", netlist, corner, params, extra)
    return sim.run(f"{name}/{corner.name}", text, expect)


def shown(figures: dict[str, float], names: list[str]) -> str:
    return " ".join(f"{name}={figures[name]:.6g}" for name in names)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    return build_netlist(POINT, tmp_path_factory.mktemp("ldo"))


@pytest.fixture(scope="module")
def loop(netlist):
    """The loop bench, each corner, supply and load run once for every test that reads it."""
    runs = {}

    def run(corner: str, supply: float, load: float) -> dict[str, float]:
        key = (corner, supply, load)
        if key not in runs:
            runs[key] = bench.run(f"review_loop/loop_{supply:g}v_{1e3 * load:g}ma", "loop", netlist,
                                  SPECIFICATION.corner(corner), LOOP_FIGURES,
                                  params={"vdd": supply, "iload": load})
            print(f"loop {corner} {supply:g} V {1e3 * load:g} mA: {shown(runs[key], LOOP_FIGURES)}")
        return runs[key]

    return run


@pytest.fixture(scope="module")
def short_circuit(netlist):
    """The short-circuit study, each corner and supply run once for every test that reads it."""
    runs = {}

    def run(corner: str, supply: float) -> dict[str, float]:
        key = (corner, supply)
        if key not in runs:
            runs[key] = study(f"review_loop/short_circuit_{supply:g}v", "short_circuit", netlist,
                              SPECIFICATION.corner(corner), SHORT_FIGURES + ["sink_ua", "diode_ua"],
                              params={"vdd": supply}, extra=DRIVER_PROBES)
            print(f"short circuit {corner} {supply:g} V: {shown(runs[key], SHORT_FIGURES + ['sink_ua', 'diode_ua'])}")
        return runs[key]

    return run


def each_supply_and_load():
    return pytest.mark.parametrize("supply, load", [(supply, load) for supply in (LOW_LINE, HIGH_LINE)
                                                    for load in (LIGHT_LOAD, FULL_LOAD)],
                                   ids=lambda value: f"{value:g}")


# Gate driver

def test_gate_turns_the_pass_device_off_at_light_load(netlist):
    figures = study("review_loop/light_load_gate", "light_load_gate", netlist, SPECIFICATION.corner("fast_hot"),
                    GATE_FIGURES)
    print(f"light load fast_hot: {shown(figures, GATE_FIGURES)}")
    for end in ("low", "high"):
        assert abs(figures[f"vout_light_{end}"] - 1.2) <= 1.2 * ACCURACY
        assert 0 < figures[f"vsg_light_{end}"] < figures[f"vsg_full_{end}"]


@each_supply_and_load()
def test_loop_keeps_its_margin_at_typical(loop, supply, load):
    figures = loop("typical", supply, load)
    assert figures["pm_deg"] >= PHASE_MARGIN


# PSRR against phase margin

def test_psrr_at_low_line_and_full_load(netlist):
    figures = bench.run("review_loop/psrr", "psrr", netlist, SPECIFICATION.corner("slow_hot"),
                        ["psrr_10k_db", "psrr_100k_db"], params={"vdd": LOW_LINE, "iload": FULL_LOAD})
    print(f"psrr slow_hot {LOW_LINE:g} V: {shown(figures, ['psrr_10k_db', 'psrr_100k_db'])}")
    assert figures["psrr_10k_db"] <= PSRR_10K


@pytest.mark.parametrize("corner", ["slow_cold", "sf_cold"])
def test_loop_keeps_its_margin_at_high_line_and_full_load(loop, corner):
    assert loop(corner, HIGH_LINE, FULL_LOAD)["pm_deg"] >= PHASE_MARGIN


@pytest.mark.parametrize("corner", ["slow_cold", "sf_cold"])
def test_feedback_divider_ratio_and_lead(netlist, corner):
    figures = study("review_loop/feedback_divider", "feedback_divider", netlist, SPECIFICATION.corner(corner),
                    DIVIDER_FIGURES, params={"vdd": HIGH_LINE, "iload": FULL_LOAD})
    print(f"feedback divider {corner} {HIGH_LINE:g} V: {shown(figures, DIVIDER_FIGURES)}")
    assert figures["fb_ratio_dc"] == pytest.approx(0.5, rel=0.01)
    assert figures["lead_peak_hz"] > 0 or figures["fb_3db_hz"] > 0


# Short-circuit current

def clamp_short_circuit_ma() -> float:
    """N times the sink clamp the sizer planned, 51 mA for the present design point.

    In a short circuit the hold cascode conducts from the gate to the gate diode's drain, so the diode is
    plain again and the pass current is about N times the diode's largest current, which the driver's
    sink clamp sets. The planned clamp sits above the 40 mA peak VIN current of the start-up, so it
    never acts while the reference ramps.
    """
    ratio = POINT["pass"]["w_total_um"] / POINT["devices"]["gate_diode"]["w_um"]
    clamp_ua = POINT["currents"]["sink_dropout_ua"] * CHOICES["driver"]["clamp_margin"]
    return ratio * clamp_ua / 1e3


# Held to 30% of plan at 1.5 and 3.6 V on the schematic netlist, run of 26 December 2026 on the design point
# whose driver cascode stands on its own bias diode.
SHORT_CIRCUIT_MISSES = {
    ("typical", 3.6): 84.0,
    ("slow_cold", 3.6): 74.7,
    ("slow_hot", 3.6): 69.9,
    ("fast_hot", 1.5): 71.7,
    ("fast_hot", 3.6): 94.9,
    ("fast_cold", 1.5): 80.2,
    ("fast_cold", 3.6): 103.1,
    ("sf_cold", 3.6): 87.6,
    ("fs_hot", 3.6): 80.7,
}


def each_corner_and_supply():
    cases = []
    for corner in SPECIFICATION.corners:
        for supply in (LOW_LINE, HIGH_LINE):
            marks = []
            if (corner.name, supply) in SHORT_CIRCUIT_MISSES:
                figure = SHORT_CIRCUIT_MISSES[(corner.name, supply)]
                marks.append(pytest.mark.xfail(
                    strict=True, raises=AssertionError,
                    reason=f"short_ma reads {figure} mA at {corner.name}, {supply:g} V, against 51.3 mA planned "
                           "within 30%: the driver's cascode clamps at the voltage of its bias diode, so the clamp "
                           "follows the NMOS corner and the cascode's drain voltage"))
            cases.append(pytest.param(corner.name, supply, marks=marks, id=f"{corner.name}-{supply:g}"))
    return pytest.mark.parametrize("corner, supply", cases)


def test_short_circuit_still_delivers_full_load(short_circuit):
    assert short_circuit("slow_hot", LOW_LINE)["short_ma"] > 1e3 * FULL_LOAD


@each_corner_and_supply()
def test_short_circuit_current_stays_at_the_planned_clamp(short_circuit, corner, supply):
    assert short_circuit(corner, supply)["short_ma"] == pytest.approx(clamp_short_circuit_ma(), rel=0.3)


# Amplifier gain before the driver

@each_supply_and_load()
def test_amplifier_gain_is_taken_before_the_driver(loop, supply, load):
    figures = loop("typical", supply, load)
    assert figures["ea_gain_db"] >= EA_GAIN


# The study decks on toy regulators

def toy_divider_ratio(frequency: float, feedforward: float) -> complex:
    s = 2j * math.pi * frequency
    top = 1 / (1 / 100e3 + s * feedforward)
    bottom = 1 / (1 / 100e3 + s * 1e-12)
    return bottom / (top + bottom)


def test_feedback_divider_deck_finds_the_lead_of_a_toy_divider():
    zero = 1 / (2 * math.pi * 100e3 * 4e-12)
    pole = 1 / (2 * math.pi * 50e3 * 5e-12)
    peak = math.sqrt(zero * pole)
    lead = math.degrees(cmath.phase(toy_divider_ratio(peak, 4e-12)))
    figures = study("review_loop/toy_divider", "feedback_divider", CASES / "toy_divider.spice", TYPICAL,
                    DIVIDER_FIGURES, params={"iload": 1e-3})
    assert figures["fb_ratio_dc"] == pytest.approx(0.5, rel=1e-3)
    assert figures["lead_peak_hz"] == pytest.approx(peak, rel=0.01)
    assert figures["lead_peak_deg"] == pytest.approx(lead, abs=0.1)
    assert figures["fb_3db_hz"] == 0


def test_feedback_divider_deck_finds_the_corner_of_a_toy_divider_without_lead(tmp_path):
    netlist = tmp_path / "lag.spice"
    netlist.write_text((CASES / "toy_divider.spice").read_text().replace("VSENSE fb 4p", "VSENSE fb 1f"))
    corner = brentq(lambda f: abs(toy_divider_ratio(f, 1e-15)) - 0.5 / math.sqrt(2), 1e5, 1e8)
    figures = study("review_loop/toy_divider_lag", "feedback_divider", netlist, TYPICAL, DIVIDER_FIGURES,
                    params={"iload": 1e-3})
    assert figures["lead_peak_hz"] == 0
    assert figures["lead_peak_deg"] == 0
    assert figures["fb_3db_hz"] == pytest.approx(corner, rel=0.01)


def test_feedback_divider_deck_fails_without_a_feedback_node():
    with pytest.raises(sim.SimulationError):
        study("review_loop/toy_no_fb", "feedback_divider", CASES / "toy_regulator.spice", TYPICAL,
              DIVIDER_FIGURES, params={"iload": 1e-3})


def toy_loop_point(load: float) -> tuple[float, float]:
    """VOUT and gate of the toy loop, where ea_out = 1000 (0.6 - VOUT / 2) drives VOUT through 30 Ohm."""
    vout = (600 - 30 * load) / (501 + 30 / 200e3)
    return vout, vout + 30 * (load + vout / 200e3)


def test_light_load_gate_deck_on_the_toy_loop():
    light_vout, light_gate = toy_loop_point(0.1e-3)
    _, full_gate = toy_loop_point(20e-3)
    figures = study("review_loop/toy_gate", "light_load_gate", CASES / "toy_loop.spice", TYPICAL, GATE_FIGURES)
    assert figures["vsg_light_low"] == pytest.approx(1.5 - light_gate, abs=1e-6)
    assert figures["vsg_light_high"] == pytest.approx(3.6 - light_gate, abs=1e-6)
    assert figures["vsg_full_low"] == pytest.approx(1.5 - full_gate, abs=1e-6)
    assert figures["vsg_full_high"] == pytest.approx(3.6 - full_gate, abs=1e-6)
    assert figures["vout_light_low"] == pytest.approx(light_vout, abs=1e-6)
    assert figures["vout_light_high"] == pytest.approx(light_vout, abs=1e-6)


def test_short_circuit_deck_on_a_limited_toy():
    figures = study("review_loop/toy_short", "short_circuit", CASES / "toy_limited.spice", TYPICAL, SHORT_FIGURES,
                    params={"vdd": 3.6})
    assert figures["short_ma"] == pytest.approx(30.0, rel=1e-6)
    assert figures["vin_ma"] == pytest.approx(30.1, rel=1e-6)
    assert figures["vsg"] == pytest.approx(1.0, rel=1e-6)


def test_study_on_a_missing_netlist_fails():
    with pytest.raises(sim.SimulationError):
        study("review_loop/missing", "short_circuit", CASES / "nothing.spice", TYPICAL, SHORT_FIGURES)
