import sys
from pathlib import Path

import klayout.db as db

from draw import box, label, new_layout, pcell, place, ptaps, save, snap, um, via, wire

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells/trim_decoder.spice"
PITCH = 0.51
BREAK = 0.4
COLUMN_GAP = 0.6
TRACK_PITCH = 0.5
LINE_PITCH = 0.6
VERTICAL_PITCH = 0.8
PIN_PITCH = 1.5
LINES = [f"th{k}" for k in range(1, 8)]
BITS = ["b0", "b1", "b2"]


def devices(path):
    """Terminals and sizes of every transistor in the schematic, by instance name."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x") or len(fields) < 9:
            continue
        name, drain, gate, source, _, model = fields[:6]
        sizes = {key: float(value.rstrip("u")) for key, value in (field.split("=") for field in fields[6:])}
        found[name[1:]] = dict(kind=model[-4:], drain=drain, gate=gate, source=source, ng=int(sizes["ng"]),
                               finger=sizes["w"] / sizes["ng"], l=sizes["l"])
    return found


DEVICES = devices(SCHEMATIC)

# one column a gate, th1 to th7 after the inverters; each row lists (device, net of its even strips),
# and neighbours share their common strip where the nets and finger widths agree
COLUMNS = [
    {"n": [("ni0", "vss"), ("ni1", "vss"), ("ni2", "vss")],
     "a": [("pi0", "vdd"), ("pi1", "vdd"), ("pi2", "vdd")]},
    {"n": [("n1c", "vss"), ("n1b", "s1a"), ("n1a", "s1a")],
     "a": [("p1a", "vdd"), ("p1b", "vdd"), ("p1c", "vdd")]},
    {"n": [("n2b", "s2"), ("n2a", "s2")],
     "a": [("p2a", "vdd"), ("p2b", "vdd")]},
    {"n": [("n3c", "s3n"), ("n3a", "s3n"), ("n3b", "s3n")],
     "a": [("p3c", "th3"), ("p3a", "th3")],
     "b": [("p3b", "vdd")]},
    {"n": [("n4", "vss")],
     "a": [("p4", "vdd")]},
    {"n": [("n5c", "vss"), ("n5b", "vss"), ("n5a", "s5n")],
     "a": [("p5a", "s5p"), ("p5b", "s5p")],
     "b": [("p5c", "vdd")]},
    {"n": [("n6a", "vss"), ("n6b", "vss")],
     "a": [("p6a", "th6")],
     "b": [("p6b", "vdd")]},
    {"n": [("n7a", "vss"), ("n7b", "vss"), ("n7c", "vss")],
     "a": [("p7a", "s7a"), ("p7b", "s7a")],
     "b": [("p7c", "vdd")]},
]
ROWS = ["n", "a", "b"]
RAIL = {"n": "vss", "a": "vdd", "b": "vdd"}
CHANNEL = {"n": "low", "a": "high", "b": "over"}
# bottom to top; a vertical takes every level between its ends
LEVELS = ["bottom", "n", "low", "high", "a", "b", "over", "top"]


def lay_row(entries, x):
    """Places a row's devices from x; returns the devices, the strips as (x, net) and the right end."""
    placed, strips, last = [], [], None
    for name, even in entries:
        device = DEVICES[name]
        if even not in (device["drain"], device["source"]):
            raise SystemExit(f"{name} has no terminal {even}")
        odd = device["source"] if even == device["drain"] else device["drain"]
        if last is not None:
            if last != (even, device["finger"]):
                x += 0.3 + BREAK
                strips.append((x + 0.15, even))
        else:
            strips.append((x + 0.15, even))
        for k in range(1, device["ng"] + 1):
            strips.append((x + 0.15 + PITCH * k, odd if k % 2 else even))
        placed.append(dict(device, name=name, x=x))
        x += PITCH * device["ng"]
        last = (even, device["finger"])
    return placed, strips, x + 0.3


