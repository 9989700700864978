import math

import pytest

from conftest import CASES
from ilitra import command, model, parameters, single_phase

CELLS = """\
.subckt ring n1 n2 n3 vb vtail vss
xm1 n1 g1 src vss sg13_lv_nmos w=24u l=0.13u ng=12
xc1 n3 g1 cap_cmim w=8u l=8u
.ends ring
.subckt doubler inp inn out vb vtail vdd vss
xpairp drain gatep source vss sg13_lv_nmos w=48u l=0.13u ng=12
xtail source vtail vss vss sg13_lv_nmos w=80u l=0.5u ng=20 $ 2 ma
xcascode out vdd drain vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends doubler
.subckt trim_bank t th1 th2 th3 th4 th5 th6 th7 vmid vss
xs1 d1 th1 vss vss sg13_lv_nmos w=29.52u l=0.13u ng=8
.ends trim_bank
"""

CORE = """\
.subckt ilitra_core ref0_p ref0_n n1 n2 n3 vss
xring n1 n2 n3 vdd vtail_ring vss ring
xdbl_a ref0_p ref0_n n1 vb_dbl vtail_dbl vdd vss doubler
xdbl_b ref120_p ref120_n n2 vb_dbl vtail_dbl vdd vss doubler
xtrim1 n1 th1 th2 th3 th4 th5 th6 th7 vmid vss trim_bank
.ends ilitra_core
"""


def device(block, name):
    return next(line for line in block.splitlines() if line.startswith(name + " "))


def test_cmim_side_gives_the_kit_capacitance():
    # the ring's fixed capacitor, 3.2 um square, is 15.87 fF in the kit's model
    assert single_phase.cmim_side(15.87) == pytest.approx(3.2, abs=0.002)
    side = single_phase.cmim_side(4.25)
    assert 1.5 * side**2 + 0.16 * side == pytest.approx(4.25)


@pytest.mark.parametrize("load", [0.0, -3.0, math.nan])
def test_cmim_side_refuses_no_capacitance(load):
    with pytest.raises(ValueError):
        single_phase.cmim_side(load)


def test_tail_three_fold_and_nothing_else():
    doubler = single_phase.subcircuit(CELLS, "doubler")
    scaled = single_phase.tail_scaled(doubler, 3)
    assert device(scaled, "xtail") == "xtail source vtail vss vss sg13_lv_nmos w=240u l=0.5u ng=60"
    assert device(scaled, "xpairp") == device(doubler, "xpairp")
    assert device(scaled, "xcascode") == device(doubler, "xcascode")


@pytest.mark.parametrize("tail", [
    "",
    "xtail source vtail vss vss sg13_lv_nmos w=80u l=0.5u\n",
    "xtail source vtail vss vss sg13_lv_nmos w=eighty l=0.5u ng=20\n",
    "xtail source vtail vss vss sg13_lv_nmos w=80u l=0.5u ng=20\nxtail source vtail vss vss sg13_lv_nmos w=80u l=0.5u ng=20\n",
])
def test_missing_garbled_or_doubled_tail_fails(tail):
    doubler = ".subckt doubler inp inn out vb vtail vdd vss\n" + tail + ".ends doubler"
    with pytest.raises(ValueError):
        single_phase.tail_scaled(doubler, 3)


def test_wired_cells_take_loads_and_the_post_layout_model():
    cells = single_phase.wired_cells(CELLS)
    ring = single_phase.subcircuit(cells, "ring_wired")
    assert device(ring, "xm1").endswith("ng=12 pre_layout=0")
    assert "pre_layout" not in device(ring, "xc1")
    assert ring.rstrip().endswith(".ends ring_wired")
    assert ring.count("cap_cmim") == 1 + len(single_phase.RING_LOADS)
    tail = device(single_phase.subcircuit(cells, "doubler_tail3"), "xtail")
    assert tail == "xtail source vtail vss vss sg13_lv_nmos w=240u l=0.5u ng=60 pre_layout=0"
    assert "w=80u" in device(single_phase.subcircuit(cells, "doubler_wired"), "xtail")
    assert single_phase.subcircuit(cells, "trim_bank_wired").count("cap_cmim") == len(single_phase.TRIM_LOADS)


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        single_phase.wired_cells(CELLS.replace("trim_bank", "bank"))


def test_core_copy_puts_the_variant_on_n1_alone():
    core = single_phase.core_copy(CORE, "doubler_tail3")
    assert device(core, "xdbl_a").endswith(" doubler_tail3")
    assert device(core, "xdbl_b").endswith(" doubler_wired")
    assert device(core, "xring").endswith(" ring_wired")
    assert device(core, "xtrim1").endswith(" trim_bank_wired")
    with pytest.raises(ValueError):
        single_phase.core_copy(CORE.replace("xdbl_a", "xdbl_x"), "doubler_tail3")


