"""Small-signal model of the regulator's loop, built from the design point and the kit fit.

Each device's bias follows from the design point's mirror ratios and resistors, with an EKV
interpolation of the kit's square-law constants for weak and moderate inversion. The devices'
conductances and gate capacitances then fill a nodal admittance matrix of the whole regulator,
which is solved on a frequency grid with the loop broken at VSENSE as the loop bench breaks it.
The pass array's series metal on its VIN and VOUT sides, taken from the design point, adds two
internal nodes and drops part of VSD and VSG. The tail and the fold mirror's two sides sit under
hv PMOS cascodes whose gates share one diode from VIN, and each cascode's source is a node of its own.
The poles and zeros are the generalised eigenvalues of the same matrices.
"""

import copy
import math
import re
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import eig
from scipy.optimize import brentq

from . import equations as eq
from .equations import SizingError
from .ldo import SLOPE_FACTOR, VOUT, VREF

BOLTZMANN_OVER_Q = 8.617333e-5
EPSILON_OXIDE = 3.9 * 8.854e-12
COUT = 100e-9
ESR = 10e-3
FREQUENCIES = np.logspace(-3, 8, 11 * 50 + 1)

# Oxide thickness (toxo) and gate overlap (lov) of the kit's PSP cards at pre_layout = 1, in m.
OXIDE = {"hv_nmos": 7.4256e-9, "hv_pmos": 6.945e-9, "lv_nmos": 2.2404e-9, "lv_pmos": 1.9704e-9}
OVERLAP = {"hv_nmos": 63.866e-9, "hv_pmos": 34.71e-9, "lv_nmos": 29.423e-9, "lv_pmos": 25.254e-9}

# Early voltage Id/gds in V of W = 10 um devices at tt and 27 C, by drawn L in um, then by VDS in V,
# at 0.02, 0.2 and 2 uA per square. The square law has no output conductance, and the kit's lv NMOS
# keeps only 1 to 7 V even at L = 16 um, so no single channel-length modulation would do.
EARLY_DENSITY = (0.02e-6, 0.2e-6, 2e-6)
EARLY_VOLTAGE = {
    "hv_pmos": {
        0.45: {0.2: (3.9, 2.61, 0.523), 0.4: (7.56, 9.11, 3.89), 1.0: (9.29, 14.4, 23.3), 2.4: (9.81, 16.0, 34.9)},
        2.0: {0.2: (32.4, 15.8, 0.508), 0.4: (73.5, 71.6, 23.0), 1.0: (143.0, 164.0, 167.0), 2.4: (221.0, 289.0, 386.0)},
    },
    "hv_nmos": {
        0.5: {0.2: (1.72, 1.7, 1.02), 0.4: (2.05, 2.41, 3.36), 1.0: (2.12, 2.68, 4.99), 2.4: (2.12, 2.74, 5.4)},
        1.0: {0.2: (3.78, 2.82, 1.17), 0.4: (5.41, 5.09, 5.74), 1.0: (5.98, 6.89, 11.6), 2.4: (5.99, 7.6, 14.5)},
    },
    "lv_nmos": {
        3.0: {0.2: (1.16, 1.27, 1.95), 0.4: (1.46, 1.58, 2.56), 1.0: (2.78, 2.9, 4.4)},
        16.0: {0.2: (1.86, 2.02, 3.05), 0.4: (2.34, 2.55, 4.11), 1.0: (4.25, 4.54, 7.18)},
    },
    "lv_pmos": {
        1.0: {0.2: (9.36, 3.98, 1.08), 0.4: (21.0, 9.18, 7.97), 1.0: (49.0, 23.2, 25.9)},
    },
}

CORNER_KEY = re.compile(r"^(tt|ss|ff|sf|fs)_(-?\d+(?:\.\d+)?)$")
NODES = ("vout", "esr", "vsense", "fb", "ref_ramp", "cs", "sa", "sb", "d_ref", "d_fb", "mz", "zmid", "ea_out",
         "sink_low", "fold_low", "p5", "xd", "xs", "gate", "cst", "p5t", "eat", "pc")
FIXED = ("gnd", "vin")
PASS_SOURCE, PASS_DRAIN = "pass_source", "pass_drain"


