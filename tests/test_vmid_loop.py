import numpy as np
import pytest

from ilitra import loop, vmid_loop


def test_return_ratio_of_a_known_loop():
    # a transconductor of 1 mS into 10 kohm driving 10 kohm: T = gm (Ro || Rin) = 5,
    # Tv = gm Ro + Ro / Rin = 11 and Ti = gm Rin + Rin / Ro = 11
    ratio = loop.return_ratio(1 / 12, -11 / 12, 11 / 12)
    assert ratio == pytest.approx(5.0)


def test_return_ratio_sign_of_positive_feedback():
    ratio = loop.return_ratio(1 / 12, 11 / 12, -11 / 12)
    assert ratio.real < 0


def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_margins_of_a_second_pole_at_the_unity_gain_frequency():
    # near-integrator crossing 1 MHz with its second pole there: x^2 (1 + x^2) = 1 gives
    # the crossing at 0.786 MHz and 90 - atan(0.786) = 51.8 degrees
    frequency = np.logspace(-1, 9, 2001)
    figures = loop.margins(frequency, two_pole(frequency, 1e5, 10.0, 1e6))
    assert figures["loop_gain_db"] == pytest.approx(100.0, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(0.786e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["gm_db"] is None


def test_gain_margin_of_three_equal_poles():
    # T = 4 / (1 + j f / 1 MHz)^3 reaches -180 degrees at sqrt(3) MHz, where |T| = 1/2
    frequency = np.logspace(3, 9, 3001)
    ratio = 4 / (1 + 1j * frequency / 1e6) ** 3
    figures = loop.margins(frequency, ratio)
    assert figures["gm_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["ugf_hz"] == pytest.approx(1.233e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(27.1, abs=0.5)


@pytest.mark.parametrize("ratio", [
    lambda f: 0.5 / (1 + 1j * f / 1e6),      # never above 0 dB
    lambda f: -100 / (1 + 1j * f / 1e3),     # positive feedback
    lambda f: np.full(len(f), np.nan),       # garbled
])
def test_margins_fail_without_a_negative_feedback_crossing(ratio):
    frequency = np.logspace(1, 9, 200)
    with pytest.raises(vmid_loop.LoopError):
        loop.margins(frequency, ratio(frequency))


def test_margins_fail_on_a_garbled_sweep():
    frequency = np.array([1e3, 1e4, 1e4, 1e5])
    with pytest.raises(vmid_loop.LoopError):
        loop.margins(frequency, two_pole(frequency, 100, 1e3, 1e6))


NETLIST = """.subckt other a b
xshunt a gate b b sg13_lv_pmos w=1u l=0.13u
.ends other
.subckt vmid_buffer vdd vss pd vmid
xcascode gate vc fold vss sg13_lv_nmos w=8u l=0.5u
xshunt vmid gate vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24
xcmiller gate zero cap_cmim w=7.5u l=7.5u
.ends vmid_buffer"""


def test_probe_breaks_the_loop_at_the_shunt_gate():
    lines = vmid_loop.probed(NETLIST).split("\n")
    assert "xshunt vmid gate_probe vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24" in lines
    assert "xcmiller gate_probe zero cap_cmim w=7.5u l=7.5u" in lines
    assert "xcascode gate vc fold vss sg13_lv_nmos w=8u l=0.5u" in lines
    # the other subcircuit's shunt keeps its gate
    assert "xshunt a gate b b sg13_lv_pmos w=1u l=0.13u" in lines
    assert lines.index("vloop gate_probe gate dc 0 ac {vinj}") < lines.index(".ends vmid_buffer")


def test_probe_fails_without_the_buffer_or_its_devices():
    with pytest.raises(vmid_loop.LoopError):
        vmid_loop.probed(NETLIST.replace("vmid_buffer", "other_buffer"))
    with pytest.raises(vmid_loop.LoopError):
        vmid_loop.probed(NETLIST.replace("xcmiller gate", "xcmiller node"))
