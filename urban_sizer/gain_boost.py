"""The gain-boost study: how much gain the first stage wins when bleeders take part of its diodes' current.

For each bleed we predict the stage's gain against the unbled stage by the square law, by weak inversion and
from the gm/ID tables, and simulate the stage alone in ngspice at tt, 27 C. We simulate the regulator's
thin-oxide stage as drawn and a thick-oxide stage of the same sizes. The parts of each device's conductance
at the simulated operating point tell why a prediction misses.
"""

import math
import subprocess
import time
from collections.abc import Callable
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

from . import design, ldo, sim, tables

PAPER = ("Akhamal, Chakir and Qjidaa, \"Technique For A Higher PSRR In The Regulator Low-Dropout Voltage in "
         "90 nm CMOS Technology\", section 2.2.1")
COMMAND = "urban-sizer study gain-boost"
DESIGN = Path("design/ldo.toml")
REPORT = Path("doc/gain_boost.md")
BLEEDS = (0.5, 0.8, 0.9)
METHODS = ("square law", "weak inversion", "tables")
CORNER = "tt_27"
LIMIT_DB = 3.0
INPUT_V = ldo.VREF
FREQUENCY_HZ = 10.0
WEAK_CURRENT = 1e-9
BIAS_STEPS = 20
BIAS_TOLERANCE = 1e-4

# Each simulated share must match its target this closely, and the AC gain the operating point's parts.
SHARE_TOLERANCE = 0.01
GAIN_TOLERANCE_DB = 0.05


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w_um: float
    l_um: float
    ng: int

    def line(self, name: str, drain: str, gate: str, source: str, body: str) -> str:
        return f"X{name} {drain} {gate} {source} {body} {self.kind} w={self.w_um:g}u l={self.l_um:g}u ng={self.ng}"

    def size(self) -> str:
        fingers = f", {self.ng} fingers" if self.ng > 1 else ""
        return f"{self.kind} {self.w_um:g} / {self.l_um:g} um{fingers}"


@dataclass(frozen=True)
class Stage:
    name: str
    title: str
    pair: Device
    diode: Device
    bleeder: Device
    tail: float

    @property
    def branch(self) -> float:
        return self.tail / 2


@dataclass(frozen=True)
class Parts:
    """Small-signal parts of one side of the stage at one bleed, in A, S and V."""
    diode_id: float
    diode_gm: float
    diode_gds: float
    pair_gm: float
    pair_gds: float
    bleeder_gds: float
    diode_v: float

    def rest(self) -> float:
        """The diode node's conductance besides the diode's gm."""
        return self.diode_gds + self.pair_gds + self.bleeder_gds

    def gain(self) -> float:
        return self.pair_gm / (self.diode_gm + self.rest())

    def diode_gm_id(self) -> float:
        return self.diode_gm / self.diode_id


@dataclass(frozen=True)
class Simulated:
    parts: Parts
    gain_db: float
    weak_gm_id: float
    wide_gm_id: float
    wide_v: float


@dataclass(frozen=True)
class Case:
    stage: str
    bleed: float
    method: str
    predicted_db: float
    simulated_db: float

    @property
    def error_db(self) -> float:
        error = self.predicted_db - self.simulated_db
        if not math.isfinite(error):
            raise StudyError(f"the {self.method} case of the {self.stage} stage at a bleed of {self.bleed:g} "
                             f"compares {self.predicted_db} dB with {self.simulated_db} dB")
        return error


def db(ratio: float) -> float:
    if not ratio > 0 or not math.isfinite(ratio):
        raise StudyError(f"a gain ratio of {ratio} has no value in dB")
    return 20 * math.log10(ratio)


def share(bleed: float) -> float:
    """The diodes' share of the branch current."""
    if not 0 <= bleed < 1:
        raise StudyError(f"a bleed of {bleed} leaves the diodes no current")
    return 1 - bleed


# Stages

def drawn(point: dict) -> Stage:
    """The regulator's first stage as the design point draws it, one side of the pair."""
    devices = point.get("devices", {})
    for left, right in (("in_ref", "in_fb"), ("load_ref", "load_fb"), ("bleed_ref", "bleed_fb")):
        if left not in devices or right not in devices:
            raise StudyError(f"the design point has no {left} or {right}")
        if devices[left] != devices[right]:
            raise StudyError(f"the design point draws {left} and {right} unlike, so the stage is not symmetric")

    def device(name: str) -> Device:
        entry = devices[name]
        return Device(entry["kind"], float(entry["w_um"]), float(entry["l_um"]), int(entry["ng"]))

    return Stage("lv", "the regulator's thin-oxide stage as drawn", device("in_ref"), device("load_ref"),
                 device("bleed_ref"), point["currents"]["tail_ua"] * 1e-6)


