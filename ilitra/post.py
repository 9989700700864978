"""Figures that the deck benches print after their run, from the files they wrote in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import trim, waveform
from .command import say


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def parameter(name, default):
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def stress(columns):
    """Largest drain-gate and drain-source voltages of the ring devices."""
    source = columns["v(xdut.xcore.xring.src)"]
    drain_gate = max(np.max(columns[f"v(xdut.n{k})"] - columns[f"v(xdut.xcore.xring.g{k})"]) for k in (1, 2, 3))
    drain_source = max(np.max(columns[f"v(xdut.n{k})"] - source) for k in (1, 2, 3))
    return float(drain_gate), float(drain_source)


def lock(run_folder):
    columns = waveform.read(run_folder / "lock_run.txt")
    figures = waveform.lock_figures(columns, parameter("fin", 5e9))
    # The phase error is a figure of a locked circuit only; unlocked, it is left unprinted, so a
    # row on it fails as not measured.
    if not figures["locked"]:
        del figures["phase_error_deg"]
    code, f_free = trim.chosen_free(run_folder / "trim_table.txt")
    figures["trim_code_chosen"] = code
    figures["f_free_ghz"] = f_free / 1e9
    figures["residual_pct"] = trim.residual_pct(f_free)
    figures["vdg_max_v"], figures["vds_max_v"] = stress(columns)
    for name, value in figures.items():
        say(name, value)


def trim_codes(run_folder):
    runs = [run_folder / f"trim_code_{code}" for code in range(trim.CODES)]
    frequencies = [trim.free_frequency(run) for run in runs]
    vmid = [waveform.mean_level(waveform.read(run), "v(xdut.vmid)") for run in runs]
    for code, value in enumerate(frequencies):
        say(f"f_code{code}_ghz", value / 1e9)
    for name, value in waveform.trim_figures(frequencies).items():
        say(name, value)
    say("vmid_code0_v", vmid[0])
    say("vmid_code7_v", vmid[-1])
    say("vmid_spread_mv", (max(vmid) - min(vmid)) * 1e3)


def startup(run_folder):
    code, _ = trim.chosen_free(run_folder / "trim_table.txt")
    say("trim_code_chosen", code)
    columns = waveform.read(run_folder / "startup_run.txt")
    say("t_start_ns", waveform.startup_time(columns, parameter("fin", 5e9), "v(vdd)", parameter("vdd", 1.2)) * 1e9)


def relock(run_folder):
    code, _ = trim.chosen_free(run_folder / "trim_table.txt")
    say("trim_code_chosen", code)
    columns = waveform.read(run_folder / "relock_run.txt")
    step_time = float((run_folder / "relock_step.txt").read_text().split()[0])
    say("t_settle_ns", waveform.settle_time(columns, parameter("fin", 5e9), step_time) * 1e9)


def main(argv):
    benches = {"lock": lock, "trim": trim_codes, "startup": startup, "relock": relock}
    if len(argv) != 1 or argv[0] not in benches:
        raise SystemExit(f"usage: python3 -m ilitra.post {'|'.join(benches)}")
    benches[argv[0]](folder())


if __name__ == "__main__":
    main(sys.argv[1:])
