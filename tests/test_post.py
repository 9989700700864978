import numpy as np
import pytest

from conftest import CASES, alternating_wave, clock_columns, set_clock, write_wrdata
from ilitra import post, waveform

FIN = 5e9


def lock_folder(tmp_path, offset_hz=0.0):
    time = np.arange(15e-9, 25e-9, 1e-12)
    write_wrdata(tmp_path / "lock_run.txt", clock_columns(time, FIN, offset_hz=offset_hz))
    (tmp_path / "trim_table.txt").write_text("4 9.7e9\n2 9.9e9\n3 9.82e9\n")
    return tmp_path


def core_folder(tmp_path, extracted=False, stress_stage=2, offset_hz=0.0):
    """A locked core at code 3; stage stress_stage has the largest drain-gate voltage, 1.3 V."""
    time = np.arange(15e-9, 25e-9, 1e-12)
    columns = clock_columns(time, FIN, offset_hz=offset_hz)
    inner = "v(xcore.xring_{})" if extracted else "v(xcore.xring.{})"
    for k in (1, 2, 3):
        swing = 0.5 if k == stress_stage else 0.3
        columns[f"v(n{k})"] = 1.2 + swing * np.sin(2 * np.pi * 2 * FIN * time - k)
        columns[inner.format(f"g{k}")] = 0.9 - swing * np.sin(2 * np.pi * 2 * FIN * time - k)
    columns[inner.format("src")] = np.full_like(time, 0.45)
    for bank in (1, 2, 3):
        for unit in range(1, 8):
            name = f"v(xcore.xtrim{bank}_d{unit})" if extracted else f"v(xcore.xtrim{bank}.d{unit})"
            # on switches sit at vss; off drains swing about vmid, bank 2 unit 6 the lowest
            level = 0.0 if unit <= 3 else 0.6 - (0.2 if (bank, unit) == (2, 6) else 0.0)
            columns[name] = level + (0.1 if unit > 3 else 0.0) * np.sin(2 * np.pi * 2 * FIN * time)
    write_wrdata(tmp_path / "core_run.txt", columns)
    (tmp_path / "trim_table.txt").write_text("4 9.7e9\n2 9.9e9\n3 9.82e9\n")
    return tmp_path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_lock_prints_the_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    post.lock(lock_folder(tmp_path))
    figures = printed(capsys)
    assert float(figures["locked"]) == 1
    assert float(figures["phase_error_deg"]) < 0.1
    assert "vdg_max_v" not in figures
    # codes 2 and 3 lie 50 and 30 MHz from 9.85 GHz, so the nearer, 3, is kept
    assert int(float(figures["trim_code_chosen"])) == 3
    assert float(figures["residual_pct"]) == pytest.approx((9.82 / 9.85 - 1) * 100, abs=1e-4)


def test_unlocked_run_prints_no_phase_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    post.lock(lock_folder(tmp_path, offset_hz=30e6))
    figures = printed(capsys)
    assert float(figures["locked"]) == 0
    assert "phase_error_deg" not in figures
    assert not [name for name in figures if name.startswith(("spur", "even_odd"))]


