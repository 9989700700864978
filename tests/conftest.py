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