class ModelError(SizingError):
    pass


def need(point: dict, *path: str, zero: bool = False) -> float:
    """A positive number from the design point, or zero where ZERO allows it, or an error that names its key."""
    value = point
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"the design point has no {'.'.join(path)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (value >= 0 if zero else value > 0):
        wanted = "a number of zero or more" if zero else "a positive number"
        raise ModelError(f"the design point's {'.'.join(path)} is not {wanted}: {value!r}")
    return float(value)


def without_series_metal(point: dict) -> dict:
    """A copy of POINT with the pass array joined straight to VIN and VOUT, as the schematic draws it."""
    for side in ("vin_side_ohm", "vout_side_ohm"):
        need(point, "pass", side, zero=True)
    changed = copy.deepcopy(point)
    changed["pass"].update(vin_side_ohm=0.0, vout_side_ohm=0.0)
    return changed


def corner_constants(fit: dict, corner: str) -> tuple[dict, float]:
    """The kit fit at CORNER (process_temperature) and the thermal voltage there."""
    match = CORNER_KEY.match(corner)
    if not match:
        raise ModelError(f"{corner!r} is not a corner key such as tt_27")
    if corner not in fit:
        raise ModelError(f"the kit fit has no corner {corner}")
    return fit[corner], BOLTZMANN_OVER_Q * (float(match.group(2)) + 273.15)


def early_voltage(kind: str, length_um: float, vds: float, density: float) -> float:
    """Tabulated Early voltage, log-log in L and density, linear in VDS, held at the table's edges."""
    table = EARLY_VOLTAGE[kind.removesuffix("_short")]
    lengths = sorted(table)

    def at_length(length):
        rows = table[length]
        voltages = sorted(rows)
        by_density = [np.interp(vds, voltages, [rows[v][column] for v in voltages]) for column in range(3)]
        return np.interp(math.log(max(density, 1e-15)), np.log(EARLY_DENSITY), np.log(by_density))

    logs = [at_length(length) for length in lengths]
    return float(math.exp(np.interp(math.log(length_um), np.log(lengths), logs)))


def softplus_squared(x: float) -> float:
    return float(np.logaddexp(0.0, x / 2.0)) ** 2


@dataclass
class Mos:
    """One device in EKV form: voltages are bulk-referred and positive for either polarity."""
    kind: str
    w_um: float
    l_um: float
    kprime: float
    vth: float
    vt: float

    @property
    def ratio(self) -> float:
        return self.w_um / self.l_um

    def specific_current(self) -> float:
        # Matches the fitted square law k'/2 W/L (VGS - Vth)^2 in strong inversion.
        return 2.0 * SLOPE_FACTOR**2 * self.kprime * self.ratio * self.vt**2

    def levels(self, vg: float, vs: float, vd: float) -> tuple[float, float]:
        pinch = (vg - self.vth) / SLOPE_FACTOR
        return softplus_squared((pinch - vs) / self.vt), softplus_squared((pinch - vd) / self.vt)

    def current(self, vg: float, vs: float, vd: float) -> float:
        forward, reverse = self.levels(vg, vs, vd)
        return self.specific_current() * (forward - reverse)

    def gate_for(self, current: float, vs: float = 0.0, vd: float | None = None) -> float:
        """Gate voltage for CURRENT; a drain of None makes the device a diode."""
        def excess(vg):
            return self.current(vg, vs, vg if vd is None else vd) - current
        try:
            return brentq(excess, vs - 1.0, vs + 6.0, xtol=1e-9)
        except ValueError:
            drain = "as a diode" if vd is None else f"with its drain at {vd:.3f} V"
            raise ModelError(f"a {self.kind} of {self.w_um:g}/{self.l_um:g} um cannot carry "
                             f"{current * 1e6:.4g} uA {drain}") from None

    def source_for(self, current: float, vg: float, vd: float) -> float:
        def excess(vs):
            return self.current(vg, vs, vd) - current
        try:
            return brentq(excess, vg - 6.0, vd, xtol=1e-9)
        except ValueError:
            raise ModelError(f"a {self.kind} of {self.w_um:g}/{self.l_um:g} um with its gate at {vg:.3f} V "
                             f"cannot carry {current * 1e6:.4g} uA") from None


