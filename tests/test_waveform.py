import numpy as np
import pytest

from conftest import CASES, alternating_wave, clock_columns, set_clock, write_wrdata
from ilitra import waveform

FIN = 5e9


def test_frequency_of_a_known_sine(time_window):
    signal = np.sin(2 * np.pi * 10e9 * time_window)
    edges = waveform.crossings(time_window, signal)
    assert waveform.frequency(edges) == pytest.approx(10e9, rel=1e-6)
    half = np.sin(2 * np.pi * 5e9 * time_window)
    assert waveform.frequency(waveform.crossings(time_window, half)) == pytest.approx(5e9, rel=1e-6)


def test_rising_edges_only(time_window):
    signal = np.sin(2 * np.pi * 10e9 * time_window)
    edges = waveform.crossings(time_window, signal)
    assert np.all(np.cos(2 * np.pi * 10e9 * edges) > 0.99)


def test_balanced_clocks_lock(time_window):
    figures = waveform.lock_figures(clock_columns(time_window, FIN), FIN)
    assert figures["locked"] == 1
    assert figures["phase_error_deg"] < 0.05
    assert figures["swing_mv"] == pytest.approx(600, rel=1e-3)
    assert figures["f_out_ghz"] == pytest.approx(10.0, rel=1e-6)


def test_swapped_sequence_fails(time_window):
    figures = waveform.lock_figures(clock_columns(time_window, FIN, lags=(0, 240, 120)), FIN)
    assert figures["locked"] == 0
    assert figures["phase_error_deg"] == pytest.approx(120, abs=0.1)


@pytest.mark.parametrize("lags, worst", [((0, 123, 238), 5.0), ((0, 117, 241), 4.0), ((0, 124, 241), 4.0)])
def test_worst_adjacent_error_in_either_place(time_window, lags, worst):
    figures = waveform.lock_figures(clock_columns(time_window, FIN, lags=lags), FIN)
    assert figures["phase_error_deg"] == pytest.approx(worst, abs=0.05)


def test_small_swing_is_not_lock(time_window):
    assert waveform.lock_figures(clock_columns(time_window, FIN, amplitude=0.14), FIN)["locked"] == 0
    assert waveform.lock_figures(clock_columns(time_window, FIN, amplitude=0.16), FIN)["locked"] == 1


def test_frequency_offset_is_not_lock(time_window):
    figures = waveform.lock_figures(clock_columns(time_window, FIN, offset_hz=20e6), FIN)
    assert figures["locked"] == 0
    figures = waveform.lock_figures(clock_columns(time_window, FIN, offset_hz=2e6), FIN)
    assert figures["locked"] == 0
    assert abs(figures["drift_deg"]) > 2


def test_half_rate_output_is_not_lock(time_window):
    columns = clock_columns(time_window, FIN / 2)
    assert waveform.lock_figures(columns, FIN)["locked"] == 0


def test_alternating_periods_average_out(time_window):
    columns = clock_columns(time_window, FIN)
    # a 2 ps shift on every other output period of clk120, as doubler mismatch gives
    shift = 2e-12 * (np.floor(time_window * 2 * FIN) % 2)
    wave = 0.3 * np.sin(2 * np.pi * 2 * FIN * (time_window - shift) - np.radians(120))
    columns["v(clk120_p)"], columns["v(clk120_n)"] = 1 + wave / 2, 1 - wave / 2
    assert waveform.lock_figures(columns, FIN)["phase_error_deg"] == pytest.approx(3.6, abs=0.3)


def test_missing_clock_column_fails(time_window):
    columns = clock_columns(time_window, FIN)
    del columns["v(clk240_n)"]
    with pytest.raises(waveform.MeasureError):
        waveform.lock_figures(columns, FIN)


def test_read_round_trip(tmp_path, time_window):
    path = write_wrdata(tmp_path / "run.txt", clock_columns(time_window, FIN))
    columns = waveform.read(path)
    assert waveform.lock_figures(columns, FIN)["locked"] == 1


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_wrdata.txt", "no_such_file.txt"])
def test_garbled_or_missing_files_fail(name):
    with pytest.raises(waveform.MeasureError):
        waveform.read(CASES / name)


def supply(time, ramp=1e-9, vdd=1.2):
    return np.clip(time / ramp, 0, 1) * vdd


