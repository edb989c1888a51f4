"""The solve study's option sets, net orders and counts, without its long runs."""

import importlib.util
import sys
from pathlib import Path

import pytest

from urban_sizer import bench, sim
from urban_sizer.limits import Corner

RUNNER = Path("studies/solve_study.py")
TYPICAL = Corner("typical", "tt", 3.3, 27, params={"dvdd": 1.2})
CASES = Path("tests/cases")


def load_study():
    specification = importlib.util.spec_from_file_location("solve_study", RUNNER)
    module = importlib.util.module_from_spec(specification)
    sys.modules["solve_study"] = module
    specification.loader.exec_module(module)
    return module


study = load_study()


def test_the_corners_are_the_sign_off_corners():
    names = [corner.name for corner in study.corners()]
    assert names == ["typical", "slow_cold", "slow_hot", "fast_hot", "fast_cold", "sf_cold", "fs_hot", "fast_cold_wcs",
                     "fs_cold_bcs"]


def test_todays_set_is_the_first_solve_alone():
    text = study.deck("psrr", CASES / "toy_ripple.spice", TYPICAL, {"iload": "20m"}, "today")
    assert "set solve_last = 0" in text and "set solve_last = 2" not in text
    assert ".nodeset v(vout)=1.2" in text and "reltol=1e-4" in text


def test_the_set_without_options_drops_the_nodeset_and_the_tight_reltol():
    text = study.deck("loop", CASES / "toy_loop.spice", TYPICAL, {"iload": "0.1m"}, "none")
    assert "set solve_last = 0" in text
    assert ".nodeset" not in text.lower()
    assert "reltol=1e-4" not in text and "reltol=1e-3" in text


def test_the_sequence_is_the_bench_as_it_is():
    text = study.deck("quiescent", CASES / "toy_regulator.spice", TYPICAL, {"vdd": 3.6}, "sequence")
    assert "set solve_last = 2" in text
    assert [line for line in text.splitlines() if line.startswith(".include")] == [
        f".include {(CASES / 'toy_regulator.spice').resolve()}"]


def test_a_deck_without_the_sequence_cannot_be_cut():
    with pytest.raises(study.StudyError, match="solve_last"):
        study.option_set("plain deck\n.end\n", "today")


def test_a_deck_without_a_nodeset_cannot_lose_it():
    with pytest.raises(study.StudyError, match="nodeset"):
        study.option_set("deck\nset solve_last = 2\n.options reltol=1e-4\n.end\n", "none")


def test_an_unknown_set_fails():
    with pytest.raises(study.StudyError, match="no option set"):
        study.option_set("deck\nset solve_last = 2\n", "loose")


def test_the_includes_are_written_out_in_place(tmp_path):
    (tmp_path / "outer.inc").write_text("* outer\n.include inner.inc\nouter line\n")
    (tmp_path / "inner.inc").write_text("inner line\n")
    lines = bench.resolve_includes(["title", ".include outer.inc", "last"], tmp_path, inline=True)
    assert lines == ["title", "* outer", "inner line", "outer line", "last"]


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="nowhere.inc"):
        bench.resolve_includes(["title", ".include nowhere.inc"], tmp_path, inline=True)


NETLIST = """* toy extraction
.subckt ldo VIN VSS VOUT VSENSE VREF EN
X0 VOUT__label1xt2 gate__label9xt3 VIN__label0xt4 VIN sg13_hv_pmos w=1u l=1u
X1 net_1_2 fb VSS__label2xt5 rppd l=5u w=1u
C0 net_1_2 VSS 1f
R0 VOUT__label1xt2 VOUT 0.1
R1 gate__label9xt3 gate 0.1
R2 VIN__label0xt4 VIN 0.1
.ends ldo
"""


def test_the_net_orders_keep_every_element(tmp_path):
    source = tmp_path / "extract_1" / "ldo.spice"
    source.parent.mkdir()
    source.write_text(NETLIST)
    reversed_order, shuffled, renamed = study.permutations(source, tmp_path / "orders")
    body = NETLIST.splitlines()[2:-1]
    assert reversed_order.read_text().splitlines()[2:-1] == list(reversed(body))
    assert sorted(shuffled.read_text().splitlines()[2:-1]) == sorted(body)
    lines = renamed.read_text().splitlines()
    assert lines[:2] == NETLIST.splitlines()[:2] and lines[-1] == ".ends ldo"
    words = " ".join(lines)
    for kept in ("VOUT", "VIN", "gate", "fb", "sg13_hv_pmos", "l=5u"):
        assert f" {kept} " in f" {words} "
    assert "__label" not in words and "net_1_2" not in words
    pieces = {word for word in words.split() if word.startswith("piece_")}
    assert len(pieces) == 5


def test_a_netlist_without_one_subcircuit_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text("* no subcircuit\nX0 a b c sg13_hv_pmos w=1u l=1u\n")
    with pytest.raises(study.StudyError, match="subckt"):
        study.permutations(source, tmp_path / "orders")


@pytest.mark.parametrize("figures, counts", [
    ({"solves": 4, "solve_fallbacks": 0, "solve_failures": 0}, (4, 0, 0, 0)),
    ({"solves": 4, "solve_fallbacks": 1, "solve_failures": 0}, (3, 1, 0, 0)),
    ({"solves": 4, "solve_fallbacks": 2, "solve_failures": 1}, (2, 1, 1, 0)),
    ({"solves": 2, "solve_fallbacks": 0, "solve_failures": 1}, (1, 0, 1, 0)),
    ({"error": "ngspice failed"}, (0, 0, 0, 1)),
])
def test_each_solve_is_counted_once(figures, counts):
    assert study.outcome(figures) == counts
