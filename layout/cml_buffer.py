import sys

from draw import bottom_tab, box, capacitor, label, new_layout, pcell, place, ptaps, save, um, via, wire

# sizes in um, copied from cells/cml_buffer.spice
INPUT_CAP = (6.5, 6.5)
# xrin (38 um) is drawn as two halves in series, folded beside the input capacitor
INPUT_BIAS = (0.5, 19)
REFERENCE_CAP = (12, 12)
DEGENERATION = (2, 3)
DEGENERATION_CAP = (18, 18)
LOAD = (4, 2.6)
FILTER = (0.5, 3.8)
SENSE_LOAD = (0.5, 28)

WIDTH = 48.0
CENTRE = WIDTH / 2
HEIGHT = 62.2
OUT_X = (CENTRE - 12.9, CENTRE + 12.9)
SRC_X = (CENTRE - 10.6, CENTRE + 10.6)
VDD_Y = 48.5

layout = new_layout()
top = layout.create_cell("cml_buffer")


def diffusions(letters, drains, sources, start):
    """Nets of the diffusions of a finger row; a dummy (d) at either end repeats its neighbour."""
    core = letters.strip("d")
    nets = [start]
    for letter in core:
        current = nets[-1]
        if current not in (drains[letter], sources[letter]):
            raise SystemExit(f"finger {letter} cannot follow diffusion {current}")
        nets.append(sources[letter] if current == drains[letter] else drains[letter])
    nets = [nets[0]] * (len(letters) - len(letters.lstrip("d"))) + nets
    return nets + [nets[-1]] * (len(letters) - len(letters.rstrip("d")))


def fingers(x0, y0, length, islands, below, above, span, rail=None):
    """Rows of single fingers in one or more diffusion islands.

    Each island is (offset, finger width, letters, gates, drains, sources, start). Diffusions
    drop on Metal1 to Metal2 tracks below the row (or to the Metal1 rail at y rail), gates rise
    on Metal2 to Metal3 lines above it. Fingers under 0.3 um share a strap two at a time.
    """
    pitch = length + 0.38
    tracks = {net: y0 - 0.75 - 0.6 * i for i, net in enumerate(below)}
    highest = max(island[1] for island in islands)
    lines = {net: y0 + highest + 1.2 + 0.6 * i for i, net in enumerate(above)}
    left_end, right_end = None, None
    for offset, width, letters, gates, drains, sources, start in islands:
        nets = diffusions(letters, drains, sources, start)
        count = len(letters)
        left = x0 + offset
        place(top, pcell(layout, "nmos", w=um(width * count), l=um(length), ng=str(count)), left, y0)
        left_end = left if left_end is None else min(left_end, left)
        right_end = left + count * pitch + 0.3

        for k, net in enumerate(nets):
            strip = left + 0.15 + k * pitch
            if rail is not None and net == rail[0]:
                box(top, "Metal1", strip - 0.08, rail[1], strip + 0.08, y0 + 0.1)
            else:
                box(top, "Metal1", strip - 0.08, tracks[net] - 0.1, strip + 0.08, y0 + 0.1)
                via(top, strip, tracks[net], "Metal1", "Metal2")

        k = 0
        while k < count:
            finger = left + 0.34 + k * pitch
            if letters[k] == "d":
                outer = left + 0.15 + (0 if k == 0 else count) * pitch
                box(top, "GatPoly", min(outer - 0.15, finger), y0 - 0.48, max(outer + 0.15, finger + length), y0 - 0.18)
                via(top, outer, y0 - 0.33, "GatPoly", "Metal1")
                k += 1
                continue
            gate = gates[letters[k]]
            if length < 0.3:
                strap = (finger, finger + 2 * length + 0.38)
                k += 2
            else:
                strap = (finger, finger + length)
                k += 1
            riser = finger + length / 2
            pad = y0 + width + 0.33
            box(top, "GatPoly", strap[0], y0 + width + 0.18, strap[1], y0 + width + 0.48)
            via(top, riser, pad, "GatPoly", "Metal1")
            box(top, "Metal1", riser - 0.15, pad - 0.15, riser + 0.15, pad + 0.15)
            via(top, riser, pad, "Metal1", "Metal2")
            wire(top, "Metal2", riser, pad, riser, lines[gate], 0.2)
            via(top, riser, lines[gate], "Metal2", "Metal3")

    for y in tracks.values():
        box(top, "Metal2", span[0], y - 0.15, span[1], y + 0.15)
    for y in lines.values():
        box(top, "Metal3", left_end - 0.2, y - 0.15, right_end + 0.2, y + 0.15)
    return tracks, lines, (left_end - 0.2, right_end + 0.2)


