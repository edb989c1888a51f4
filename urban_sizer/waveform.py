"""Waveforms that ngspice's wrdata wrote, and the bursts of current in them."""

from pathlib import Path

import numpy as np
from scipy.signal import find_peaks


class WaveformError(Exception):
    pass


def read(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and value of a wrdata file of one vector, two numbers a line."""
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, not a time and a value")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: {line.strip()!r} is not two numbers") from None
        if times and time <= times[-1]:
            raise WaveformError(f"{path}, line {number}: the time does not rise")
        times.append(time)
        values.append(value)
    if len(times) < 3:
        raise WaveformError(f"{path}: {len(times)} points, too few for a waveform")
    return np.array(times), np.array(values)


def bursts(values: np.ndarray, prominence: float) -> int:
    """Peaks whose prominence, as scipy's find_peaks defines it, is at least PROMINENCE."""
    if prominence <= 0:
        raise WaveformError("the prominence must be positive")
    peaks, _ = find_peaks(values, prominence=prominence)
    return len(peaks)
