import numpy as np
import pytest

from conftest import clock_columns, write_wrdata
from ilitra import post, waveform

FIN = 5e9


def lock_folder(tmp_path, offset_hz=0.0):
    time = np.arange(15e-9, 25e-9, 1e-12)
    columns = clock_columns(time, FIN, offset_hz=offset_hz)
    for k in (1, 2, 3):
        columns[f"v(xdut.n{k})"] = 1.2 + 0.4 * np.sin(2 * np.pi * 2 * FIN * time - k)
        columns[f"v(xdut.xcore.xring.g{k})"] = 1.2 + 0.25 * np.sin(2 * np.pi * 2 * FIN * time - k + 2.1)
    columns["v(xdut.xcore.xring.src)"] = np.full_like(time, 0.4)
    write_wrdata(tmp_path / "lock_run.txt", columns)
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
    assert float(figures["vds_max_v"]) == pytest.approx(1.2, abs=0.01)
    # codes 2 and 3 lie 50 and 30 MHz from 9.85 GHz, so the nearer, 3, is kept
    assert int(float(figures["trim_code_chosen"])) == 3
    assert float(figures["residual_pct"]) == pytest.approx((9.82 / 9.85 - 1) * 100, abs=1e-4)


def test_unlocked_run_prints_no_phase_error(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    post.lock(lock_folder(tmp_path, offset_hz=30e6))
    figures = printed(capsys)
    assert float(figures["locked"]) == 0
    assert "phase_error_deg" not in figures


def test_missing_run_file_fails(tmp_path):
    (tmp_path / "trim_table.txt").write_text("4 9.7e9\n")
    with pytest.raises(waveform.MeasureError):
        post.lock(tmp_path)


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