def colour(spans, gap):
    """Track index for every net, so that no two spans on one track come closer than gap."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + gap <= left:
                break
        else:
            index = len(ends)
            ends.append(0.0)
        ends[index] = right
        tracks[net] = index
    return tracks


def span(points, least=0.8):
    left, right = min(points), max(points)
    middle = (left + right) / 2
    return min(left - 0.3, middle - least / 2), max(right + 0.3, middle + least / 2)


# placement, column by column
rows = {row: [] for row in ROWS}
strips = {row: [] for row in ROWS}
x = 0.8
for column in COLUMNS:
    right = x
    for row in ROWS:
        if row in column:
            placed, found, end = lay_row(column[row], x)
            rows[row] += placed
            strips[row] += found
            right = max(right, end)
    x = right + COLUMN_GAP
WIDTH = snap(x + 0.2)

# where each net touches a row (strips) or a gate channel (risers)
natural = {}
for row in ROWS:
    for strip_x, net in strips[row]:
        if net != RAIL[row]:
            natural.setdefault(net, {}).setdefault(row, []).append(strip_x)
    for device in rows[row]:
        device["riser"] = device["x"] + 0.34 + device["l"] / 2
        natural.setdefault(device["gate"], {}).setdefault(CHANNEL[row], []).append(device["riser"])
for net in LINES:
    natural[net]["top"] = []
for net in BITS:
    natural[net]["bottom"] = []

# verticals on Metal4 for every net that spans levels; the lines first, in order
verticals = {}


def free(net, x, ends):
    for other, (other_x, other_ends) in verticals.items():
        if max(ends[0], other_ends[0]) <= min(ends[1], other_ends[1]):
            least = PIN_PITCH if net in LINES and other in LINES else VERTICAL_PITCH
            if abs(x - other_x) < least:
                return False
    return True


def allocate(net, after=0.0):
    touches = natural[net]
    levels = sorted(LEVELS.index(level) for level in touches)
    ends = (levels[0], levels[-1])
    fixed = [span(points) for points in touches.values() if points]
    rowed = [span(touches[row]) for row in ROWS if row in touches]
    bounds = rowed or fixed
    left, right = max(b[0] for b in bounds), min(b[1] for b in bounds)
    if left > right:
        left, right = min(b[0] for b in bounds), max(b[1] for b in bounds)
    wanted = max((left + right) / 2, after)
    for step in range(2000):
        for x in (wanted + 0.01 * step, wanted - 0.01 * step):
            x = round(x, 2)
            if 0.6 <= x <= WIDTH - 0.6 and x >= after and free(net, x, ends):
                verticals[net] = (x, ends)
                return x
    raise SystemExit(f"no room for the vertical of {net}")


after = 0.0
for net in LINES:
    after = allocate(net, after) + PIN_PITCH
for net in sorted(set(natural) - set(LINES), key=lambda name: (len(natural[name]), name)):
    if len(natural[net]) > 1:
        allocate(net)

# tracks: Metal2 inside the rows, Metal3 in the gate channels
tracks = {}
for level in ["n", "low", "high", "a", "b", "over"]:
    spans = {}
    for net, touches in natural.items():
        if level in touches:
            points = touches[level] + ([verticals[net][0]] if net in verticals else [])
            spans[net] = span(points)
    tracks[level] = (colour(spans, 0.5), spans)
    if level in ROWS and len(set(tracks[level][0].values())) > 7:
        raise SystemExit(f"row {level} needs more than seven tracks")


def count(level):
    return len(set(tracks[level][0].values()))


# heights
VSS_TOP = 1.2
Y_N = 2.0
n_top = Y_N + max(device["finger"] for device in rows["n"])
LOW_Y = n_top + 0.48 + 0.7
HIGH_Y = LOW_Y + LINE_PITCH * count("low") + 0.3
Y_A = HIGH_Y + LINE_PITCH * (count("high") - 1) + 1.2
A_TOP = Y_A + max(device["finger"] for device in rows["a"])
VDD_Y = A_TOP + 1.4
Y_B = VDD_Y + 1.4
B_TOP = Y_B + max(device["finger"] for device in rows["b"])
OVER_Y = B_TOP + 0.48 + 0.7
TOP = snap(OVER_Y + LINE_PITCH * (count("over") - 1) + 1.0)
ACTIVE = {"n": Y_N, "a": Y_A, "b": Y_B}
RAIL_EDGE = {"n": VSS_TOP, "a": VDD_Y - 0.6, "b": VDD_Y + 0.6}
GATE_UP = {"n": True, "a": False, "b": True}


def track_y(level, net):
    index = tracks[level][0][net]
    if level in ROWS:
        return ACTIVE[level] + 0.5 + TRACK_PITCH * index
    if level == "low":
        return LOW_Y + LINE_PITCH * index
    if level == "high":
        return HIGH_Y + LINE_PITCH * index
    return OVER_Y + LINE_PITCH * index


layout = new_layout()
top = layout.create_cell("trim_decoder")

# rails, with ties along them
box(top, "Metal1", 0, 0, WIDTH, VSS_TOP)
ptaps(top, 1.0, WIDTH, VSS_TOP / 2, step=5)
box(top, "Metal1", 0, VDD_Y - 0.6, WIDTH, VDD_Y + 0.6)
ntap = pcell(layout, "ntap1", w="1u", l="1u")
tap_x = 1.0
while tap_x <= WIDTH - 2.0:
    place(top, ntap, tap_x, VDD_Y - 0.5)
    tap_x += 5.0
well = layout.layer(31, 0)
top.shapes(well).insert(db.DBox(0.2, Y_A - 0.31, WIDTH - 0.2, B_TOP + 0.31))

# devices with their gate straps and risers
for row in ROWS:
    y = ACTIVE[row]
    for device in rows[row]:
        finger = device["finger"]
        place(top, pcell(layout, device["kind"], w=um(finger * device["ng"]), l=um(device["l"]), ng=str(device["ng"])),
              device["x"], y)
        strap = y + finger + 0.33 if GATE_UP[row] else y - 0.33
        x = device["x"]
        box(top, "GatPoly", x + 0.34, strap - 0.15, x + 0.34 + PITCH * (device["ng"] - 1) + device["l"], strap + 0.15)
        riser = device["riser"]
        via(top, riser, strap, "GatPoly", "Metal1")
        box(top, "Metal1", riser - 0.15, strap - 0.15, riser + 0.15, strap + 0.15)
        via(top, riser, strap, "Metal1", "Metal2")
        line = track_y(CHANNEL[row], device["gate"])
        wire(top, "Metal2", riser, strap, riser, line, 0.2)
        via(top, riser, line, "Metal2", "Metal3")

    # one implant over the row, since the gaps between devices are narrower than the pSD spacing
    if row != "n":
        first, last = rows[row][0], rows[row][-1]
        finger = max(device["finger"] for device in rows[row])
        implant = layout.layer(14, 0)
        top.shapes(implant).insert(db.DBox(first["x"] - 0.18, y - 0.3, last["x"] + PITCH * last["ng"] + 0.48, y + finger + 0.3))

    # strips: rail ones run to their rail, the others drop a via on their net's track
    for strip_x, net in strips[row]:
        if net == RAIL[row]:
            edge = RAIL_EDGE[row]
            finger = max(d["finger"] for d in rows[row] if d["x"] - 0.1 <= strip_x <= d["x"] + PITCH * d["ng"] + 0.4)
            box(top, "Metal1", strip_x - 0.08, min(edge, y + finger), strip_x + 0.08, max(edge, y))
        else:
            via(top, strip_x, track_y(row, net), "Metal1", "Metal2")

# tracks
for level, (_, spans) in tracks.items():
    layer, width = ("Metal2", 0.2) if level in ROWS else ("Metal3", 0.3)
    for net, (left, right) in spans.items():
        y = track_y(level, net)
        box(top, layer, left, y - width / 2, right, y + width / 2)

# verticals, with a via at every level that they join
for net, (x, _) in verticals.items():
    ys = [track_y(level, net) for level in natural[net] if level not in ("top", "bottom")]
    bottom = 0 if net in BITS else min(ys)
    ceiling = TOP if net in LINES else max(ys)
    wire(top, "Metal4", x, bottom + 0.15, x, ceiling - 0.15, 0.3)
    for level in natural[net]:
        if level in ROWS:
            via(top, x, track_y(level, net), "Metal2", "Metal4")
        elif level not in ("top", "bottom"):
            via(top, x, track_y(level, net), "Metal3", "Metal4")


# rail access from Metal5 where no vertical crosses
def rail_vias(y, level):
    crossing = [x for x, (low, high) in verticals.values() if low <= LEVELS.index(level) <= high]
    x = 1.5
    while x <= WIDTH - 1.5:
        if all(abs(x - other) >= 1.2 for other in crossing):
            via(top, x, y, "Metal1", "Metal5")
            box(top, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            x += 12.0
        else:
            x += 0.1


rail_vias(VSS_TOP / 2, "bottom")
rail_vias(VDD_Y, "a")

# ports
for net in LINES:
    label(top, net, "Metal4", verticals[net][0], TOP - 0.2)
for net in BITS:
    label(top, net, "Metal4", verticals[net][0], 0.2)
label(top, "vss", "Metal1", 0.4, VSS_TOP / 2)
label(top, "vdd", "Metal1", 0.4, VDD_Y)

bounds = top.dbbox()
if (bounds.left, bounds.bottom) != (0, 0) or bounds.right > 70 or bounds.top > 45:
    raise SystemExit(f"outline {bounds} leaves the 70 by 45 um frame at the origin")


if __name__ == "__main__":
    save(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_decoder.gds")
