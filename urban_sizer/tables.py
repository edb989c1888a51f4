"""gm/ID tables of the kit's devices, swept in ngspice and written in pygmid's layout."""

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io
from pygmid import Lookup

from . import design, ldo, limits, sim

TABLES = Path("build/tables")
DESIGN = Path("design/ldo.toml")
LIMITS = Path("signoff/ldo.limits.toml")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
WIDTH_UM = 10.0

# table key, PSP operating-point name
QUANTITIES = {"ID": "ids", "GM": "gm", "GDS": "gds", "GMB": "gmb",
              "CGG": "cgg", "CGS": "cgs", "CGD": "cgd", "VT": "vth"}
PER_WIDTH = ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD")
DERIVED = ("GM_ID", "ID_W", "GM_GDS", "FT")
AXES = ("L", "VGS", "VDS", "VSB")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    """Bias grid of one oxide: VGS and VSB as start, stop and step, VDS as a list."""
    vgs: tuple[float, float, float]
    vds: tuple[float, ...]
    vsb: tuple[float, float, float]

    @staticmethod
    def steps(start: float, stop: float, step: float) -> np.ndarray:
        count = round((stop - start) / step) + 1
        return np.round(start + step * np.arange(count), 6)

    def vgs_values(self) -> np.ndarray:
        return self.steps(*self.vgs)

    def vsb_values(self) -> np.ndarray:
        return self.steps(*self.vsb)


GRIDS = {
    "hv": Grid(vgs=(0.0, 3.3, 0.025),
               vds=(0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.45, 0.6, 0.75, 0.9, 1.2, 1.5, 1.8, 2.4, 3.0, 3.6),
               vsb=(0.0, 1.5, 0.25)),
    "lv": Grid(vgs=(0.0, 1.5, 0.025),
               vds=(0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.2, 1.5),
               vsb=(0.0, 0.8, 0.2)),
}


def grid_of(device: str) -> Grid:
    return GRIDS["hv" if "_hv_" in device else "lv"]


def polarity(device: str) -> int:
    return -1 if device.endswith("pmos") else 1


def design_lengths(path: Path = DESIGN) -> list[float]:
    """Every channel length of the design point, the pass device's among them."""
    point = design.load(path)
    lengths = {float(device["l_um"]) for device in point.get("devices", {}).values()}
    if "pass" in point:
        lengths.add(float(point["pass"]["l_um"]))
    if not lengths:
        raise TableError(f"{path} names no device lengths")
    return sorted(lengths)


def corner_keys(path: Path = LIMITS) -> list[str]:
    """The sizer's worst corners and the typical one, as process_temperature keys."""
    return sorted(set(ldo.worst_corner_keys(limits.load(path))) | {ldo.TYPICAL})


def split_corner(key: str) -> tuple[str, float]:
    process, _, temp = key.partition("_")
    try:
        if process in limits.PROCESSES:
            return process, float(temp)
    except ValueError:
        pass
    raise TableError(f"corner {key!r} is not of the form process_temperature, such as tt_27")


def volts(value: float) -> str:
    return f"{value + 0.0:g}"


def instance(index: int, device: str) -> str:
    return f"n.x{index}.n{device}"