def test_block_figures_of_a_run_log():
    figures = parameters.block_figures((CASES / "doubler_block.log").read_text())
    assert figures == {"i2f_ma": pytest.approx(0.818101), "idc_ma": pytest.approx(1.59584)}


@pytest.mark.parametrize("log", [
    (CASES / "doubler_block_garbled.log").read_text(),
    (CASES / "doubler_block.log").read_text().replace("idc_ma = ", "idc = "),
    (CASES / "doubler_block.log").read_text().replace("i2f_ma = 0.818101", "i2f_ma = -0.8"),
    "",
])
def test_missing_or_garbled_block_figures_fail(log):
    with pytest.raises(RuntimeError):
        parameters.block_figures(log)


def saturating(top, scale):
    return lambda drive: top * math.tanh(drive / scale)


def test_drive_for_meets_the_target_on_a_curve():
    current = saturating(2.0, 0.3)
    runs = []
    drive, found = single_phase.drive_for(lambda drive: runs.append(drive) or current(drive), 1.5, (0.1, 0.2, 0.3, 0.4, 0.6))
    exact = 0.3 * math.atanh(0.75)
    assert found == pytest.approx(1.5, rel=single_phase.TOLERANCE)
    assert drive == pytest.approx(exact, rel=0.02)
    # the grid stops at 0.3 V, the first drive above the target
    assert runs[:3] == [0.1, 0.2, 0.3] and 0.4 not in runs
    assert len(runs) <= 3 + single_phase.REFINEMENTS


def test_drive_for_stops_on_a_grid_drive():
    drive, found = single_phase.drive_for(lambda drive: 4 * drive, 1.0, (0.1, 0.25, 0.4))
    assert (drive, found) == (0.25, 1.0)


@pytest.mark.parametrize("drives, target", [
    ((0.4, 0.3, 0.2), 1.0),       # falling grid
    ((0.1, 0.2, 0.2, 0.3), 1.0),  # repeated drive
    ((0.1, 0.2, 0.3), 1.5),       # out of reach
    ((0.3, 0.4), 0.5),            # already above at the first drive
])
def test_drive_for_refuses_a_bad_grid_or_target(drives, target):
    with pytest.raises(ValueError):
        single_phase.drive_for(lambda drive: 4 * drive, target, drives)


def block(i2f, idc):
    return lambda drive: {"i2f_ma": i2f(drive), "idc_ma": idc}


def test_equal_drives_at_the_nominal_sum_when_doubler_a_reaches_it():
    # three doublers give 3 x 0.8 = 2.4 mA at 0.25 V; doubler A reaches it near 0.35 V
    nominal = block(saturating(1.3, 0.3), 1.6)
    single = block(saturating(3.0, 0.3), 4.8)
    figures = single_phase.equal_drives(nominal, single)
    assert figures["drive_multi_v"] == command.drive()
    assert figures["i2f_sum_ma"] == pytest.approx(3 * saturating(1.3, 0.3)(0.25))
    assert figures["i2f_single_ma"] == pytest.approx(figures["i2f_sum_ma"], rel=single_phase.TOLERANCE)
    assert figures["drive_single_v"] == pytest.approx(0.3 * math.atanh(figures["i2f_sum_ma"] / 3.0), rel=0.02)
    assert (figures["idc_single_ma"], figures["idc_multi_ma"]) == (4.8, 1.6)


def test_equal_drives_lowers_the_three_phase_drive_when_doubler_a_saturates():
    # doubler A gives at most 1.8 mA, so each of the three must give 0.6 mA
    nominal = block(saturating(1.3, 0.3), 1.6)
    single = block(lambda drive: min(1.8, 6 * drive), 4.1)
    figures = single_phase.equal_drives(nominal, single)
    assert figures["drive_single_v"] == 0.3
    assert figures["i2f_single_ma"] == pytest.approx(1.8)
    assert figures["i2f_sum_ma"] == pytest.approx(1.8, rel=single_phase.TOLERANCE)
    assert figures["drive_multi_v"] == pytest.approx(0.3 * math.atanh(0.6 / 1.3), rel=0.02)
    assert figures["drive_multi_v"] < command.drive()


def test_equal_ratios_give_both_shares_below_a_third():
    three = [model.Stage(9.0e9, 5.0, 0.2)] * 3
    figures = single_phase.equal_ratios(three)
    lone = model.range_pct(model.single_phase_band(9.0e9, 5.0, 0.6))
    assert figures["model_range_single_current_pct"] == pytest.approx(lone, rel=0.01)
    assert figures["model_ratio_equal_current"] < figures["model_ratio_equal_power"]


def test_equal_ratios_past_a_third_drop_only_the_equal_current_figures(capsys):
    three = [model.Stage(9.0e9, 5.0, 0.34)] * 3
    figures = single_phase.equal_ratios(three)
    assert "model_ratio_equal_current" not in figures
    assert "model_range_single_current_pct" not in figures
    assert figures["model_ratio_equal_power"] > 0
    assert "model_ratio_equal_current not given" in capsys.readouterr().out
