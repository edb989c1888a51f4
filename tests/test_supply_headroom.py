"""The supply-headroom study deck on the regulator's schematic netlist."""

from pathlib import Path

import pytest

from urban_sizer import bench, design, ldo, limits, sim

SPECIFICATION = limits.load("signoff/ldo.limits.toml")
POINT = design.load(Path("design/ldo.toml"))
DECK = Path("studies/supply_headroom.sp")
FIGURES = ["tail_ua_top", "replica_ua_top", "diode_share_top", "vin_dropout", "tail_ua_dropout",
           "replica_ua_dropout", "diode_share_dropout"]


def test_diode_share_at_the_top_of_the_sweep_is_the_planned_one(netlist):
    """The sizer gives each load diode a tenth of its branch, and the bleeders the rest."""
    text = bench.deck(DECK, netlist, SPECIFICATION.corner("typical"))
    figures = sim.run("supply_headroom/typical", text, FIGURES)
    print(" ".join(f"{name}={figures[name]:.4g}" for name in FIGURES))
    assert figures["diode_share_top"] == pytest.approx(ldo.CHOICES["diode_share"], rel=0.3)
    assert figures["tail_ua_top"] == pytest.approx(POINT["currents"]["tail_ua"], rel=0.3)
    assert 1.2 <= figures["vin_dropout"] < 1.5


def test_study_fails_without_a_netlist():
    with pytest.raises(sim.SimulationError):
        bench.deck(DECK, Path("tests/cases/nothing.spice"), SPECIFICATION.corner("typical"))
