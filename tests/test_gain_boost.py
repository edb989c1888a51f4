import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from urban_sizer import cli, gain_boost, sim, tables

ROOT = Path(__file__).resolve().parent.parent
SLICE = Path(__file__).resolve().parent / "cases" / "tables"
STAGE = gain_boost.stages(ROOT / "design/ldo.toml")[0]


def case(predicted: float, simulated: float, bleed: float = 0.9) -> gain_boost.Case:
    return gain_boost.Case("lv", bleed, "square law", predicted, simulated)


def parts(diode_gm: float, pair_gds: float = 0.0, bleeder_gds: float = 0.0, diode_id: float = 1e-6,
          pair_gm: float = 50e-6) -> gain_boost.Parts:
    return gain_boost.Parts(diode_id, diode_gm, 0.0, pair_gm, pair_gds, bleeder_gds, 0.3)


def result_of(bled: gain_boost.Parts, unbled: gain_boost.Parts, bleed: float = 0.9) -> gain_boost.StageResult:
    """A stage whose simulated parts are BLED and UNBLED, with a weak-inversion gm/ID of 30 /V."""
    def simulated(part):
        return gain_boost.Simulated(part, gain_boost.db(part.gain()), 30.0, part.diode_gm_id(), part.diode_v)

    return gain_boost.StageResult(STAGE, {0.0: simulated(unbled), bleed: simulated(bled)}, {0.0: unbled, bleed: bled})


# Closed forms

def test_the_square_law_at_a_bleed_of_0p9_is_sqrt_10():
    assert gain_boost.square_law(0.9) == pytest.approx(math.sqrt(10), rel=1e-12)
    assert gain_boost.db(gain_boost.square_law(0.9)) == pytest.approx(10.0, abs=1e-9)


def test_weak_inversion_at_a_bleed_of_0p9_is_ten():
    assert gain_boost.db(gain_boost.weak_inversion(0.9)) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("bleed", [1.0, 1.2, -0.1])
def test_a_bleed_that_leaves_the_diode_nothing_fails(bleed):
    with pytest.raises(gain_boost.StudyError, match="leaves the diodes no current"):
        gain_boost.square_law(bleed)


# Comparison

@pytest.mark.parametrize("predicted, listed", [
    (13.001, True),
    (6.999, True),
    (12.999, False),
    (7.001, False),
    (13.0, False),
])
def test_a_case_is_listed_only_past_3_db_either_way(predicted, listed):
    assert gain_boost.misses([case(predicted, 10.0)]) == ([case(predicted, 10.0)] if listed else [])


def test_the_worst_case_is_the_largest_error_in_either_order():
    small, large = case(12.0, 10.0), case(6.0, 10.5)
    assert gain_boost.worst([small, large]) == large
    assert gain_boost.worst([large, small]) == large


def test_the_worst_of_no_cases_fails():
    with pytest.raises(gain_boost.StudyError, match="no case"):
        gain_boost.worst([])


@pytest.mark.parametrize("predicted", [math.nan, math.inf])
def test_a_case_that_is_not_a_number_fails(predicted):
    with pytest.raises(gain_boost.StudyError, match="compares"):
        gain_boost.misses([case(10.0, 12.0), case(predicted, 12.0)])


@pytest.mark.parametrize("ratio", [0.0, -2.0, math.nan])
def test_a_ratio_without_a_value_in_db_fails(ratio):
    with pytest.raises(gain_boost.StudyError, match="no value in dB"):
        gain_boost.db(ratio)


def test_the_error_parts_add_up_to_the_ratio():
    unbled, bled = parts(25e-6, pair_gds=0.1e-6), parts(5e-6, pair_gds=0.2e-6, bleeder_gds=0.6e-6)
    terms = gain_boost.ratio_terms(bled, unbled)
    assert sum(terms.values()) == pytest.approx(gain_boost.db(bled.gain() / unbled.gain()), abs=1e-9)


def test_the_cause_names_the_diode_where_its_gm_misses_most():
    unbled, bled = parts(20e-6, diode_id=2e-6), parts(4e-6, diode_id=0.2e-6, bleeder_gds=0.05e-6)
    result = result_of(bled, unbled)
    miss = gain_boost.Case("lv", 0.9, "square law", 10.0, result.simulated_db(0.9))
    assert abs(miss.error_db) > 3
    assert gain_boost.cause(result, miss).startswith("The diode's gm/ID rises 2.00 times")


def test_the_cause_names_the_bleeder_where_its_gds_misses_most():
    unbled, bled = parts(10e-6, diode_id=2e-6), parts(1e-6 * math.sqrt(10), diode_id=0.2e-6, bleeder_gds=6e-6)
    result = result_of(bled, unbled)
    miss = gain_boost.Case("lv", 0.9, "square law", 10.0, result.simulated_db(0.9))
    text = gain_boost.cause(result, miss)
    assert text.startswith("The square-law form leaves out the gds at the diode node")
    assert "the bleeder's" in text and "diode's gm/ID" not in text


