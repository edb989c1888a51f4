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


@pytest.mark.parametrize("weaker", ["bleed_ref", "bleed_fb"])
def test_diode_share_is_the_lesser_of_the_two_sides(netlist, tmp_path, weaker):
    """A bleeder at half its width leaves its side's diode a larger share, so the other side is the lesser."""
    size = POINT["devices"][weaker]
    text = netlist.read_text()
    fingers = [line for line in text.splitlines() if line.startswith(f"XM{weaker.upper()} ")]
    assert len(fingers) == 1
    edited = tmp_path / "ldo.spice"
    edited.write_text(text.replace(fingers[0], fingers[0].replace(f"w={size['w_um']:g}u", f"w={size['w_um'] / 2:g}u")))
    text = bench.deck(DECK, edited, SPECIFICATION.corner("typical"))
    figures = sim.run(f"supply_headroom/{weaker}_halved", text, FIGURES + ["share_ref_top", "share_fb_top"])
    weak, strong = ("share_ref_top", "share_fb_top") if weaker == "bleed_ref" else ("share_fb_top", "share_ref_top")
    assert figures[weak] > 1.2 * figures[strong]
    assert figures["diode_share_top"] == pytest.approx(figures[strong])


def test_study_fails_on_a_garbled_netlist():
    text = bench.deck(DECK, Path("tests/cases/garbled_netlist.spice"), SPECIFICATION.corner("typical"))
    with pytest.raises(sim.SimulationError):
        sim.run("supply_headroom/garbled", text, FIGURES)
