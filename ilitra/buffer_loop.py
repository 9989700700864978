"""Loop gain of the cml_buffer duty-cycle servo, broken differentially at its sense resistors."""

import os
from pathlib import Path

from ilitra import command
from ilitra.loop import read_columns, rewired, run_probed, say_margins

SENSE = {"xrsp": ("outp", "break_p"), "xrsn": ("outn", "break_n")}
BREAK = """lbreak_p outp break_p 10
lbreak_n outn break_n 10
cbreak_p break_p test_p 1
cbreak_n break_n test_n 1
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac 0.5 180"""


def probed(netlist):
    """The netlist with the servo loop of cml_buffer open for ac and closed for the operating point."""
    return rewired(netlist, "cml_buffer", SENSE, BREAK)


def main():
    folder = command.folder()
    netlist = probed(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    run_probed(folder, netlist, "buffer_loop", "buffer servo loop gain", ("out_mv", "idd_ua"))
    frequency, loop = read_columns(folder / "loop_gain.txt", 2)
    say_margins(frequency, loop[:, 0] + 1j * loop[:, 1])


if __name__ == "__main__":
    command.entry("buffer_loop", main)