def test_startup_time_of_a_late_start():
    time = np.arange(0, 21e-9, 1e-12)
    columns = clock_columns(time, FIN, start=4e-9)
    columns["v(vdd)"] = supply(time)
    assert waveform.startup_time(columns, FIN, "v(vdd)", 1.2) * 1e9 == pytest.approx(4 - 0.9, abs=0.12)


def test_startup_fails_on_a_flat_trace():
    time = np.arange(0, 21e-9, 1e-12)
    columns = clock_columns(time, FIN, amplitude=0.0)
    columns["v(vdd)"] = supply(time)
    with pytest.raises(waveform.MeasureError):
        waveform.startup_time(columns, FIN, "v(vdd)", 1.2)


def test_startup_fails_when_it_starts_at_the_very_end():
    time = np.arange(0, 21e-9, 1e-12)
    columns = clock_columns(time, FIN, start=20e-9)
    columns["v(vdd)"] = supply(time)
    with pytest.raises(waveform.MeasureError):
        waveform.startup_time(columns, FIN, "v(vdd)", 1.2)


def test_startup_in_the_wrong_sequence_fails():
    time = np.arange(0, 21e-9, 1e-12)
    columns = clock_columns(time, FIN, lags=(0, 240, 120), start=2e-9)
    columns["v(vdd)"] = supply(time)
    with pytest.raises(waveform.MeasureError):
        waveform.startup_time(columns, FIN, "v(vdd)", 1.2)


def phase_columns(time, lag_deg, amplitude=0.3):
    """Three clocks in order at 2 FIN, each lagging by lag_deg (an array over time) more than its place."""
    columns = {"time": time, "v(vdd)": supply(time)}
    for name, place in zip(("clk0", "clk120", "clk240"), (0.0, 120.0, 240.0)):
        wave = amplitude * np.sin(2 * np.pi * 2 * FIN * time - np.radians(place + lag_deg))
        columns[f"v({name}_p)"], columns[f"v({name}_n)"] = 1 + wave / 2, 1 - wave / 2
    return columns


def test_startup_fails_on_a_ring_half_a_percent_off():
    time = np.arange(0, 41e-9, 1e-12)
    columns = clock_columns(time, FIN, offset_hz=0.005 * 2 * FIN)
    columns["v(vdd)"] = supply(time)
    with pytest.raises(waveform.MeasureError):
        waveform.startup_time(columns, FIN, "v(vdd)", 1.2)


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_startup_time_of_an_exponentially_settling_phase(tau):
    time = np.arange(0, 41e-9, 1e-12)
    reached = 0.9e-9
    lag = 150 * np.exp(-np.clip(time - reached, 0, None) / tau)
    start = waveform.startup_time(phase_columns(time, lag), FIN, "v(vdd)", 1.2)
    assert start == pytest.approx(tau * np.log(150 / 45), rel=0.05)


def test_a_cycle_slip_moves_the_start_past_it():
    time = np.arange(0, 41e-9, 1e-12)
    lag = 360 * np.clip((time - 15e-9) / 1e-9, 0, 1)
    start = waveform.startup_time(phase_columns(time, lag), FIN, "v(vdd)", 1.2)
    assert 15.5e-9 < start + 0.9e-9 < 16.2e-9


def test_startup_fails_while_the_phase_still_moves():
    time = np.arange(0, 41e-9, 1e-12)
    lag = 120 * time / 41e-9
    with pytest.raises(waveform.MeasureError):
        waveform.startup_time(phase_columns(time, lag), FIN, "v(vdd)", 1.2)


def settling_columns(time, step_time, tau, final_deg=60.0):
    """clk0 whose phase moves to a lag of final_deg after the step, exponentially with time constant tau."""
    lag = np.where(time > step_time, final_deg * (1 - np.exp(-(time - step_time) / tau)), 0.0)
    wave = 0.3 * np.sin(2 * np.pi * 2 * FIN * time - np.radians(lag))
    return {"time": time, "v(clk0_p)": 1 + wave / 2, "v(clk0_n)": 1 - wave / 2}


