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
