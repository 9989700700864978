import sys

from draw import Row, bottom_tab, box, capacitor, label, new_layout, place, ptaps, resistor, save, units, via, wire

# device sizes in um, copied from the schematic cells; transistors are drawn as units of two fingers
RING = dict(w=24, l=0.13, ng=12)
RING_TAIL = dict(w=200, l=0.5, ng=20)
RING_BYPASS = (40, 40)
RING_COUPLE = (8, 8)
RING_BIAS = (0.5, 10)
RING_FIXED = (2.165, 2.165)
PAIR = dict(w=108, l=0.13, ng=12)
DOUBLER_TAIL = dict(w=300, l=0.25, ng=30)
CASCODE = dict(w=48, l=0.13, ng=12)
DOUBLER_BYPASS = (27, 38)
DOUBLER_COUPLE = (20, 20)
DOUBLER_BIAS = (0.5, 3.8)
TRIM_UNITS = [(3.445, 3.445), (3.52, 3.52), (3.59, 3.595), (3.665, 3.665), (3.73, 3.735), (3.805, 3.815), (3.875, 3.885)]
TRIM_SWITCHES = [dict(w=w, l=0.13, ng=8) for w in (29.52, 30.8, 31.92, 33.2, 34.48, 35.84, 37.12)]
TRIM_HOLDS = [(0.5, length) for length in (44.1, 42.4, 40.9, 39.4, 38, 36.6, 35.5)]

layout = new_layout()
top = layout.create_cell("ilitra_core")


# one stage: trim bank and fixed capacitor below the band, doubler above it
stage = layout.create_cell("stage")
STAGE_WIDTH = 58.0
BAND_LOW = 50.0
BAND_PITCH = 6.0
BAND_HIGH = BAND_LOW + 6.0 + 6 * BAND_PITCH
STRIP_X = 20.5
TH_Y = [11.0 + 0.6 * j for j in range(7)]
TRIM_TAB_Y = 16.4
TOP_BAR_Y = 23.5
VMID_Y = TRIM_TAB_Y + max(length for _, length in TRIM_HOLDS) + 2.0

# bank
box(stage, "Metal1", 0, 0, STAGE_WIDTH, 1.2)
ptaps(stage, 2.0, STAGE_WIDTH, 0.6, step=6)
for j, (unit, switch, hold) in enumerate(zip(TRIM_UNITS, TRIM_SWITCHES, TRIM_HOLDS)):
    x = 1.0 + 6.0 * j
    net = f"th{j + 1}"
    row = Row(layout, f"switch{j + 1}", units(switch, "A"), switch, {"A": net}, {"A": "d"})
    place(stage, row.cell, x, 3.0)
    for source in (x + 0.15, x + row.pitch + 0.15):
        box(stage, "Metal1", source - 0.08, 1.0, source + 0.08, 2.2)
    riser = x + 0.405
    wire(stage, "Metal2", riser, 3.0 + row.gate_y[net], riser, TH_Y[j], 0.2)
    via(stage, riser, TH_Y[j], "Metal2", "Metal3")
    column = x + row.width + 0.4
    wire(stage, "Metal2", column, 3.0 + row.drain_y["d"], column, TRIM_TAB_Y, 0.3)
    mim = capacitor(stage, unit, x, TRIM_TAB_Y + 1.6)
    tab = bottom_tab(stage, mim, "south", "Metal2")
    low, high = resistor(stage, hold, x + 4.6, TRIM_TAB_Y + 0.28)
    via(stage, *low, "Metal1", "Metal2")
    wire(stage, "Metal2", tab[0], TRIM_TAB_Y, low[0], TRIM_TAB_Y, 0.3)
    via(stage, *high, "Metal1", "Metal3")
    wire(stage, "Metal3", high[0], high[1], high[0], VMID_Y, 0.3)
    middle = (mim[0] + mim[2]) / 2
    box(stage, "TopMetal1", middle - 0.9, (mim[1] + mim[3]) / 2, middle + 0.9, TOP_BAR_Y)
for y in TH_Y:
    box(stage, "Metal3", 0, y - 0.15, STAGE_WIDTH, y + 0.15)
box(stage, "Metal3", 0, VMID_Y - 0.3, STAGE_WIDTH, VMID_Y + 0.3)
box(stage, "TopMetal1", 1.0, TOP_BAR_Y, 51.0, TOP_BAR_Y + 2.0)

# fixed tank capacitor
fixed = capacitor(stage, RING_FIXED, 44.0, 4.0)
tab = bottom_tab(stage, fixed, "south", "Metal1")
box(stage, "Metal1", tab[0] - 0.5, 1.0, tab[0] + 0.5, tab[1])
middle = (fixed[0] + fixed[2]) / 2
# the strap covers the whole top plate, which the PCell draws under the TopMetal1 minimum width
box(stage, "TopMetal1", middle - 0.82, fixed[1] + 0.23, middle + 0.82, TOP_BAR_Y)

