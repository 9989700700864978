import numpy as np
import pytest

from conftest import clock_columns, write_wrdata
from ilitra import post, waveform

FIN = 5e9
WAKE = 50e-9


def test_window_mean_of_an_idle_current():
    time = np.linspace(0, 60e-9, 6001)
    # 12 mA while running, 30 uA after pd is asserted at 30 ns
    current = np.where(time < 30e-9, -12e-3, -30e-6)
    columns = {"time": time, "i(vsup)": current}
    assert waveform.window_mean(columns, "i(vsup)", 46e-9, 50e-9) == pytest.approx(-30e-6, rel=1e-6)
    # a window across the step weighs each side by its time, to within the 10 ps sample at the step
    assert waveform.window_mean(columns, "i(vsup)", 28e-9, 32e-9) == pytest.approx(-(12e-3 + 30e-6) / 2, rel=5e-3)


def test_window_mean_fails_outside_the_run_or_without_the_column():
    columns = {"time": np.linspace(0, 10e-9, 101), "i(vsup)": np.zeros(101)}
    with pytest.raises(waveform.MeasureError):
        waveform.window_mean(columns, "i(vsup)", 8e-9, 12e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.window_mean(columns, "i(vdd)", 2e-9, 4e-9)


def wake_columns(start, lags=(0.0, 120.0, 240.0), offset_hz=0.0):
    time = np.arange(45e-9, 75e-9, 1e-12)
    return clock_columns(time, FIN, lags=lags, offset_hz=offset_hz, start=start)


def test_wake_time_of_clocks_that_start_after_the_release():
    # the clocks start 3 ns after the release, locked in order from their first period
    assert waveform.lock_time(wake_columns(WAKE + 3e-9), FIN, WAKE) == pytest.approx(3e-9, abs=0.15e-9)
    assert waveform.lock_time(wake_columns(WAKE + 6e-9), FIN, WAKE) == pytest.approx(6e-9, abs=0.15e-9)


def test_wake_time_ignores_the_locked_run_before_the_release():
    columns = wake_columns(None)
    # clocks running before the release too: locked from the first period after it
    assert waveform.lock_time(columns, FIN, WAKE) < 0.2e-9


@pytest.mark.parametrize("columns", [
    wake_columns(WAKE + 3e-9, lags=(0.0, 240.0, 120.0)),   # wrong sequence
    wake_columns(WAKE + 3e-9, offset_hz=50e6),             # free-running, 0.5% off twice fin
    wake_columns(WAKE + 30e-9),                            # never starts
])
def test_wake_time_fails_without_lock(columns):
    with pytest.raises(waveform.MeasureError):
        waveform.lock_time(columns, FIN, WAKE)


def test_wake_time_fails_on_a_garbled_trace():
    columns = wake_columns(WAKE + 3e-9)
    del columns["v(clk120_n)"]
    with pytest.raises(waveform.MeasureError):
        waveform.lock_time(columns, FIN, WAKE)


def settling_clocks(time, start, error_deg, tau):
    """Clocks in order from start, with a clk0 phase error that decays from error_deg with tau."""
    columns = {"time": time}
    error = np.radians(error_deg) * np.exp(-np.clip(time - start, 0, None) / tau)
    for name, lag in zip(("clk0", "clk120", "clk240"), (0.0, 120.0, 240.0)):
        wave = 0.3 * np.sin(2 * np.pi * 2 * FIN * time - np.radians(lag) - error)
        wave = np.where(time >= start, wave, 0.0)
        columns[f"v({name}_p)"] = 1.0 + wave / 2
        columns[f"v({name}_n)"] = 1.0 - wave / 2
    return columns


def powerdown_folder(tmp_path, times="1.5e-09 1e-08 1.8e-08 1.9e-08 3e-08 5e-08", relock=21.03e-9):
    # locked until the 1 ns pulse at 18 ns, stopped until relock and locked again until pd rises
    # at 30 ns; after the release at 50 ns the clocks return at 52 ns, 90 degrees off and
    # settling with 2 ns: 45 degrees at 52 + 2 ln 2 ns, 2 degrees at 52 + 2 ln 45 ns
    time = np.arange(0, 80e-9, 1e-12)
    columns = clock_columns(time, FIN)
    woken = settling_clocks(time, WAKE + 2e-9, 90.0, 2e-9)
    running = (time < 18e-9) | ((time >= relock) & (time < 30e-9))
    for name in list(columns)[1:]:
        columns[name] = np.where(running, columns[name], np.where(time >= WAKE, woken[name], 1.2))
    pulsed = (time >= 18e-9) & (time < 19e-9)
    columns["v(pd)"] = np.where(pulsed | ((time >= 30e-9) & (time < WAKE)), 1.2, 0.0)
    columns["i(vsup)"] = np.where(running | (time >= WAKE + 1e-9), -14e-3, np.where(time < 30e-9, -2e-3, -25e-6))
    write_wrdata(tmp_path / "powerdown_run.txt", columns)
    (tmp_path / "powerdown_times.txt").write_text(times + "\n")
    (tmp_path / "trim_table.txt").write_text("4 9.7e9\n2 9.9e9\n3 9.82e9\n")
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)