def sweep_deck(device: str, corner: str, lengths: list[float]) -> str:
    process, temp = split_corner(corner)
    grid = grid_of(device)
    sign = polarity(device)
    vgs_start, vgs_stop, vgs_step = grid.vgs
    vsb_start, vsb_stop, vsb_step = grid.vsb
    lines = [f"gm/ID sweep {device} {corner}", sim.corner_libraries(process), f".temp {temp:g}",
             "Vg g 0 0", f"Vd d 0 {volts(sign * grid.vds[0])}", "Vb b 0 0"]
    for index, length in enumerate(lengths):
        lines.append(f"X{index} d g 0 b {device} w={WIDTH_UM:g}u l={length:g}u ng=1")

    vectors = [f"@{instance(index, device)}[{name}]"
               for index in range(len(lengths)) for name in QUANTITIES.values()]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save g b"]
    lines += [f"save {vector}" for vector in vectors]

    # The body source sweeps outside the gate source, so each VDS needs one DC sweep and one file.
    for index, vds in enumerate(grid.vds):
        lines.append(f"alter Vd dc={volts(sign * vds)}")
        lines.append(f"dc Vg {volts(sign * vgs_start)} {volts(sign * vgs_stop)} {volts(sign * vgs_step)} "
                     f"Vb {volts(-sign * vsb_start)} {volts(-sign * vsb_stop)} {volts(-sign * vsb_step)}")
        lines.append(f"wrdata vds_{index}.txt v(g) v(b) " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(folder: Path, device: str, lengths: list[float]) -> dict[str, np.ndarray]:
    """Arrays of shape (L, VGS, VDS, VSB), per um of width, from the wrdata files of one run."""
    grid = grid_of(device)
    sign = polarity(device)
    vgs, vsb = grid.vgs_values(), grid.vsb_values()
    shape = (len(lengths), len(vgs), len(grid.vds), len(vsb))
    arrays = {key: np.empty(shape) for key in QUANTITIES}
    for index_vds in range(len(grid.vds)):
        path = folder / f"vds_{index_vds}.txt"
        if not path.is_file():
            raise sim.SimulationError(f"ngspice wrote no {path}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        columns = 3 + len(lengths) * len(QUANTITIES)
        if data.shape != (len(vgs) * len(vsb), columns):
            raise sim.SimulationError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                                      f"not {len(vgs) * len(vsb)} of {columns}")
        if not (np.allclose(data[:, 1], np.tile(sign * vgs, len(vsb)), atol=1e-6)
                and np.allclose(data[:, 2], np.repeat(-sign * vsb, len(vgs)), atol=1e-6)):
            raise sim.SimulationError(f"{path} does not follow the VGS and VSB grid")
        values = data[:, 3:].reshape(len(vsb), len(vgs), len(lengths), len(QUANTITIES))
        for position, key in enumerate(QUANTITIES):
            arrays[key][:, :, index_vds, :] = values[:, :, :, position].transpose(2, 1, 0)
    for key in PER_WIDTH:
        arrays[key] /= WIDTH_UM
    return arrays


def transit_frequency(gm, cgg):
    return np.asarray(gm) / (2 * math.pi * np.asarray(cgg))


def write(path: Path, device: str, corner: str, lengths: list[float], vgs, vds, vsb,
          arrays: dict[str, np.ndarray], command: str) -> Path:
    """Writes one table as a MATLAB struct named after the device, the layout that pygmid's Lookup reads."""
    process, temp = split_corner(corner)
    record = {"INFO": f"{device} at {corner}, swept at W = {WIDTH_UM:g} um and stored per um of width "
                      f"by `{command}`",
              "CORNER": process, "TEMP": temp + 273.15, "NFING": 1, "W": 1.0,
              "L": np.asarray(lengths, float), "VGS": np.asarray(vgs, float),
              "VDS": np.asarray(vds, float), "VSB": np.asarray(vsb, float)}
    record.update({key: arrays[key] for key in QUANTITIES})
    record["FT"] = transit_frequency(arrays["GM"], arrays["CGG"])
    path.parent.mkdir(parents=True, exist_ok=True)
    scipy.io.savemat(path, {device: record}, do_compression=True)
    return path


def table_path(folder: Path, device: str, corner: str) -> Path:
    return folder / f"{device}_{corner}.mat"


def sweep(device: str, corner: str, lengths: list[float], folder: Path, command: str) -> Path:
    if device not in DEVICES:
        raise TableError(f"no table is swept for {device}; the devices are {', '.join(DEVICES)}")
    _, run_folder = sim.run_in_folder(f"tables/{device}_{corner}", sweep_deck(device, corner, lengths))
    grid = grid_of(device)
    arrays = read_sweep(run_folder, device, lengths)
    return write(table_path(folder, device, corner), device, corner, lengths,
                 grid.vgs_values(), grid.vds, grid.vsb_values(), arrays, command)


def sweep_all(devices: list[str], corners: list[str], lengths: list[float], folder: Path,
              command: str, workers: int | None = None) -> list[Path]:
    for corner in corners:
        split_corner(corner)
    jobs = [(device, corner) for device in devices for corner in corners]
    cores = os.cpu_count() or 1
    if workers is not None and workers < 1:
        raise TableError(f"{workers} workers cannot run a sweep")
    with ProcessPoolExecutor(max_workers=min(workers or cores, cores)) as pool:
        futures = [pool.submit(sweep, device, corner, lengths, folder, command) for device, corner in jobs]
        return [future.result() for future in futures]


class Table:
    """One device at one corner, read through pygmid's Lookup with the range held to the sweep's."""

    def __init__(self, path: Path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path} is missing; run `urban-sizer tables`")
        # pygmid passes on whatever scipy raises for a file that is not a MAT-file or is cut short.
        try:
            self.lookup_table = Lookup(str(path))
        except Exception as error:
            raise TableError(f"{path} is not a readable gm/ID table ({type(error).__name__}: {error})") from None
        self.path = path

        missing = [key for key in AXES + tuple(QUANTITIES) + ("W", "FT") if key not in self.lookup_table]
        if missing:
            raise TableError(f"{path} has no {', '.join(missing)}")
        self.axes = {key: np.atleast_1d(self.lookup_table[key]).astype(float) for key in AXES}
        shape = tuple(len(self.axes[key]) for key in AXES)
        for key, values in self.axes.items():
            if len(values) < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"{path}: the {key} axis is not an increasing list of two or more values")
        for key in tuple(QUANTITIES) + ("FT",):
            if self.lookup_table[key].shape != shape:
                raise TableError(f"{path}: {key} has the shape {self.lookup_table[key].shape}, not {shape}")
            if not np.all(np.isfinite(self.lookup_table[key])):
                raise TableError(f"{path}: {key} holds values that are not finite")

    def range(self, axis: str) -> tuple[float, float]:
        return float(self.axes[axis][0]), float(self.axes[axis][-1])

    def lookup(self, quantity: str, l_um: float, vgs: float, vds: float, vsb: float = 0.0) -> float:
        """One quantity at one bias, interpolated linearly; a point off the table fails."""
        if quantity not in tuple(QUANTITIES) + DERIVED:
            raise TableError(f"{quantity!r} is not one of {', '.join(tuple(QUANTITIES) + DERIVED)}")
        point = {"L": l_um, "VGS": vgs, "VDS": vds, "VSB": vsb}
        for axis, value in point.items():
            low, high = self.range(axis)
            if not low - 1e-9 <= value <= high + 1e-9:
                raise TableError(f"{self.path}: {axis} = {value:g} lies outside the table's {low:g} to {high:g}")

        # pygmid extrapolates beyond the grid, which the check above rules out.
        value = float(self.lookup_table.look_up(quantity, L=l_um, VGS=vgs, VDS=vds, VSB=vsb))
        if not math.isfinite(value):
            raise TableError(f"{self.path}: {quantity} at {point} is not finite")
        return value


def load(folder: Path, device: str, corner: str) -> Table:
    return Table(table_path(folder, device, corner))
