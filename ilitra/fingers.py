"""Magic's netlist of the drawn core with the fingers of each device merged, for simulation.

Magic writes every finger as a device of its own, which the kit's model gives a whole outer
fringe capacitance each and which costs CPU. Fingers with the same terminals, model and length
become one device with ng set and the widths and junctions summed, and parallel wiring
capacitors become one.
"""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    """The netlist lines with parallel fingers and capacitors merged, in first-seen order."""
    result, devices, capacitors = [], {}, {}
    for line in lines:
        words = line.split()
        if len(words) > 6 and words[5].startswith("sg13_") and words[5].endswith("mos"):
            drain, gate, source, bulk, model = words[1:6]
            try:
                values = dict(word.split("=", 1) for word in words[6:])
            except ValueError:
                raise ValueError(f"garbled device line {line!r}") from None
            areas = {name: number(values[name]) for name in JUNCTIONS if name in values}
            if drain > source:
                drain, source = source, drain
                areas = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name]: value for name, value in areas.items()}
            others = " ".join(f"{name}={value}" for name, value in values.items() if name not in ("w", "l", "ng", *JUNCTIONS))
            key = (drain, gate, source, bulk, model, values["l"], others)
            if key not in devices:
                devices[key] = {"w": 0.0, "ng": 0, **{name: 0.0 for name in JUNCTIONS}}
                result.append(key)
            device = devices[key]
            device["w"] += number(values["w"])
            device["ng"] += int(values.get("ng", 1))
            for name, value in areas.items():
                device[name] += value
        elif words and words[0][0] in "cC" and len(words) == 4:
            key = tuple(sorted(words[1:3]))
            if key not in capacitors:
                capacitors[key] = 0.0
                result.append(key)
            capacitors[key] += number(words[3])
        else:
            result.append(line)

    text, count = [], 0
    for item in result:
        if isinstance(item, str):
            text.append(item)
        elif len(item) == 7:
            device = devices[item]
            junctions = " ".join(f"{name}={device[name]:.6g}" for name in JUNCTIONS)
            text.append(f"Xfinger{count} {' '.join(item[:5])} w={device['w']:.6g} l={item[5]} ng={device['ng']} {junctions} {item[6]}".rstrip())
            count += 1
        else:
            text.append(f"Cwire{count} {item[0]} {item[1]} {capacitors[item]:.6g}")
            count += 1
    return text


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m ilitra.fingers MAGIC.spice MERGED.spice")
    lines = Path(argv[0]).read_text().split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{argv[0]}: no subcircuit")
    Path(argv[1]).write_text("\n".join(merge(lines)))


if __name__ == "__main__":
    main(sys.argv[1:])
