"""Loop gain of the vmid buffer at one trim code, by Middlebrook's double injection at its shunt gate."""

import os
import re
from pathlib import Path

import numpy as np

from ilitra import command
from ilitra.loop import LoopError, margins, read_columns, return_ratio, rewired


LOAD_SIDE = ("xshunt", "xcmiller")
PROBE = """vloop gate_probe gate dc 0 ac {vinj}
iloop 0 gate_probe dc 0 ac {iinj}"""


def probed(netlist):
    """The netlist with vmid_buffer's loop broken at the shunt gate for the ac runs.

    The shunt and the Miller capacitor move to gate_probe, and a zero-volt source joins it to
    gate, so the operating point is unchanged and both loops through the gate pass the probe.
    """
    return rewired(netlist, "vmid_buffer", {name: ("gate", "gate_probe") for name in LOAD_SIDE}, PROBE)


def main():
    folder = command.folder()
    code = os.environ.get("SIGNOFF_CODE")
    if code is None:
        raise RuntimeError("the vmid loop runs at a trim code: give code (0 or 7)")
    netlist = probed(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    (folder / "probed_cells.spice").write_text(netlist + "\n")
    body = "\n".join([f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{(folder / "probed_cells.spice").resolve()}"',
                      (command.ROOT / "benches/vmid_loop.sp").read_text(),
                      f".param code={float(code):g}"])
    log = command.run("vmid buffer loop gain", body, folder, "vmid_loop")
    for name in ("vmid_v", "idd_ua"):
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            raise RuntimeError(f"the loop run printed no single {name}")
        command.say(name, float(found[0]))

    frequency, voltage = read_columns(folder / "loop_voltage.txt", 4)
    current_frequency, current = read_columns(folder / "loop_current.txt", 2)
    if not np.allclose(frequency, current_frequency):
        raise LoopError("the voltage and current runs have different frequencies")
    ratio = return_ratio(voltage[:, 0] + 1j * voltage[:, 1], voltage[:, 2] + 1j * voltage[:, 3],
                         current[:, 0] + 1j * current[:, 1])
    figures = margins(frequency, ratio)
    command.say("loop_gain_db", figures["loop_gain_db"])
    command.say("ugf_mhz", figures["ugf_hz"] / 1e6)
    command.say("pm_deg", figures["pm_deg"])
    if figures["gm_db"] is not None:
        command.say("gm_db", figures["gm_db"])


if __name__ == "__main__":
    command.entry("vmid_loop", main)
