import sys

from draw import box, label, new_layout, pcell, place, ptaps, save, snap, um

INNER = ["Metal2", "Metal3", "Metal4"]
ORDER = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
LANE = 0.2
LANE_GAP = 0.25
ISLAND_GAP = 0.3
TAP_GAP = {"ptap1": 0.5, "ntap1": 1.0}
WIDE = {"vmid": 2.0, "vdd": 0.6, "vss": 0.6, "vdd_mirror": 0.6, "vss_core": 0.6}

layout = new_layout()
top = layout.create_cell("bias")


def stack(cell, x, y, bottom, top_layer):
    cut = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, cut, x, y)
    # inner pads stand upright so that stacks on neighbouring 0.51 um strips keep their spacing
    for layer in ORDER[ORDER.index(bottom) + 1:ORDER.index(top_layer)]:
        if layer in INNER:
            box(cell, layer, x - 0.1, y - 0.38, x + 0.1, y + 0.38)


def grid(cell, x, y, bottom, top_layer, size):
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            stack(cell, x + i * size / 3, y + j * size / 3, bottom, top_layer)
    for layer in ORDER[ORDER.index(bottom):ORDER.index(top_layer) + 1]:
        box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# device islands

class Island:
    def __init__(self, kind, net=None, w=0, l=0, ng=1, d=None, g=None, s=None, dummy=False, height=2.0):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.d, self.g, self.s, self.dummy = d, g, s, dummy
        self.diode = d == g and not dummy
        self.net = net
        if kind in ("nmos", "pmos"):
            self.finger = w / ng
            self.pitch = l + 0.38
            self.width = ng * self.pitch + 0.3
            self.height = self.finger
        else:
            self.width, self.height = 1.0, height
        self.x = 0.0

    def strips(self):
        return [(self.x + 0.15 + k * self.pitch, self.s if k % 2 == 0 else self.d) for k in range(self.ng + 1)]

    def gate_span(self):
        left = self.x + 0.34
        right = left + (self.ng - 1) * self.pitch + self.l
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        return left, right


def mos(kind, w, l, d, g, s, ng=1):
    return Island(kind, w=w, l=l, ng=ng, d=d, g=g, s=s)


def dummy(kind, finger, l, net):
    return Island(kind, w=2 * finger, l=l, ng=2, d=net, g=net, s=net, dummy=True)


def tap(kind, net):
    return Island(kind, net=net)


def arrange(islands, x0):
    x = x0
    previous = None
    for island in islands:
        if previous is not None:
            x += max(TAP_GAP.get(island.kind, ISLAND_GAP), TAP_GAP.get(previous.kind, ISLAND_GAP))
        island.x = x
        x += island.width
        previous = island
    return x


# device sizes in um, copied from cells/bias.spice and cells/vmid_buffer.spice

