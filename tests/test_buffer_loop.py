import pytest

from ilitra import buffer_loop
from ilitra.loop import LoopError

NETLIST = """.subckt cml_buffer in outp outn vb_tail vdd vss
xrp vdd outp vss rppd w=4u l=2.6u
xrsp outp sense_p vss rppd w=0.5u l=3.8u
xrsn outn sense_n vss rppd w=0.5u l=3.8u
xsp bias_in sense_p servo_tail vss sg13_lv_nmos w=20u l=2u ng=10
.ends cml_buffer"""


def test_probe_moves_the_sense_resistors_onto_the_break():
    lines = buffer_loop.probed(NETLIST).split("\n")
    assert "xrsp break_p sense_p vss rppd w=0.5u l=3.8u" in lines
    assert "xrsn break_n sense_n vss rppd w=0.5u l=3.8u" in lines
    # the load and the sense pair keep their nets
    assert "xrp vdd outp vss rppd w=4u l=2.6u" in lines
    assert "xsp bias_in sense_p servo_tail vss sg13_lv_nmos w=20u l=2u ng=10" in lines
    # opposite test signals on the two sides, inside the subcircuit
    assert lines.index("vtest_n test_n 0 dc 0 ac 0.5 180") < lines.index(".ends cml_buffer")
    assert "lbreak_p outp break_p 10" in lines


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("cml_buffer", "other_buffer"),            # no buffer
    NETLIST.replace("xrsn outn sense_n", "xrsm outn sense_n"),  # a sense resistor missing
    NETLIST.replace("xrsp outp sense_p", "xrsp outn sense_p"),  # a sense resistor on the wrong output
])
def test_probe_fails_on_a_different_buffer(netlist):
    with pytest.raises(LoopError):
        buffer_loop.probed(netlist)