# doubler rows, mirrored so that their gate lines face the band
cascode = Row(layout, "cascode", units(CASCODE, "A"), CASCODE, {"A": "vdd"}, {"A": "out"})
pair = Row(layout, "pair", "D" + units(PAIR, "ABBA") + "D", PAIR, {"A": "gatep", "B": "gaten"}, {"A": "pd", "B": "pd"})
tail = Row(layout, "doubler_tail", units(DOUBLER_TAIL, "A"), DOUBLER_TAIL, {"A": "vtail_dbl"}, {"A": "ps"})
ROWS_X = 2.0
x_cascode = STRIP_X - 3.0 - cascode.width
y_cascode = BAND_HIGH + 2.0 + cascode.height()
y_pair = y_cascode + 2.5 + pair.height()
y_tail = y_pair + 2.5 + tail.height()
VSS_TOP = y_tail + 1.5
place(stage, cascode.cell, x_cascode, y_cascode, mirror=True)
place(stage, pair.cell, ROWS_X, y_pair, mirror=True)
place(stage, tail.cell, ROWS_X, y_tail, mirror=True)

# vss rails with ties below the cascode and above the tail
box(stage, "Metal1", 0, BAND_HIGH + 0.2, STAGE_WIDTH, BAND_HIGH + 1.4)
ptaps(stage, 2.0, STAGE_WIDTH, BAND_HIGH + 0.8, step=6)
box(stage, "Metal1", 0, y_tail + 0.6, STAGE_WIDTH, VSS_TOP + 0.6)
ptaps(stage, 2.0, STAGE_WIDTH, VSS_TOP, step=6)

# gate lines of the cascode (vdd) and the tail run across the stage
vdd_y = y_cascode - cascode.gate_y["vdd"]
box(stage, "Metal3", 0, vdd_y - 0.3, STAGE_WIDTH, vdd_y + 0.3)
vtail_y = y_tail - tail.gate_y["vtail_dbl"]
box(stage, "Metal3", 0, vtail_y - 0.15, STAGE_WIDTH, vtail_y + 0.15)

# out to the node strip, which runs down through the band to the bank
out_y = y_cascode - cascode.drain_y["out"]
box(stage, "Metal2", x_cascode + cascode.width, out_y - 0.12, STRIP_X - 0.3, out_y + 0.12)
via(stage, STRIP_X - 0.3, out_y, "Metal2", "TopMetal1")
box(stage, "TopMetal1", STRIP_X - 1.0, TOP_BAR_Y, STRIP_X + 1.0, out_y + 0.82)

# pair drain to cascode source
pd_x = x_cascode + cascode.width + 0.3
pd_y = y_pair - pair.drain_y["pd"]
via(stage, pd_x, y_cascode + 0.75, "Metal1", "Metal2")
wire(stage, "Metal2", pd_x, y_cascode + 0.75, pd_x, pd_y, 0.3)
box(stage, "Metal2", ROWS_X + pair.width, pd_y - 0.12, pd_x, pd_y + 0.12)

# pair source to tail drain, on the left, and over the rail to the bypass
PS_X = 1.0
PS_Y = VSS_TOP + 2.5
ps_tail_y = y_tail - tail.drain_y["ps"]
box(stage, "Metal1", PS_X - 0.3, y_pair + 0.6, ROWS_X + 0.1, y_pair + 0.9)
via(stage, PS_X, y_pair + 0.75, "Metal1", "Metal2")
box(stage, "Metal2", PS_X - 0.15, ps_tail_y - 0.12, ROWS_X + 0.4, ps_tail_y + 0.12)
wire(stage, "Metal2", PS_X, y_pair + 0.75, PS_X, PS_Y, 0.3)
wire(stage, "Metal2", PS_X, PS_Y, STRIP_X - 1.0, PS_Y, 0.3)
via(stage, STRIP_X - 1.0, PS_Y, "Metal2", "TopMetal1")

# bypass, bottom plate to the lower rail
bypass = capacitor(stage, DOUBLER_BYPASS, 24.0, BAND_HIGH + 2.0)
tab = bottom_tab(stage, bypass, "south", "Metal1")
box(stage, "TopMetal1", STRIP_X - 1.82, PS_Y - 0.82, bypass[0] + 1.0, PS_Y + 0.82)

