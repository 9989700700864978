"""Figures that the deck benches print after their run, from the files they wrote in SIGNOFF_DIR."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import trim, waveform
from .command import say


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def parameter(name, default):
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def node(columns, name):
    """A column by its schematic name; on an extracted core, x1.n is written as x1_n."""
    key = re.sub(r"[^a-z0-9]", "", name.lower())
    for column, values in columns.items():
        if re.sub(r"[^a-z0-9]", "", column) == key:
            return values
    raise waveform.MeasureError(f"no column for {name}")


def stress(columns):
    """Largest drain-gate and drain-source voltages of the ring devices."""
    source = node(columns, "v(xcore.xring.src)")
    drains = [node(columns, f"v(n{k})") for k in (1, 2, 3)]
    drain_gate = max(np.max(drain - node(columns, f"v(xcore.xring.g{k})")) for k, drain in zip((1, 2, 3), drains))
    drain_source = max(np.max(drain - source) for drain in drains)
    return float(drain_gate), float(drain_source)


def off_drains(columns, code):
    """Lowest and highest drain voltage of the trim switches that code leaves off, or None at code 7."""
    off = [node(columns, f"v(xcore.xtrim{bank}.d{unit})") for bank in (1, 2, 3) for unit in range(code + 1, 8)]
    if not off:
        return None
    return float(min(np.min(values) for values in off)), float(max(np.max(values) for values in off))


def locked_window(run_folder, run_name):
    """Lock figures of a run and the trim code it chose, with the columns for further figures."""
    columns = waveform.read(run_folder / run_name)
    figures = waveform.lock_figures(columns, parameter("fin", 5e9))
    # The phase error, spur and period figures belong to a locked circuit only; unlocked, they
    # are left unprinted, so a row or datasheet line on them fails as not measured.
    if figures["locked"]:
        figures.update(waveform.clock_figures(columns, parameter("fin", 5e9)))
    else:
        del figures["phase_error_deg"]
    code, f_free = trim.chosen_free(run_folder / "trim_table.txt")
    figures["trim_code_chosen"] = code
    figures["f_free_ghz"] = f_free / 1e9
    figures["residual_pct"] = trim.residual_pct(f_free)
    return columns, code, figures


def lock(run_folder):
    _, _, figures = locked_window(run_folder, "lock_run.txt")
    for name, value in figures.items():
        say(name, value)


def core(run_folder):
    columns, code, figures = locked_window(run_folder, "core_run.txt")
    figures["vdg_max_v"], figures["vds_max_v"] = stress(columns)
    # with every unit on there is no off drain to report
    off = off_drains(columns, code)
    if off is not None:
        figures["off_drain_min_v"], figures["off_drain_max_v"] = off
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
    fin, vdd = parameter("fin", 5e9), parameter("vdd", 1.2)
    say("t_start_ns", waveform.startup_time(columns, fin, "v(vdd)", vdd) * 1e9)
    # 2 degree settling from power-up is information with no row, so a run that has not
    # settled says so in its log instead of voiding the start-up figure
    reached = columns["time"][np.argmax(columns["v(vdd)"] >= 0.9 * vdd)]
    try:
        say("t_settle_ns", waveform.settle_time(columns, fin, reached) * 1e9)
    except waveform.MeasureError as error:
        print(f"t_settle_ns not measured: {error}")


def relock(run_folder):
    code, _ = trim.chosen_free(run_folder / "trim_table.txt")
    say("trim_code_chosen", code)
    columns = waveform.read(run_folder / "relock_run.txt")
    step_time = float((run_folder / "relock_step.txt").read_text().split()[0])
    say("t_settle_ns", waveform.settle_time(columns, parameter("fin", 5e9), step_time) * 1e9)


def powerdown_times(path):
    """Release, release edge, pulse, pulse fall, assert and wake times (s) that the powerdown deck wrote."""
    try:
        values = [float(word) for word in path.read_text().split()]
    except (OSError, ValueError) as error:
        raise waveform.MeasureError(f"{path}: {error}") from None
    if len(values) != 6 or not values[0] + values[1] < values[2] < values[3] < values[4] < values[5]:
        raise waveform.MeasureError(f"{path}: expected release, release edge, pulse, pulse fall, assert and wake in order")
    return values


def powerdown(run_folder):
    code, _ = trim.chosen_free(run_folder / "trim_table.txt")
    say("trim_code_chosen", code)
    columns = waveform.read(run_folder / "powerdown_run.txt")
    release, release_edge, pulse, pulse_fall, asserted, wake = powerdown_times(run_folder / "powerdown_times.txt")
    fin = parameter("fin", 5e9)

    # lock after pd was held through the supply ramp, and the running current, before the pulse
    say("pd_ramp_locked", waveform.held_in_lock(columns, fin, pulse - 4e-9, pulse))
    say("i_run_ma", -waveform.window_mean(columns, "i(vsup)", pulse - 4e-9, pulse) * 1e3)

    # idle current over the last 4 ns of power-down
    say("i_pd_ua", -waveform.window_mean(columns, "i(vsup)", wake - 4e-9, wake) * 1e6)

    say("t_wake_ns", waveform.lock_time(columns, fin, wake) * 1e9)
    # the 2 degree settling has no row, so a run that has not settled says so in its log
    try:
        say("t_wake_settle_ns", waveform.settle_time(columns, fin, wake) * 1e9)
    except waveform.MeasureError as error:
        print(f"t_wake_settle_ns not measured: {error}")

    # Lock after the short pulse, in the window that ends as pd is asserted again. It is taken
    # last, so that a run that fails to relock after the pulse still logs the figures above.
    say("t_pulse_wake_ns", waveform.lock_time(columns, fin, pulse_fall, asserted) * 1e9)


def main(argv):
    benches = {"lock": lock, "core": core, "trim": trim_codes, "startup": startup, "relock": relock,
               "powerdown": powerdown}
    if len(argv) != 1 or argv[0] not in benches:
        raise SystemExit(f"usage: python3 -m ilitra.post {'|'.join(benches)}")
    benches[argv[0]](folder())


if __name__ == "__main__":
    main(sys.argv[1:])