def thick_oxide(stage: Stage) -> Stage:
    """The same stage in sg13_hv_pmos and sg13_hv_nmos of the same sizes."""
    return replace(stage, name="hv", title="a thick-oxide stage of the same sizes",
                   pair=replace(stage.pair, kind="sg13_hv_pmos"), diode=replace(stage.diode, kind="sg13_hv_nmos"),
                   bleeder=replace(stage.bleeder, kind="sg13_hv_nmos"))


def stages(path: Path = DESIGN) -> list[Stage]:
    stage = drawn(design.load(path))
    return [stage, thick_oxide(stage)]


# Predictions

def square_law(bleed: float) -> float:
    """sqrt(10/i), with i the diodes' share in tenths."""
    tenths = 10 * share(bleed)
    return math.sqrt(10 / tenths)


def weak_inversion(bleed: float) -> float:
    """10/i: the diode's gm follows its current."""
    tenths = 10 * share(bleed)
    return 10 / tenths


def gate_voltage(table: tables.Table, device: Device, current: float, drain: Callable[[float], float]) -> float:
    """VGS at which DEVICE carries CURRENT with VDS = drain(VGS), from the grid's own VGS values.

    ID is interpolated in its logarithm between the two grid points around it, which is exact in weak
    inversion, where the table's linear interpolation of ID is not.
    """
    density = current / device.w_um
    low, high = table.range("VDS")
    points = []
    for vgs in table.axes["VGS"]:
        vds = drain(vgs)
        if vgs > 0 and low <= vds <= high:
            points.append((float(vgs), table.lookup("ID_W", device.l_um, float(vgs), vds)))
    for (vgs_low, id_low), (vgs_high, id_high) in zip(points, points[1:]):
        if 0 < id_low <= density <= id_high:
            return vgs_low + (vgs_high - vgs_low) * math.log(density / id_low) / math.log(id_high / id_low)
    raise tables.TableError(f"{table.path}: {device.kind} of {device.l_um:g} um reaches no "
                            f"{density * 1e6:.4g} uA/um within the table")


def small_signal(table: tables.Table, device: Device, current: float, vgs: float, vds: float) -> tuple[float, float]:
    """gm and gds at CURRENT, from the ratios gm/ID and gm/gds, which interpolate better than gm or gds."""
    gm = table.lookup("GM_ID", device.l_um, vgs, vds) * current
    return gm, gm / table.lookup("GM_GDS", device.l_um, vgs, vds)


def load_tables(stage: Stage, folder: Path) -> dict[str, tables.Table]:
    kinds = {stage.pair.kind, stage.diode.kind, stage.bleeder.kind}
    return {kind: tables.load(folder, kind, CORNER) for kind in sorted(kinds)}


def table_parts(stage: Stage, bleed: float, loaded: dict[str, tables.Table]) -> Parts:
    """The stage's parts at one bleed, with every device's bias found from the tables."""
    diode_current = share(bleed) * stage.branch
    diode_table = loaded[stage.diode.kind]
    diode_v = gate_voltage(diode_table, stage.diode, diode_current, lambda vgs: vgs)
    diode_gm, diode_gds = small_signal(diode_table, stage.diode, diode_current, diode_v, diode_v)

    bleeder_gds = 0.0
    if bleed > 0:
        bleed_current = bleed * stage.branch
        bleeder_table = loaded[stage.bleeder.kind]
        bleeder_v = gate_voltage(bleeder_table, stage.bleeder, bleed_current, lambda vgs: diode_v)
        _, bleeder_gds = small_signal(bleeder_table, stage.bleeder, bleed_current, bleeder_v, diode_v)

    pair_table = loaded[stage.pair.kind]
    pair_v = gate_voltage(pair_table, stage.pair, stage.branch, lambda vsg: INPUT_V + vsg - diode_v)
    pair_gm, pair_gds = small_signal(pair_table, stage.pair, stage.branch, pair_v, INPUT_V + pair_v - diode_v)
    return Parts(diode_current, diode_gm, diode_gds, pair_gm, pair_gds, bleeder_gds, diode_v)


def inversion_coefficient(gm_id: float, weak: float) -> float:
    """From gm/ID over its weak-inversion value, by the interpolation 1 / (1/2 + sqrt(1/4 + IC))."""
    # gm/ID may read up to 2% over the 1 nA reference near weak inversion, which still means weak inversion.
    fraction = gm_id / weak
    if not 0 < fraction <= 1.02:
        raise StudyError(f"a gm/ID of {gm_id:.3g} /V does not lie between 0 and its weak-inversion value of "
                         f"{weak:.3g} /V")
    return max((1 / fraction - 0.5) ** 2 - 0.25, 0.0)


def region(coefficient: float) -> str:
    if coefficient < 0.1:
        return "weak inversion"
    if coefficient > 10:
        return "strong inversion"
    return "moderate inversion"