# beta multiplier pair, cascodes, start-up, tails, and the buffer's nmos
BETA = dict(w=16, l=1, ng=2)
xn2 = [mos("nmos", d="xn2", g="nd", s="sr", **BETA) for _ in range(4)]
row_n = [
    tap("ptap1", "vss"),
    dummy("nmos", 8, 1, "vss"), xn2[0], xn2[1], mos("nmos", d="xn1", g="nd", s="vss_core", **BETA), xn2[2], xn2[3],
    dummy("nmos", 8, 1, "vss"),
    mos("nmos", 16, 0.5, "nd", "vcasn", "xn1", ng=2), mos("nmos", 16, 0.5, "pgate", "vcasn", "xn2", ng=2),
    mos("nmos", 1, 2, "vcasn", "vcasn", "vss_core"),
    mos("nmos", 16, 1, "su", "nd", "vss_core", ng=2),
    mos("nmos", 4, 1, "vcasp", "nd", "vss_core"),
    mos("nmos", 16, 0.13, "vss_core", "pdb", "vss", ng=2),
    tap("ptap1", "vss"),
    mos("nmos", 4, 0.13, "pgate", "su", "kick1"), mos("nmos", 8, 0.13, "kick1", "pdb", "vss"),
    mos("nmos", 4, 0.13, "kick2", "su", "nd"),
    mos("nmos", 4, 0.13, "vcasp", "su", "kick3"), mos("nmos", 8, 0.13, "kick3", "pdb", "vss"),
    mos("nmos", 1, 0.13, "pdb", "pd", "vss"), mos("nmos", 2, 0.13, "pdi", "pdb", "vss"),
    tap("ptap1", "vss"),
    mos("nmos", 4, 0.5, "vtail_ring", "vtail_ring", "vss"), mos("nmos", 1, 0.13, "vtail_ring", "pdi", "vss"),
    mos("nmos", 10, 0.25, "vtail_dbl", "vtail_dbl", "vss"), mos("nmos", 1, 0.13, "vtail_dbl", "pdi", "vss"),
    mos("nmos", 4, 0.5, "vb_tail", "vb_tail", "vss"), mos("nmos", 1, 0.13, "vb_tail", "pdi", "vss"),
    mos("nmos", 8, 0.13, "vb_dbl", "vb_dbl", "vss", ng=2),
    tap("ptap1", "vss"),
    mos("nmos", 0.5, 0.13, "buf_pdb", "pdi", "vss"), mos("nmos", 4, 0.13, "div", "buf_pdb", "vss"),
    mos("nmos", 2, 0.5, "nb", "nb", "vss"), mos("nmos", 10, 0.5, "fold", "nb", "vss", ng=2),
    mos("nmos", 0.5, 0.13, "fold", "pdi", "vss"), mos("nmos", 8, 0.5, "gate", "vc", "fold", ng=2),
    mos("nmos", 0.5, 0.13, "vc", "pdi", "vss"), mos("nmos", 2, 0.13, "vmid", "pdi", "vss"),
    tap("ptap1", "vss"),
]

# pmos mirrors, interdigitated about xp1 and xp2; xpt2 keeps its 7.2 um fingers
MIRROR = dict(l=0.25, ng=2, g="pgate", s="vdd_mirror")
units = {"R": ("vb_dbl", 16), "T1": ("xpt1", 16), "T2": ("xpt2", 14.4), "T3": ("xpt3", 16), "A": ("xp1", 16), "B": ("xp2", 16)}
MIRROR_ORDER = "R T1 R T2 R T3 R A B R T3 R T2 R T1 R".split()
row_m = ([tap("ntap1", "vdd"), dummy("pmos", 8, 0.25, "vdd")]
         + [mos("pmos", units[u][1], d=units[u][0], **MIRROR) for u in MIRROR_ORDER]
         + [dummy("pmos", 8, 0.25, "vdd"), tap("ntap1", "vdd"), mos("pmos", 4, 0.25, "vcasn", "pgate", "vdd_mirror"),
            mos("pmos", 64, 0.13, "vdd_mirror", "pdi", "vdd", ng=16), tap("ntap1", "vdd")])

# pmos cascodes over the same sources, then start-up, pd inverters and the buffer's pmos
cascodes = {"U1": ("vtail_ring", "xpt1", 16), "U2": ("vtail_dbl", "xpt2", 14.4), "U3": ("vb_tail", "xpt3", 16),
            "C1": ("nd", "xp1", 16), "C2": ("pgate", "xp2", 16)}
CASCODE_ORDER = "U1 U2 U3 C1 C2 U3 U2 U1".split()
row_c = ([tap("ntap1", "vdd"), dummy("pmos", 8, 0.25, "vdd")]
         + [mos("pmos", cascodes[u][2], 0.25, cascodes[u][0], "vcasp", cascodes[u][1], ng=2) for u in CASCODE_ORDER]
         + [dummy("pmos", 8, 0.25, "vdd"),
            mos("pmos", 1, 1, "vcasp", "vcasp", "vdd_mirror"),
            tap("ntap1", "vdd"),
            mos("pmos", 0.5, 4, "su", "vss", "vdd"), mos("pmos", 0.5, 1, "su", "pdb", "vdd"),
            # xkick2 in two 8 um fingers, so that the row keeps the mirrors' height
            mos("pmos", 16, 0.13, "kick2", "pdi", "vdd", ng=2),
            mos("pmos", 8, 0.13, "pdb", "pd", "vdd"), mos("pmos", 1, 0.13, "pdi", "pdb", "vdd"),
            tap("ntap1", "vdd"),
            mos("pmos", 1, 0.13, "buf_pdb", "pdi", "vdd"), mos("pmos", 1, 0.13, "vdd", "pdi", "refon"),
            mos("pmos", 96, 0.13, "vmid", "gate", "vdd", ng=24),
            tap("ntap1", "vdd")])