@dataclass
class SmallSignal:
    gm: float
    gds: float
    gms: float
    cgs: float
    cgd: float
    cgb: float


def small_signal(device: Mos, vg: float, vs: float, vd: float) -> SmallSignal:
    """Conductances and gate capacitances at a bias; gds is the tabulated one, never the EKV one."""
    step = 1e-5
    current = device.current(vg, vs, vd)
    gm = (device.current(vg + step, vs, vd) - device.current(vg - step, vs, vd)) / (2 * step)
    density = current / device.ratio
    gds = current / early_voltage(device.kind, device.l_um, vd - vs, density)
    forward, reverse = device.levels(vg, vs, vd)
    charge_source = math.sqrt(0.25 + forward) - 0.5
    charge_drain = math.sqrt(0.25 + reverse) - 0.5
    total = (charge_source + charge_drain + 1) ** 2
    intrinsic_gs = charge_source * (2 * charge_source + 4 * charge_drain + 3) / (3 * total)
    intrinsic_gd = charge_drain * (2 * charge_drain + 4 * charge_source + 3) / (3 * total)
    intrinsic_gb = (SLOPE_FACTOR - 1) / SLOPE_FACTOR * (1 - intrinsic_gs - intrinsic_gd)
    oxide = EPSILON_OXIDE / OXIDE[device.kind.removesuffix("_short")]
    area = oxide * device.w_um * device.l_um * 1e-12
    overlap = oxide * OVERLAP[device.kind.removesuffix("_short")] * device.w_um * 1e-6
    return SmallSignal(gm=gm, gds=gds, gms=SLOPE_FACTOR * gm + gds, cgs=area * intrinsic_gs + overlap,
                       cgd=area * intrinsic_gd + overlap, cgb=area * intrinsic_gb)


class Network:
    """Nodal conductance and capacitance matrices over named nodes."""

    def __init__(self, nodes: tuple[str, ...] = NODES):
        self.nodes = tuple(nodes)
        self.names = list(FIXED) + list(self.nodes)
        self.index = {name: position for position, name in enumerate(self.names)}
        size = len(self.names)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _admittance(self, table, a, b, value):
        i, j = self.index[a], self.index[b]
        table[i, i] += value
        table[j, j] += value
        table[i, j] -= value
        table[j, i] -= value

    def conductance(self, a: str, b: str, value: float) -> None:
        self._admittance(self.g, a, b, value)

    def resistor(self, a: str, b: str, value: float) -> None:
        self._admittance(self.g, a, b, 1.0 / value)

    def capacitor(self, a: str, b: str, value: float) -> None:
        self._admittance(self.c, a, b, value)

    def transconductance(self, out_p: str, out_n: str, in_p: str, in_n: str, value: float) -> None:
        """A current VALUE x (v(in_p) - v(in_n)) from out_p through the element to out_n."""
        p, n, cp, cn = (self.index[name] for name in (out_p, out_n, in_p, in_n))
        self.g[p, cp] += value
        self.g[p, cn] -= value
        self.g[n, cp] -= value
        self.g[n, cn] += value

    def mos(self, d: str, g: str, s: str, b: str, values: SmallSignal) -> None:
        self.transconductance(d, s, g, b, values.gm)
        self.transconductance(d, s, b, s, values.gms)
        self.transconductance(d, s, d, b, values.gds)
        self.capacitor(g, s, values.cgs)
        self.capacitor(g, d, values.cgd)
        self.capacitor(g, b, values.cgb)


@dataclass
class Prediction:
    corner: str
    vin: float
    load: float
    crossover_hz: float
    pm_deg: float
    ea_gain_db: float
    loop_gain_dc_db: float
    loop_gain_10k_db: float
    psrr_10k_db: float
    psrr_100k_db: float
    poles_hz: list = field(default_factory=list)
    zeros_hz: list = field(default_factory=list)
    bias: dict = field(default_factory=dict)


