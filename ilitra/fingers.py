"""Magic's netlist of a drawn cell with the fingers of each device merged, for simulation.

Magic writes every finger as a device of its own, which the kit's model gives a whole outer
fringe capacitance each and which costs CPU. Fingers with the same terminals, model and length
become one device with ng set and the widths and junctions summed, and parallel wiring
capacitors become one. Magic leaves each rppd body as a net of its own, tied to ground through
1e15 Ohm; those nets' couplings go to ground (vss), their capacitance to vss is dropped with
them, and the ties go, because the near-open nodes slowed the extracted macro's lock run by
half again with no change in its figures. Given the schematic, each merged device that matches
exactly one schematic transistor by its nets, model and length takes that transistor's flat
name (xbias.xp1 becomes Xxbias_xp1), so that benches can probe its current.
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


def subcircuits(path, found=None):
    """Every .subckt of a SPICE file and the files it includes, as name: (ports, lines)."""
    found = {} if found is None else found
    current = None
    for line in Path(path).read_text().split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            subcircuits(Path(path).parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("+") and current is not None and found[current][1]:
            found[current][1][-1] += " " + " ".join(words)[1:]
        elif keyword.startswith("+") and current is not None:
            found[current][0].extend(word.lower() for word in " ".join(words)[1:].split())
        elif current is not None:
            found[current][1].append(" ".join(words))
    return found


def transistors(path, top):
    """The schematic's transistors, flattened: (flat name, drain, gate, source, bulk, model, l)."""
    cells = subcircuits(path)
    if top not in cells:
        raise ValueError(f"{path}: no subcircuit {top}")
    result = []

    def walk(cell, prefix, nets):
        ports, lines = cells[cell]
        for line in lines:
            words = [word.lower() for word in line.split()]
            name = words[0]
            positional = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = positional[-1]
            flat = [nets.get(net, prefix + net) for net in positional[:-1]]
            if model in cells:
                walk(model, f"{prefix}{name}_", dict(zip(cells[model][0], flat)))
            elif model.startswith("sg13_") and model.endswith("mos"):
                result.append((f"{prefix}{name}", *flat[:4], model, number(values["l"])))

    walk(top, "", {port: port for port in cells[top][0]})
    return result


def device_names(path, top):
    """Flat schematic name of each transistor key that one transistor alone has."""
    keys = {}
    for name, drain, gate, source, bulk, model, length in transistors(path, top):
        key = (min(drain, source), gate, max(drain, source), bulk, model, round(length * 1e9, 3))
        keys.setdefault(key, []).append(name)
    return {key: names[0] for key, names in keys.items() if len(names) == 1}


FLOATING = re.compile(r"^R\S*\s+(\S+)\s+0\s+1e\+?15\s*$", re.I)


def merge(lines, names=None, ground="vss"):
    """The netlist lines with parallel fingers and capacitors merged, in first-seen order."""
    result, devices, capacitors = [], {}, {}
    floating = {match.group(1) for match in map(FLOATING.match, lines) if match}
    for line in lines:
        words = line.split()
        if FLOATING.match(line):
            continue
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
            key = tuple(sorted(ground if net in floating else net for net in words[1:3]))
            if key[0] == key[1]:
                continue
            if key not in capacitors:
                capacitors[key] = 0.0
                result.append(key)
            capacitors[key] += number(words[3])
        else:
            result.append(line)

    text, count, named = [], 0, set()
    for item in result:
        if isinstance(item, str):
            text.append(item)
        elif len(item) == 7:
            device = devices[item]
            junctions = " ".join(f"{name}={device[name]:.6g}" for name in JUNCTIONS)
            key = (item[0], item[1], item[2], item[3], item[4].lower(), round(number(item[5]) * 1e9, 3))
            name = (names or {}).get(key)
            if name is None or name in named:
                name = f"finger{count}"
            named.add(name)
            text.append(f"X{name} {' '.join(item[:5])} w={device['w']:.6g} l={item[5]} ng={device['ng']} {junctions} {item[6]}".rstrip())
            count += 1
        else:
            text.append(f"Cwire{count} {item[0]} {item[1]} {capacitors[item]:.6g}")
            count += 1
    return text


def main(argv):
    if len(argv) not in (2, 4):
        raise SystemExit("usage: python3 -m ilitra.fingers MAGIC.spice MERGED.spice [SCHEMATIC.spice TOP]")
    lines = Path(argv[0]).read_text().split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{argv[0]}: no subcircuit")
    names = device_names(argv[2], argv[3].lower()) if len(argv) == 4 else None
    Path(argv[1]).write_text("\n".join(merge(lines, names)))


if __name__ == "__main__":
    main(sys.argv[1:])