def ratio_terms(bled: Parts, unbled: Parts) -> dict[str, float]:
    """The gain ratio in dB as the sum of the diode's gm, the node's other conductance and the pair's gm."""
    return {
        "diode": db(unbled.diode_gm / bled.diode_gm),
        "output": db((1 + unbled.rest() / unbled.diode_gm) / (1 + bled.rest() / bled.diode_gm)),
        "pair": db(bled.pair_gm / unbled.pair_gm),
    }


# Simulation

def instance(name: str, device: Device) -> str:
    return f"@n.x{name.lower()}.n{device.kind}"


def deck(stage: Stage, bleed: float) -> str:
    """The stage alone, with an ideal tail and an ideal bias that holds the bleeders to their share."""
    process, temp = tables.split_corner(CORNER)
    diode_current = share(bleed) * stage.branch
    wide = tables.WIDTH_UM
    lines = [
        f"gain-boost study, {stage.name} stage, bleed {bleed:g}",
        sim.corner_libraries(process),
        f".temp {temp:g}",
        f"Itail 0 cs dc {stage.tail:.6g}",
        f"Vin_ref in_ref 0 dc {INPUT_V:g} ac 0.5",
        f"Vin_fb in_fb 0 dc {INPUT_V:g} ac 0.5 180",
        stage.pair.line("MIN_REF", "d_ref", "in_ref", "cs", "cs"),
        stage.pair.line("MIN_FB", "d_fb", "in_fb", "cs", "cs"),
        stage.diode.line("MLOAD_REF", "d_ref", "d_ref", "0", "0"),
        stage.diode.line("MLOAD_FB", "d_fb", "d_fb", "0", "0"),
    ]
    if bleed > 0:
        lines += [
            stage.bleeder.line("MBLEED_REF", "d_ref", "nbl", "0", "0"),
            stage.bleeder.line("MBLEED_FB", "d_fb", "nbl", "0", "0"),
            "Vbleed nbl 0 dc 0",
            "* A diode of the bleeders' size at their current gives the first guess of their gate voltage.",
            f"Ibleed 0 guess dc {bleed * stage.branch:.6g}",
            stage.bleeder.line("MGUESS", "guess", "guess", "0", "0"),
        ]
    lines += [
        "* The drawn diode deep in weak inversion, and a diode of the tables' width at the stage's density",
        f"Iweak 0 weak dc {WEAK_CURRENT:.6g}",
        stage.diode.line("MWEAK", "weak", "weak", "0", "0"),
        f"Iwide 0 wide dc {diode_current / stage.diode.w_um * wide:.6g}",
        replace(stage.diode, w_um=wide, ng=1).line("MWIDE", "wide", "wide", "0", "0"),
    ]

    pair, diode = instance("MIN_REF", stage.pair), instance("MLOAD_REF", stage.diode)
    weak, wide_diode = instance("MWEAK", stage.diode), instance("MWIDE", stage.diode)
    figures = {
        "pair_id": f"abs({pair}[ids])", "pair_gm": f"{pair}[gm]", "pair_gds": f"{pair}[gds]",
        "diode_id": f"{diode}[ids]", "diode_gm": f"{diode}[gm]", "diode_gds": f"{diode}[gds]",
        "diode_v": "v(d_ref)", "weak_gm_id": f"{weak}[gm] / {weak}[ids]",
        "wide_gm_id": f"{wide_diode}[gm] / {wide_diode}[ids]", "wide_v": "v(wide)",
    }
    saved = [pair, diode, weak, wide_diode]
    bleeder = instance("MBLEED_REF", stage.bleeder)
    if bleed > 0:
        figures.update({"bleeder_id": f"{bleeder}[ids]", "bleeder_gds": f"{bleeder}[gds]"})
        saved.append(bleeder)
    lines += [".control", "set num_threads=1", "save all"]
    lines += [f"save {vector}[{name}]" for vector in saved for name in ("ids", "gm", "gds")]
    lines += ["op"]
    if bleed > 0:
        # Newton steps on the bleeders' gate voltage, by their own gm, until they carry their share.
        lines += [
            "let guess_v = v(guess)",
            "set gate = $&guess_v",
            f"repeat {BIAS_STEPS}",
            "  alter Vbleed dc = $gate",
            "  op",
            f"  let bias_error = {bleed * stage.branch:.6g} - {bleeder}[ids]",
            f"  if abs(bias_error) < {BIAS_TOLERANCE * bleed * stage.branch:.3g}",
            "    break",
            "  end",
            f"  let next_v = $gate + bias_error / {bleeder}[gm]",
            "  set gate = $&next_v",
            "end",
        ]
    lines += [f"let {name} = {expression}" for name, expression in figures.items()]
    lines += ["print " + " ".join(figures)]
    lines += [f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", "let gain = abs(v(d_ref) - v(d_fb))", "print gain",
              ".endc", ".end", ""]
    return "\n".join(lines)