def device(point: dict, fit_point: dict, vt: float, name: str) -> Mos:
    devices = point.get("devices")
    entry = devices.get(name) if isinstance(devices, dict) else None
    if not isinstance(entry, dict) or not isinstance(entry.get("kind"), str):
        raise ModelError(f"the design point has no device {name}")
    kind = entry["kind"].removeprefix("sg13_")
    if kind not in OXIDE:
        raise ModelError(f"device {name} is of unknown kind {entry['kind']!r}")
    return device_of(fit_point, vt, kind, need(point, "devices", name, "w_um"), need(point, "devices", name, "l_um"))


def device_of(fit_point: dict, vt: float, kind: str, w_um: float, l_um: float) -> Mos:
    # The kit fit holds a 0.45 um hv PMOS beside the 1 um one of every kind.
    fitted = "hv_pmos_short" if kind == "hv_pmos" and l_um < 0.7 else kind
    try:
        constants = fit_point[fitted]
        return Mos(fitted, w_um, l_um, float(constants["kprime"]) * 1e-6, float(constants["vth"]), vt)
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"the kit fit has no usable {fitted} constants") from None


def mirror(point: dict, output: str, reference: str) -> float:
    return (need(point, "devices", output, "w_um") / need(point, "devices", output, "l_um")
            / (need(point, "devices", reference, "w_um") / need(point, "devices", reference, "l_um")))


def cascode_source(cascode: Mos, current: float, gate: float, drain: float, name: str) -> float:
    """CASCODE's source in volts below VIN at CURRENT, which must leave the device beneath it some VSD."""
    source = cascode.source_for(current, gate, drain)
    if not source > 0:
        raise ModelError(f"the {name} leaves the device beneath it no VSD at {current * 1e6:.4g} uA")
    return source


def cascoded_diode(diode: Mos, cascode: Mos, current: float, cascode_gate: float, name: str) -> tuple[float, float]:
    """The gate of DIODE, which sits on CASCODE's drain, and DIODE's drain, both in volts below VIN."""
    drain = diode.gate_for(current)
    for _ in range(50):
        gate = diode.gate_for(current, 0.0, drain)
        moved = cascode_source(cascode, current, cascode_gate, gate, name)
        if abs(moved - drain) < 1e-7:
            return gate, moved
        drain = moved
    raise ModelError(f"the diode under the {name} did not settle")