follower = [mos("pmos", 20, 0.25, "fold", "vin", "vmid", ng=4), tap("ntap1", "vmid")]

RES_PITCH = 1.3
RESISTORS = [  # name, w, l, bottom net, top net
    ("dummy", 1, 6.5, "vss", "vss"), ("xr", 1, 6.5, "vss_core", "sr"), ("dummy", 1, 6.5, "vss", "vss"),
    ("xrbot", 1, 5, "div", "vin"), ("xrzero", 0.5, 10, "vmid", "zero"), ("xrstep", 0.5, 24, "nb", "vc"),
    ("xrcas", 0.5, 54, "vc", "refon"), ("xrtop", 1, 40, "vin", "vdd"), ("xrpull", 0.5, 60, "gate", "vdd"),
]

ROWS_X = 1.5
right_n = arrange(row_n, ROWS_X)
right_m = arrange(row_m, ROWS_X)
right_c = arrange(row_c, ROWS_X)
# the follower sits in its own well at vmid, clear of the vdd well and its buried layer
FOLLOWER_GAP = 3.2
right_f = arrange(follower, right_c + FOLLOWER_GAP)
ROWS_RIGHT = max(right_n, right_m, right_f)

PINS_TOP = ["vb_dbl", "vtail_ring", "vtail_dbl", "vb_tail", "vmid"]
PINS_BOTTOM = ["pd"]


# terminals by channel: net, x, the layer that reaches the lane, and where the wire starts
# strips go down and gates up, and the other way round in a flipped row

channels = {name: [] for name in ("c0", "c1", "c2", "c3")}


def row_terminals(islands, below, above, flipped):
    for island in islands:
        if island.kind in ("ntap1", "ptap1"):
            x = island.x + 0.5
            if flipped:
                channels[above].append((island.net, x, "Metal4", ("top", island)))
            else:
                channels[below].append((island.net, x, "Metal1", ("bottom", island)))
            continue
        for x, net in island.strips():
            if flipped:
                channels[above].append((net, x, "Metal4", ("top", island)))
            else:
                channels[below].append((net, x, "Metal1", ("bottom", island)))
        if not island.dummy and not island.diode:
            left, right = island.gate_span()
            x = (left + right) / 2
            if flipped:
                channels[below].append((island.g, x, "Metal1", ("gate", island)))
            else:
                channels[above].append((island.g, x, "Metal4", ("gate", island)))


row_terminals(row_n, "c0", "c1", False)
row_terminals(row_m, "c1", "c2", True)
row_terminals(row_c + follower, "c2", "c3", False)


# resistor column and spines between the rows and the column

members = {name: {t[0] for t in terminals} for name, terminals in channels.items()}
members["c0"] |= {net for resistor in RESISTORS for net in resistor[3:]}
spine_nets = set()
for name in members:
    for other in members:
        if other != name:
            spine_nets |= members[name] & members[other]
spine_nets |= set(PINS_TOP + PINS_BOTTOM) | {"vdd", "vss", "su", "gate", "zero", "vb_dbl"}

SPINE_GAP = 0.5
SPINE_WIDTH = {"vmid": 2.0, "vdd": 1.0, "vss": 1.0}
STUB = {net: 2.0 if net == "vmid" else 0.6 for net in PINS_TOP}
regular = ["vss", "vdd", "su", "zero", "gate"]
regular += sorted(spine_nets - set(regular) - set(PINS_TOP))
order = []
pins = list(PINS_TOP)
for index, net in enumerate(regular):
    order.append(net)
    if index % 3 == 2 and pins:
        order.append(pins.pop(0))
order += pins
spine_x = {}
x = ROWS_RIGHT + 2.0
last_pin = None
for net in order:
    width = SPINE_WIDTH.get(net, 0.3)
    x += width / 2
    # output stubs at least 2 um apart, edge to edge
    if net in STUB and last_pin is not None:
        x = max(x, spine_x[last_pin] + STUB[last_pin] / 2 + 2.1 + STUB[net] / 2)
    if net in STUB:
        last_pin = net
    spine_x[net] = x
    x += width / 2 + SPINE_GAP
SPINES_RIGHT = x + 1.0

