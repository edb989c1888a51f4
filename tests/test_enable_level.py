"""EN's high level, anywhere in its 1.08 to 1.32 V domain, moves no row of the schematic."""

import dataclasses
from pathlib import Path

import pytest

from urban_sizer import bench, design, emit, limits, schematic, sim

SPECIFICATION = limits.load("signoff/ldo.limits.toml")
POINT = design.load(Path("design/ldo.toml"))
LEVELS = (1.08, 1.32)
CORNERS = ("slow_cold", "slow_hot")
RUNS = {
    "dropout": ({"iload": "20m"}, ["dropout_mv"]),
    "psrr": ({"iload": "20m"}, ["psrr_10k_db"]),
    "loop": ({"iload": "20m"}, ["pm_deg", "ea_gain_db"]),
    "quiescent": ({}, ["iq_ua"]),
}
# Equal within these, where EN's level reaches no analog bias.
SPREAD = {"dropout_mv": 1.0, "psrr_10k_db": 0.2, "pm_deg": 0.2, "ea_gain_db": 0.2, "iq_ua": 0.05}
ROWS = {"dropout_mv": "dropout", "psrr_10k_db": "psrr_10k", "pm_deg": "phase_margin", "ea_gain_db": "ea_gain",
        "iq_ua": "quiescent_current"}


@pytest.fixture(scope="module")
def figures(tmp_path_factory) -> dict:
    folder = tmp_path_factory.mktemp("ldo")
    emit.render("ldo", POINT, folder)
    netlist = schematic.netlist(folder / "xschem" / "ldo.sch", folder / "ldo.spice")
    jobs, keys = [], []
    for corner_name in CORNERS:
        for level in LEVELS:
            corner = SPECIFICATION.corner(corner_name)
            corner = dataclasses.replace(corner, vdd=1.5, params={**corner.params, "dvdd": level})
            for name, (params, expect) in RUNS.items():
                text = bench.deck(bench.BENCHES / f"{name}.sp", netlist, corner, params)
                jobs.append((f"enable_level/{name}_{corner_name}_{level}", text, expect + ["op_fault"]))
                keys.append((name, corner_name, level))
    return dict(zip(keys, sim.run_many(jobs, workers=2)))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", RUNS)
def test_rows_hold_at_both_ends_of_the_enable_level(figures, corner, name):
    low, high = figures[(name, corner, LEVELS[0])], figures[(name, corner, LEVELS[1])]
    for figure in RUNS[name][1]:
        print(f"{name} {figure} at {corner}, 1.5 V: {low[figure]:.4g} with EN at {LEVELS[0]} V, "
              f"{high[figure]:.4g} at {LEVELS[1]} V")
        row = SPECIFICATION.rows[ROWS[figure]]
        for reading in (low, high):
            assert reading["op_fault"] == 0
            if row.max is not None:
                assert reading[figure] <= row.max
            if row.min is not None:
                assert reading[figure] >= row.min
        assert abs(low[figure] - high[figure]) <= SPREAD[figure]