def expected(bleed: float) -> list[str]:
    names = ["pair_id", "pair_gm", "pair_gds", "diode_id", "diode_gm", "diode_gds", "diode_v", "weak_gm_id",
             "wide_gm_id", "wide_v", "gain"]
    return names + (["bleeder_id", "bleeder_gds"] if bleed > 0 else [])


def run_name(stage: Stage, bleed: float) -> str:
    return f"gain_boost/{stage.name}_bleed_{bleed:g}".replace(".", "p")


def read(stage: Stage, bleed: float, figures: dict[str, float]) -> Simulated:
    """The run's parts, refused where ngspice printed a value that is not a number or missed its bias."""
    where = f"the {stage.name} stage at a bleed of {bleed:g}"
    missing = [name for name in expected(bleed) if name not in figures]
    if missing:
        raise sim.SimulationError(f"ngspice printed no {', '.join(missing)} for {where}")
    bad = [name for name in expected(bleed) if not math.isfinite(figures[name]) or figures[name] <= 0]
    if bad:
        raise sim.SimulationError(f"ngspice printed {', '.join(f'{name} = {figures[name]}' for name in bad)} "
                                  f"for {where}")
    if abs(figures["pair_id"] / stage.branch - 1) > SHARE_TOLERANCE:
        raise sim.SimulationError(f"the pair carries {figures['pair_id'] * 1e6:.4g} uA in {where}, "
                                  f"not {stage.branch * 1e6:.4g} uA")
    diode_share = figures["diode_id"] / stage.branch
    if abs(diode_share / share(bleed) - 1) > SHARE_TOLERANCE:
        raise sim.SimulationError(f"the diode carries {diode_share:.4f} of its branch in {where}, "
                                  f"not {share(bleed):.4f}")
    parts = Parts(figures["diode_id"], figures["diode_gm"], figures["diode_gds"], figures["pair_gm"],
                  figures["pair_gds"], figures.get("bleeder_gds", 0.0), figures["diode_v"])
    gain_db = db(figures["gain"])
    if abs(gain_db - db(parts.gain())) > GAIN_TOLERANCE_DB:
        raise sim.SimulationError(f"the AC gain of {where}, {gain_db:.2f} dB, is not the "
                                  f"{db(parts.gain()):.2f} dB that its operating point's parts give")
    return Simulated(parts, gain_db, figures["weak_gm_id"], figures["wide_gm_id"], figures["wide_v"])


def simulate_one(stage: Stage, bleed: float) -> tuple[Simulated, float]:
    started = time.perf_counter()
    figures = sim.run(run_name(stage, bleed), deck(stage, bleed), expected(bleed))
    return read(stage, bleed, figures), time.perf_counter() - started


def simulate(jobs: list[tuple[Stage, float]], workers: int) -> list[tuple[Simulated, float]]:
    if workers < 1:
        raise StudyError(f"{workers} workers cannot run the study")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate_one, stage, bleed) for stage, bleed in jobs]
        try:
            return [future.result() for future in futures]
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise


# Comparison

def misses(cases: list[Case], limit: float = LIMIT_DB) -> list[Case]:
    """The cases more than LIMIT dB from the simulation, either way."""
    return [case for case in cases if abs(case.error_db) > limit]


def worst(cases: list[Case]) -> Case:
    if not cases:
        raise StudyError("there is no case to compare")
    return max(cases, key=lambda case: abs(case.error_db))


@dataclass(frozen=True)
class StageResult:
    stage: Stage
    simulated: dict[float, Simulated]
    tabled: dict[float, Parts]

    def simulated_db(self, bleed: float) -> float:
        return self.simulated[bleed].gain_db - self.simulated[0.0].gain_db

    def predicted_db(self, method: str, bleed: float) -> float:
        if method == "square law":
            return db(square_law(bleed))
        if method == "weak inversion":
            return db(weak_inversion(bleed))
        if method == "tables":
            return db(self.tabled[bleed].gain() / self.tabled[0.0].gain())
        raise StudyError(f"no prediction is called {method!r}")

    def cases(self) -> list[Case]:
        return [Case(self.stage.name, bleed, method, self.predicted_db(method, bleed), self.simulated_db(bleed))
                for bleed in BLEEDS for method in METHODS]


# Causes

CAUSE_DB = 0.5
FORMS = {"square law": "square-law form", "weak inversion": "weak-inversion form", "tables": "tables form"}
GDS_NAMES = {"pair_gds": "pair", "diode_gds": "diode", "bleeder_gds": "bleeder"}