def build(point: dict, fit: dict, corner: str, vin: float, load: float,
          wiring: dict | None = None) -> tuple[Network, dict]:
    """The regulator's small-signal network at one corner, supply and load, and its bias."""
    fit_point, vt = corner_constants(fit, corner)
    if not vin > VOUT:
        raise ModelError(f"VIN of {vin} V leaves nothing across the pass device")
    if not load >= 0:
        raise ModelError(f"a load of {load} A is not a load")

    def mos(name):
        return device(point, fit_point, vt, name)

    def kohm(name):
        return need(point, "resistors", name, "kohm") * 1e3

    leg = need(point, "divider", "leg_kohm") * 1e3
    feedforward = need(point, "divider", "feedforward_side_um") ** 2 * eq.CMIM_FF_PER_UM2 * 1e-15
    units = need(point, "pass", "units")
    passing = device_of(fit_point, vt, "hv_pmos", need(point, "pass", "w_um") * units, need(point, "pass", "l_um"))
    source_metal = need(point, "pass", "vin_side_ohm", zero=True)
    drain_metal = need(point, "pass", "vout_side_ohm", zero=True)

    # Currents. The design point's bias current holds at every corner: the model does not follow its drift.
    bias = need(point, "currents", "bias_ua") * 1e-6
    s1 = VREF + mos("bias_follower").gate_for(bias, 0.0, 5.0)
    tail_current = bias * mirror(point, "tail", "bias_diode")
    branch = tail_current / 2
    bleed = bias * mirror(point, "replica_tail", "bias_diode") * mirror(point, "bleed_ref", "replica_diode")
    diode_current = branch - bleed
    if diode_current <= 0:
        raise ModelError(f"the bleeders take {bleed * 1e6:.3g} uA of a {branch * 1e6:.3g} uA branch")
    second = diode_current * mirror(point, "sink", "load_ref")
    folded = diode_current * mirror(point, "fold_n", "load_fb")

    # Pass device, gate diode and driver. The bias is counted down from VIN, where the pass device's
    # well and the gate diode sit, so the series metal raises vsg by the VIN-side drop.
    pass_current = load + VOUT / (2 * leg)
    pass_source = pass_current * source_metal
    pass_drain = vin - VOUT - pass_current * drain_metal
    if not pass_drain > pass_source:
        raise ModelError(f"VIN of {vin} V leaves nothing across the pass device after its series metal")
    vsg = passing.gate_for(pass_current, pass_source, pass_drain)
    gate_diode, cascode, drive = mos("gate_diode"), mos("cascode"), mos("drive")
    held = gate_hold(point, mos, vin, vsg)
    diode_drain = held["dd"] if held else vsg
    drive_current = gate_diode.current(vsg, 0.0, diode_drain) + vsg / kohm("gate")
    cascode_gate = mos("driver_bias_diode").gate_for(bias * mirror(point, "driver_bias_source", "bias_diode"))
    xd = cascode.source_for(drive_current, cascode_gate, vin - vsg)
    drive_degeneration = kohm("drive")
    xs = drive_current * drive_degeneration
    ea_out = drive.gate_for(drive_current, xs, xd)

    # The supply cascodes' gates sit on a diode from VIN, which a copy of the hold bias feeds.
    hold_bias = bias * mirror(point, "hold_bias", "bias_diode")
    cascode_current = hold_bias * mirror(point, "cascode_sink", "hold_diode")
    hn = mos("hold_diode").gate_for(hold_bias)
    cascode_bias = mos("cascode_bias")
    pc = vin - cascode_bias.gate_for(cascode_current)

    # First stage; the pair's well is its common source.
    pair, load_diode, bleeder, tail = mos("in_ref"), mos("load_ref"), mos("bleed_ref"), mos("tail")
    diode_node = load_diode.gate_for(diode_current)
    degeneration = kohm("degen_ref")
    try:
        common = brentq(lambda v: pair.current(v - VREF, branch * degeneration, v - diode_node) - branch,
                        VREF, vin, xtol=1e-9)
    except ValueError:
        raise ModelError("the input pair cannot carry its branch current below VIN") from None

    # Second stage
    sink_low = mos("sink_cascode").source_for(second, s1, ea_out)
    fold_diode, fold_mirror_cascode = mos("fold_diode"), mos("fold_mirror_cascode")
    fold_gate, fold_drain = cascoded_diode(fold_diode, fold_mirror_cascode, folded, vin - pc, "fold mirror cascode")
    p5, p5t = vin - fold_gate, vin - fold_drain
    fold_low = mos("fold_cascode").source_for(folded, s1, p5)

    # The loop balances the second stage, so the source carries the sink's current.
    source_device, source_cascode = mos("source"), mos("source_cascode")
    eat = vin - cascode_source(source_cascode, second, vin - pc, vin - ea_out, "source cascode")

    # The zero's switch stands at the d_ref level with the gate of a diode that carries a copy of the pass
    # current, so its channel conductance at zero drain voltage follows the load.
    sense = passing.current(vsg, pass_source, pass_drain) * need(point, "devices", "zero_sense", "w_um") / passing.w_um
    zero_vgs = mos("zero_diode").gate_for(sense)
    switch = mos("zero_switch")
    step = 1e-4
    zero_switch = (switch.current(zero_vgs, 0.0, step) - switch.current(zero_vgs, 0.0, -step)) / (2 * step)

    # The ramp buffer holds REF_RAMP as a unity follower, through 1/gm of its pair.
    ramp_out = mos("ramp_out")
    ramp_gate = ramp_out.gate_for(bias * mirror(point, "ramp_tail", "bias_diode") / 2, 0.0, 1.0)

    # A side of zero resistance joins the pass device straight to its port.
    source_node = PASS_SOURCE if source_metal > 0 else "vin"
    drain_node = PASS_DRAIN if drain_metal > 0 else "vout"
    internal = tuple(node for node in (source_node, drain_node) if node in (PASS_SOURCE, PASS_DRAIN))
    if held:
        internal += ("dd", "vc")
    network = Network(NODES + internal)
    network.mos(drain_node, "gate", source_node, "vin", small_signal(passing, vsg, pass_source, pass_drain))
    if source_metal > 0:
        network.resistor("vin", PASS_SOURCE, source_metal)
    if drain_metal > 0:
        network.resistor(PASS_DRAIN, "vout", drain_metal)
    network.capacitor("vout", "esr", COUT)
    network.resistor("esr", "gnd", ESR)
    network.resistor("vsense", "fb", leg)
    network.resistor("fb", "gnd", leg)
    network.capacitor("vsense", "fb", feedforward)

    if held:
        network.mos("dd", "gate", "vin", "vin", small_signal(gate_diode, vsg, 0.0, held["dd"]))
        network.mos("gate", "vc", "dd", "vin", small_signal(mos("hold"), held["vc"], held["dd"], vsg))
        network.mos("vc", "vc", "vout", "vin", small_signal(mos("hold_reference"), held["vc"], vin - VOUT, held["vc"]))
    else:
        network.mos("gate", "gate", "vin", "vin", small_signal(gate_diode, vsg, 0.0, vsg))
    network.resistor("gate", "vin", kohm("gate"))
    network.mos("gate", "gnd", "xd", "gnd", small_signal(cascode, cascode_gate, xd, vin - vsg))
    network.mos("xd", "ea_out", "xs", "gnd", small_signal(drive, ea_out, xs, xd))
    network.resistor("xs", "gnd", drive_degeneration)

    # The tail's gate follows VIN through the bias diode.
    tail_cascode = mos("tail_cascode")
    cst = vin - cascode_source(tail_cascode, tail_current, vin - pc, vin - common, "tail cascode")
    tail_gate = tail.gate_for(tail_current, 0.0, vin - cst)
    network.mos("cst", "vin", "vin", "vin", small_signal(tail, tail_gate, 0.0, vin - cst))
    network.mos("cs", "pc", "cst", "vin", small_signal(tail_cascode, vin - pc, vin - cst, vin - common))
    bleeder_gate = bleeder.gate_for(bleed, 0.0, diode_node)
    pair_bias = small_signal(pair, common - VREF, branch * degeneration, common - diode_node)
    for side, gate, source, drain in (("ref", "ref_ramp", "sa", "d_ref"), ("fb", "fb", "sb", "d_fb")):
        network.mos(drain, gate, source, "cs", pair_bias)
        network.resistor("cs", source, kohm(f"degen_{side}"))
        network.mos(drain, drain, "gnd", "gnd", small_signal(load_diode, diode_node, 0.0, diode_node))
        network.mos(drain, "gnd", "gnd", "gnd", small_signal(bleeder, bleeder_gate, 0.0, diode_node))
    network.conductance("ref_ramp", "gnd", small_signal(ramp_out, ramp_gate, 0.0, 1.0).gm)
    network.capacitor("ref_ramp", "gnd", need(point, "capacitors", "ramp", "pf") * 1e-12)

    network.mos("sink_low", "d_ref", "gnd", "gnd", small_signal(mos("sink"), diode_node, 0.0, sink_low))
    network.mos("ea_out", "gnd", "sink_low", "gnd", small_signal(mos("sink_cascode"), s1, sink_low, ea_out))
    network.mos("fold_low", "d_fb", "gnd", "gnd", small_signal(mos("fold_n"), diode_node, 0.0, fold_low))
    network.mos("p5", "gnd", "fold_low", "gnd", small_signal(mos("fold_cascode"), s1, fold_low, p5))
    network.mos("p5t", "p5", "vin", "vin", small_signal(fold_diode, vin - p5, 0.0, vin - p5t))
    network.mos("p5", "pc", "p5t", "vin", small_signal(fold_mirror_cascode, vin - pc, vin - p5t, vin - p5))
    network.mos("eat", "p5", "vin", "vin", small_signal(source_device, vin - p5, 0.0, vin - eat))
    network.mos("ea_out", "pc", "eat", "vin", small_signal(source_cascode, vin - pc, vin - eat, vin - ea_out))
    network.mos("pc", "pc", "vin", "vin", small_signal(cascode_bias, vin - pc, 0.0, vin - pc))
    network.mos("pc", "gnd", "gnd", "gnd", small_signal(mos("cascode_sink"), hn, 0.0, pc))
    network.capacitor("ea_out", "mz", need(point, "capacitors", "miller", "pf") * 1e-12)
    network.resistor("mz", "zmid", kohm("zero_switched"))
    network.resistor("zmid", "d_ref", kohm("zero"))
    network.conductance("mz", "zmid", zero_switch)

    for node, value in (wiring or {}).items():
        if node not in network.nodes:
            raise ModelError(f"no node {node!r} for wiring capacitance")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise ModelError(f"wiring capacitance {value!r} at {node} is not a capacitance")
        network.capacitor(node, "gnd", value)

    figures = {"bias_ua": bias * 1e6, "tail_ua": tail_current * 1e6, "diode_ua": diode_current * 1e6,
               "second_stage_ua": second * 1e6, "drive_ua": drive_current * 1e6, "vsg_v": vsg,
               "ea_out_v": ea_out, "pass_source_v": pass_source, "pass_drain_v": pass_drain,
               "zero_sense_ua": sense * 1e6, "zero_switch_kohm": 1e-3 / zero_switch,
               "cascode_bias_ua": cascode_current * 1e6, "pc_v": pc, "cst_v": cst, "p5_v": p5, "p5t_v": p5t,
               "eat_v": eat}
    return network, figures


