import numpy as np
import pytest

from conftest import CASES, write_wrdata
from ilitra import buffer_duty, waveform

RATE = 10e9


def square(time, high_pct, shift=0.0, low=-0.3, high=0.3):
    """outp - outn as a clock at RATE that is high for high_pct of each period, with 5 ps edges."""
    phase = ((time - shift) * RATE) % 1.0
    edge = 5e-12 * RATE
    level = np.interp(phase, [0, edge, high_pct / 100, high_pct / 100 + edge, 1], [low, high, high, low, low])
    return level


def columns(time, difference, common=1.0):
    return {"time": time, "v(outp)": common + difference / 2, "v(outn)": common - difference / 2}


@pytest.fixture
def time():
    return np.arange(0, 2e-9, 0.2e-12)


@pytest.mark.parametrize("high_pct", [30.0, 50.0, 51.5])
def test_duty_of_known_clocks(time, high_pct):
    figures = buffer_duty.figures(columns(time, square(time, high_pct, shift=13e-12)))
    assert figures["duty_pct"] == pytest.approx(high_pct, abs=0.02)


def test_swapped_outputs_give_the_complement(time):
    wave = square(time, 48.0)
    assert buffer_duty.figures(columns(time, wave))["duty_pct"] == pytest.approx(48.0, abs=0.02)
    assert buffer_duty.figures(columns(time, -wave))["duty_pct"] == pytest.approx(52.0, abs=0.02)


def test_swing_is_peak_to_peak_of_the_difference(time):
    figures = buffer_duty.figures(columns(time, 0.275 * np.sin(2 * np.pi * RATE * time + 0.4)))
    assert figures["swing_mv"] == pytest.approx(550, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.01)
    unequal = buffer_duty.figures(columns(time, square(time, 50.0, low=-0.15, high=0.35)))
    assert unequal["swing_mv"] == pytest.approx(500, rel=1e-3)


def test_common_mode_does_not_count(time):
    wave = 0.2 * np.sin(2 * np.pi * RATE * time)
    figures = buffer_duty.figures(columns(time, wave, common=0.9 + 0.1 * np.sin(2 * np.pi * 1e9 * time)))
    assert figures["swing_mv"] == pytest.approx(400, rel=1e-3)


def test_swing_ignores_the_part_before_the_first_edge(time):
    wave = 0.2 * np.sin(2 * np.pi * RATE * time)
    wave[time < 30e-12] = 0.5
    assert buffer_duty.figures(columns(time, wave))["swing_mv"] == pytest.approx(400, rel=1e-3)


def test_read_from_wrdata(tmp_path, time):
    path = write_wrdata(tmp_path / "buffer_duty.txt", columns(time, square(time, 49.0)))
    figures = buffer_duty.figures(waveform.read(path))
    assert figures["duty_pct"] == pytest.approx(49.0, abs=0.02)
    assert figures["swing_mv"] == pytest.approx(600, rel=1e-3)


def test_too_few_edges_fail(time):
    short = time[time < 0.15e-9]
    with pytest.raises(waveform.MeasureError):
        buffer_duty.figures(columns(short, 0.2 * np.sin(2 * np.pi * RATE * short)))
    with pytest.raises(waveform.MeasureError):
        buffer_duty.figures(columns(time, np.full_like(time, 0.1)))


def test_missing_column_fails(time):
    data = columns(time, np.sin(2 * np.pi * RATE * time))
    del data["v(outn)"]
    with pytest.raises(waveform.MeasureError):
        buffer_duty.figures(data)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_wrdata.txt", "buffer_duty_garbled.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(waveform.MeasureError):
        buffer_duty.figures(waveform.read(CASES / name))


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waveform.MeasureError):
        buffer_duty.main()