def loading(parts: Parts) -> dict[str, float]:
    """Each device's gds as a fraction of the diode's gm."""
    return {name: getattr(parts, name) / parts.diode_gm for name in GDS_NAMES}


def coefficient(simulated: Simulated) -> float:
    return inversion_coefficient(simulated.parts.diode_gm_id(), simulated.weak_gm_id)


def error_parts(result: StageResult, case: Case) -> dict[str, float]:
    """The case's error in dB split into the diode's gm, the node's other conductance and the pair's gm."""
    actual = ratio_terms(result.simulated[case.bleed].parts, result.simulated[0.0].parts)
    if case.method == "tables":
        predicted = ratio_terms(result.tabled[case.bleed], result.tabled[0.0])
    else:
        predicted = {"diode": case.predicted_db, "output": 0.0, "pair": 0.0}
    return {term: predicted[term] - actual[term] for term in actual}


def microamps(current: float) -> str:
    return f"{current * 1e6:.3g} uA"


def regions(first: float, second: float) -> str:
    if region(first) == region(second):
        return f"{region(first)} at both"
    return f"{region(first)} and {region(second)}"


def diode_sentence(result: StageResult, case: Case, part: float) -> str:
    bled, unbled = result.simulated[case.bleed], result.simulated[0.0]
    currents = f"{microamps(unbled.parts.diode_id)} and {microamps(bled.parts.diode_id)}"
    if case.method == "tables":
        table_bled, table_unbled = result.tabled[case.bleed], result.tabled[0.0]
        wide_gap = max(abs(bled.wide_gm_id / table_bled.diode_gm_id() - 1),
                       abs(unbled.wide_gm_id / table_unbled.diode_gm_id() - 1))
        where = ("so the tables read their own width well and the drawn width differs" if wide_gap < 0.02
                 else "so the tables themselves are off at these densities")
        return (f"The tables give the diode a gm/ID of {table_unbled.diode_gm_id():.1f} and "
                f"{table_bled.diode_gm_id():.1f} /V at {currents}, where ngspice gives {unbled.parts.diode_gm_id():.1f} "
                f"and {bled.parts.diode_gm_id():.1f} /V for the drawn diode and {unbled.wide_gm_id:.1f} and "
                f"{bled.wide_gm_id:.1f} /V for one of the tables' width, {where} ({part:+.1f} dB).")
    rise = bled.parts.diode_gm_id() / unbled.parts.diode_gm_id()
    assumed = (f"a rise of {math.sqrt(1 / share(case.bleed)):.2f} times" if case.method == "square law"
               else "it constant")
    first, second = coefficient(unbled), coefficient(bled)
    return (f"The diode's gm/ID rises {rise:.2f} times, from {unbled.parts.diode_gm_id():.1f} to "
            f"{bled.parts.diode_gm_id():.1f} /V, where the {FORMS[case.method]} takes {assumed} "
            f"({part:+.1f} dB). Its inversion coefficient is {first:.2g} at {microamps(unbled.parts.diode_id)} and "
            f"{second:.2g} at {microamps(bled.parts.diode_id)}, {regions(first, second)}.")


def output_sentence(result: StageResult, case: Case, part: float) -> str:
    bled, unbled = loading(result.simulated[case.bleed].parts), loading(result.simulated[0.0].parts)
    if case.method == "tables":
        tabled = loading(result.tabled[case.bleed])
        largest = max(GDS_NAMES, key=lambda name: abs(tabled[name] - bled[name]))
        return (f"The tables give the {GDS_NAMES[largest]}'s gds as {tabled[largest]:.1%} of the diode's gm, "
                f"where ngspice gives {bled[largest]:.1%} ({part:+.1f} dB).")
    largest = max(GDS_NAMES, key=lambda name: bled[name] - unbled[name])
    return (f"The {FORMS[case.method]} leaves out the gds at the diode node, {sum(bled.values()):.1%} of the "
            f"diode's gm with the bleed against {sum(unbled.values()):.1%} without, where the "
            f"{GDS_NAMES[largest]}'s {bled[largest]:.1%} is the largest part ({part:+.1f} dB).")


def pair_sentence(result: StageResult, case: Case, part: float) -> str:
    bled, unbled = result.simulated[case.bleed].parts, result.simulated[0.0].parts
    return (f"The pair's gm moves from {unbled.pair_gm * 1e6:.2f} to {bled.pair_gm * 1e6:.2f} uS as its drain "
            f"falls with the diode's voltage ({part:+.1f} dB).")


def cause(result: StageResult, case: Case) -> str:
    """Why a case misses, from the parts of its error, largest first; parts under CAUSE_DB are left out."""
    parts = error_parts(result, case)
    order = sorted(parts, key=lambda term: -abs(parts[term]))
    shown = [term for term in order if abs(parts[term]) >= CAUSE_DB] or order[:1]
    sentences = {"diode": diode_sentence, "output": output_sentence, "pair": pair_sentence}
    return " ".join(sentences[term](result, case, parts[term]) for term in shown)


