"""Swing and duty cycle of one output buffer, from the wrdata file of benches/buffer_duty.sp."""

import numpy as np

from . import waveform
from .command import entry, folder, say


def differential(columns):
    try:
        return columns["time"], columns["v(outp)"] - columns["v(outn)"]
    except KeyError:
        raise waveform.MeasureError("no time, v(outp) or v(outn) column") from None


def swing_mv(time, signal):
    """Peak-to-peak of the signal from its first to its last rising zero crossing, in mV."""
    rises = waveform.crossings(time, signal)
    if len(rises) < 3:
        raise waveform.MeasureError("fewer than three rising edges")
    inside = (time >= rises[0]) & (time <= rises[-1])
    return float(np.ptp(signal[inside])) * 1e3


def figures(columns):
    time, signal = differential(columns)
    return {"swing_mv": swing_mv(time, signal), "duty_pct": waveform.duty_pct(time, signal)}


def main():
    for name, value in figures(waveform.read(folder() / "buffer_duty.txt")).items():
        say(name, value)


if __name__ == "__main__":
    entry("buffer_duty", main)