def gate_hold(point: dict, mos, vin: float, vsg: float) -> dict | None:
    """Where the hold cascode holds the gate diode's drain: its drain, the cascode's gate, in volts below VIN.

    None where the gate sits too near VOUT for the cascode to conduct forward, and the diode is plain.
    """
    if "hold" not in point.get("devices", {}):
        return None
    vc = mos("hold_reference").gate_for(need(point, "currents", "hold_reference_ua") * 1e-6, vin - VOUT)
    diode, hold = mos("gate_diode"), mos("hold")
    drain = vin - VOUT
    for _ in range(50):
        if not vsg > drain:
            return None
        try:
            moved = hold.source_for(diode.current(vsg, 0.0, drain), vc, vsg)
        except ModelError:
            return None
        if abs(moved - drain) < 1e-7:
            return {"dd": moved, "vc": vc}
        drain = moved
    raise ModelError(f"the gate diode's drain did not settle under its hold at VIN of {vin} V")


def solve(network: Network, frequency: float, inputs: dict[str, float], probe: tuple[float, float] | None):
    """Node voltages at FREQUENCY. FIXED nodes take INPUTS; PROBE (volts, amps) breaks VSENSE from VOUT.

    Without a probe, VSENSE is joined to VOUT.
    """
    y = network.g + 2j * math.pi * frequency * network.c
    unknown = [network.index[name] for name in network.nodes]
    fixed = [network.index[name] for name in FIXED]
    known = np.array([inputs.get(name, 0.0) for name in FIXED], dtype=complex)
    size = len(unknown)
    matrix = np.zeros((size + 1, size + 1), dtype=complex)
    matrix[:size, :size] = y[np.ix_(unknown, unknown)]
    rhs = np.zeros(size + 1, dtype=complex)
    rhs[:size] = -y[np.ix_(unknown, fixed)] @ known
    sense, out = network.nodes.index("vsense"), network.nodes.index("vout")
    matrix[sense, size] = 1.0
    matrix[out, size] = -1.0
    matrix[size, sense] = 1.0
    matrix[size, out] = -1.0
    if probe:
        rhs[size] = probe[0]
        rhs[sense] += probe[1]
    solution = np.linalg.solve(matrix, rhs)
    voltages = {name: solution[position] for position, name in enumerate(network.nodes)}
    return voltages, solution[size]