def test_settle_time_of_an_exponential():
    time = np.arange(10e-9, 40e-9, 1e-12)
    settle = waveform.settle_time(settling_columns(time, 15e-9, 2e-9), FIN, 15e-9)
    assert settle * 1e9 == pytest.approx(2 * np.log(60 / 2), abs=0.2)
    slower = waveform.settle_time(settling_columns(time, 15e-9, 3e-9), FIN, 15e-9)
    assert slower * 1e9 == pytest.approx(3 * np.log(60 / 2), abs=0.2)


def test_settle_fails_when_still_moving():
    time = np.arange(10e-9, 40e-9, 1e-12)
    with pytest.raises(waveform.MeasureError):
        waveform.settle_time(settling_columns(time, 15e-9, 30e-9), FIN, 15e-9)


def test_trim_span_and_step():
    frequencies = [10.6, 10.4, 10.2, 10.0, 9.8, 9.6, 9.4, 9.2]
    figures = waveform.trim_figures(frequencies)
    assert figures["span_pct"] == pytest.approx(1.4 / 9.9 * 100)
    assert figures["step_pct"] == pytest.approx(0.2 / 9.3 * 100)


@pytest.mark.parametrize("frequencies, worst", [
    ([10.6, 10.3, 10.2, 10.0, 9.8, 9.6, 9.4, 9.3], 0.3 / 10.45 * 100),
    ([10.6, 10.5, 10.3, 10.1, 9.9, 9.7, 9.5, 9.2], 0.3 / 9.35 * 100),
])
def test_trim_picks_the_largest_step_wherever_it_lies(frequencies, worst):
    assert waveform.trim_figures(frequencies)["step_pct"] == pytest.approx(worst)


def test_trim_rejects_a_short_or_broken_table():
    with pytest.raises(waveform.MeasureError):
        waveform.trim_figures([10.0] * 7)
    with pytest.raises(waveform.MeasureError):
        waveform.trim_figures([10.0, float("nan")] + [9.0] * 6)


def test_switched_fraction_and_monotonic():
    frequencies = [10.6, 10.4, 10.2, 10.0, 9.8, 9.6, 9.4, 9.2]
    figures = waveform.trim_figures(frequencies)
    assert figures["switched_pct"] == pytest.approx(((10.6 / 9.2) ** 2 - 1) * 100)
    assert figures["monotonic"] == 1
    # read in the wrong order the bank adds no capacitance and no step falls
    backwards = waveform.trim_figures(frequencies[::-1])
    assert backwards["switched_pct"] < 0
    assert backwards["monotonic"] == 0


def test_one_rising_step_is_not_monotonic():
    figures = waveform.trim_figures([10.6, 10.4, 10.45, 10.0, 9.8, 9.6, 9.4, 9.2])
    assert figures["monotonic"] == 0


def test_mean_level_and_missing_node():
    columns = {"time": np.array([0.0, 1.0, 2.0]), "v(xdut.vmid)": np.array([0.58, 0.60, 0.62])}
    assert waveform.mean_level(columns, "v(xdut.vmid)") == pytest.approx(0.60)
    with pytest.raises(waveform.MeasureError):
        waveform.mean_level(columns, "v(xdut.vbias)")


@pytest.mark.parametrize("offset, duty", [(0.2, 56.41), (-0.2, 43.59), (0.0, 50.0)])
def test_duty_of_an_offset_sine(offset, duty):
    time = np.linspace(0, 2e-9, 20001)
    signal = np.sin(2 * np.pi * 10e9 * time) + offset
    assert waveform.duty_pct(time, signal) == pytest.approx(duty, abs=0.02)


def test_worst_duty_in_either_place():
    time = np.linspace(0, 2e-9, 20001)
    carrier = np.sin(2 * np.pi * 10e9 * time)
    signals = [carrier + 0.02, carrier - 0.06, carrier]
    assert waveform.worst_duty_pct(time, signals) == pytest.approx(48.09, abs=0.02)
    assert waveform.worst_duty_pct(time, signals[::-1]) == pytest.approx(48.09, abs=0.02)


def test_duty_of_a_flat_trace_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(waveform.MeasureError):
        waveform.duty_pct(time, np.zeros_like(time))


def test_locked_clocks_print_their_duty(time_window):
    figures = waveform.lock_figures(clock_columns(time_window, FIN), FIN)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.2)


