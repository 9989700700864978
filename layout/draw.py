import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
if db.Library.library_by_name("SG13_dev") is None:
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def um(value):
    return f"{value:.3f}u"


def snap(value):
    return round(value / 0.005) * 0.005


_pcells = {}


def pcell(layout, name, **params):
    """One kit PCell per layout and parameter set."""
    key = (id(layout), name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise SystemExit(f"SG13_dev could not draw {name} {params}")
        _pcells[key] = cell
    return _pcells[key]


def place(cell, child, x, y, mirror=False, angle=0):
    x, y = snap(x), snap(y)
    trans = db.DTrans(angle // 90, mirror, db.DVector(x, y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    shapes = cell.shapes(cell.layout().layer(*LAYERS[layer]))
    shapes.insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight wire between two points, horizontal or vertical."""
    half = width / 2
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    if y0 == y1:
        box(cell, layer, x0 - half, y0 - half, x1 + half, y0 + half)
    else:
        box(cell, layer, x0 - half, y0 - half, x0 + half, y1 + half)


def via(cell, x, y, bottom, top_layer):
    stack = pcell(cell.layout(), "via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=1, vn_rows=1,
                  vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
    place(cell, stack, x, y)
    # the stack's inner pads fall below the minimum metal area, so each gets a 0.4 um square
    if bottom in METALS:
        for layer in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            if layer in ("Metal2", "Metal3", "Metal4"):
                box(cell, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(cell, name, layer, x, y):
    """A port: text on the metal's label datatype, over a drawn shape of its net."""
    number, _ = LAYERS[layer]
    cell.shapes(cell.layout().layer(number, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def ptaps(cell, x0, x1, y, step=15):
    tap = pcell(cell.layout(), "ptap1", w="1u", l="1u")
    x = x0
    while x <= x1 - 1:
        place(cell, tap, x, y - 0.5)
        x += step


def capacitor(cell, size, x, y):
    """cap_cmim with its lower left MIM corner at x, y; returns the MIM box."""
    width, length = size
    place(cell, pcell(cell.layout(), "cmim", w=um(width), l=um(length)), x, y)
    return x, y, x + width, y + length


def bottom_tab(cell, mim, side, lower):
    """Metal5 tab out of the bottom plate with a via stack down to lower; returns the via point."""
    x0, y0, x1, y1 = mim
    xc = (x0 + x1) / 2
    yc = (y0 + y1) / 2
    if side == "south":
        box(cell, "Metal5", xc - 0.5, y0 - 2.0, xc + 0.5, y0)
        point = (xc, y0 - 1.6)
    elif side == "north":
        box(cell, "Metal5", xc - 0.5, y1, xc + 0.5, y1 + 2.0)
        point = (xc, y1 + 1.6)
    elif side == "east":
        box(cell, "Metal5", x1, yc - 0.5, x1 + 2.0, yc + 0.5)
        point = (x1 + 1.6, yc)
    else:
        box(cell, "Metal5", x0 - 2.0, yc - 0.5, x0, yc + 0.5)
        point = (x0 - 1.6, yc)
    via(cell, *point, lower, "Metal5")
    return point


def resistor(cell, size, x, y):
    """rppd standing at x, y; returns the centres of its lower and upper contacts."""
    width, length = size
    place(cell, pcell(cell.layout(), "rppd", w=um(width), l=um(length), b="0"), x, y)
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


def units(size, letters):
    """Unit letters for a device of size's fingers, two fingers a unit."""
    return letters * (size["ng"] // 2 * len(set(letters)) // len(letters))


# track moves over a dummy inside a rotated row: segment ends, segment starts and jumper layer
MOVES = {"Metal2": ((-0.1, 0.45, 1.0), (0.15, 0.7, 1.25), "Metal3"),
         "Metal3": ((-0.32, 0.19, 0.7), (-0.11, 0.4, 0.91), "Metal4")}


class Row:
    """NMOS units of two fingers in a row, sources shared between neighbours.

    pattern names each unit's device by a letter (D for a shorted dummy); gates and drains map a
    letter to its net. Gate lines (Metal3) lie above the active area, drain bars (Metal2) across
    it, and the source bar (Metal1) below it. With rotate, the dummies inside the row split it
    into three sections, and the three gate lines and the three drain bars each move down one
    place at every section, the lowest jumping to the top, so that every net is the middle track
    over one third of the row and every pair of nets is adjacent over two thirds.
    """

    def __init__(self, layout, name, pattern, size, gates, drains, rotate=False):
        finger = size["w"] / size["ng"]
        length = size["l"]
        unit = pcell(layout, "nmos", w=um(2 * finger), l=um(length), ng="2")
        self.cell = layout.create_cell(name)
        self.pitch = 2 * (length + 0.38)
        self.width = len(pattern) * self.pitch + 0.3
        right = self.width + 0.6
        gate_nets = list(dict.fromkeys(gates.values()))
        drain_nets = list(dict.fromkeys(drains.values()))
        self.cuts = [i * self.pitch for i, device in enumerate(pattern) if rotate and device == "D" and 0 < i < len(pattern) - 1]
        line_ys = [round(finger + 1.2 + 0.6 * p, 3) for p in range(len(gate_nets))]
        if rotate:
            bar_ys = [round((finger - 1.4) / 2 + 0.15 + 0.55 * p, 3) for p in range(3)]
        else:
            bar_ys = [round(finger * (p + 1) / (len(drain_nets) + 1), 3) for p in range(len(drain_nets))]
        self.gates = [{net: line_ys[(gate_nets.index(net) - s) % len(gate_nets)] for net in gate_nets} for s in range(len(self.cuts) + 1)]
        self.drains = [{net: bar_ys[(drain_nets.index(net) - s) % len(drain_nets)] for net in drain_nets} for s in range(len(self.cuts) + 1)]
        self.gate_y, self.drain_y = self.gates[0], self.drains[0]
        self.top = line_ys[-1] + 0.15
        box(self.cell, "Metal1", 0.07, -0.9, right, -0.6)
        self.draw_tracks("Metal3", line_ys, 0, right, 0.3)
        self.draw_tracks("Metal2", bar_ys, 0.3, right, 0.3 if rotate else 0.2)
        strap = (finger + 0.18, finger + 0.48)
        for index, device in enumerate(pattern):
            x = index * self.pitch
            drain = x + length + 0.53
            place(self.cell, unit, x, 0)
            for source in (x + 0.15, x + self.pitch + 0.15):
                box(self.cell, "Metal1", source - 0.08, -0.9, source + 0.08, 0.1)
            if device == "D":
                box(self.cell, "GatPoly", x + 0.34, -0.48, x + 0.72 + 2 * length, -0.18)
                via(self.cell, drain, -0.33, "GatPoly", "Metal1")
                box(self.cell, "Metal1", drain - 0.08, -0.9, drain + 0.08, 0.1)
                continue
            box(self.cell, "GatPoly", x + 0.34, strap[0], x + 0.72 + 2 * length, strap[1])
            riser = x + 0.34 + length / 2
            line = self.gate_at(gates[device], x)
            via(self.cell, riser, finger + 0.33, "GatPoly", "Metal1")
            via(self.cell, riser, finger + 0.33, "Metal1", "Metal2")
            box(self.cell, "Metal1", riser - 0.15, finger + 0.18, riser + 0.15, finger + 0.48)
            wire(self.cell, "Metal2", riser, finger + 0.33, riser, line, 0.2)
            via(self.cell, riser, line, "Metal2", "Metal3")
            via(self.cell, drain, self.drain_at(drains[device], x), "Metal1", "Metal2")

    def section(self, x):
        return sum(cut < x for cut in self.cuts)

    def gate_at(self, net, x):
        return self.gates[self.section(x)][net]

    def drain_at(self, net, x):
        return self.drains[self.section(x)][net]

    def draw_tracks(self, layer, ys, begin, right, width):
        """Parallel tracks across the row, with the moves over each dummy inside it (0.13 um units)."""
        starts = [begin] * len(ys)
        for cut in self.cuts:
            ends, offsets, jumper = MOVES[layer]
            for p, y in enumerate(ys):
                box(self.cell, layer, starts[p], y - 0.15, cut + ends[p], y + 0.15)
            starts = [cut + offset for offset in offsets]
            box(self.cell, layer, starts[0], ys[0] - 0.15, cut + ends[1], ys[1] + 0.15)
            box(self.cell, layer, starts[1], ys[1] - 0.15, cut + ends[2], ys[2] + 0.15)
            low, high = cut + ends[0] - 0.145, starts[2] + 0.15
            via(self.cell, low, ys[0], layer, jumper)
            box(self.cell, jumper, low - 0.15, ys[0] - 0.1, low + 0.15, ys[2] + 0.15)
            box(self.cell, jumper, low - 0.15, ys[2] - 0.15, high + 0.15, ys[2] + 0.15)
            via(self.cell, high, ys[2], layer, jumper)
        for p, y in enumerate(ys):
            box(self.cell, layer, starts[p], y - width / 2, right, y + width / 2)

    def height(self):
        return self.top


def labels(cell):
    """Every port text of a cell, as name: (layer name, x, y) in um."""
    layout = cell.layout()
    found = {}
    for name, (number, _) in LAYERS.items():
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                found[text.string] = (name, text.x, text.y)
    return found


def load(layout, path, name):
    """Copies cell name, with its hierarchy, from a GDS file into layout."""
    source = db.Layout()
    source.read(path)
    if not source.has_cell(name):
        raise SystemExit(f"{path} holds no cell {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
