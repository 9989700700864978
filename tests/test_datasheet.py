import math

import pytest

from ilitra import datasheet, noise


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_rows_and_worst(tmp_path):
    rows = datasheet.read_rows(values(tmp_path, ["phase_error,tt_fin_5e9,0.31,deg,schematic",
                                                  "phase_error,ss_fin_5e9,0.40,deg,schematic"]))
    assert datasheet.worst(rows, "phase_error") == pytest.approx(0.40)
    assert datasheet.worst(list(reversed(rows)), "phase_error") == pytest.approx(0.40)
    assert datasheet.worst(rows, "phase_error", min) == pytest.approx(0.31)
    with pytest.raises(datasheet.RunError):
        datasheet.worst(rows, "startup")


@pytest.mark.parametrize("lines", [["phase_error,tt,abc,deg,schematic"], []])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(datasheet.RunError):
        datasheet.read_rows(values(tmp_path, lines))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.RunError):
        datasheet.read_rows(tmp_path / "absent.csv")


def test_printed_figures(tmp_path):
    (tmp_path / "run.log").write_text("model_range_pct = 15.08\nnoise: text\nf_free_ghz = 9.8766\n"
                                      "model_range_pct = 15.1\nbad = 1 2\n")
    figures = datasheet.printed(tmp_path)
    assert figures == {"model_range_pct": 15.1, "f_free_ghz": 9.8766}
    with pytest.raises(datasheet.RunError):
        datasheet.printed(tmp_path / "empty")


@pytest.mark.parametrize("where, corner", [("tt", "tt"), ("ss_fin_4850000000.0", "ss"), ("ff_ramp_1e-09", "ff")])
def test_corner_of(where, corner):
    assert datasheet.corner_of(where) == corner


def test_corner_of_unknown_fails():
    with pytest.raises(datasheet.RunError):
        datasheet.corner_of("nokit_corner")


def test_status_and_limit():
    spec = {"min": -20, "max": 20}
    assert datasheet.limit_text(spec) == "at least -20, at most 20"
    assert datasheet.status(spec, 12.1) == "met"
    assert datasheet.status(spec, -24.0) == "missed"
    assert datasheet.status({"min": 1.3, "stretch": True}, 0.86) == "missed (stretch)"


def test_noise_curve_meets_the_bench_at_one_megahertz():
    kelvin = 300.15
    figures = {"f_free_ghz": 9.88, "q_phase_slope": 1.43, "noise_factor": 6.9, "loss_ohm": 330.0,
               "v_node": 0.47, "flicker_corner_mhz": 6400.0, "lock_half_ghz": 0.85,
               "pn_reference_dbc": -105 + 20 * math.log10(2), "pn_doubler_dbc": -160.0}
    free = noise.leeson(9.88e9, 1e6, 1.43, 4 * noise.BOLTZMANN * kelvin * 6.9 / 330.0, 330.0, 0.47, kelvin,
                        corner_hz=6.4e9)
    injected = 10 ** (figures["pn_reference_dbc"] / 10) + 1e-16
    expected = noise.dbc(noise.locked(1e6, 0.85e9, injected, free))
    offsets, free_curve, reference, out = datasheet.noise_curves(figures, kelvin)
    index = list(offsets).index(min(offsets, key=lambda offset: abs(offset - 1e6)))
    assert offsets[index] == pytest.approx(1e6)
    assert out[index] == pytest.approx(expected, abs=1e-6)
    assert reference[index] == pytest.approx(figures["pn_reference_dbc"])
    assert free_curve[0] > free_curve[-1]
