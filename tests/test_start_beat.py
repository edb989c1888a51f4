"""Bursts of VIN current while the regulator starts, and their count on the schematic."""

import numpy as np
import pytest

from urban_sizer import bench, limits, sim, waveform

SPECIFICATION = limits.load("signoff/ldo.limits.toml")
CORNERS = {corner.name: corner for corner in SPECIFICATION.corners}
BURST_MA = 1.0
BURSTS_MAX = 5


def write(path, times, values):
    path.write_text("".join(f" {time:.9e}  {value:.9e}\n" for time, value in zip(times, values)))
    return path


def pulses(heights_ma, period=300e-9, base_ma=20.0):
    """Gaussian pulses of the given heights on a flat current, one a period."""
    times = np.arange(0, period * (len(heights_ma) + 1), 2e-9)
    values = np.full_like(times, base_ma * 1e-3)
    for index, height in enumerate(heights_ma):
        centre = period * (index + 0.5)
        values += height * 1e-3 * np.exp(-((times - centre) / 30e-9) ** 2)
    return times, values


# The count

def test_four_pulses_of_5_ma_are_four_bursts(tmp_path):
    times, values = waveform.read(write(tmp_path / "i.txt", *pulses([5, 5, 5, 5])))
    assert waveform.bursts(values, BURST_MA * 1e-3) == 4


@pytest.mark.parametrize("height, counted", [(1.01, 1), (0.99, 0)])
def test_a_pulse_counts_only_past_the_burst_height(tmp_path, height, counted):
    times, values = waveform.read(write(tmp_path / "i.txt", *pulses([height])))
    assert waveform.bursts(values, BURST_MA * 1e-3) == counted


@pytest.mark.parametrize("text, message", [
    ("", "too few"),
    (" 0 1\n 1e-9 2\n 2e-9\n", "2 fields" if False else "1 fields"),
    (" 0 1\n 1e-9 x\n 2e-9 3\n", "not two numbers"),
    (" 0 1\n 2e-9 2\n 1e-9 3\n", "does not rise"),
])
def test_a_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "i.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(path)


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such file"):
        waveform.read(tmp_path / "i.txt")


# The regulator

def start_bursts(netlist, name, bench_name, corner):
    extra = ["wrdata vin_current.txt -i(Vin)"]
    text = bench.deck(bench.BENCHES / f"{bench_name}.sp", netlist, CORNERS[corner], {"iload": "20m"}, extra)
    figures, folder = sim.run_in_folder(f"start_beat/{name}/{bench_name}/{corner}", text, ["op_fault"])
    assert figures["op_fault"] == 0
    times, values = waveform.read(folder / "vin_current.txt")
    return waveform.bursts(values, BURST_MA * 1e-3)


@pytest.mark.parametrize("bench_name", ["startup", "powerup"])
@pytest.mark.parametrize("corner", ["fast_cold", "slow_cold"])
def test_the_regulator_starts_without_a_beat(netlist, bench_name, corner):
    count = start_bursts(netlist, "schematic", bench_name, corner)
    assert count <= BURSTS_MAX, f"{count} bursts of VIN current over {BURST_MA} mA"


def test_without_the_zero_start_hold_the_start_beats(netlist, tmp_path):
    """With the hold's pull-up held off, the zero switch follows the pass current from the start."""
    text = netlist.read_text()
    pull = "XMZERO_START_PULL nz zb en_hv VIN"
    assert pull in text
    unheld = tmp_path / "unheld.spice"
    unheld.write_text(text.replace(pull, "XMZERO_START_PULL nz VIN en_hv VIN"))
    assert start_bursts(unheld, "unheld", "startup", "fast_cold") > BURSTS_MAX
