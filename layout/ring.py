import os
import re
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[0:0] = [kit + "/libs.tech/klayout/python", kit + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m4pin": (50, 2), "m4text": (50, 25),
}
VIA = 0.19
STRIP = 0.3
PITCH = 0.6

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes_of(cell, name):
    boxes = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        if not iterator.shape().is_text():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


def um(value):
    return float(re.sub("u$", "", value))


class Part:
    """A device in its own cell, with the metal points where its terminals are reached."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.flipped = False

    def pin(self, net, x, y, way, metal="m1"):
        self.pins.append((net, x, y, way, metal))

    def flip(self):
        self.flipped = True
        return self

    def box(self):
        return self.cell.dbbox()


def pcell(part, name, **params):
    device = layout.create_cell(name, "SG13_dev", params)
    part.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    return device


def mos(name, model, d, g, s, b, w, l, ng=1):
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
    part = Part(name)
    device = pcell(part, kind, w=f"{um(w):g}u", l=f"{um(l):g}u", ng=str(ng))
    width = um(w) / ng
    strips = sorted({round(box.center().x, 3) for box in shapes_of(device, "m1") if abs(box.height() - width) < 1e-3})
    fingers = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes_of(device, "poly")})
    assert len(strips) == ng + 1 and len(fingers) == ng, name

    # source and drain strips alternate, reached at their top ends
    for index, x in enumerate(strips):
        y = width - 0.145
        square(part.cell, "m1", x, y, 0.29)
        part.pin(s if index % 2 == 0 else d, x, y, "up")

    # gate fingers joined by a poly bar below the channel, contacted at its middle
    for left, right in fingers:
        rect(part.cell, "poly", left, -0.18, right, -0.32)
    middle = (fingers[0][0] + fingers[-1][1]) / 2
    left, right = min(fingers[0][0], middle - 0.15), max(fingers[-1][1], middle + 0.15)
    rect(part.cell, "poly", left, -0.32, right, -0.62)
    square(part.cell, "cont", middle, -0.47, 0.16)
    square(part.cell, "m1", middle, -0.47, 0.36)
    part.pin(g, middle, -0.47, "down")

    box = device.dbbox()
    if kind.startswith("pmos"):
        # well tap beside the last strip, inside one well with the device
        tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        x = strips[-1] + 0.08 + 0.7
        part.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x, 0))))
        part.pin(b, x + 0.5, 0.5, "up")
        well = db.DBox(box.left, -1.0, x + 1.7, max(box.top, 1.7))
        rect(part.cell, "nwell", well.left, well.bottom, well.right, well.top)
        rect(part.cell, "psd", strips[0] - 0.33, -0.8, strips[-1] + 0.33, 0)
        if kind.endswith("HV"):
            rect(part.cell, "tgo", well.left, well.bottom, well.right, well.top)
    elif kind.endswith("HV"):
        rect(part.cell, "tgo", box.left, -1.1, box.right, box.top)
    return part


def npn(name, c, b, e):
    """The kit's drawn npn13G2 (Nx=1): collector on top, base below, emitter on Metal2."""
    part = Part(name)
    part.cell.insert(db.DCellInstArray(npn_cell.cell_index(), db.DTrans()))
    part.pin(c, 0, 1.13, "up")
    part.pin(b, 0, -1.14, "down")
    rect(part.cell, "m2", 0.9, -0.4, 1.75, 0.4)
    part.pin(e, 1.45, 0, "down", "m2")
    return part


def resistor(name, model, top, bottom, w, l, turned=False):
    kind = {"rppd": "rppd", "rhigh": "rhigh"}[model]
    part = Part(name)
    device = pcell(part, kind, w=f"{um(w):g}u", l=f"{um(l):g}u")
    if turned:
        part.cell.clear_insts()
        part.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(1, False, 0, 0)))
        bars = sorted((box for box in shapes_of(part.cell, "m1")), key=lambda box: box.left)
        part.pin(bottom, bars[0].center().x, bars[0].center().y, "up")
        part.pin(top, bars[-1].center().x, bars[-1].center().y, "up")
        return part
    bars = sorted(shapes_of(device, "m1"), key=lambda box: box.bottom)
    part.pin(bottom, bars[0].center().x, bars[0].center().y, "down")
    part.pin(top, bars[-1].center().x, bars[-1].center().y, "up")
    return part


def stack(cell, x, y, top):
    """Vias from Metal2 up to Metal5 at one point."""
    for metal in ("m2", "m3", "m4"):
        square(cell, metal, x, y, 0.5)
    for via in ("v2", "v3", "v4"):
        square(cell, via, x, y, VIA)


def mim(name, top, bottom, w):
    side = um(w)
    part = Part(name)
    pcell(part, "cmim", w=f"{side:g}u", l=f"{side:g}u")
    middle = side / 2

    # bottom plate: a Metal5 tab below the plate, down to Metal2
    rect(part.cell, "m5", middle - 0.3, -0.6, middle + 0.3, -1.4)
    stack(part.cell, middle, -1.1, "m5")
    part.pin(bottom, middle, -1.1, "down", "m2")

    # top plate: a TopMetal1 tab over a separate Metal5 pad above the plate
    y = side + 1.16
    rect(part.cell, "tm1", middle - 0.82, 0.29, middle + 0.82, y + 0.63)
    square(part.cell, "tv1", middle, y, 0.42)
    square(part.cell, "m5", middle, y, 0.62)
    stack(part.cell, middle, y, "m5")
    part.pin(top, middle, y, "up", "m2")
    return part


def ptap(name, net="vss", way="down"):
    part = Part(name)
    pcell(part, "ptap1")
    part.pin(net, 0.39, 0.39, way)
    return part


