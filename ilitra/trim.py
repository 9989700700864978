"""Nearest-code trim search over the 3-bit bank, driven from a deck's control section.

The deck runs one free-running transient for each code that `step` asks for, and `chosen`
gives the code whose free-running frequency lies nearest to F_TRIM.
"""

import math
import sys
from pathlib import Path

import numpy as np

# The deck calls this file by its path, because ngspice splits a command substitution at '='
# and so cannot set PYTHONPATH for python3 -m.
if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ilitra import waveform  # noqa: E402

F_TRIM = 9.85e9
CODES = 8
WINDOW = 2e-9
SWING_MIN = 0.05   # V, enough for clean crossings; a free-running ring below it counts as stopped


def search(table):
    """Replay the successive approximation over the measured {code: frequency}.

    Returns (next code to measure or None, the code reached). A code that did not oscillate
    counts as lying below F_TRIM, so the search moves towards less capacitance.
    """
    code = 0
    for bit in (4, 2, 1):
        trial = code | bit
        if trial not in table:
            return trial, code
        if table[trial] >= F_TRIM:
            code = trial
    for neighbour in (code, code + 1):
        if neighbour < CODES and neighbour not in table:
            return neighbour, code
    return None, code


def chosen(table):
    """The nearer of the two codes around F_TRIM."""
    following, code = search(table)
    if following is not None:
        raise ValueError("the search has not finished")
    options = [candidate for candidate in (code, code + 1) if candidate < CODES and not math.isnan(table[candidate])]
    if not options:
        raise ValueError("no code around the target oscillates")
    return min(options, key=lambda candidate: abs(table[candidate] - F_TRIM))


def chosen_free(path):
    """The chosen code of a finished search table and its free-running frequency."""
    table = read_table(path)
    code = chosen(table)
    return code, table[code]


def residual_pct(frequency):
    """Free-running frequency of the chosen code against F_TRIM, in percent."""
    if not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"no free-running frequency to compare with F_TRIM: {frequency}")
    return (frequency / F_TRIM - 1) * 100


def read_table(path):
    table = {}
    try:
        with open(path) as stream:
            for line in stream:
                words = line.split()
                if len(words) != 2:
                    raise ValueError(f"{path}: garbled line {line!r}")
                table[int(words[0])] = float(words[1])
    except FileNotFoundError:
        pass
    return table


def free_frequency(path):
    """Free-running frequency over the last WINDOW of a trim run, nan where clk0 does not swing."""
    columns = waveform.read(path)
    time = columns["time"]
    keep = time >= time[-1] - WINDOW
    signal = waveform.differential(columns, "clk0")[keep]
    if np.ptp(signal) < SWING_MIN:
        return math.nan
    return waveform.frequency(waveform.crossings(time[keep], signal))


def main(argv):
    """step CODE RUN TABLE: record the run, print the next code or -1. chosen TABLE: print the code."""
    if argv[:1] == ["step"] and len(argv) == 4:
        code, run, path = int(argv[1]), argv[2], argv[3]
        table = read_table(path)
        if code >= 0:
            table[code] = free_frequency(run)
            with open(path, "a") as stream:
                stream.write(f"{code} {float(table[code]):.9e}\n")
        following, _ = search(table)
        print(-1 if following is None else following)
    elif argv[:1] == ["chosen"] and len(argv) == 2:
        print(chosen(read_table(argv[1])))
    else:
        raise SystemExit("usage: trim.py step CODE RUN TABLE | chosen TABLE")


if __name__ == "__main__":
    main(sys.argv[1:])