# Report

def commit(report_path: Path) -> str:
    """The checked-out commit, and whether tracked files other than the report differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit that the study runs on ({error})") from None
    changed = [line for line in status.stdout.splitlines() if not line.endswith(str(report_path))]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def numbers(values: list[float]) -> str:
    words = [f"{value:g}" for value in values]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def listing(bleeds: list[float]) -> str:
    if not bleeds:
        return "no bleed"
    if len(bleeds) == len(BLEEDS):
        return "every bleed"
    return numbers(bleeds)


def verdicts(results: list[StageResult]) -> list[str]:
    lines = []
    for method in METHODS:
        places = []
        for result in results:
            within = [case.bleed for case in result.cases() if case.method == method and abs(case.error_db) <= LIMIT_DB]
            places.append(f"at {listing(within)} on the {result.stage.name} stage")
        lines.append(f"The {FORMS[method]} is within {LIMIT_DB:g} dB {' and '.join(places)}.")
    return [" ".join(lines)]


def bracket_note(results: list[StageResult]) -> list[str]:
    """Where every simulated ratio lies between the two closed forms, a note that they are bounds."""
    cases = [case for result in results for case in result.cases()]
    laws = {(case.stage, case.bleed, case.method): case.predicted_db for case in cases}
    if not all(laws[case.stage, case.bleed, "square law"] < case.simulated_db < laws[case.stage, case.bleed, "weak inversion"]
               for case in cases):
        return []
    rises = [result.simulated[bleed].parts.diode_gm_id() / result.simulated[0.0].parts.diode_gm_id()
             for result in results for bleed in BLEEDS]
    coefficients = [coefficient(simulated) for result in results for simulated in result.simulated.values()]
    return [
        "Every simulated ratio lies between the square law and weak inversion. The square law takes the diode's "
        "gm/ID to rise as the square root of the fall in current, and weak inversion takes it constant, but our "
        f"diodes run at inversion coefficients of {min(coefficients):.2g} to {max(coefficients):.2g}, where it "
        f"rose {min(rises):.2f} to {max(rises):.2f} times. Neither closed form keeps the pair's and the "
        "bleeder's gds either, which the paper's equation (A.3) has. These misses are the closed forms' own, "
        "since each holds only in its own region of inversion and our diodes sit between the two. We read them "
        "as bounds and take the gain from the tables.",
        "",
    ]


def width_note(results: list[StageResult]) -> list[str]:
    """Where the tables' diode VGS is off, whether the width accounts for it, as a diode of their width shows."""
    lines = []
    for result in results:
        points = list(zip(result.simulated.values(), (result.tabled[bleed] for bleed in result.simulated)))
        drawn_gap = max(abs(simulated.parts.diode_v - tabled.diode_v) for simulated, tabled in points)
        wide_gap = max(abs(simulated.wide_v - tabled.diode_v) for simulated, tabled in points)
        gm_id_gap = max(abs(tabled.diode_gm_id() / simulated.parts.diode_gm_id() - 1) for simulated, tabled in points)
        if drawn_gap < 0.01:
            continue
        width = (f"A diode of the tables' {tables.WIDTH_UM:g} um width sits within {wide_gap * 1e3:.1f} mV of them, "
                 "so the offset comes from the narrower drawn device." if wide_gap < drawn_gap / 3
                 else f"A diode of the tables' width is off by {wide_gap * 1e3:.1f} mV too.")
        lines += [f"On the {result.stage.name} stage the tables' diode VGS is up to {drawn_gap * 1e3:.0f} mV off "
                  f"ngspice's. {width} At the same current density the gm/ID agrees within {gm_id_gap:.1%}, and "
                  "the gain follows gm/ID. The bleeder's VDS, which is the diode's VGS, carries the offset into "
                  "the bleeder's gds.", ""]
    return lines


def stage_rows(results: list[StageResult]) -> list[str]:
    lines = ["| Stage | Pair | Diode loads | Bleeders | Tail current (uA) |", "|---|---|---|---|---|"]
    for result in results:
        stage = result.stage
        lines.append(f"| {stage.name}, {stage.title} | {stage.pair.size()} | {stage.diode.size()} | "
                     f"{stage.bleeder.size()} | {stage.tail * 1e6:g} |")
    return lines