def margin(frequencies: np.ndarray, loop: np.ndarray) -> tuple[float, float]:
    """Crossover (Hz) and phase margin (deg) at the first fall of |LOOP| through 1, as the loop bench reads them."""
    gain = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    if len(falls) == 0:
        raise ModelError("the loop gain never falls through 0 dB on the frequency grid")
    before = falls[0]
    fraction = gain[before] / (gain[before] - gain[before + 1])
    logs = np.log(frequencies)
    crossover = math.exp(logs[before] + fraction * (logs[before + 1] - logs[before]))
    return crossover, 180 + phase[before] + fraction * (phase[before + 1] - phase[before])


def _held(network: Network, held: str) -> tuple[list[str], np.ndarray, np.ndarray]:
    names = [name for name in network.nodes if name != held]
    free = [network.index[name] for name in names]
    return names, network.g[np.ix_(free, free)], network.c[np.ix_(free, free)]


def _finite(values: np.ndarray) -> np.ndarray:
    return np.isfinite(values) & (np.abs(values) < 2 * math.pi * 1e12)


def poles(network: Network, held: str = "vsense") -> list[tuple[complex, str]]:
    """Natural frequencies (Hz) with HELD at AC ground, each with the node whose capacitance moves it most."""
    names, g, c = _held(network, held)
    values, left, right = eig(g, -c, left=True, right=True)
    found = []
    for index in np.nonzero(_finite(values))[0]:
        share = np.abs(np.conj(left[:, index]) * (c @ right[:, index]))
        found.append((complex(values[index]) / (2 * math.pi), names[int(np.argmax(share))]))
    return sorted(found, key=lambda pole: abs(pole[0]))


