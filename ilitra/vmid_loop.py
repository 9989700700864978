"""Loop gain of the vmid buffer at one trim code, by Middlebrook's double injection at its shunt gate."""

import os
from pathlib import Path

import numpy as np

from ilitra import command
from ilitra.loop import LoopError, read_columns, return_ratio, rewired, run_probed, say_margins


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
    run_probed(folder, netlist, "vmid_loop", "vmid buffer loop gain", ("vmid_v", "idd_ua"),
               [f".param code={float(code):g}"])

    frequency, voltage = read_columns(folder / "loop_voltage.txt", 4)
    current_frequency, current = read_columns(folder / "loop_current.txt", 2)
    if not np.allclose(frequency, current_frequency):
        raise LoopError("the voltage and current runs have different frequencies")
    say_margins(frequency, return_ratio(voltage[:, 0] + 1j * voltage[:, 1], voltage[:, 2] + 1j * voltage[:, 3],
                                        current[:, 0] + 1j * current[:, 1]))


if __name__ == "__main__":
    command.entry("vmid_loop", main)
