"""Wrong thermometer lines of the trim decoder bench, from the samples that its .meas lines print."""

import os
import re
import sys
from pathlib import Path

LINES = 7
CODES = 8
LOW, HIGH = 0.1, 0.9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLE = re.compile(rf"^\s*th([1-7])_code([0-7])\s*=\s*({NUMBER})\s*$")
SUPPLY = re.compile(rf"^\s*supply_v\s*=\s*({NUMBER})\s*$")


class DecoderError(ValueError):
    pass


def read(path):
    """Samples as {(line, code): volts} and the supply, from a log; every sample must be there once."""
    samples, supply = {}, None
    for text in Path(path).read_text().splitlines():
        found = SAMPLE.match(text)
        if found:
            key = (int(found[1]), int(found[2]))
            if key in samples:
                raise DecoderError(f"th{key[0]} at code {key[1]} is printed twice")
            samples[key] = float(found[3])
            continue
        found = SUPPLY.match(text)
        if found:
            supply = float(found[1])
        elif re.match(r"^\s*(th\d+_code\d+|supply_v)\b", text):
            raise DecoderError(f"unreadable sample: {text.strip()}")
    missing = [f"th{line}_code{code}" for code in range(CODES) for line in range(1, LINES + 1)
               if (line, code) not in samples]
    if missing:
        raise DecoderError(f"{len(missing)} samples missing, first {missing[0]}")
    if supply is None or not supply > 0:
        raise DecoderError("no supply sample")
    return samples, supply


def wrong_lines(samples, supply):
    """Samples outside 10% to 90% of the supply on the side that the code sets (line k is on from code k)."""
    wrong = 0
    for (line, code), volts in samples.items():
        if code >= line:
            wrong += volts < HIGH * supply
        else:
            wrong += volts > LOW * supply
    return wrong


def main(argv):
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    samples, supply = read(path)
    print(f"wrong_lines = {wrong_lines(samples, supply)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"decoder: {error}")