def zeros(network: Network, held: str = "vsense", output: str = "vout") -> list[complex]:
    """Zeros (Hz) of v(OUTPUT) / v(HELD) with HELD driven."""
    names, g, c = _held(network, held)
    size = len(names)
    column = network.index[held]
    free = [network.index[name] for name in names]
    g_wide = np.zeros((size + 1, size + 1))
    c_wide = np.zeros((size + 1, size + 1))
    g_wide[:size, :size], c_wide[:size, :size] = g, c
    g_wide[:size, size] = network.g[free, column]
    c_wide[:size, size] = network.c[free, column]
    g_wide[size, names.index(output)] = 1.0
    values = eig(g_wide, -c_wide, right=False)
    return sorted((complex(value) / (2 * math.pi) for value in values[_finite(values)]), key=abs)


def predict(point: dict, fit: dict, corner: str = "tt_27", vin: float = 3.6, load: float = 20e-3,
            wiring: dict | None = None) -> Prediction:
    """The loop bench's figures on the model, with the loop gain from the same double injection.

    PSRR drives VIN with the loop closed, so the ripple reaches VOUT through the pass device's gds,
    through the gate where it does not follow VIN, and through the amplifier's VIN-side devices.
    """
    network, bias = build(point, fit, corner, vin, load, wiring)
    tv = np.empty(len(FREQUENCIES), dtype=complex)
    ti = np.empty(len(FREQUENCIES), dtype=complex)
    ripple = np.empty(len(FREQUENCIES), dtype=complex)
    ea_gain = None
    for position, frequency in enumerate(FREQUENCIES):
        voltages, _ = solve(network, frequency, {}, (1.0, 0.0))
        tv[position] = -voltages["vout"] / voltages["vsense"]
        voltages, current = solve(network, frequency, {}, (0.0, 1.0))
        if position == 0:
            ea_gain = abs(voltages["ea_out"] / (voltages["ref_ramp"] - voltages["fb"]))
        ti[position] = current / (1 - current)
        voltages, _ = solve(network, frequency, {"vin": 1.0}, None)
        ripple[position] = voltages["vout"]
    loop = (tv * ti - 1) / (tv + ti + 2)
    crossover, phase_margin = margin(FREQUENCIES, loop)
    ripple_db = 20 * np.log10(np.abs(ripple))
    return Prediction(
        corner=corner, vin=vin, load=load, crossover_hz=crossover, pm_deg=phase_margin,
        ea_gain_db=20 * math.log10(ea_gain), loop_gain_dc_db=20 * math.log10(abs(loop[0])),
        loop_gain_10k_db=float(np.interp(4.0, np.log10(FREQUENCIES), 20 * np.log10(np.abs(loop)))),
        psrr_10k_db=float(np.interp(4.0, np.log10(FREQUENCIES), ripple_db)),
        psrr_100k_db=float(np.interp(5.0, np.log10(FREQUENCIES), ripple_db)),
        poles_hz=poles(network),
        zeros_hz=zeros(network),
        bias=bias)