# coupling capacitors with their gate bias resistors
y_couple = max(bypass[3], VSS_TOP) + 3.6
VB_Y = y_couple + DOUBLER_COUPLE[1] + 2.5
couple_p = capacitor(stage, DOUBLER_COUPLE, 2.0, y_couple)
couple_n = capacitor(stage, DOUBLER_COUPLE, 27.0, y_couple)
tab_p = bottom_tab(stage, couple_p, "south", "Metal4")
tab_n = bottom_tab(stage, couple_n, "west", "Metal4")
for tab, x_bias, net in ((tab_p, couple_p[2] + 1.2, "gatep"), (tab_n, couple_n[2] + 1.2, "gaten")):
    low, high = resistor(stage, DOUBLER_BIAS, x_bias, y_couple - 1.6 + 0.28)
    via(stage, *low, "Metal1", "Metal4")
    wire(stage, "Metal4", tab[0], y_couple - 1.6, low[0], y_couple - 1.6, 0.4)
    via(stage, *high, "Metal1", "Metal3")
    wire(stage, "Metal3", high[0], high[1], high[0], VB_Y, 0.3)
    line_y = y_pair - pair.gate_y[net]
    wire(stage, "Metal4", tab[0], line_y, tab[0], tab[1], 0.4)
    via(stage, tab[0], line_y, "Metal3", "Metal4")
wire(stage, "Metal3", ROWS_X + pair.width, y_pair - pair.gate_y["gaten"], tab_n[0], y_pair - pair.gate_y["gaten"], 0.3)
box(stage, "Metal3", 0, VB_Y - 0.3, STAGE_WIDTH, VB_Y + 0.3)


# ring: tail and interdigitated row below the band, coupling capacitors and bypass above it
RING_X = -32.0
SPINE_X = RING_X - 13.0
ring = layout.create_cell("ring")
ring_tail = Row(layout, "ring_tail", units(RING_TAIL, "A"), RING_TAIL, {"A": "vtail_ring"}, {"A": "src"})
cycle = units(RING, "ABC")
third = len(cycle) // 3
ring_row = Row(layout, "ring_row", "D" + "D".join(cycle[i:i + third] for i in range(0, len(cycle), third)) + "D", RING,
               {"A": "g1", "B": "g2", "C": "g3"}, {"A": "n1", "B": "n2", "C": "n3"}, rotate=True)
Y_RING = 16.5
place(ring, ring_tail.cell, RING_X, 3.0)
place(ring, ring_row.cell, RING_X, Y_RING)
box(ring, "Metal1", RING_X, 1.0, RING_X + ring_tail.width, 2.4)
box(ring, "Metal1", SPINE_X - 1.0, 0, 0, 1.2)
ptaps(ring, SPINE_X + 2.0, 0, 0.6, step=6)

# node strips: n1 leaves the row on the left, n2 from its middle and n3 on the right
STRIPS = {"n1": RING_X - 1.6, "n2": RING_X + ring_row.width / 2, "n3": RING_X + ring_row.width + 2.5}
COUPLE_Y = BAND_HIGH + 3.0
VDD_RING_Y = 38.0
row_right = RING_X + ring_row.width + 0.6
for node, x0, x1 in (("n1", STRIPS["n1"], RING_X + 0.4), ("n3", row_right - 0.1, STRIPS["n3"])):
    y = Y_RING + ring_row.drain_at(node, x0 - RING_X)
    box(ring, "Metal2", x0, y - 0.15, x1, y + 0.15)
for node, feeds in (("n1", "g2"), ("n2", "g3"), ("n3", "g1")):
    x = STRIPS[node]
    via(ring, x, Y_RING + ring_row.drain_at(node, x - RING_X), "Metal2", "TopMetal1")
    box(ring, "TopMetal1", x - 1.0, Y_RING, x + 1.0, COUPLE_Y + 1.0)
    capacitor(ring, RING_COUPLE, x - RING_COUPLE[0] / 2, COUPLE_Y)
    drop = x - 2.5
    gate_y = Y_RING + ring_row.gate_at(feeds, drop - RING_X)
    box(ring, "Metal5", drop - 0.5, COUPLE_Y - 2.0, drop + 0.5, COUPLE_Y)
    via(ring, drop, COUPLE_Y - 1.6, "Metal4", "Metal5")
    wire(ring, "Metal4", drop, gate_y, drop, COUPLE_Y - 1.6, 0.4)
    via(ring, drop, gate_y, "Metal3", "Metal4")
    if drop > row_right:
        wire(ring, "Metal3", row_right, gate_y, drop, gate_y, 0.3)
    elif drop < RING_X:
        wire(ring, "Metal3", drop, gate_y, RING_X, gate_y, 0.3)
    low, high = resistor(ring, RING_BIAS, x - 4.5, 24.0)
    via(ring, *low, "Metal1", "Metal4")
    wire(ring, "Metal4", low[0], low[1], drop, low[1], 0.4)
    via(ring, *high, "Metal1", "Metal3")
    wire(ring, "Metal3", high[0], high[1], high[0], VDD_RING_Y, 0.3)

