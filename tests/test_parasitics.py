"""The wiring and pass-resistance measurement on small netlists in tests/cases, a toy pass array and a wire drawn in Magic."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from urban_sizer import cli, parasitics, sim

CASES = Path("tests/cases")
MAGIC = sim.pdk_root() / "ihp-sg13g2/libs.tech/magic"
WIRE_SCRIPT = """\
load wire
box 0um 0um 100um 4um
paint metal3
label w1 c metal3
port make 1
save wire
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice
quit -noprompt
"""


def row_bound(name, side):
    rows = tomllib.loads(Path("signoff/ldo.toml").read_text())["spec"]
    return next(row[side] for row in rows if row["name"] == name)


def worst_of(case):
    return parasitics.worst(parasitics.node_wiring(parasitics.read(CASES / case)))


def test_a_node_just_past_the_bar_fails_the_row():
    worst = worst_of("parasitics_over.spice")
    assert worst.node == "nbl" and worst.net == "nbl"
    assert worst.farads * 1e15 == pytest.approx(30.1)
    assert worst.farads * 1e15 > row_bound("node_wiring", "max")


def test_a_node_just_under_the_bar_passes_the_row():
    worst = worst_of("parasitics_under.spice")
    assert worst.farads * 1e15 == pytest.approx(29.9)
    assert worst.farads * 1e15 < row_bound("node_wiring", "max")


@pytest.mark.parametrize("case, node, net", [
    ("parasitics_ref_worst.spice", "d_ref", "xcore_d_ref"),
    ("parasitics_fb_worst.spice", "fb", "fb"),
])
def test_the_worst_node_is_picked_in_either_order(case, node, net):
    worst = worst_of(case)
    assert (worst.node, worst.net) == (node, net)
    assert worst.farads * 1e15 == pytest.approx(21.0)


@pytest.mark.parametrize("case, words", [
    ("parasitics_no_p5.spice", "node p5 is neither xcore_p5 nor p5"),
    ("parasitics_pb_twice.spice", "node pb is both xcore_pb and pb"),
    ("parasitics_garbled.spice", "line 5: a capacitor value that is not a number"),
    ("parasitics_cut_short.spice", "cut short"),
    ("nothing_here.spice", "no such netlist"),
])
def test_a_netlist_that_cannot_be_read_fails(case, words):
    with pytest.raises(parasitics.ParasiticsError, match=re.escape(words)):
        parasitics.node_wiring(parasitics.read(CASES / case))


def test_a_missing_design_key_fails(capsys):
    code = cli.main(["parasitics", "ldo", "--netlist", str(CASES / "parasitics_toy_pass.spice"),
                     "--design", str(CASES / "parasitics_design_no_vout.toml")])
    assert code == 1
    assert "no [pass] vout_side_ohm" in capsys.readouterr().err


def test_toy_pass_array_matches_the_hand_calculation(capsys):
    code = cli.main(["parasitics", "ldo", "--netlist", str(CASES / "parasitics_toy_pass.spice"),
                     "--design", str(CASES / "parasitics_design.toml"), "--folder", str(sim.RUNS / "parasitics_tests")])
    figures = sim.parse_figures(capsys.readouterr().out)
    assert code == 0
    assert figures["worst_wiring_ff"] == pytest.approx(9.0)
    assert figures["pass_current_ma"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vin_side_mv"] == pytest.approx(40.0, rel=0.01)
    assert figures["vout_side_mv"] == pytest.approx(10.0, rel=0.01)
    assert figures["vin_side_error_pct"] == pytest.approx(0.0, abs=1.0)
    assert figures["vout_side_error_pct"] == pytest.approx(0.0, abs=1.0)


def metal3_constants(variant):
    """Metal3's area and perimeter capacitance to substrate in one extraction variant, in aF/um2 and aF/um."""
    found = {"defaultareacap": [], "defaultperimeter": []}
    applies = True
    for line in (MAGIC / "ihp-sg13g2-extract.tech").read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            applies = words[1] == "*" or variant in words[1].split(",")
        elif applies and words[:1] and words[0] in found and words[1:3] == ["allm3", "metal3"]:
            found[words[0]].append(float(words[3]))
    assert all(len(values) == 1 for values in found.values()), found
    return found["defaultareacap"][0], found["defaultperimeter"][0]


def test_magic_wire_matches_the_kit_capacitance(tmp_path):
    (tmp_path / "wire.tcl").write_text(WIRE_SCRIPT)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGIC / "ihp-sg13g2.magicrc"), "wire.tcl"],
                   cwd=tmp_path, capture_output=True, text=True, timeout=120, check=True)
    style = re.search(r"(?m)^style (\w+)(\(.*\))$", (tmp_path / "wire.ext").read_text())
    assert style, "Magic wrote no extraction style"
    area, perimeter = metal3_constants(style.group(2))
    expected = (100 * 4 * area + 2 * (100 + 4) * perimeter) * 1e-18
    measured = parasitics.wiring(parasitics.read(tmp_path / "wire.spice", cell="wire"))["w1"]
    assert measured == pytest.approx(expected, rel=0.1)
