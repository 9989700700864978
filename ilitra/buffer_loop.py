"""Loop gain of the cml_buffer duty-cycle servo, broken differentially at its sense resistors."""

import os
import re
from pathlib import Path

from ilitra import command
from ilitra.loop import margins, read_columns, rewired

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
    (folder / "probed_cells.spice").write_text(netlist + "\n")
    body = "\n".join([f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{(folder / "probed_cells.spice").resolve()}"',
                      (command.ROOT / "benches/buffer_loop.sp").read_text()])
    log = command.run("buffer servo loop gain", body, folder, "buffer_loop")
    for name in ("out_mv", "idd_ua"):
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            raise RuntimeError(f"the loop run printed no single {name}")
        command.say(name, float(found[0]))

    frequency, loop = read_columns(folder / "loop_gain.txt", 2)
    figures = margins(frequency, loop[:, 0] + 1j * loop[:, 1])
    command.say("loop_gain_db", figures["loop_gain_db"])
    command.say("ugf_mhz", figures["ugf_hz"] / 1e6)
    command.say("pm_deg", figures["pm_deg"])
    if figures["gm_db"] is not None:
        command.say("gm_db", figures["gm_db"])


if __name__ == "__main__":
    command.entry("buffer_loop", main)