def lying_resistor(size, x, y):
    """rppd lying along x from x to x + l, centred on y; returns its left and right contacts."""
    width, length = size
    place(top, pcell(layout, "rppd", w=um(width), l=um(length), b="0"), x + length, y - width / 2, angle=90)
    return (x - 0.28, y), (x + length + 0.28, y)


def joint(point, target_x, layer):
    """Metal1 from a resistor contact to target_x at the same height, with a via up to layer."""
    x, y = point
    box(top, "Metal1", min(x, target_x) - 0.15, y - 0.15, max(x, target_x) + 0.15, y + 0.15)
    via(top, target_x, y, "Metal1", layer)


# vss: bottom rail, tail rail and the spines at both edges
TAIL_RAIL = (27.4, 28.5)
box(top, "Metal1", 0, 0, WIDTH, 1.2)
ptaps(top, 2.0, WIDTH - 1.0, 0.6, step=6)
box(top, "Metal1", 0, TAIL_RAIL[0], WIDTH, TAIL_RAIL[1])
ptaps(top, 2.0, WIDTH - 1.0, 28.0, step=6)
box(top, "Metal1", 0, 0, 1.0, TAIL_RAIL[1])
box(top, "Metal1", WIDTH - 1.0, 0, WIDTH, 56.1)