def ratio_rows(results: list[StageResult]) -> list[str]:
    lines = ["| Stage | Bleed | Diode share | Square law (dB) | Weak inversion (dB) | Tables (dB) | Simulated (dB) "
             "| Stage gain, tables (dB) | Stage gain, simulated (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.stage.name} | 0 | 1 | | | | | {db(result.tabled[0.0].gain()):.1f} | "
                     f"{result.simulated[0.0].gain_db:.1f} |")
        for bleed in BLEEDS:
            predictions = " | ".join(f"{result.predicted_db(method, bleed):.1f}" for method in METHODS)
            lines.append(f"| {result.stage.name} | {bleed:g} | {share(bleed):.1f} | {predictions} | "
                         f"{result.simulated_db(bleed):.1f} | {db(result.tabled[bleed].gain()):.1f} | "
                         f"{result.simulated[bleed].gain_db:.1f} |")
    return lines


def miss_lines(results: list[StageResult]) -> list[str]:
    lines = []
    for result in results:
        for case in misses(result.cases()):
            sense = "high" if case.error_db > 0 else "low"
            lines.append(f"- {case.stage} stage, bleed {case.bleed:g}, {case.method}: {case.predicted_db:.1f} dB "
                         f"against {case.simulated_db:.1f} dB simulated, {abs(case.error_db):.1f} dB {sense}. "
                         + cause(result, case))
    return lines or [f"No case is more than {LIMIT_DB:g} dB off."]


def worst_rows(results: list[StageResult]) -> list[str]:
    cases = [case for result in results for case in result.cases()]
    lines = ["| Form | Worst case | Error (dB) |", "|---|---|---|"]
    for method in METHODS:
        case = worst([case for case in cases if case.method == method])
        lines.append(f"| {method} | {case.stage}, bleed {case.bleed:g} | {case.error_db:+.2f} |")
    return lines