def load_npn():
    source = db.Layout()
    source.read(kit + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    target = layout.create_cell("npn13G2")
    target.copy_tree(source.cell("npn13G2"))
    return target


npn_cell = load_npn()


class Floor:
    """Rows of parts, with a channel of Metal3 tracks below and above every row, and Metal4 trunks on the left."""

    def __init__(self, top):
        self.top = top
        self.rows = []

    def row(self, placed):
        """placed: (part, x) pairs, x being the left edge of the part's box."""
        self.rows.append(placed)

    def build(self, ports, matched=(), gap=0.6):
        rows = []
        for placed in self.rows:
            entries = []
            for part, x in placed:
                box = part.box()
                if part.flipped:
                    box = db.DBox(box.left, -box.top, box.right, -box.bottom)
                pins = [(net, px, -py if part.flipped else py, {"up": "down", "down": "up"}[way] if part.flipped else way, metal)
                        for net, px, py, way, metal in part.pins]
                entries.append((part, x - box.left, box, pins))
            rows.append(entries)

        # nets of every channel: up pins of the row below, down pins of the row above
        count = len(rows) + 1
        lower = [[] for _ in range(count)]
        upper = [[] for _ in range(count)]
        for index, entries in enumerate(rows):
            for part, dx, box, pins in entries:
                for net, px, py, way, metal in pins:
                    side = lower[index + 1] if way == "up" else upper[index]
                    if net not in side:
                        side.append(net)

        def order(nets):
            return sorted(nets, key=lambda net: (net not in matched, matched.index(net) if net in matched else 0, net))

        tracks = {}
        y = 0.0
        heights = [max((box.height() for _, _, box, _ in entries), default=0) for entries in rows]
        bases = []
        for channel in range(count):
            shared = [net for net in lower[channel] if net in upper[channel]]
            stacked = order([n for n in lower[channel] if n not in shared]) + order(shared) + order([n for n in upper[channel] if n not in shared])
            y += gap
            for net in stacked:
                tracks[(channel, net)] = y + STRIP / 2
                y += PITCH
            y += gap - (PITCH - STRIP)
            if channel < len(rows):
                bases.append(y)
                y += heights[channel]

        # parts, vias and strips
        taps = {}
        strips = []
        for index, entries in enumerate(rows):
            for part, dx, box, pins in entries:
                dy = bases[index] - box.bottom
                self.top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(0, part.flipped, dx, dy)))
                for net, px, py, way, metal in pins:
                    x, y0 = px + dx, py + dy
                    channel = index + 1 if way == "up" else index
                    y1 = tracks[(channel, net)]
                    if metal == "m1":
                        square(self.top, "v1", x, y0, VIA)
                    sign = 1 if way == "up" else -1
                    rect(self.top, "m2", x - STRIP / 2, y0 - sign * 0.1, x + STRIP / 2, y1 + sign * STRIP / 2)
                    square(self.top, "v2", x, y1, VIA)
                    strips.append((net, x, min(y0, y1) - STRIP / 2, max(y0, y1) + STRIP / 2))
                    taps.setdefault((channel, net), []).append(x)
        clashes = [(a[0], b[0], round(a[1], 3)) for i, a in enumerate(strips) for b in strips[i + 1:]
                   if a[0] != b[0] and abs(a[1] - b[1]) < STRIP + 0.21 - 1e-6 and a[2] < b[3] + 0.21 and b[2] < a[3] + 0.21]
        if clashes:
            raise SystemExit(f"error: Metal2 strips too close: {clashes[:10]}")

        # trunks for nets on more than one track and for every port
        spread = {}
        for channel, net in tracks:
            spread.setdefault(net, []).append(channel)
        trunked = sorted({net for net, channels in spread.items() if len(channels) > 1} | set(ports),
                         key=lambda net: (net not in matched, matched.index(net) if net in matched else 0, net))
        left = min(dx + box.left for entries in rows for _, dx, box, _ in entries)
        trunk_x = {net: left - 2.0 - PITCH * (len(trunked) - number) for number, net in enumerate(trunked)}

        # matched nets share one extent, so their tracks and trunks have equal lengths
        extent = {}
        for (channel, net), xs in taps.items():
            low, high = min(xs), max(xs)
            if net in trunk_x:
                low = min(low, trunk_x[net])
            extent[(channel, net)] = [low, high]
        for channel in range(count):
            group = [extent[(channel, net)] for net in matched if (channel, net) in extent]
            if group:
                low, high = min(g[0] for g in group), max(g[1] for g in group)
                for g in group:
                    g[0], g[1] = low, high
        for (channel, net), (low, high) in extent.items():
            y = tracks[(channel, net)]
            rect(self.top, "m3", low - STRIP / 2, y - STRIP / 2, high + STRIP / 2, y + STRIP / 2)

        span = {}
        for net, x in trunk_x.items():
            ys = [tracks[(channel, net)] for channel in spread[net]]
            span[net] = [min(ys), max(ys)]
        group = [span[net] for net in matched if net in span]
        if group:
            low, high = min(g[0] for g in group), max(g[1] for g in group)
            for g in group:
                g[0], g[1] = low, high
        for net, x in trunk_x.items():
            low, high = span[net]
            for channel in spread[net]:
                square(self.top, "v3", x, tracks[(channel, net)], VIA)
            bottom = low - STRIP / 2 - (1.0 if net in ports else 0)
            rect(self.top, "m4", x - STRIP / 2, bottom, x + STRIP / 2, high + STRIP / 2)
            if net in ports:
                rect(self.top, "m4pin", x - STRIP / 2, bottom, x + STRIP / 2, bottom + 1.0)
                self.top.shapes(layer["m4text"]).insert(db.DText(net, db.DTrans(db.DVector(x, bottom + 0.5))))
        return tracks
