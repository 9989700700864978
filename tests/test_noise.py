import math

import numpy as np
import pytest

from ilitra import model, noise, waveform
from conftest import CASES, write_wrdata

KELVIN = 300.0


def test_leeson_floor_and_slope():
    # a noise current of exactly 4kT/R gives F = 1, and the floor 2kT/Ps
    loss, swing = 300.0, 0.5
    thermal = 4 * noise.BOLTZMANN * KELVIN / loss
    power = 3 * swing ** 2 / (2 * loss)
    far = noise.leeson(10e9, 1e12, 2.0, thermal, loss, swing, KELVIN)
    assert far == pytest.approx(2 * noise.BOLTZMANN * KELVIN / power * (1 + (10e9 / 4e12) ** 2), rel=1e-9)
    near = noise.leeson(10e9, 1e6, 2.0, thermal, loss, swing, KELVIN)
    half_q = noise.leeson(10e9, 1e6, 1.0, thermal, loss, swing, KELVIN)
    assert noise.dbc(half_q) - noise.dbc(near) == pytest.approx(20 * math.log10(2), abs=1e-6)
    doubled = noise.leeson(10e9, 1e6, 2.0, 2 * thermal, loss, swing, KELVIN)
    assert doubled == pytest.approx(2 * near, rel=1e-12)
    assert noise.leeson(10e9, 1e6, 2.0, thermal, loss, swing, KELVIN, corner_hz=1e6) == pytest.approx(2 * near)


def test_leeson_rejects_a_bad_figure():
    with pytest.raises(ValueError):
        noise.leeson(10e9, 1e6, -2.0, 1e-22, 300.0, 0.5, KELVIN)
    with pytest.raises(ValueError):
        noise.leeson(10e9, 1e6, 2.0, 1e-22, 300.0, 0.5, KELVIN, corner_hz=-1.0)


def test_locked_transfer():
    injected, free = 1e-10, 1e-6
    assert noise.locked(1e6, 1e6, injected, free) == pytest.approx((injected + free) / 2)
    deep = noise.locked(1e6, 1e9, injected, free)
    assert deep == pytest.approx(injected + free * 1e-6, rel=1e-5)
    assert noise.locked(1e6, 1e9, injected, free) < noise.locked(1e6, 0.5e9, injected, free)
    with pytest.raises(ValueError):
        noise.locked(1e6, 0.0, injected, free)


def noise_file(path, column, values=None):
    f = np.logspace(5, 10.3, 107)
    spectrum = 1e-11 * np.sqrt(1 + 1e8 / f) if values is None else values
    return write_wrdata(path, {"frequency": f, column: spectrum})


def test_density_interpolates_the_squared_spectrum(tmp_path):
    path = noise_file(tmp_path / "n.txt", "inoise_spectrum")
    assert noise.density(path, "inoise_spectrum", 1e10) == pytest.approx(1e-22 * (1 + 1e-2), rel=1e-3)
    assert noise.density(path, "inoise_spectrum", 1e6) == pytest.approx(1e-22 * 101, rel=1e-3)


def test_density_fails_on_bad_input(tmp_path):
    path = noise_file(tmp_path / "n.txt", "inoise_spectrum")
    with pytest.raises(waveform.MeasureError):
        noise.density(path, "onoise_spectrum", 1e9)
    with pytest.raises(waveform.MeasureError):
        noise.density(path, "inoise_spectrum", 1e11)
    with pytest.raises(waveform.MeasureError):
        noise.density(noise_file(tmp_path / "z.txt", "inoise_spectrum", np.zeros(107)), "inoise_spectrum", 1e9)
    with pytest.raises(waveform.MeasureError):
        noise.density(CASES / "garbled_wrdata.txt", "inoise_spectrum", 1e9)


def test_phase_slope_q_of_a_known_tank(tmp_path):
    f = np.linspace(7e9, 13e9, 601)
    x = f / 8.0e9
    z = (1j * x / 4.0) / (1j / 4.0 + 1 - x * x)
    path = write_wrdata(tmp_path / "z.txt", {"frequency": f, "real(v(n1))": z.real, "imag(v(n1))": z.imag})
    expected = 9.9e9 / 2 * abs(model.tank_slope(9.9e9, 8.0e9, 4.0))
    assert noise.phase_slope_q(path, 9.9e9) == pytest.approx(expected, rel=1e-3)


def test_temperature_needs_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(ValueError):
        noise.temperature_k()
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert noise.temperature_k() == pytest.approx(253.15)