# shared source: row source bar, tail drain bar and the bypass top plate
src_x = RING_X - 1.2
src_y = Y_RING - 0.75
tail_drain = 3.0 + ring_tail.drain_y["src"]
box(ring, "Metal1", src_x - 0.3, src_y - 0.15, RING_X + 0.2, src_y + 0.15)
box(ring, "Metal2", src_x - 0.15, tail_drain - 0.1, RING_X + 0.4, tail_drain + 0.1)
via(ring, src_x, src_y, "Metal1", "Metal2")
wire(ring, "Metal2", src_x, tail_drain, src_x, src_y, 0.3)
ring_bypass = capacitor(ring, RING_BYPASS, RING_X - 10.0, COUPLE_Y + RING_COUPLE[1] + 5.0)
src_top = ring_bypass[1] - 2.5
# the riser keeps clear of the n1 strip and the g2 drop
src_riser = RING_X - 8.8
via(ring, src_x, tail_drain + 1.0, "Metal2", "Metal4")
wire(ring, "Metal4", src_x, tail_drain + 1.0, src_riser, tail_drain + 1.0, 0.6)
wire(ring, "Metal4", src_riser, tail_drain + 1.0, src_riser, src_top, 0.6)
via(ring, src_riser, src_top, "Metal4", "TopMetal1")
box(ring, "TopMetal1", src_riser - 0.9, src_top, src_riser + 0.9, ring_bypass[1] + 1.0)
RING_VSS_TOP = ring_bypass[3] + 3.4
tab = bottom_tab(ring, ring_bypass, "north", "Metal1")
box(ring, "Metal1", tab[0] - 0.5, tab[1], tab[0] + 0.5, RING_VSS_TOP)
box(ring, "Metal1", SPINE_X - 1.0, RING_VSS_TOP - 0.6, 0, RING_VSS_TOP + 0.6)

# vdd for the gate resistors from the cascode gate line
vdd_x = SPINE_X + 1.5
wire(ring, "Metal3", vdd_x, VDD_RING_Y, STRIPS["n3"] - 4.25, VDD_RING_Y, 0.6)
wire(ring, "Metal3", vdd_x, VDD_RING_Y, vdd_x, vdd_y, 0.6)
box(ring, "Metal3", vdd_x - 0.3, vdd_y - 0.3, 0, vdd_y + 0.3)

# vss: spine on the left joining every rail and the shields
box(ring, "Metal1", SPINE_X - 1.0, 0, SPINE_X + 1.0, RING_VSS_TOP + 0.6)
for y0, y1 in ((BAND_HIGH + 0.2, BAND_HIGH + 1.4), (y_tail + 0.6, VSS_TOP + 0.6)):
    box(ring, "Metal1", SPINE_X - 1.0, y0, 0, y1)

# band: three node buses between vss shields, of equal length, ending in the pins on the right
BAND = ["vss", "n1", "vss", "n2", "vss", "n3", "vss"]
band_y = {}
RIGHT = 3 * STAGE_WIDTH + 4.0
for i, net in enumerate(BAND):
    y = BAND_LOW + 3.0 + BAND_PITCH * i
    box(top, "TopMetal2", SPINE_X - 1.0, y - 1.0, RIGHT, y + 1.0)
    if net == "vss":
        via(top, SPINE_X, y, "Metal1", "TopMetal2")
    else:
        band_y[net] = y
        label(top, net, "TopMetal2", RIGHT - 1.0, y)

# assembly
place(top, ring, 0, 0)
for k, node in enumerate(("n1", "n2", "n3")):
    place(top, stage, STAGE_WIDTH * k, 0)
    via(top, STAGE_WIDTH * k + STRIP_X, band_y[node], "TopMetal1", "TopMetal2")
    via(top, STRIPS[node], band_y[node], "TopMetal1", "TopMetal2")
    for side, mim in (("p", couple_p), ("n", couple_n)):
        label(top, f"ref{120 * k}_{side}", "TopMetal1", STAGE_WIDTH * k + (mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2)
for j, y in enumerate(TH_Y):
    label(top, f"th{j + 1}", "Metal3", 0.5, y)
label(top, "vmid", "Metal3", 0.5, VMID_Y)
label(top, "vb_dbl", "Metal3", 0.5, VB_Y)
label(top, "vtail_dbl", "Metal3", 0.5, vtail_y)
label(top, "vtail_ring", "Metal3", RING_X + 1.0, 3.0 + ring_tail.gate_y["vtail_ring"])
label(top, "vdd", "Metal3", 0.5, vdd_y)
label(top, "vss", "Metal1", 0.5, 0.6)


if __name__ == "__main__":
    save(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilitra_core.gds")