def test_powerdown_prints_its_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    post.powerdown(powerdown_folder(tmp_path))
    figures = printed(capsys)
    assert int(float(figures["pd_ramp_locked"])) == 1
    assert float(figures["i_pd_ua"]) == pytest.approx(25.0, rel=1e-3)
    assert float(figures["i_run_ma"]) == pytest.approx(14.0, rel=1e-3)
    assert float(figures["t_wake_ns"]) == pytest.approx(2 + 2 * np.log(2), abs=0.15)
    assert float(figures["t_wake_settle_ns"]) == pytest.approx(2 + 2 * np.log(45), abs=0.25)
    # from the pulse's falling edge at 19 ns, not its rising edge at 18 ns
    assert float(figures["t_pulse_wake_ns"]) == pytest.approx(2.03, abs=0.15)


def test_pulse_wake_follows_the_relock(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    post.powerdown(powerdown_folder(tmp_path, relock=23.03e-9))
    assert float(printed(capsys)["t_pulse_wake_ns"]) == pytest.approx(4.03, abs=0.15)


def test_pulse_wake_fails_without_relock_before_pd_is_asserted(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    # 2 ns of lock before pd rises at 30 ns, fewer than the 20 final reference periods
    with pytest.raises(waveform.MeasureError):
        post.powerdown(powerdown_folder(tmp_path, relock=28e-9))


@pytest.mark.parametrize("times", [
    "1.5e-09 1e-08 3e-08 5e-08",                            # assert and wake only
    "1.5e-09 1e-08 1.8e-08 1.9e-08 3e-08",                  # no wake
    "1.5e-09 1e-08 1.8e-08 1.9e-08 3e-08 5e-08 6e-08",      # a seventh time
    "1.5e-09 1e-08 1.9e-08 1.8e-08 3e-08 5e-08",            # pulse falls before it rises
    "1.5e-09 1e-08 1.8e-08 3e-08 1.9e-08 5e-08",            # pd asserted before the pulse falls
    "1.5e-09 1e-08 1.8e-08 1.9e-08 5e-08 3e-08",            # wake before assert
    "1.5e-09 2e-08 1.8e-08 1.9e-08 3e-08 5e-08",            # pulse during the slow release
    "1.5e-09 1e-08 1.8e-08 1.9e-08 3e-08 garbled",
])
def test_powerdown_fails_on_garbled_times(tmp_path, times):
    with pytest.raises(waveform.MeasureError):
        post.powerdown(powerdown_folder(tmp_path, times))


PULSE = 22e-9
PULSE_FALL = 23e-9
STOP = 37e-9


def pulse_columns(relock):
    """Clocks locked until the pulse, stopped until relock, locked again until STOP, then free-running."""
    time = np.arange(15e-9, 45e-9, 1e-12)
    locked = clock_columns(time, FIN)
    free = clock_columns(time, FIN, offset_hz=50e6)
    columns = {"time": time}
    for name in list(locked)[1:]:
        stopped = (time >= PULSE) & (time < relock)
        columns[name] = np.where(stopped, 1.2, np.where(time < STOP, locked[name], free[name]))
    return columns


def test_lock_time_in_a_window_that_ends_before_the_run():
    assert waveform.lock_time(pulse_columns(26e-9), FIN, PULSE_FALL, STOP) == pytest.approx(3e-9, abs=0.15e-9)
    assert waveform.lock_time(pulse_columns(29e-9), FIN, PULSE_FALL, STOP) == pytest.approx(6e-9, abs=0.15e-9)
    # the ring runs free after STOP, so the window to the end of the run never locks
    with pytest.raises(waveform.MeasureError):
        waveform.lock_time(pulse_columns(26e-9), FIN, PULSE_FALL)


@pytest.mark.parametrize("relock, stop", [
    (34e-9, STOP),       # 3 ns of lock before the window ends
    (26e-9, 46e-9),      # the window ends after the run
    (26e-9, PULSE_FALL), # an empty window
    (26e-9, 20e-9),      # the window ends before it starts
])
def test_lock_time_fails_in_a_window_without_lock(relock, stop):
    with pytest.raises(waveform.MeasureError):
        waveform.lock_time(pulse_columns(relock), FIN, PULSE_FALL, stop)


def test_held_in_lock_while_the_phase_still_settles():
    time = np.arange(10e-9, 22e-9, 1e-12)
    # 30 degrees off at 10 ns and settling with 6 ns: 2 degrees a ns at 18 ns, well inside 45
    columns = settling_clocks(time, 10e-9, 30.0, 6e-9)
    assert waveform.held_in_lock(columns, FIN, 18e-9, 22e-9) == 1


@pytest.mark.parametrize("columns", [
    clock_columns(np.arange(10e-9, 22e-9, 1e-12), FIN, offset_hz=50e6),               # free-running, 0.5% off
    clock_columns(np.arange(10e-9, 22e-9, 1e-12), FIN, lags=(0.0, 240.0, 120.0)),     # wrong sequence
    clock_columns(np.arange(10e-9, 22e-9, 1e-12), FIN, start=30e-9),                  # never starts
])
def test_held_in_lock_is_zero_without_lock(columns):
    assert waveform.held_in_lock(columns, FIN, 18e-9, 22e-9) == 0


def test_held_in_lock_fails_on_a_garbled_trace():
    columns = clock_columns(np.arange(10e-9, 22e-9, 1e-12), FIN)
    del columns["v(clk0_p)"]
    with pytest.raises(waveform.MeasureError):
        waveform.held_in_lock(columns, FIN, 18e-9, 22e-9)
    with pytest.raises(waveform.MeasureError):
        waveform.held_in_lock(clock_columns(np.arange(10e-9, 22e-9, 1e-12), FIN), FIN, 30e-9, 34e-9)