def uneven_time(start, stop, seed=7):
    """Sample times with steps of 0.2 to 2 ps, as the simulator's varying step gives."""
    steps = np.random.default_rng(seed).uniform(0.2e-12, 2e-12, int((stop - start) / 0.2e-12))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def spur_wave(time, level_db, amplitude=0.3):
    """A sine at 2 FIN with a FIN component level_db below it, an offset and arbitrary phases."""
    fin_amplitude = amplitude * 10 ** (level_db / 20)
    return (0.02 + amplitude * np.sin(2 * np.pi * 2 * FIN * time + 0.4)
            + fin_amplitude * np.sin(2 * np.pi * FIN * time + 1.1))


@pytest.mark.parametrize("level_db", [-40.0, -25.0, -60.0])
def test_spur_of_a_known_fin_component(level_db):
    # 6.13 ns holds 30 whole reference periods and a part period that the fit must leave out
    time = uneven_time(7e-9, 13.13e-9)
    assert waveform.spur_dbc(time, spur_wave(time, level_db), FIN) == pytest.approx(level_db, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_even_odd_of_a_known_alternation(sign):
    time = np.arange(7e-9, 13e-9, 1e-12)
    wave = alternating_wave(time, 2 * FIN, sign * 0.5e-12)
    assert waveform.even_odd_ps(time, wave, FIN) == pytest.approx(sign * 0.5, abs=0.02)


def test_even_odd_of_even_periods_is_zero():
    time = uneven_time(7e-9, 13e-9)
    assert waveform.even_odd_ps(time, np.sin(2 * np.pi * 2 * FIN * time), FIN) == pytest.approx(0, abs=0.02)


def three_clocks(time, spurs_db=None, differences=(0.0, 0.0, 0.0)):
    """Three clocks in order, each with its own period alternation and, if given, FIN component.

    A FIN component moves the zero crossings too (16 fs at -60 dBc), so the alternation tests
    leave it out.
    """
    columns = {"time": time}
    for index, (clock, difference) in enumerate(zip(waveform.CLOCKS, differences)):
        wave = alternating_wave(time, 2 * FIN, difference, lag=120 * index)
        if spurs_db is not None:
            wave += 0.3 * 10 ** (spurs_db[index] / 20) * np.sin(2 * np.pi * FIN * time + 0.3)
        set_clock(columns, clock, wave)
    return columns


@pytest.mark.parametrize("spurs_db", [(-30.0, -50.0, -45.0), (-45.0, -50.0, -30.0)])
def test_worst_spur_in_either_place(spurs_db):
    figures = waveform.clock_figures(three_clocks(np.arange(7e-9, 13e-9, 1e-12), spurs_db=spurs_db), FIN)
    for clock, level in zip(waveform.CLOCKS, spurs_db):
        assert figures[f"spur_{clock}_dbc"] == pytest.approx(level, abs=0.2)
    assert figures["spur_dbc"] == pytest.approx(-30.0, abs=0.2)


@pytest.mark.parametrize("differences", [(-0.5e-12, 0.2e-12, 0.0), (0.0, 0.2e-12, -0.5e-12)])
def test_worst_even_odd_in_either_place(differences):
    figures = waveform.clock_figures(three_clocks(np.arange(7e-9, 13e-9, 1e-12), differences=differences), FIN)
    for clock, difference in zip(waveform.CLOCKS, differences):
        assert figures[f"even_odd_{clock}_ps"] == pytest.approx(difference * 1e12, abs=0.02)
    assert figures["even_odd_ps"] == pytest.approx(0.5, abs=0.02)


def test_window_under_two_reference_periods_fails():
    time = np.arange(7e-9, 7.35e-9, 1e-12)
    wave = spur_wave(time, -40.0)
    with pytest.raises(waveform.MeasureError):
        waveform.spur_dbc(time, wave, FIN)
    with pytest.raises(waveform.MeasureError):
        waveform.even_odd_ps(time, wave, FIN)


def test_clock_figures_fail_without_a_column_or_a_clock(time_window):
    columns = clock_columns(time_window, FIN)
    del columns["v(clk120_p)"]
    with pytest.raises(waveform.MeasureError):
        waveform.clock_figures(columns, FIN)
    with pytest.raises(waveform.MeasureError):
        waveform.clock_figures(clock_columns(time_window, FIN, amplitude=0.0), FIN)