resistor_x = []
x = SPINES_RIGHT + 1.0
for index, (name, width, length, bottom, top_net) in enumerate(RESISTORS):
    resistor_x.append(x)
    channels["c0"].append((bottom, x + width / 2, "Metal1", ("rbottom", index)))
    if top_net != "vdd":
        channels["c0"].append((top_net, x + width / 2, "Metal4", ("rtop", index)))
    x += width + RES_PITCH
WIDTH = snap(x - RES_PITCH + 1.5)


# lanes: one track a net a channel, packed from the left edge; vss in c0 is the rail itself

def pack(name):
    spans = {}
    for net, x, _, _ in channels[name]:
        if name == "c0" and net == "vss":
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in spine_nets:
            low, high = spans[net]
            spans[net] = (min(low, spine_x[net]), max(high, spine_x[net]))
    lanes = []
    # nets that reach the resistor column take the lowest lanes, so that the long resistors stand low
    for net in sorted(spans, key=lambda n: (spans[n][1] < SPINES_RIGHT, spans[n][0])):
        low, high = spans[net]
        for lane in lanes:
            if all(high + 0.8 < other_low or low - 0.8 > other_high for _, other_low, other_high in lane):
                lane.append((net, low, high))
                break
        else:
            lanes.append([(net, low, high)])
    return lanes


def place_lanes(lanes, bottom):
    ys = {}
    y = bottom
    for lane in lanes:
        width = max(WIDE.get(net, LANE) for net, _, _ in lane)
        y += width / 2
        for net, low, high in lane:
            ys[net] = (y, low, high, WIDE.get(net, LANE))
        y += width / 2 + LANE_GAP
    return ys, y


RAIL_TOP = 1.6
lanes = {name: pack(name) for name in channels}
lane_y = {}
lane_y["c0"], y = place_lanes(lanes["c0"], RAIL_TOP + 0.6)
Y_N = y + 0.6
top_n = Y_N + max(i.height for i in row_n) + 0.75
lane_y["c1"], y = place_lanes(lanes["c1"], top_n + 0.4)
Y_M = y + 1.2
top_m = Y_M + max(i.height for i in row_m) + 0.2
lane_y["c2"], y = place_lanes(lanes["c2"], top_m + 0.5)
Y_C = y + 0.6
top_c = Y_C + max(i.height for i in row_c + follower) + 0.75
lane_y["c3"], y = place_lanes(lanes["c3"], top_c + 0.4)

# resistors stand as low as the lanes under them allow
resistor_y = []
for (name, width, length, bottom, top_net), x0 in zip(RESISTORS, resistor_x):
    under = [y + lane_width / 2 for y, low, high, lane_width in lane_y["c0"].values()
             if low - 0.6 < x0 + width and high + 0.6 > x0]
    resistor_y.append(snap(max(under + [RAIL_TOP]) + 1.1))
resistor_top = max(y0 + length + 0.61 for (_, _, length, _, _), y0 in zip(RESISTORS, resistor_y))
BAR_LOW = max(y + 0.4, resistor_top + 0.3)
BAR_HIGH = BAR_LOW + 1.6
HEIGHT = snap(BAR_HIGH + 0.4)


# devices

def draw_mos(island, y0, flipped):
    finger, l = island.finger, island.l
    cell = pcell(layout, island.kind, w=um(island.w), l=um(l), ng=str(island.ng))
    place(top, cell, island.x, y0)
    left, right = island.gate_span()
    middle = (left + right) / 2
    strap = (y0 - 0.48, y0 - 0.18) if flipped else (y0 + finger + 0.18, y0 + finger + 0.48)
    pad = (strap[0] + strap[1]) / 2
    box(top, "GatPoly", left, strap[0], right, strap[1])
    stack(top, middle, pad, "GatPoly", "Metal1")
    if flipped:
        box(top, "Metal1", middle - 0.2, pad - 0.13, middle + 0.2, pad + 0.08)
    else:
        box(top, "Metal1", middle - 0.2, pad - 0.13, middle + 0.2, pad + 0.13)
    if island.dummy:
        # the middle strip runs into the gate pad, so the dummy is shorted to its rail
        if flipped:
            box(top, "Metal1", middle - 0.08, pad, middle + 0.08, y0)
        else:
            box(top, "Metal1", middle - 0.08, y0 + finger, middle + 0.08, pad)
    elif island.diode:
        drain = island.x + 0.15 + island.pitch
        box(top, "Metal1", min(middle, drain) - 0.08, pad - 0.13, max(middle, drain) + 0.08, pad + 0.13)
        box(top, "Metal1", drain - 0.08, y0 + finger, drain + 0.08, pad)


