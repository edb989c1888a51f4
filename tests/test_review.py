"""The design review's runs on the schematic netlist: amplifier headroom and a starved pass device."""

import copy
import tomllib
from pathlib import Path

import pytest

from urban_sizer import bench, design, emit, limits, schematic


SPECIFICATION = limits.load("signoff/ldo.limits.toml")
POINT = design.load(Path("design/ldo.toml"))
ACCURACY = SPECIFICATION.bound("vout_accuracy", "max") / 100
DROPOUT = SPECIFICATION.bound("dropout", "max")


def build_netlist(point: dict, folder: Path) -> Path:
    emit.render("ldo", point, folder)
    return schematic.netlist(folder / "xschem" / "ldo.sch", folder / "ldo.spice")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory) -> Path:
    return build_netlist(POINT, tmp_path_factory.mktemp("ldo"))


def device_current(name: str, kind: str) -> str:
    return f"1e6 * abs(@n.xdut.xcore.x{name}.n{kind}[ids])"


PROBES = [
    "alter @vin[dc] = 1.39",
    "op",
    f"let tail_ua = {device_current('mtail', 'sg13_hv_pmos')}",
    f"let diode_ref_ua = {device_current('mload_ref', 'sg13_lv_nmos')}",
    f"let diode_fb_ua = {device_current('mload_fb', 'sg13_lv_nmos')}",
    f"let bleed_fb_ua = {device_current('mbleed_fb', 'sg13_lv_nmos')}",
    "print tail_ua diode_ref_ua diode_fb_ua bleed_fb_ua",
]


@pytest.mark.parametrize("corner", ["slow_cold", "sf_cold"])
def test_amplifier_keeps_its_currents_at_the_dropout_point(netlist, corner):
    figures = bench.run("review/headroom", "dropout", netlist, SPECIFICATION.corner(corner),
                        ["dropout_mv", "vout_peak_error_pct", "tail_ua", "diode_ref_ua", "diode_fb_ua"],
                        extra=PROBES)
    tail = POINT["currents"]["tail_ua"]
    diode_share = tail / 2 * 0.1
    assert figures["dropout_mv"] <= DROPOUT
    assert figures["tail_ua"] >= 0.5 * tail
    assert figures["diode_ref_ua"] >= 0.25 * diode_share
    assert figures["diode_fb_ua"] >= 0.25 * diode_share
    assert figures["vout_peak_error_pct"] <= 100 * ACCURACY


def test_output_stays_in_bounds_below_the_line_range(netlist):
    corner = SPECIFICATION.corner("slow_cold")
    text = bench.deck(Path("studies/low_line.sp"), netlist, corner)
    figures = bench.sim.run("review/low_line/slow_cold", text, ["vout_max_light", "vout_max_full"])
    assert figures["vout_max_light"] <= 1.2 * (1 + ACCURACY)
    assert figures["vout_max_full"] <= 1.2 * (1 + ACCURACY)


def test_starved_pass_device_prints_a_failing_dropout(tmp_path):
    point = copy.deepcopy(POINT)
    point["pass"].update(tomllib.loads(Path("tests/cases/pass_900um.toml").read_text())["pass"])
    netlist = build_netlist(point, tmp_path)
    assert "w=225u" in netlist.read_text()
    figures = bench.run("review/pass_900um", "dropout", netlist, SPECIFICATION.corner("slow_hot"),
                        ["dropout_mv"])
    assert figures["dropout_mv"] > DROPOUT
