import sys

import klayout.db as db

from draw import box, capacitor, label, labels, load, new_layout, place, save, via, wire

GDS = "build/gds"
DECAP = (58.0, 58.0)
DUTY_LOAD = (1.3, 1.3)

# the drawn core: its band of vss shields and node buses (TopMetal2) runs from x = -46 to 178,
# its Metal3 lines end at x = 174, and Metal4 is free from there to its edge
BAND = ["vss", "n1", "vss", "n2", "vss", "n3", "vss"]
BAND_Y = [53.0 + 6.0 * i for i in range(len(BAND))]
BAND_END = 178.0
LINES_END = 174.0
CORE_LEFT = -46.0
CORE_TOP = 158.4

layout = new_layout()
top = layout.create_cell("ilitra")
core = load(layout, f"{GDS}/ilitra_core.gds", "ilitra_core")
buffer = load(layout, f"{GDS}/cml_buffer.gds", "cml_buffer")
bias = load(layout, f"{GDS}/bias.gds", "bias")
decoder = load(layout, f"{GDS}/trim_decoder.gds", "trim_decoder")


class Block:
    """A placed cell with its ports in the macro's coordinates."""

    def __init__(self, cell, x, y, angle=0):
        place(top, cell, x, y, angle=angle)
        trans = db.DTrans(angle // 90, False, db.DVector(x, y))
        self.box = cell.dbbox().transformed(trans)
        self.pins = {}
        for name, (layer, px, py) in labels(cell).items():
            point = trans * db.DPoint(px, py)
            self.pins[name] = (layer, point.x, point.y)

    def __getitem__(self, name):
        return self.pins[name]


def size(cell):
    bounds = cell.dbbox()
    if bounds.left != 0 or bounds.bottom != 0:
        raise SystemExit(f"{cell.name} does not start at 0, 0: {bounds}")
    return bounds.width(), bounds.height()


# floorplan
# The tank pins are the left ends of the core's node buses, at the macro's left edge. The three
# buffers stand in a column at the right end of the band, turned so that their inputs face it, and
# the clock pairs run from their right-hand sides to the bottom edge through a channel. The bias
# and the decoder sit under the core with a channel of Metal5 tracks between.
bias_w, bias_h = size(bias)
decoder_w, decoder_h = size(decoder)
buffer_w, buffer_h = size(buffer)
CHANNEL = [-2.0 - 1.6 * i for i in range(5)]
BLOCKS_TOP = CHANNEL[-1] - 2.1
TAP_X = 182.0
COLUMN_X = 186.0
COLUMN_Y = BAND_Y[3] - 1.5 * buffer_w
LEFT = CORE_LEFT

core_block = Block(core, 0, 0)
bias_block = Block(bias, CORE_LEFT + 2.0, BLOCKS_TOP - bias_h)
decoder_block = Block(decoder, 81.0, BLOCKS_TOP - decoder_h)
if bias_block.box.right + 3.0 > decoder_block.box.left:
    raise SystemExit(f"the bias ({bias_w:.1f} um) runs into the decoder")
buffers = [Block(buffer, COLUMN_X + buffer_h, COLUMN_Y + k * buffer_w, angle=90) for k in range(3)]
COLUMN_RIGHT = COLUMN_X + buffer_h

# clock channel: pair k leaves at its buffer's height, and the lower the pair, the further right
# it turns down, so that all six wires have one length and cross five others each
PAIR_STEP = buffer_w
CLOCK_X = COLUMN_RIGHT + 8.0
clock_right = CLOCK_X + 2 * PAIR_STEP + (buffers[0]["outp"][2] - buffers[0]["outn"][2])
DECAP_X = clock_right + 14.0
STRAPS_X = DECAP_X + DECAP[0] + 4.0
RIGHT = STRAPS_X + 16.0
BOTTOM = min(bias_block.box.bottom, decoder_block.box.bottom) - 16.0
TOP = CORE_TOP + 15.0

# supply straps: TopMetal2 across the bottom and the top, TopMetal1 down the right side
STRAP = 4.0
VSS_BOTTOM, VDD_BOTTOM = BOTTOM + 6.0, BOTTOM + 12.0
VDD_TOP, VSS_TOP = CORE_TOP + 4.5, CORE_TOP + 10.5
VDD_RIGHT, VSS_RIGHT = STRAPS_X + 4.0, STRAPS_X + 10.0
for y in (VSS_BOTTOM, VDD_BOTTOM, VDD_TOP, VSS_TOP):
    box(top, "TopMetal2", LEFT, y - STRAP / 2, RIGHT, y + STRAP / 2)
for x, ys in ((VDD_RIGHT, (VDD_BOTTOM, VDD_TOP)), (VSS_RIGHT, (VSS_BOTTOM, VSS_TOP))):
    box(top, "TopMetal1", x - STRAP / 2, BOTTOM + 2.0, x + STRAP / 2, TOP - 2.0)
    for y in ys:
        for dx in (-1.0, 1.0):
            via(top, x + dx, y, "TopMetal1", "TopMetal2")
label(top, "vdd", "TopMetal2", RIGHT - 0.5, VDD_BOTTOM)
label(top, "vss", "TopMetal2", RIGHT - 0.5, VSS_BOTTOM)


dropped = set()


def drop(x, y, layer, strap_y, width=2.0):
    """A TopMetal1 drop from a point on layer to a TopMetal2 strap."""
    if layer != "TopMetal1":
        via(top, x, y, layer, "TopMetal1")
    wire(top, "TopMetal1", x, y, x, strap_y, width)
    if (x, strap_y) not in dropped:
        via(top, x, strap_y, "TopMetal1", "TopMetal2")
        dropped.add((x, strap_y))


# tank pins at the left ends of the node buses
for y, net in zip(BAND_Y, BAND):
    if net != "vss":
        label(top, net, "TopMetal2", LEFT + 0.5, y)

# ring node taps: n1 down and n3 up along the column's left side, n2 straight in along its bus,
# starting further back on the band so that all three are of one length
SLOTS = [("n1", "clk0"), ("n2", "clk240"), ("n3", "clk120")]
N2_BACK = 40.0
for block, (node, clock) in zip(buffers, SLOTS):
    _, x_in, y_in = block["in"]
    y_bus = BAND_Y[BAND.index(node)]
    x_via = TAP_X - N2_BACK if node == "n2" else TAP_X
    if node != "n2":
        box(top, "TopMetal2", BAND_END - 1.0, y_bus - 1.0, x_via + 1.0, y_bus + 1.0)
        wire(top, "TopMetal1", x_via, y_bus, x_via, y_in, 2.0)
    via(top, x_via, y_bus, "TopMetal1", "TopMetal2")
    wire(top, "TopMetal1", x_via, y_in, x_in, y_in, 2.0)

def duty_load(x_out, y_out):
    """The duty-cycle load MIM under a clock wire, between the column and the channel."""
    mim = capacitor(top, DUTY_LOAD, x_out + 3.4, y_out - 4.4)
    middle = (mim[0] + mim[2]) / 2
    via(top, middle, y_out, "Metal5", "TopMetal1")
    # the strap covers the whole top plate, which the PCell draws under the TopMetal1 minimum width
    box(top, "TopMetal1", middle - 0.82, mim[1] - 0.2, middle + 0.82, y_out + 0.82)
    via(top, x_out + 1.9, mim[1] - 1.2, "Metal1", "Metal5")
    box(top, "Metal5", x_out + 1.6, mim[1] - 1.6, mim[2] + 0.6, mim[1] + 0.2)
    box(top, "Metal1", x_out - 0.6, mim[1] - 1.45, x_out + 2.2, mim[1] - 0.95)


# clock pairs
# Below the lowest pair, each wire runs on Metal5 for as long as its pair's run along Metal5 falls
# short of the lowest pair's, so that every wire has the same length on each layer.
SPLIT_Y = COLUMN_Y + 8.0
for k, (block, (node, clock)) in enumerate(zip(buffers, SLOTS)):
    x_turn = CLOCK_X + (2 - k) * PAIR_STEP
    lower = SPLIT_Y - k * PAIR_STEP
    for side, offset in (("p", 0.0), ("n", buffers[0]["outp"][2] - buffers[0]["outn"][2])):
        _, x_out, y_out = block[f"out{side}"]
        x = x_turn + offset
        wire(top, "Metal4", x_out, y_out, x_out + 1.2, y_out, 1.0)
        via(top, x_out + 1.2, y_out, "Metal4", "Metal5")
        wire(top, "Metal5", x_out + 1.2, y_out, x, y_out, 1.0)
        duty_load(x_out, y_out)
        via(top, x, y_out, "Metal4", "Metal5")
        if k > 0:
            wire(top, "Metal4", x, SPLIT_Y, x, y_out, 1.0)
            via(top, x, SPLIT_Y, "Metal4", "Metal5")
            wire(top, "Metal5", x, lower, x, SPLIT_Y, 1.0)
            via(top, x, lower, "Metal4", "Metal5")
            wire(top, "Metal4", x, BOTTOM + 0.5, x, lower, 1.0)
        else:
            wire(top, "Metal4", x, BOTTOM + 0.5, x, y_out, 1.0)
        label(top, f"{clock}_{side}", "Metal4", x, BOTTOM + 0.5)

# buffer rails: the turned cells' rails join up the column and run down to the straps
for net, strap_y in (("vss", VSS_BOTTOM), ("vdd", VDD_BOTTOM)):
    layer, x, _ = buffers[0][net]
    wire(top, layer, x, COLUMN_Y + 0.5, x, strap_y + 3.0, 1.0)
    drop(x, strap_y + 2.5, layer, strap_y)

# references straight up from the coupling capacitors to the top edge
for k in range(3):
    for side in ("p", "n"):
        name = f"ref{120 * k}_{side}"
        _, x, y = core_block[name]
        box(top, "TopMetal1", x - 1.0, y, x + 1.0, TOP)
        label(top, name, "TopMetal1", x, TOP - 0.5)

# thermometer lines: Metal4 risers from the decoder's top edge onto the core's Metal3 lines
for j in range(7):
    name = f"th{j + 1}"
    _, x, y = decoder_block[name]
    _, _, line_y = core_block[name]
    wire(top, "Metal4", x, y, x, line_y, 0.4)
    via(top, x, line_y, "Metal3", "Metal4")
for bit in range(3):
    _, x, y = decoder_block[f"b{bit}"]
    wire(top, "Metal4", x, BOTTOM + 0.2, x, y, 0.4)
    label(top, f"trim{bit}", "Metal4", x, BOTTOM + 0.5)

# pd from the bottom edge
_, x, y = bias_block["pd"]
wire(top, "Metal4", x, BOTTOM + 0.2, x, y, 0.4)
label(top, "pd", "Metal4", x, BOTTOM + 0.5)


def channel(name, track, x_end, width=0.4):
    """A bias output up its stub into a channel track on Metal5 and along it; returns its end."""
    _, x, y = bias_block[name]
    y_track = CHANNEL[track]
    wire(top, "Metal4", x, y, x, y_track, width)
    via(top, x, y_track, "Metal4", "Metal5")
    wire(top, "Metal5", x, y_track, x_end, y_track, max(width, 0.6))
    return x_end, y_track


# bias lines up the core's right margin onto the ends of its Metal3 lines
RISERS = {"vmid": (175.4, 1.2), "vtail_dbl": (177.0, 0.6), "vb_dbl": (178.4, 0.6)}
for track, (name, (x_riser, width)) in enumerate(RISERS.items()):
    x, y = channel(name, track, x_riser, width)
    via(top, x, y, "Metal4", "Metal5")
    _, _, line_y = core_block[name]
    wire(top, "Metal4", x, y, x, line_y, width)
    wire(top, "Metal3", LINES_END - 0.5, line_y, x, line_y, 0.6)
    via(top, x, line_y, "Metal3", "Metal4")

# ring tail reference along the channel to the ring's tail row
_, x_line, line_y = core_block["vtail_ring"]
x, y = channel("vtail_ring", 3, x_line + 6.0)
via(top, x, y, "Metal4", "Metal5")
wire(top, "Metal4", x, y, x, line_y, 0.4)
via(top, x, line_y, "Metal3", "Metal4")

# buffer tail reference along the channel to the column's vb_tail bar
layer, bar_x, _ = buffers[0]["vb_tail"]
x, y = channel("vb_tail", 4, bar_x)
wire(top, layer, bar_x, y, bar_x, COLUMN_Y + 0.5, 0.6)
via(top, bar_x, y, layer, "Metal5")

# the core's vdd line up to the top strap
_, _, vdd_y = core_block["vdd"]
wire(top, "Metal3", LINES_END - 0.5, vdd_y, 179.9, vdd_y, 0.6)
via(top, 179.9, vdd_y, "Metal3", "Metal4")
wire(top, "Metal4", 179.9, vdd_y, 179.9, VDD_TOP, 0.6)
via(top, 179.9, VDD_TOP, "Metal4", "TopMetal2")

# the core's vss rail down to the bottom strap, between the bias and the decoder
_, _, rail_y = core_block["vss"]
x = (bias_block.box.right + decoder_block.box.left) / 2
drop(x, rail_y, "Metal1", VSS_BOTTOM)

# bias and decoder rails down to the bottom straps
drop(bias_block.box.left + 1.0, bias_block["vss"][2], "Metal5", VSS_BOTTOM)
drop(bias_block.box.left + 37.8, bias_block["vdd"][2], "Metal5", VDD_BOTTOM)
for k, (net, strap_y) in enumerate((("vss", VSS_BOTTOM), ("vdd", VDD_BOTTOM))):
    _, _, rail_y = decoder_block[net]
    x = decoder_block.box.right + 2.0 + 4.0 * k
    wire(top, "Metal1", decoder_block.box.right - 0.5, rail_y, x + 0.5, rail_y, 1.0)
    drop(x, rail_y, "Metal1", strap_y)

# decoupling: one MIM under the column, three beside the clock channel
for x, y in ((COLUMN_X, BOTTOM + 20.0), (DECAP_X, BOTTOM + 20.0), (DECAP_X, BOTTOM + 26.0 + DECAP[1]),
             (DECAP_X, BOTTOM + 32.0 + 2 * DECAP[1])):
    mim = capacitor(top, DECAP, x, y)
    middle = (mim[0] + mim[2]) / 2
    box(top, "TopMetal1", middle - 5.0, mim[1] + 4.0, middle + 5.0, mim[3] - 4.0)
    via(top, middle, mim[1] + 6.0, "TopMetal1", "TopMetal2")
    box(top, "TopMetal2", middle - 1.0, VDD_BOTTOM, middle + 1.0, mim[1] + 6.0)
    # the vss drop keeps TopMetal1's 1.64 um from the top plate
    box(top, "Metal5", mim[0] - 5.0, mim[1] + 1.0, mim[0] + 1.0, mim[1] + 5.0)
    drop(mim[0] - 3.5, mim[1] + 3.0, "Metal5", VSS_BOTTOM)


if __name__ == "__main__":
    save(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/ilitra.gds")