def draw_row(islands, y0, flipped):
    for island in islands:
        if island.kind in ("nmos", "pmos"):
            draw_mos(island, y0, flipped)
        else:
            place(top, pcell(layout, island.kind, w="1u", l=um(island.height)), island.x, y0)


draw_row(row_n, Y_N, False)
draw_row(row_m, Y_M, True)
draw_row(row_c + follower, Y_C, False)

# wells and p implant over the pmos rows
well_right = max(i.x + i.width for i in row_m + row_c) + 0.31
box(top, "NWell", ROWS_X - 0.31, Y_M - 0.31, well_right, Y_C + max(i.height for i in row_c) + 0.31)
follower_right = follower[-1].x + 1.24
box(top, "NWell", follower[0].x - 0.31, Y_C - 0.31, follower_right, Y_C + follower[0].height + 0.31)


def implant(islands, y0):
    group = []
    for island in islands + [None]:
        if island is not None and island.kind == "pmos":
            group.append(island)
            continue
        if group:
            box(top, "pSD", group[0].x - 0.18, y0 - 0.3, group[-1].x + group[-1].width + 0.18,
                y0 + max(i.height for i in group) + 0.3)
            group = []


implant(row_m, Y_M)
implant(row_c, Y_C)
implant(follower, Y_C)


for (name, width, length, bottom, top_net), x0, y0 in zip(RESISTORS, resistor_x, resistor_y):
    place(top, pcell(layout, "rppd", w=um(width), l=um(length), b="0"), x0, y0)


# channel wiring: every terminal runs straight to its lane

def terminal_end(kind, island):
    if kind == "bottom":
        base = Y_N if island in row_n else Y_C
        return base + 0.3 if island.kind in ("ntap1", "ptap1") else base
    if kind == "top":
        return Y_M + island.height - 0.25
    if kind == "gate":
        if island in row_m:
            return Y_M - 0.33
        base = Y_N if island in row_n else Y_C
        return base + island.finger + 0.33
    if kind == "rbottom":
        return resistor_y[island] - 0.28
    return resistor_y[island] + RESISTORS[island][2] + 0.28


for name, terminals in channels.items():
    for net, x, layer, (kind, island) in terminals:
        start = terminal_end(kind, island)
        if name == "c0" and net == "vss":
            target = RAIL_TOP / 2
        else:
            target = lane_y[name][net][0]
        if layer == "Metal1":
            width = 0.16 if kind == "bottom" else 0.3
            box(top, "Metal1", x - width / 2, min(start, target), x + width / 2, max(start, target))
            if not (name == "c0" and net == "vss"):
                stack(top, x, target, "Metal1", "Metal3")
        else:
            if kind in ("top", "gate", "rtop"):
                stack(top, x, start, "Metal1", "Metal4")
            box(top, "Metal4", x - 0.15, min(start, target), x + 0.15, max(start, target))
            if name == "c0" and net == "vss":
                stack(top, x, target, "Metal1", "Metal4")
            else:
                stack(top, x, target, "Metal3", "Metal4")

for name in channels:
    for net, (y, low, high, width) in lane_y[name].items():
        box(top, "Metal3", low - 0.15, y - width / 2, high + 0.15, y + width / 2)

# resistor heads that belong to vdd rise straight into the bar
for (name, width, length, bottom, top_net), x0, y0 in zip(RESISTORS, resistor_x, resistor_y):
    if top_net == "vdd":
        box(top, "Metal1", x0 + width / 2 - 0.15, y0 + length + 0.2, x0 + width / 2 + 0.15, BAR_LOW + 0.1)


# rails

box(top, "Metal1", 0, 0, WIDTH, RAIL_TOP)
ptaps(top, 1.0, WIDTH - 1.0, RAIL_TOP / 2, step=4)
box(top, "Metal1", 0, BAR_LOW, WIDTH, BAR_HIGH)


# spines

