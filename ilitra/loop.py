"""Loop gain from ac runs: return ratio, margins and a netlist with one subcircuit rewired for the probe."""

import os
import re

import numpy as np

from ilitra import command


class LoopError(ValueError):
    """The sweep cannot give the figure: garbled data, no crossing or an open loop."""


def return_ratio(vx, vy, i_probe):
    """Return ratio T from the voltage run (vx after the probe, vy before it) and the current run.

    In the current run a unit current is injected on the vx side and i_probe flows through the
    probe from the vx side to the vy side, so ix = 1 - i_probe and iy = -i_probe.
    """
    tv = -vy / vx
    ti = i_probe / (1 - i_probe)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, ratio):
    """DC loop gain (dB), unity-gain frequency (Hz), phase margin and gain margin (dB).

    The phase is unwrapped from the lowest frequency, where a negative feedback loop has a
    positive real T. The gain margin is taken where the phase first reaches -180 degrees
    above the unity-gain frequency, and is None when it never does within the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(ratio) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the sweep needs at least three increasing frequencies")
    if not np.all(np.isfinite(ratio)):
        raise LoopError("the loop gain is not finite")
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop is not negative feedback at {frequency[0]:.3g} Hz (phase {phase[0]:.0f} degrees)")
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if gain_db[0] <= 0 or not len(below):
        raise LoopError("the loop gain does not cross 0 dB within the sweep")
    k = below[0]
    fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    log_f = np.log10(frequency)
    unity = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase_margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
    gain_margin = None
    after = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180) & (frequency[1:] > unity))[0]
    if len(after):
        j = after[0]
        part = (phase[j] + 180) / (phase[j] - phase[j + 1])
        gain_margin = -(gain_db[j] + part * (gain_db[j + 1] - gain_db[j]))
    return {"loop_gain_db": float(gain_db[0]), "ugf_hz": float(unity), "pm_deg": float(phase_margin),
            "gm_db": None if gain_margin is None else float(gain_margin)}


def rewired(netlist, subckt, moves, added):
    """The netlist with devices of one subcircuit moved from one net to another, and lines added
    before its .ends.

    moves maps a device name to (net, new net); each device must be on that net.
    """
    lines = netlist.split("\n")
    try:
        start = next(k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{subckt}\b", line))
        end = next(k for k in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[k]))
    except StopIteration:
        raise LoopError(f"no {subckt} subcircuit in the netlist") from None
    moved = set()
    for k in range(start, end):
        words = lines[k].split()
        if not words or words[0].lower() not in moves:
            continue
        net, new_net = moves[words[0].lower()]
        parameters = next((j for j, word in enumerate(words) if "=" in word), len(words))
        nodes = words[1:parameters - 1]
        if net not in nodes:
            raise LoopError(f"{words[0]} is not on the {net} net")
        words[1 + nodes.index(net)] = new_net
        lines[k] = " ".join(words)
        moved.add(words[0].lower())
    if moved != set(moves):
        raise LoopError(f"{subckt} lacks {sorted(set(moves) - moved)}")
    lines[end:end] = added.split("\n")
    return "\n".join(lines)


def read_columns(path, count):
    """Frequency and count data columns of a wrdata file with one scale column."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from None
    if data.shape[1] != count + 1 or len(data) < 3:
        raise LoopError(f"{path}: expected {count + 1} columns")
    return data[:, 0], data[:, 1:]


def run_probed(folder, netlist, bench, title, printed, extra=()):
    """Run benches/BENCH.sp over the probed netlist, and print the operating-point figures it echoes."""
    (folder / "probed_cells.spice").write_text(netlist + "\n")
    body = "\n".join([f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{(folder / "probed_cells.spice").resolve()}"',
                      (command.ROOT / f"benches/{bench}.sp").read_text(), *extra])
    log = command.run(title, body, folder, bench)
    for name in printed:
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            raise RuntimeError(f"the loop run printed no single {name}")
        command.say(name, float(found[0]))


def say_margins(frequency, ratio):
    figures = margins(frequency, ratio)
    command.say("loop_gain_db", figures["loop_gain_db"])
    command.say("ugf_mhz", figures["ugf_hz"] / 1e6)
    command.say("pm_deg", figures["pm_deg"])
    if figures["gm_db"] is not None:
        command.say("gm_db", figures["gm_db"])