def test_lock_prints_spur_and_even_odd_of_each_clock(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    folder = lock_folder(tmp_path)
    columns = waveform.read(folder / "lock_run.txt")
    time = columns["time"]
    # clk120 carries a FIN component 40 dB down, phased to cross zero with clk120's rising edges
    # so that its periods stay even; clk240 runs even periods 0.5 ps short
    set_clock(columns, "clk120", 0.3 * np.sin(2 * np.pi * 2 * FIN * time - np.radians(120))
              + 0.003 * np.sin(2 * np.pi * FIN * time - np.radians(60)))
    set_clock(columns, "clk240", alternating_wave(time, 2 * FIN, -0.5e-12, lag=240))
    write_wrdata(folder / "lock_run.txt", columns)
    post.lock(folder)
    figures = {name: float(value) for name, value in printed(capsys).items()}
    assert figures["locked"] == 1
    assert figures["spur_clk120_dbc"] == pytest.approx(-40, abs=0.2)
    assert figures["spur_clk0_dbc"] < -100
    assert figures["spur_dbc"] == max(figures[f"spur_{clock}_dbc"] for clock in waveform.CLOCKS)
    assert figures["spur_dbc"] > -45
    assert figures["even_odd_clk240_ps"] == pytest.approx(-0.5, abs=0.02)
    assert figures["even_odd_clk0_ps"] == pytest.approx(0, abs=0.02)
    assert figures["even_odd_clk120_ps"] == pytest.approx(0, abs=0.02)
    assert figures["even_odd_ps"] == pytest.approx(0.5, abs=0.02)


def test_garbled_run_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    folder = lock_folder(tmp_path)
    (folder / "lock_run.txt").write_text((CASES / "garbled_wrdata.txt").read_text())
    with pytest.raises(waveform.MeasureError):
        post.lock(folder)


def test_missing_run_file_fails(tmp_path):
    (tmp_path / "trim_table.txt").write_text("4 9.7e9\n")
    with pytest.raises(waveform.MeasureError):
        post.lock(tmp_path)


@pytest.mark.parametrize("stage", [1, 3])
@pytest.mark.parametrize("extracted", [False, True])
def test_core_stress_and_off_drains(tmp_path, capsys, monkeypatch, stage, extracted):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    post.core(core_folder(tmp_path, extracted=extracted, stress_stage=stage))
    figures = printed(capsys)
    assert float(figures["locked"]) == 1
    assert int(float(figures["trim_code_chosen"])) == 3
    # drain 1.2 + 0.5 against gate 0.9 - 0.5, and against the 0.45 V source
    assert float(figures["vdg_max_v"]) == pytest.approx(1.3, abs=0.01)
    assert float(figures["vds_max_v"]) == pytest.approx(1.25, abs=0.01)
    # units 4 to 7 are off: 0.6 V +- 0.1 V, one of them 0.2 V lower
    assert float(figures["off_drain_min_v"]) == pytest.approx(0.3, abs=0.01)
    assert float(figures["off_drain_max_v"]) == pytest.approx(0.7, abs=0.01)


def test_core_without_off_switches_prints_no_range(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    folder = core_folder(tmp_path)
    (folder / "trim_table.txt").write_text("2 10.9e9\n7 9.86e9\n")
    post.core(folder)
    figures = printed(capsys)
    assert int(float(figures["trim_code_chosen"])) == 7
    assert "off_drain_min_v" not in figures


def test_core_missing_gate_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    folder = core_folder(tmp_path)
    columns = waveform.read(folder / "core_run.txt")
    del columns["v(xcore.xring.g2)"]
    write_wrdata(folder / "core_run.txt", columns)
    with pytest.raises(waveform.MeasureError):
        post.core(folder)


def trim_folder(tmp_path, frequencies, vmid, with_vmid=True):
    time = np.arange(6e-9, 10e-9, 1e-12)
    for code, (frequency, level) in enumerate(zip(frequencies, vmid)):
        columns = clock_columns(time, frequency / 2)
        columns = {name: columns[name] for name in ("time", "v(clk0_p)", "v(clk0_n)")}
        if with_vmid:
            columns["v(xdut.vmid)"] = np.full_like(time, level)
        write_wrdata(tmp_path / f"trim_code_{code}", columns)
    return tmp_path


def test_trim_prints_span_switched_fraction_and_vmid(tmp_path, capsys):
    frequencies = [10.6e9, 10.4e9, 10.2e9, 10.0e9, 9.8e9, 9.6e9, 9.4e9, 9.2e9]
    vmid = [0.600, 0.597, 0.594, 0.590, 0.586, 0.583, 0.580, 0.577]
    post.trim_codes(trim_folder(tmp_path, frequencies, vmid))
    figures = {name: float(value) for name, value in printed(capsys).items()}
    assert figures["f_code0_ghz"] == pytest.approx(10.6, abs=1e-3)
    assert figures["f_code7_ghz"] == pytest.approx(9.2, abs=1e-3)
    assert figures["span_pct"] == pytest.approx(1.4 / 9.9 * 100, abs=0.02)
    assert figures["switched_pct"] == pytest.approx(((10.6 / 9.2) ** 2 - 1) * 100, abs=0.05)
    assert figures["monotonic"] == 1
    assert figures["vmid_code0_v"] == pytest.approx(0.600)
    assert figures["vmid_code7_v"] == pytest.approx(0.577)
    assert figures["vmid_spread_mv"] == pytest.approx(23.0)


def test_trim_without_vmid_fails(tmp_path):
    frequencies = [10.6e9 - code * 0.2e9 for code in range(8)]
    with pytest.raises(waveform.MeasureError):
        post.trim_codes(trim_folder(tmp_path, frequencies, [0.6] * 8, with_vmid=False))


def test_trim_with_a_code_missing_fails(tmp_path):
    frequencies = [10.6e9 - code * 0.2e9 for code in range(8)]
    folder = trim_folder(tmp_path, frequencies, [0.6] * 8)
    (folder / "trim_code_5").unlink()
    with pytest.raises(waveform.MeasureError):
        post.trim_codes(folder)
