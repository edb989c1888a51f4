"""The pass-stage study on toy pass stages whose conductance follows from a hand calculation."""

import subprocess
import sys
from pathlib import Path

import pytest

from urban_sizer import bench, design, emit, schematic, sim
from urban_sizer.limits import Corner

sys.path.insert(0, "studies")
import pass_stage  # noqa: E402

TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
CASES = Path("tests/cases")
TOY = CASES / "toy_pass_stage.spice"


def run_deck(name: str, netlist: Path, load: float = 20e-3) -> dict[str, float]:
    text = bench.deck(pass_stage.DECK, netlist, TYPICAL, {"vdd": 1.5, "iload": load})
    return sim.run(f"pass_stage_tests/{name}", text, pass_stage.FIGURES)


def toy_point(load: float, conductance: float) -> tuple[float, float]:
    """ea_out and VOUT where 10 mS x ea_out less VOUT times CONDUCTANCE carries the load and the divider."""
    # ea = 1000 (0.6 - VOUT / 2), and 10m ea - conductance VOUT = load + VOUT / 480k
    vout = (6.0 - load) / (5.0 + conductance + 1 / 480e3)
    return 1000 * (0.6 - vout / 2), vout


def toy(tmp_path: Path, conductance: float) -> Path:
    netlist = tmp_path / "toy.spice"
    netlist.write_text(TOY.read_text().replace("Rout VOUT VSS 1k", f"Rout VOUT VSS {1 / conductance:g}"))
    return netlist


def test_conductance_and_offset_of_the_toy_match_the_hand_calculation():
    ea, _ = toy_point(20e-3, 1e-3)
    figures = run_deck("toy", TOY)
    assert figures["op_fault"] == 0
    assert figures["g_out_ms"] == pytest.approx(1.0, rel=1e-3)
    assert figures["g_least_ms"] == pytest.approx(1.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["pass_ma"] == pytest.approx(1e3 * (0.01 * ea - 1.2e-3), rel=1e-4)


def test_negative_conductance_reads_negative(tmp_path):
    figures = run_deck("toy_negative", toy(tmp_path, -1e-3))
    assert figures["op_fault"] == 0
    assert figures["g_out_ms"] == pytest.approx(-1.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.5e-3, 2e-3), (2e-3, 0.5e-3)])
def test_least_slope_is_the_lower_of_two(tmp_path, first, second):
    """A diode-like switch at 1.2 V gives the sweep a different slope on each side."""
    netlist = tmp_path / "bent.spice"
    text = TOY.read_text().replace("Rout VOUT VSS 1k", f"Rout VOUT VSS {1 / first:g}\n"
                                   f"Bbend VOUT VSS I = {second - first:g} * max(v(VOUT) - 1.2, 0)")
    netlist.write_text(text)
    figures = run_deck("toy_bent", netlist)
    assert figures["g_least_ms"] == pytest.approx(1e3 * min(first, second), rel=1e-3)


def test_out_of_regulation_reads_the_least_conductance(tmp_path):
    netlist = tmp_path / "weak.spice"
    netlist.write_text(TOY.read_text().replace("REF_RAMP FB 1000", "REF_RAMP FB 1"))
    figures = run_deck("toy_weak", netlist)
    assert figures["op_fault"] == 1
    assert figures["g_out_ms"] == -1e6


def test_a_netlist_without_the_core_fails():
    with pytest.raises(sim.SimulationError):
        run_deck("toy_no_core", CASES / "toy_regulator.spice")


def test_mismatch_deck_takes_the_mismatch_libraries_and_the_seed():
    text = pass_stage.mismatch_deck(bench.deck(pass_stage.DECK, TOY, TYPICAL, {"vdd": 1.5, "iload": 20e-3}), "tt", 7)
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in text
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in text
    assert text.splitlines()[1] == ".options seed=7"


def test_mismatch_deck_without_a_corner_library_fails():
    with pytest.raises(sim.SimulationError):
        pass_stage.mismatch_deck("title\n.include x.spice\n", "tt", 1)


def test_runner_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "studies/pass_stage.py", str(CASES / "nothing.spice"),
                             "--report", str(tmp_path / "report.md"), "--source", "test"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nothing.spice: no such netlist" in result.stderr
    assert not (tmp_path / "report.md").exists()


def test_the_deck_gives_ldo_core_every_port_of_the_rendered_schematic(tmp_path):
    emit.render("ldo", design.load(Path("design/ldo.toml")), tmp_path)
    netlist = schematic.netlist(tmp_path / "xschem" / "ldo.sch", tmp_path / "ldo.spice")
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines()
                 if line.lower().startswith(".subckt ldo_core"))
    instance = next(line.split()[1:-1] for line in pass_stage.DECK.read_text().splitlines()
                    if line.lower().startswith("xcore"))
    assert len(instance) == len(ports), f"ldo_core has {ports}, the deck gives {instance}"
