"""Wiring capacitance of the amplifier's high-impedance nodes and series resistance of the pass array.

Both come from the extracted netlist, where Magic splits a net into pieces named NET__something. A node's
wiring is the sum of every extracted capacitor between one of its pieces and another net. The resistance
comes from one ngspice operating point at 20 mA and VIN 1.5 V, as the mean drop from the VIN port to each
pass finger, and from each finger to the VOUT port, over the current out of VOUT.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path
from statistics import fmean

import numpy as np
from spicelib import RawRead

from . import design, sim

NETLIST = Path("build/extracted/ldo.spice")
DESIGN = Path("design/ldo.toml")
FOLDER = sim.RUNS / "parasitics"

# Schematic names of the high-impedance nodes. Each is extracted as xcore_NAME, or as NAME where the layout labels it.
NODES = ["d_ref", "d_fb", "mz", "ea_out", "p5", "pb", "s1", "nbl", "fb"]

PASS_MODEL = "sg13_hv_pmos"
PORTS = {"vin": "vin", "vss": "0", "vout": "vport", "vsense": "vout", "vref": "vref", "en": "en"}
VIN_V = 1.5
LOAD_A = 20e-3
VOUT_V = 1.2
VREF_V = 0.6
ENABLE_V = 1.2
VOUT_TOLERANCE = 0.02
RAMP_TOLERANCE = 0.01

ELEMENTS = "bcdefghiklmqrvx"
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "q": 3, "e": 4, "g": 4, "m": 4, "k": 0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}


class ParasiticsError(Exception):
    pass


@dataclass
class Netlist:
    path: Path
    ports: list[str]
    elements: list[list[str]]
    capacitors: list[tuple[str, str, float]]

    def nets(self) -> set[str]:
        return {net(node) for node in self.ports} | {net(node) for tokens in self.elements for node in nodes(tokens)}


@dataclass
class NodeWiring:
    node: str
    net: str
    farads: float


@dataclass
class PassResistance:
    fingers: int
    current_a: float
    vin_side_v: float
    vout_side_v: float

    @property
    def vin_side_ohm(self) -> float:
        return self.vin_side_v / self.current_a

    @property
    def vout_side_ohm(self) -> float:
        return self.vout_side_v / self.current_a


def net(node: str) -> str:
    return node.split("__", 1)[0]


def value(word: str) -> float:
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALES[match.group(2)]


def nodes(tokens: list[str]) -> list[str]:
    if tokens[0][0] == "x":
        return [word for word in tokens[1:] if "=" not in word][:-1]
    return tokens[1:1 + NODE_COUNTS[tokens[0][0]]]


def joined_lines(text: str) -> list[tuple[int, str]]:
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read(path: Path, cell: str = "ldo") -> Netlist:
    """The subcircuit CELL of an extracted netlist, in lower case as ngspice reads it."""
    path = Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no such netlist")
    ports, elements, capacitors = None, [], []
    where = None
    for number, line in joined_lines(path.read_text(errors="replace")):
        tokens = line.lower().split()
        place = f"{path}, line {number}"
        if tokens[0] == ".subckt":
            if where is not None:
                raise ParasiticsError(f"{place}: a subcircuit inside another")
            if len(tokens) < 2:
                raise ParasiticsError(f"{place}: a subcircuit without a name")
            where = "cell" if tokens[1] == cell else "other"
            if where == "cell":
                if ports is not None:
                    raise ParasiticsError(f"{place}: a second subcircuit {cell}")
                ports = tokens[2:]
        elif tokens[0] == ".ends":
            if where is None:
                raise ParasiticsError(f"{place}: .ends outside a subcircuit")
            where = None
        elif where == "cell":
            kind = tokens[0][0]
            if kind not in ELEMENTS or len(tokens) < NODE_COUNTS.get(kind, 2) + 2:
                raise ParasiticsError(f"{place}: not understood: {line}")
            if kind == "c":
                if len(tokens) != 4:
                    raise ParasiticsError(f"{place}: a capacitor needs two nodes and one value: {line}")
                try:
                    capacitors.append((tokens[1], tokens[2], value(tokens[3])))
                except ValueError:
                    raise ParasiticsError(f"{place}: a capacitor value that is not a number: {line}") from None
            elements.append(tokens)
    if ports is None:
        raise ParasiticsError(f"{path}: no subcircuit {cell}")
    if where == "cell":
        raise ParasiticsError(f"{path}: the subcircuit {cell} has no .ends, so the netlist is cut short")
    return Netlist(path, ports, elements, capacitors)


def wiring(netlist: Netlist) -> dict[str, float]:
    """Farads between each net and every other net."""
    totals = {}
    for first, second, farads in netlist.capacitors:
        first, second = net(first), net(second)
        if first != second:
            totals[first] = totals.get(first, 0.0) + farads
            totals[second] = totals.get(second, 0.0) + farads
    return totals


def node_wiring(netlist: Netlist) -> list[NodeWiring]:
    nets, totals = netlist.nets(), wiring(netlist)
    found = []
    for node in NODES:
        spellings = [name for name in (f"xcore_{node}", node) if name in nets]
        if not spellings:
            raise ParasiticsError(f"{netlist.path}: node {node} is neither xcore_{node} nor {node}")
        if len(spellings) == 2:
            raise ParasiticsError(f"{netlist.path}: node {node} is both xcore_{node} and {node}")
        if spellings[0] not in totals:
            raise ParasiticsError(f"{netlist.path}: {spellings[0]} has no extracted capacitor")
        found.append(NodeWiring(node, spellings[0], totals[spellings[0]]))
    return found


def worst(found: list[NodeWiring]) -> NodeWiring:
    return max(found, key=lambda node: node.farads)


def pass_fingers(netlist: Netlist) -> list[tuple[str, str]]:
    """The VIN-side and VOUT-side node of each pass finger. Magic may swap drain and source."""
    fingers = []
    for tokens in netlist.elements:
        if tokens[0][0] != "x" or [word for word in tokens if "=" not in word][-1] != PASS_MODEL:
            continue
        terminals = nodes(tokens)
        if len(terminals) != 4:
            raise ParasiticsError(f"{netlist.path}: {tokens[0]} has {len(terminals)} terminals, not the 4 of {PASS_MODEL}")
        drain, _, source, _ = terminals
        if (net(source), net(drain)) == ("vin", "vout"):
            fingers.append((source, drain))
        elif (net(drain), net(source)) == ("vin", "vout"):
            fingers.append((drain, source))
    if not fingers:
        raise ParasiticsError(f"{netlist.path}: no {PASS_MODEL} between a piece of VIN and a piece of VOUT")
    return fingers


def probe(node: str) -> str:
    return f"v({PORTS[node]})" if node in PORTS else f"v(xdut.{node})"


def deck(netlist: Netlist, header: Path | None) -> str:
    if sorted(netlist.ports) != sorted(PORTS):
        raise ParasiticsError(f"{netlist.path}: the ports are {' '.join(netlist.ports)}, not {' '.join(PORTS).upper()}")
    corner = [f".include {header.resolve()}"] if header else [sim.corner_libraries("tt"), ".temp 27", ".option seed=1"]
    return "\n".join([
        "pass array operating point",
        *corner,
        f".include {netlist.path.resolve()}",
        "Xdut " + " ".join(PORTS[port] for port in netlist.ports) + " ldo",
        f"Vin vin 0 {VIN_V}",
        f"Vref vref 0 {VREF_V}",
        f"Ven en 0 {ENABLE_V}",
        "Vport vport vout 0",
        "* The load folds back below 0.2 V, as in the benches.",
        f"Bload vout 0 I = {LOAD_A} * min(1, max(v(vout), 0) / 0.2)",
        f".nodeset v(vout)={VOUT_V} v(xdut.ref_ramp)={VREF_V}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "op",
        "write op.raw",
        ".endc",
        ".end",
        "",
    ])


def simulate(text: str, folder: Path, vectors: list[str]) -> dict[str, float]:
    """Runs the deck in FOLDER and returns these vectors of its operating point."""
    if shutil.which("ngspice") is None:
        raise ParasiticsError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "op.raw"
    raw.unlink(missing_ok=True)
    root = sim.pdk_root()
    environment = dict(os.environ, PDK_ROOT=str(root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # Under the sign-off, its own start-up file already loads the kit's device models.
    if "SPICE_USERINIT_DIR" not in environment:
        shutil.copy(root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "op.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise ParasiticsError(f"ngspice ran out of time in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    if result.returncode != 0 or not raw.is_file():
        raise ParasiticsError(f"ngspice failed in {folder} (exit {result.returncode}); see {folder / 'op.log'}")
    # A transient fallback hands on its last step as the operating point, which is no DC solution.
    if "Transient op started" in log:
        raise ParasiticsError(f"ngspice found no DC operating point in {folder}; see {folder / 'op.log'}")
    data = RawRead(str(raw), traces_to_read=vectors, verbose=False)
    missing = [vector for vector in vectors if vector not in data.get_trace_names()]
    if missing:
        raise ParasiticsError(f"the operating point in {folder} has no {', '.join(missing[:3])}")
    return {vector: float(np.real(data.get_trace(vector).get_wave()[0])) for vector in vectors}


def pass_resistance(netlist: Netlist, header: Path | None, folder: Path) -> PassResistance:
    fingers = pass_fingers(netlist)
    inner = list(dict.fromkeys(probe(node) for finger in fingers for node in finger))
    voltages = simulate(deck(netlist, header), folder, ["v(vin)", "v(vport)", "i(vport)", "v(xdut.ref_ramp)", *inner])
    vin, vout, ramp = voltages["v(vin)"], voltages["v(vport)"], voltages["v(xdut.ref_ramp)"]
    if abs(vout / VOUT_V - 1) > VOUT_TOLERANCE or abs(ramp / VREF_V - 1) > RAMP_TOLERANCE:
        raise ParasiticsError(f"the regulator is out of regulation in {folder}: VOUT {vout:.4f} V, ref_ramp {ramp:.4f} V")
    return PassResistance(
        fingers=len(fingers),
        current_a=voltages["i(vport)"],
        vin_side_v=fmean(vin - voltages[probe(node)] for node, _ in fingers),
        vout_side_v=fmean(voltages[probe(node)] - vout for _, node in fingers),
    )


def design_resistance(path: Path) -> tuple[float, float]:
    point = design.load(path)
    found = []
    for key in ("vin_side_ohm", "vout_side_ohm"):
        number = point.get("pass", {}).get(key)
        if number is None:
            raise ParasiticsError(f"{path}: the design point has no [pass] {key}")
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not number > 0:
            raise ParasiticsError(f"{path}: [pass] {key} is {number!r}, not a resistance above 0")
        found.append(float(number))
    return found[0], found[1]


def run(netlist_path: Path = NETLIST, design_path: Path = DESIGN, header: Path | None = None, folder: Path | None = None):
    """Yields the report's lines as each part is measured."""
    vin_design, vout_design = design_resistance(design_path)
    netlist = read(netlist_path)
    nodes_found = node_wiring(netlist)
    yield f"{'node':<8} {'net':<14} {'wiring (fF)':>11}"
    for found in nodes_found:
        yield f"{found.node:<8} {found.net:<14} {found.farads * 1e15:>11.1f}"

    if folder is None:
        folder = FOLDER
        shutil.rmtree(folder, ignore_errors=True)
    measured = pass_resistance(netlist, header, Path(folder))
    vin_error = 100 * (measured.vin_side_ohm / vin_design - 1)
    vout_error = 100 * (measured.vout_side_ohm / vout_design - 1)
    yield ""
    yield f"{measured.fingers} pass fingers, {measured.current_a * 1e3:.3f} mA out of VOUT at VIN {VIN_V:g} V"
    yield f"{'side':<6} {'drop (mV)':>9} {'resistance (Ohm)':>16} {'design (Ohm)':>12} {'error (%)':>9}"
    yield f"{'VIN':<6} {measured.vin_side_v * 1e3:>9.2f} {measured.vin_side_ohm:>16.4f} {vin_design:>12.4f} {vin_error:>9.1f}"
    yield f"{'VOUT':<6} {measured.vout_side_v * 1e3:>9.2f} {measured.vout_side_ohm:>16.4f} {vout_design:>12.4f} {vout_error:>9.1f}"
    yield ""

    for found in nodes_found:
        yield f"wiring_{found.node}_ff = {found.farads * 1e15:.6g}"
    yield f"worst_wiring_ff = {worst(nodes_found).farads * 1e15:.6g}"
    yield f"pass_current_ma = {measured.current_a * 1e3:.6g}"
    yield f"vin_side_mv = {measured.vin_side_v * 1e3:.6g}"
    yield f"vout_side_mv = {measured.vout_side_v * 1e3:.6g}"
    yield f"vin_side_ohm = {measured.vin_side_ohm:.6g}"
    yield f"vout_side_ohm = {measured.vout_side_ohm:.6g}"
    yield f"vin_side_error_pct = {vin_error:.6g}"
    yield f"vout_side_error_pct = {vout_error:.6g}"