spine_span = {}
for name in channels:
    for net, (y, _, _, _) in lane_y[name].items():
        if net in spine_nets:
            low, high = spine_span.get(net, (y, y))
            spine_span[net] = (min(low, y), max(high, y))


def reach(net, y):
    low, high = spine_span.get(net, (y, y))
    spine_span[net] = (min(low, y), max(high, y))


BAR_MIDDLE = (BAR_LOW + BAR_HIGH) / 2
reach("vss", RAIL_TOP / 2)
reach("vdd", BAR_MIDDLE)
for net in PINS_TOP:
    reach(net, BAR_MIDDLE)
reach("pd", 0.8)

# capacitors sit over the rows next to the spines; plates reach the spines inside row bands
CAPS = [  # name, side, top net, bottom net, band centre
    ("xc5", 13, "vb_dbl", "vss", (Y_M + top_m) / 2),
    ("xcsu", 6.5, "vdd", "su", (Y_C + top_c) / 2),
    ("xcmiller", 7.5, "gate", "zero", (Y_N + top_n) / 2),
]
for name, side, top_net, bottom_net, centre in CAPS:
    x0 = ROWS_RIGHT + 1.0 - side - 0.6
    y0 = centre - side / 2
    place(top, pcell(layout, "cmim", w=um(side), l=um(side)), x0, y0)
    top_y = centre + 1.6
    bottom_y = centre - 1.9
    box(top, "TopMetal1", x0 + side / 2, top_y - 0.82, spine_x[top_net] + 0.82, top_y + 0.82)
    stack(top, spine_x[top_net], top_y, "Metal2", "TopMetal1")
    box(top, "Metal5", x0 + side, bottom_y - 0.5, spine_x[bottom_net] + 0.5, bottom_y + 0.5)
    stack(top, spine_x[bottom_net], bottom_y, "Metal2", "Metal5")
    reach(top_net, top_y)
    reach(bottom_net, bottom_y)

for net, (low, high) in spine_span.items():
    width = SPINE_WIDTH.get(net, 0.3)
    x = spine_x[net]
    box(top, "Metal2", x - width / 2, low - 0.3, x + width / 2, high + 0.3)
for name in channels:
    for net, (y, _, _, width) in lane_y[name].items():
        if net in spine_nets:
            if net == "vmid":
                grid(top, spine_x[net], y, "Metal2", "Metal3", 1.8)
            else:
                stack(top, spine_x[net], y, "Metal2", "Metal3")

for net, y in (("vss", RAIL_TOP / 2), ("vdd", BAR_MIDDLE)):
    for offset in (-0.25, 0.25):
        stack(top, spine_x[net] + offset, y - 0.3, "Metal1", "Metal2")
        stack(top, spine_x[net] + offset, y + 0.3, "Metal1", "Metal2")


# pins

for net in PINS_TOP:
    x = spine_x[net]
    width = 2.0 if net == "vmid" else 0.6
    if net == "vmid":
        grid(top, x, BAR_MIDDLE, "Metal2", "Metal4", 1.8)
    else:
        stack(top, x, BAR_MIDDLE, "Metal2", "Metal4")
    box(top, "Metal4", x - width / 2, BAR_MIDDLE - width / 2, x + width / 2, HEIGHT)
    label(top, net, "Metal4", x, HEIGHT - 0.1)
x = spine_x["pd"]
stack(top, x, 0.8, "Metal2", "Metal4")
box(top, "Metal4", x - 0.3, 0, x + 0.3, 1.1)
label(top, "pd", "Metal4", x, 0.1)

# supply access from above, clear of every capacitor
for x in (1.0, ROWS_RIGHT / 2):
    for y in (RAIL_TOP / 2, BAR_MIDDLE):
        stack(top, x, y, "Metal1", "Metal5")
        box(top, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
label(top, "vdd", "Metal1", 0.5, BAR_MIDDLE)
label(top, "vss", "Metal1", 0.5, RAIL_TOP / 2)


if __name__ == "__main__":
    bounds = top.dbbox()
    if bounds.left < 0 or bounds.bottom < 0 or bounds.right > WIDTH + 1e-6 or bounds.top > HEIGHT + 1e-6:
        raise SystemExit(f"bias spills out of its outline: {bounds}")
    if WIDTH > 130 or HEIGHT > 70:
        raise SystemExit(f"bias is {WIDTH} by {HEIGHT} um")
    save(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
