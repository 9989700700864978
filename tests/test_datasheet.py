import math
from pathlib import Path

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


def test_corner_worst_in_either_order():
    runs = {"tt_fin_4850000000.0": {"spur_dbc": -43.0}, "tt_fin_5000000000.0": {"spur_dbc": -60.0},
            "ss_fin_5000000000.0": {"spur_dbc": -30.0}}
    backwards = dict(reversed(list(runs.items())))
    for order in (runs, backwards):
        assert datasheet.corner_worst(order, "tt", "spur_dbc") == -43.0
        assert datasheet.corner_worst(order, "tt", "spur_dbc", min) == -60.0


def test_corner_worst_fails_on_a_run_without_the_figure():
    runs = {"tt_fin_4850000000.0": {"even_odd_ps": 0.2}, "tt_fin_5000000000.0": {"duty_pct": 50.3}}
    with pytest.raises(datasheet.RunError):
        datasheet.corner_worst(runs, "tt", "even_odd_ps")
    with pytest.raises(datasheet.RunError):
        datasheet.corner_worst(runs, "ff", "duty_pct")


def test_duty_furthest_from_half_in_either_order():
    assert datasheet.furthest_from_half([50.4, 48.9, 51.0]) == 48.9
    assert datasheet.furthest_from_half([51.0, 48.9, 50.4]) == 48.9
    assert datasheet.furthest_from_half([49.6, 51.2]) == 51.2


def test_lock_runs_are_the_fin_runs_without_samples(tmp_path):
    for where in ("tt_fin_5000000000.0", "tt_fin_4850000000.0", "ss_fin_4875000000.0_sample_3", "tt"):
        (tmp_path / "lock" / where).mkdir(parents=True)
        (tmp_path / "lock" / where / "run.log").write_text("spur_dbc = -50\n")
    assert sorted(datasheet.lock_runs(tmp_path)) == ["tt_fin_4850000000.0", "tt_fin_5000000000.0"]
    with pytest.raises(datasheet.RunError):
        datasheet.bench_runs(tmp_path, "buffer_loop")


def corner_run(**changes):
    """A run with every figure that the summary, power and clock sections read, at each corner."""
    lock = {"power_mw": 22.41, "duty_pct": 50.45, "i_bias_ma": 1.055, "i_vmid_ma": 0.502, "i_buf0_ma": 2.135,
            "i_buf120_ma": 2.135, "i_buf240_ma": 2.135, "i_core_ma": 10.71, "i_total_ma": 18.67,
            "spur_dbc": -48.1, "even_odd_ps": 0.33}
    run = datasheet.Run(
        spec=None, rows=[], specs={}, corners={},
        lockrange={c: {"f_low_ghz": 8.9, "f_high_ghz": 10.9, "model_f_low_ghz": 9.0, "model_f_high_ghz": 11.0}
                   for c in datasheet.CORNERS},
        lock={c: dict(lock) for c in datasheet.CORNERS},
        lock_fins={f"{c}_fin_{fin}": dict(lock) for c in datasheet.CORNERS for fin in ("4850000000.0", "5000000000.0")},
        powerdown={c: {"i_pd_ua": 12.1, "t_wake_ns": 3.39, "t_pulse_wake_ns": 3.5} for c in datasheet.CORNERS},
        trim={}, noise={c: {"pn_out_dbc": -98.7} for c in datasheet.CORNERS},
        buffer_loop={c: {"pm_deg": 61.0} for c in datasheet.CORNERS})
    for name, value in changes.items():
        setattr(run, name, value)
    return run


def test_sections_print_the_new_figures():
    run = corner_run()
    run.lock_fins["ss_fin_4850000000.0"]["spur_dbc"] = -43.2
    run.lock_fins["ff_fin_5000000000.0"]["even_odd_ps"] = 0.54
    run.buffer_loop["tt"]["pm_deg"] = 47.5
    clocks = "\n".join(datasheet.clocks(run))
    assert "- -43.2\n" in clocks and "- 0.54\n" in clocks and "- 47.5\n" in clocks
    assert "- 3.5\n" in "\n".join(datasheet.summary(run))
    assert "power (mW)" in "\n".join(datasheet.power(run))


@pytest.mark.parametrize("section, bench, where, name", [
    ("summary", "powerdown", "ss", "t_pulse_wake_ns"),
    ("power", "lock", "ff", "power_mw"),
    ("clocks", "lock_fins", "tt_fin_4850000000.0", "spur_dbc"),
    ("clocks", "lock_fins", "ss_fin_5000000000.0", "even_odd_ps"),
    ("clocks", "lock_fins", "ff_fin_4850000000.0", "duty_pct"),
    ("clocks", "buffer_loop", "ss", "pm_deg"),
])
def test_sections_fail_on_a_missing_figure(section, bench, where, name):
    run = corner_run()
    del getattr(run, bench)[where][name]
    with pytest.raises(datasheet.RunError):
        getattr(datasheet, section)(run)


def test_clocks_fail_without_a_servo_run_at_a_corner():
    run = corner_run()
    del run.buffer_loop["ff"]
    with pytest.raises(datasheet.RunError):
        datasheet.clocks(run)


CASES = Path(__file__).parent / "cases"


def test_lef_pins_and_their_edges():
    macro = datasheet.read_lef(CASES / "macro.lef")
    assert macro.name == "toy"
    assert macro.size == (100.0, 50.0)
    assert macro.box() == (-10.0, -5.0, 90.0, 45.0)
    pins = {pin.name: pin for pin in macro.pins}
    assert list(pins) == ["west", "east", "north", "south", "inner"]
    assert {name: macro.edges(pin) for name, pin in pins.items()} == {
        "west": ["left"], "east": ["right"], "north": ["top"], "south": ["bottom"], "inner": []}
    assert (pins["east"].direction, pins["east"].use) == ("inout", "power")
    assert (pins["north"].direction, pins["south"].direction) == ("input", "output")
    assert pins["south"].layers == ["Metal4", "Metal5"]


def test_layout_section_lists_every_pin():
    text = "\n".join(datasheet.layout_section(datasheet.read_lef(CASES / "macro.lef")))
    assert "The macro is 100 by 50 um (0.005 mm²)" in text
    assert "   * - inner\n     - input\n     - signal\n     - Metal4\n     - inside\n" in text
    assert "   * - south\n     - output\n     - signal\n     - Metal4, Metal5\n     - bottom\n" in text
    assert ".. image:: ilitra.png" in text


@pytest.mark.parametrize("name", ["macro_garbled_rect.lef", "macro_no_size.lef", "absent.lef"])
def test_bad_lef_fails(name):
    with pytest.raises(datasheet.RunError):
        datasheet.read_lef(CASES / name)


@pytest.mark.parametrize("old, new", [
    ("RECT 0.000 -4.700 2.000 2.000", "RECT 0.000 -4.7OO 2.000 2.000"),
    ("RECT 86.000 0.000 90.000 4.000", "POLYGON 86 0 90 0 90 4 86 4"),
    ("  END inner\n", ""),
    ("    DIRECTION OUTPUT ;\n", ""),
])
def test_changed_lef_fails(tmp_path, old, new):
    text = (CASES / "macro.lef").read_text()
    assert old in text
    (tmp_path / "changed.lef").write_text(text.replace(old, new))
    with pytest.raises(datasheet.RunError):
        datasheet.read_lef(tmp_path / "changed.lef")
