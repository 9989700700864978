import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).parent / "cases"


def clock_columns(time, fin, lags=(0.0, 120.0, 240.0), amplitude=0.3, offset_hz=0.0, start=None):
    """Differential clocks at 2 fin (plus an offset); clk120 and clk240 lag clk0 by the given degrees."""
    columns = {"time": time}
    rate = 2 * fin + offset_hz
    for name, lag in zip(("clk0", "clk120", "clk240"), lags):
        wave = amplitude * np.sin(2 * np.pi * rate * time - np.radians(lag))
        if start is not None:
            wave = np.where(time >= start, wave, 0.0)
        columns[f"v({name}_p)"] = 1.0 + wave / 2
        columns[f"v({name}_n)"] = 1.0 - wave / 2
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")
    return path


@pytest.fixture
def time_window():
    return np.arange(0, 10e-9, 1e-12)


def alternating_wave(time, rate, difference, lag=0.0, amplitude=0.3):
    """A clock at rate whose first period after time[0] + 20 ps, and every second one after it, is
    longer than the others by difference (s); each later edge lags by lag degrees of the period."""
    period = 1 / rate
    first = time[0] + 20e-12 + lag / 360 * period
    count = int((time[-1] - first) * rate) + 3
    periods = period + difference / 2 * np.where(np.arange(count) % 2 == 0, 1, -1)
    edges = np.concatenate([[first - period], first + np.concatenate([[0.0], np.cumsum(periods)])])
    cycles = np.interp(time, edges, np.arange(-1, count + 1))
    return amplitude * np.sin(2 * np.pi * cycles)


def set_clock(columns, clock, wave):
    columns[f"v({clock}_p)"] = 1.0 + wave / 2
    columns[f"v({clock}_n)"] = 1.0 - wave / 2
    return columns