# sense pair: 10 units of xsp among 14 of xsn, spread evenly, and one odd xsn finger
SENSE_DRAINS = {"P": "bias_in", "N": "bias_ref"}
SENSE_SOURCES = {"P": "servo_tail", "N": "servo_tail"}
SENSE_GATES = {"P": "sense_p", "N": "sense_n"}
order = "".join("P" if (i + 1) * 10 // 24 > i * 10 // 24 else "N" for i in range(24))
SENSE_ROWS = ["d" + "".join(2 * letter for letter in order[6 * r:6 * r + 6]) + ("N" if r == 1 else "") + "d" for r in range(4)]
SENSE_COLUMNS = {"sense_n": 2.5, "servo_tail": 3.5, "bias_in": 43.5, "bias_ref": 44.5, "sense_p": 45.5}
sense_y = []
for r, letters in enumerate(SENSE_ROWS):
    y0 = 3.6 + 5.45 * r
    tracks, lines, _ = fingers(6.0, y0, 2.0, [(0, 1.0, letters, SENSE_GATES, SENSE_DRAINS, SENSE_SOURCES, "servo_tail")],
                               ["servo_tail", "bias_in", "bias_ref"], ["sense_p", "sense_n"], (2.3, 45.7))
    for net, y in lines.items():
        box(top, "Metal3", 2.3, y - 0.15, 45.7, y + 0.15)
    levels = {**tracks, **lines}
    for net, x in SENSE_COLUMNS.items():
        via(top, x, levels[net], "Metal3" if net in lines else "Metal2", "Metal4")
    sense_y.append(levels)

# output filters into the sense gates, mirrored about the centre
FILTER_Y = 23.9
low, high = lying_resistor(FILTER, OUT_X[0] - 0.5 - FILTER[1], FILTER_Y)
joint(high, OUT_X[0], "Metal4")
joint(low, SENSE_COLUMNS["sense_n"], "Metal4")
low, high = lying_resistor(FILTER, OUT_X[1] + 0.5, FILTER_Y)
joint(low, OUT_X[1], "Metal4")
joint(high, SENSE_COLUMNS["sense_p"], "Metal4")
for net in ("sense_n", "sense_p"):
    wire(top, "Metal4", SENSE_COLUMNS[net], sense_y[0][net], SENSE_COLUMNS[net], FILTER_Y, 0.4)

# sense loads, side by side with vdd on the left
VDD_SPINE = 1.5
for y, net in ((25.3, "bias_ref"), (26.7, "bias_in")):
    low, high = lying_resistor(SENSE_LOAD, 10.0, y)
    joint(low, VDD_SPINE, "Metal4")
    joint(high, SENSE_COLUMNS[net], "Metal4")

# tails: one odd finger of each at its own end, pairs alternating between them, and the servo tail
TAIL_DRAINS = {"A": "src_n", "B": "src_p", "S": "servo_tail"}
TAIL_SOURCES = {"A": "vss", "B": "vss", "S": "vss"}
TAIL_GATES = {"A": "vb_tail", "B": "vb_tail", "S": "vb_tail"}
TAIL_Y = 30.9
tail_letters = "dA" + "BBAA" * 7 + "Bd"
tail_tracks, tail_lines, _ = fingers(CENTRE - (len(tail_letters) * 0.88 + 0.3) / 2, TAIL_Y, 0.5,
                                     [(0, 4.0, tail_letters, TAIL_GATES, TAIL_DRAINS, TAIL_SOURCES, "src_n"),
                                      (29.25, 1.2, "S", TAIL_GATES, TAIL_DRAINS, TAIL_SOURCES, "vss")],
                                     ["src_n", "src_p", "servo_tail"], ["vb_tail"], (3.3, 41.0), rail=("vss", TAIL_RAIL[1]))
VB_Y = tail_lines["vb_tail"]
box(top, "Metal3", 0, VB_Y - 0.3, WIDTH, VB_Y + 0.3)
via(top, SENSE_COLUMNS["servo_tail"], tail_tracks["servo_tail"], "Metal2", "Metal4")

# pair: ABBA in three islands, since the two sides share neither source nor drain
PAIR_DRAINS = {"A": "outn", "B": "outp"}
PAIR_SOURCES = {"A": "src_n", "B": "src_p"}
PAIR_GATES = {"A": "gate_in", "B": "bias_ref"}
PAIR_Y = 42.0
pair_tracks, pair_lines, pair_span = fingers(CENTRE - 3.6, PAIR_Y, 0.13,
                                             [(0, 3.0, "dAA", PAIR_GATES, PAIR_DRAINS, PAIR_SOURCES, "src_n"),
                                              (2.43, 3.0, "BBBB", PAIR_GATES, PAIR_DRAINS, PAIR_SOURCES, "src_p"),
                                              (5.37, 3.0, "AAd", PAIR_GATES, PAIR_DRAINS, PAIR_SOURCES, "src_n")],
                                             ["outn", "src_n", "src_p", "outp"], ["bias_ref", "gate_in"], (SRC_X[0] - 0.2, SRC_X[1] + 0.2))
for net, x in zip(("outn", "outp"), OUT_X):
    box(top, "Metal2", min(x, SRC_X[0]) - 0.2, pair_tracks[net] - 0.15, max(x, SRC_X[1]) + 0.2, pair_tracks[net] + 0.15)

# sources: tail drains up to the pair, with the degeneration between them
for net, x in zip(("src_n", "src_p"), SRC_X):
    via(top, x, tail_tracks[net], "Metal2", "Metal4")
    via(top, x, pair_tracks[net], "Metal2", "Metal4")
    wire(top, "Metal4", x, tail_tracks[net], x, pair_tracks[net], 0.4)
DEGENERATION_Y = 38.0
ends = lying_resistor(DEGENERATION, CENTRE - DEGENERATION[1] / 2, DEGENERATION_Y)
for net, (x, y) in zip(("src_n", "src_p"), ends):
    via(top, x, y, "Metal1", "Metal3")
    wire(top, "Metal3", x, y, x, pair_tracks[net], 0.3)
    via(top, x, pair_tracks[net], "Metal2", "Metal3")
degeneration = capacitor(top, DEGENERATION_CAP, CENTRE - DEGENERATION_CAP[0] / 2, DEGENERATION_Y - DEGENERATION_CAP[1] / 2)
bottom_tab(top, degeneration, "east", "Metal4")
via(top, SRC_X[0], DEGENERATION_Y, "Metal4", "TopMetal1")
box(top, "TopMetal1", SRC_X[0] - 0.8, DEGENERATION_Y - 0.9, degeneration[0] + 1.0, DEGENERATION_Y + 0.9)

# loads and the output stubs down to the bottom edge
LOAD_Y = 44.9
for net, x in zip(("outn", "outp"), OUT_X):
    place(top, pcell(layout, "rppd", w=um(LOAD[0]), l=um(LOAD[1]), b="0"), x - LOAD[0] / 2, LOAD_Y)
    low_y, high_y = LOAD_Y - 0.28, LOAD_Y + LOAD[1] + 0.28
    via(top, x, low_y, "Metal1", "Metal4")
    via(top, x, pair_tracks[net], "Metal2", "Metal4")
    box(top, "Metal4", x - 0.2, 0, x + 0.2, low_y)
    box(top, "Metal1", x - 0.15, high_y - 0.15, x + 0.15, VDD_Y + 0.15)
    via(top, x, VDD_Y, "Metal1", "Metal2")

# vdd bar, with the spine down to the sense loads
box(top, "Metal2", 0, VDD_Y - 0.3, WIDTH, VDD_Y + 0.3)
via(top, VDD_SPINE, VDD_Y, "Metal2", "Metal4")
wire(top, "Metal4", VDD_SPINE, 25.3, VDD_SPINE, VDD_Y, 0.4)

# bias_ref: pair gate line across to its column, and up to the reference capacitor
BIAS_REF_TOP = 48.0
ref_y = pair_lines["bias_ref"]
box(top, "Metal3", pair_span[1], ref_y - 0.15, SENSE_COLUMNS["bias_ref"], ref_y + 0.15)
via(top, SENSE_COLUMNS["bias_ref"], ref_y, "Metal3", "Metal4")
wire(top, "Metal4", SENSE_COLUMNS["bias_ref"], sense_y[0]["bias_ref"], SENSE_COLUMNS["bias_ref"], BIAS_REF_TOP, 0.4)
via(top, SENSE_COLUMNS["bias_ref"], BIAS_REF_TOP, "Metal4", "TopMetal1")
reference = capacitor(top, REFERENCE_CAP, WIDTH - 2.4 - REFERENCE_CAP[0], HEIGHT - 0.6 - REFERENCE_CAP[1])
box(top, "TopMetal1", SENSE_COLUMNS["bias_ref"] - 0.9, BIAS_REF_TOP - 0.8, SENSE_COLUMNS["bias_ref"] + 0.9, reference[1] + 1.0)
bottom_tab(top, reference, "east", "Metal1")

# input capacitor at the top edge, its bias resistor folded beside it
CAP_Y = HEIGHT - 0.6 - INPUT_CAP[1]
coupling = capacitor(top, INPUT_CAP, CENTRE - INPUT_CAP[0] / 2, CAP_Y)
gate_x, gate_y = bottom_tab(top, coupling, "south", "Metal3")
wire(top, "Metal3", gate_x, gate_y, gate_x, pair_lines["gate_in"], 0.3)
near_low, near_high = lying_resistor(INPUT_BIAS, 1.5, 51.0)
far_low, far_high = lying_resistor(INPUT_BIAS, 1.5, 52.6)
box(top, "Metal1", near_low[0] - 0.15, near_low[1] - 0.15, far_low[0] + 0.15, far_low[1] + 0.15)
via(top, *near_high, "Metal1", "Metal3")
wire(top, "Metal3", near_high[0], near_high[1], gate_x, near_high[1], 0.3)
via(top, *far_high, "Metal1", "Metal2")
wire(top, "Metal2", far_high[0], far_high[1], SENSE_COLUMNS["bias_in"], far_high[1], 0.3)
via(top, SENSE_COLUMNS["bias_in"], far_high[1], "Metal2", "Metal4")
wire(top, "Metal4", SENSE_COLUMNS["bias_in"], sense_y[0]["bias_in"], SENSE_COLUMNS["bias_in"], far_high[1], 0.4)

# the other columns
wire(top, "Metal4", SENSE_COLUMNS["servo_tail"], sense_y[0]["servo_tail"], SENSE_COLUMNS["servo_tail"], tail_tracks["servo_tail"], 0.4)

# ports
label(top, "in", "TopMetal1", CENTRE, (coupling[1] + coupling[3]) / 2)
label(top, "outn", "Metal4", OUT_X[0], 0.2)
label(top, "outp", "Metal4", OUT_X[1], 0.2)
label(top, "vss", "Metal1", 0.5, 0.6)
label(top, "vdd", "Metal2", 0.5, VDD_Y)
label(top, "vb_tail", "Metal3", 0.5, VB_Y)


if __name__ == "__main__":
    save(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/cml_buffer.gds")