def diode_rows(results: list[StageResult]) -> list[str]:
    lines = ["| Stage | Bleed | Diode current (uA) | VGS (V) | VGS at the tables' width (V) | VGS, tables (V) "
             "| gm/ID (1/V) | gm/ID at the tables' width (1/V) | gm/ID, tables (1/V) | Inversion coefficient |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for bleed, simulated in result.simulated.items():
            tabled = result.tabled[bleed]
            lines.append(f"| {result.stage.name} | {bleed:g} | {simulated.parts.diode_id * 1e6:.3g} | "
                         f"{simulated.parts.diode_v:.3f} | {simulated.wide_v:.3f} | {tabled.diode_v:.3f} | "
                         f"{simulated.parts.diode_gm_id():.1f} | {simulated.wide_gm_id:.1f} | {tabled.diode_gm_id():.1f} | "
                         f"{coefficient(simulated):.2g} |")
    return lines


def loading_rows(results: list[StageResult]) -> list[str]:
    lines = ["| Stage | Bleed | Pair (%) | Diode (%) | Bleeder (%) | Pair, tables (%) | Diode, tables (%) "
             "| Bleeder, tables (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for bleed, simulated in result.simulated.items():
            cells = ([100 * value for value in loading(simulated.parts).values()]
                     + [100 * value for value in loading(result.tabled[bleed]).values()])
            lines.append(f"| {result.stage.name} | {bleed:g} | " + " | ".join(f"{cell:.2f}" for cell in cells) + " |")
    return lines


def report(results: list[StageResult], source: str, started: datetime, seconds: list[float], elapsed: float,
           workers: int, folder: Path, design_path: Path) -> str:
    degeneration = design.load(design_path)["resistors"]["degen_ref"]["kohm"]
    lines = [
        f"<!-- Generated by `{COMMAND}` at commit {source}, run {started.day} {started:%B %Y, %H:%M} UTC, from "
        f"{design_path} and the {CORNER} gm/ID tables in {folder}; do not edit. -->",
        "# Gain boost of the first stage",
        "",
        "The error amplifier's first stage is a PMOS pair loaded by two NMOS diodes. Beside each diode stands a "
        "bleeder, an NMOS current source that takes a fixed part of the branch current. The diode carries the "
        "rest, so its gm falls and the gain from the pair's gates to the diode nodes rises. This is the gain "
        f"boost of {PAPER}. Its equation (A.5) puts the gain against the unbled stage at sqrt(10/i), where i is "
        "the diodes' share of the branch current in tenths. The design point draws the bleeders for a bleed of "
        "0.9, so each diode carries a tenth of its branch.",
        "",
        f"We predict that ratio three ways for bleeds of {numbers(list(BLEEDS))}, and simulate it in ngspice. A "
        f"case is a stage, a bleed and a form, and we list every case more than {LIMIT_DB:g} dB from the "
        "simulation.",
        "",
        "| Form | Ratio of the bled to the unbled gain | What it takes |",
        "|---|---|---|",
        "| Square law | sqrt(10/i) | gm follows the square root of the diode current, and only the diode loads the node |",
        "| Weak inversion | 10/i | gm follows the diode current, and only the diode loads the node |",
        "| Tables | gm_pair / (gm_diode + gds_diode + gds_pair + gds_bleeder), bled over unbled | every device's "
        f"bias and parts from the gm/ID tables at {CORNER} |",
        "",
        "The tables form is the paper's equation (A.3) with every conductance at the node kept. It finds each "
        "device's VGS from its current density, the diode's with VDS = VGS, the bleeder's at the diode's voltage "
        f"and the pair's with its gate at {INPUT_V:g} V, and reads gm/ID and gm/gds there.",
        "",
        "## Stages",
        "",
        "We simulate two stages, each with its pair's body at its source. The thin-oxide stage has the sizes of "
        "the design point, and the thick-oxide stage has the same sizes, so only the oxide differs. The "
        f"regulator's stage also has a {degeneration:g} kOhm resistor in each source of the pair, which we leave "
        "out. It divides the pair's gm by nearly the same factor with and without the bleed, so it lowers both "
        "stage gains and leaves their ratio.",
        "",
        *stage_rows(results),
        "",
        "## Gain ratio",
        "",
        "Each ratio is the gain of the bled stage over that of the same stage without bleeders, whose diodes "
        "carry the whole branch. The stage gain is the differential gain from the pair's gates to the two diode "
        f"nodes at {FREQUENCY_HZ:g} Hz.",
        "",
        *ratio_rows(results),
        "",
        *verdicts(results),
        "",
        f"### Cases more than {LIMIT_DB:g} dB off",
        "",
        *miss_lines(results),
        "",
        *bracket_note(results),
        *worst_rows(results),
        "",
        "## Operating points",
        "",
        "We split each error into the diode's gm, the rest of the conductance at the diode node and the pair's "
        "gm, whose parts in dB add up to it, and read the parts from ngspice's operating point. The diode table "
        f"gives the drawn diode, a diode of the tables' {tables.WIDTH_UM:g} um width at the same current density, "
        "and the tables' own figures. The inversion coefficient comes from the drawn diode's gm/ID over its "
        f"gm/ID at {WEAK_CURRENT * 1e9:g} nA, deep in weak inversion, by the interpolation "
        "1 / (1/2 + sqrt(1/4 + IC)). Below 0.1 a device is in weak inversion and above 10 in strong inversion.",
        "",
        *diode_rows(results),
        "",
        *width_note(results),
        "The conductances at the diode node are given as percentages of the diode's gm.",
        "",
        *loading_rows(results),
        "",
        "## Testbench",
        "",
        "Each run is the stage alone at tt, 27 C, with an ideal tail current source and both gates at "
        f"{INPUT_V:g} V, the regulator's reference, with half the AC signal on each in opposite phase. The "
        "bleeders' gates hang on an ideal voltage source. The run starts it at the voltage of a diode of the "
        "bleeder's size at the bleed current, and steps it by Newton's method on the bleeder's own gm until the "
        f"bleeder carries its current to within {BIAS_TOLERANCE:.2%}, in at most {BIAS_STEPS} steps. The study "
        f"refuses a run whose diode share is more than {SHARE_TOLERANCE:.0%} off, or whose AC gain differs by "
        f"more than {GAIN_TOLERANCE_DB:g} dB from the gain that the operating point's gm and gds give.",
        "",
        f"The {len(seconds)} ngspice runs took {min(seconds):.2f} to {max(seconds):.2f} s each on one thread, and "
        f"the study took {elapsed:.1f} s on {workers} worker{'s' if workers != 1 else ''}, besides the sweep of "
        "its tables.",
        "",
    ]
    return "\n".join(lines)


def run(folder: Path = tables.TABLES, design_path: Path = DESIGN, report_path: Path = REPORT,
        workers: int = 2) -> list[str]:
    """Runs the study, writes its report and returns the lines to print."""
    started = datetime.now(timezone.utc)
    clock = time.perf_counter()
    source = commit(report_path)
    stage_list = stages(design_path)
    loaded = {stage.name: load_tables(stage, folder) for stage in stage_list}
    tabled = {stage.name: {bleed: table_parts(stage, bleed, loaded[stage.name]) for bleed in (0.0, *BLEEDS)}
              for stage in stage_list}

    jobs = [(stage, bleed) for stage in stage_list for bleed in (0.0, *BLEEDS)]
    runs = simulate(jobs, workers)
    simulated = {stage.name: {} for stage in stage_list}
    for (stage, bleed), (result, _) in zip(jobs, runs):
        simulated[stage.name][bleed] = result
    results = [StageResult(stage, simulated[stage.name], tabled[stage.name]) for stage in stage_list]
    lines = ratio_rows(results) + ["", f"Cases more than {LIMIT_DB:g} dB off:", *miss_lines(results)]
    elapsed = time.perf_counter() - clock

    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(results, source, started, [seconds for _, seconds in runs], elapsed, workers,
                                  folder, design_path))
    return lines + ["", f"wrote {report_path} in {elapsed:.1f} s"]