# Tables

def test_the_bias_lands_on_a_grid_point_of_the_slice():
    table = tables.load(SLICE, "sg13_lv_nmos", "tt_27")
    current = table.lookup("ID_W", STAGE.diode.l_um, 0.3, 0.3) * STAGE.diode.w_um
    assert gain_boost.gate_voltage(table, STAGE.diode, current, lambda vgs: vgs) == pytest.approx(0.3, abs=1e-9)


def test_the_bias_follows_the_logarithm_of_the_current_between_grid_points():
    table = tables.load(SLICE, "sg13_lv_nmos", "tt_27")
    low, high = (table.lookup("ID_W", STAGE.diode.l_um, vgs, 0.6) * STAGE.diode.w_um for vgs in (0.2, 0.225))
    vgs = gain_boost.gate_voltage(table, STAGE.diode, math.sqrt(low * high), lambda vgs: 0.6)
    assert vgs == pytest.approx(0.2125, abs=1e-9)


def test_a_current_beyond_the_table_fails():
    table = tables.load(SLICE, "sg13_lv_nmos", "tt_27")
    with pytest.raises(tables.TableError, match="reaches no"):
        gain_boost.gate_voltage(table, STAGE.diode, 1.0, lambda vgs: vgs)


def test_a_missing_table_fails_the_study(tmp_path, capsys):
    shutil.copytree(SLICE, tmp_path / "tables")
    report = tmp_path / "gain_boost.md"
    assert cli.main(["study", "gain-boost", "--tables", str(tmp_path / "tables"), "--report", str(report)]) == 1
    assert "sg13_lv_pmos_tt_27.mat is missing" in capsys.readouterr().err
    assert not report.exists()


def test_a_garbled_table_fails_the_prediction(tmp_path):
    shutil.copy(SLICE / "sg13_lv_nmos_tt_27.mat", tmp_path)
    (tmp_path / "sg13_lv_pmos_tt_27.mat").write_bytes(b"L VGS VDS VSB ID GM\n" * 50)
    with pytest.raises(tables.TableError, match="is not a readable gm/ID table"):
        gain_boost.table_parts(STAGE, 0.9, gain_boost.load_tables(STAGE, tmp_path))


# Against ngspice

def test_the_tables_form_follows_ngspice_on_the_drawn_stage(tmp_path):
    """The thin-oxide stage at its drawn bleed of 0.9, with a two-length table of its pair."""
    pair = tables.Table(tables.sweep("sg13_lv_pmos", "tt_27", [1.0, 2.0], tmp_path, "a test"))
    loaded = {"sg13_lv_nmos": tables.load(SLICE, "sg13_lv_nmos", "tt_27"), "sg13_lv_pmos": pair}
    predicted = gain_boost.db(gain_boost.table_parts(STAGE, 0.9, loaded).gain()
                              / gain_boost.table_parts(STAGE, 0.0, loaded).gain())

    (bled, _), (unbled, _) = gain_boost.simulate([(STAGE, 0.9), (STAGE, 0.0)], workers=2)
    assert bled.parts.diode_id / STAGE.branch == pytest.approx(0.1, rel=gain_boost.SHARE_TOLERANCE)
    assert predicted == pytest.approx(bled.gain_db - unbled.gain_db, abs=0.5)


def test_an_ngspice_error_fails_the_run():
    broken = replace(STAGE, diode=replace(STAGE.diode, kind="sg13_lv_nmosx"))
    with pytest.raises(sim.SimulationError, match="ngspice failed"):
        gain_boost.simulate_one(broken, 0.9)


def test_a_missing_ngspice_fails_the_run(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(sim.SimulationError, match="ngspice is not on PATH"):
        gain_boost.simulate_one(STAGE, 0.9)


@pytest.mark.parametrize("change, message", [
    ({"gain": None}, "printed no gain"),
    ({"diode_gm": math.nan}, "printed diode_gm = nan"),
    ({"diode_id": 0.5e-6}, "the diode carries 0.2500 of its branch"),
    ({"gain": 30.0}, "is not the"),
])
def test_a_run_that_ngspice_misprinted_is_refused(change, message):
    figures = {"pair_id": 2e-6, "pair_gm": 50e-6, "pair_gds": 0.1e-6, "diode_id": 0.2e-6, "diode_gm": 5e-6,
               "diode_gds": 0.15e-6, "diode_v": 0.22, "weak_gm_id": 31.0, "wide_gm_id": 24.0, "wide_v": 0.19,
               "bleeder_id": 1.8e-6, "bleeder_gds": 0.6e-6}
    figures["gain"] = 50e-6 / (5e-6 + 0.15e-6 + 0.1e-6 + 0.6e-6)
    assert gain_boost.read(STAGE, 0.9, figures).parts.diode_id == 0.2e-6
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(sim.SimulationError, match=message):
        gain_boost.read(STAGE, 0.9, figures)
