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
GROUP_PITCH = 1.8
SUPPLY = {"vdd": 1.0, "vss": 1.0}  # track widths; their trunks are twice as wide

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(cell, name, x0, y0, x1, y1):
    """As many vias as fit in a box, 0.05 in from its edges and 0.31 apart."""
    columns, rows = max(1, int((x1 - x0 - 0.1 + 0.31) / 0.5)), max(1, int((y1 - y0 - 0.1 + 0.31) / 0.5))
    for column in range(columns):
        for row in range(rows):
            x = (x0 + x1) / 2 + (column - (columns - 1) / 2) * 0.5
            y = (y0 + y1) / 2 + (row - (rows - 1) / 2) * 0.5
            square(cell, name, snap(x), snap(y), VIA)


def shapes_of(cell, name):
    boxes = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        if not iterator.shape().is_text():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


def snap(value):
    return round(value / 0.005) * 0.005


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


KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def transistor(part, x0, model, d, g, s, w, l, ng, turned=False):
    """One MOS PCell at x0 in the part, with pads on its strips and a contacted gate bar."""
    device = layout.create_cell(KINDS[model], "SG13_dev", {"w": f"{um(w):g}u", "l": f"{um(l):g}u", "ng": str(ng)})
    part.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x0, 0))))
    width = um(w) / ng
    bars = [box for box in shapes_of(device, "m1") if abs(box.height() - width) < 1e-3]
    strips = sorted({round(box.center().x + x0, 3) for box in bars})
    fingers = sorted({(round(box.left + x0, 3), round(box.right + x0, 3)) for box in shapes_of(device, "poly")})
    assert len(strips) == ng + 1 and len(fingers) == ng, part.cell.name

    # source and drain strips alternate, reached at their top ends, or drains at the bottom ends once turned
    for index, x in enumerate(strips):
        y = width - 0.145 if index % 2 == 0 or not turned else 0.145
        rect(part.cell, "m1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
        part.pin(s if index % 2 == 0 else d, x, y, "up")

    # gate fingers joined by a poly bar below the channel, contacted at its middle
    for left, right in fingers:
        rect(part.cell, "poly", left, -0.18, right, -0.32)
    middle = snap((fingers[0][0] + fingers[-1][1]) / 2)
    left, right = min(fingers[0][0], middle - 0.15), max(fingers[-1][1], middle + 0.15)
    rect(part.cell, "poly", left, -0.32, right, -0.62)
    square(part.cell, "cont", middle, -0.47, 0.16)
    square(part.cell, "m1", middle, -0.47, 0.36)
    part.pin(g, middle, -0.47, "down")
    if KINDS[model].startswith("pmos"):
        rect(part.cell, "psd", strips[0] - 0.33, -0.8, strips[-1] + 0.33, 0)
    return device.dbbox().moved(db.DVector(x0, 0)), strips


def mos(name, model, d, g, s, b, w, l, ng=1, turned=False):
    return mos_group(name, [(model, d, g, s, b, w, l, ng)], turned)


def mos_group(name, devices, turned=False):
    """MOS side by side; p-channel ones share one well and one tap at the right."""
    part = Part(name)
    x, boxes = 0.0, []
    for model, d, g, s, b, w, l, ng in devices:
        box, strips = transistor(part, x, model, d, g, s, w, l, ng, turned)
        boxes.append(box)
        x = snap(strips[-1] + 0.95)  # 1.1 um between strips of neighbours, their implants apart
    box = boxes[0]
    for other in boxes[1:]:
        box = box + other
    model, b = devices[0][0], devices[0][4]
    assert all(device[0] == model and device[4] == b for device in devices), name
    kind = KINDS[model]
    if kind.startswith("pmos"):
        # well tap beside the last strip, inside one well with the devices
        tap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        x = strips[-1] + 0.08 + 0.7
        part.cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(x, 0))))
        part.pin(b, x + 0.5, 0.5, "up")
        well = db.DBox(box.left, -1.0, x + 1.7, max(box.top, 1.7))
        rect(part.cell, "nwell", well.left, well.bottom, well.right, well.top)
        if kind.endswith("HV"):
            rect(part.cell, "tgo", well.left, well.bottom, well.right, well.top)
    elif kind.endswith("HV"):
        rect(part.cell, "tgo", box.left, -1.1, box.right, box.top)
    if turned:
        d, g, s = devices[0][1:4]
        return turn(part, {s: "down", d: "up", g: "down"})
    return part


def turn(part, ways):
    """The part rotated a quarter turn, its pins going the ways given by net."""
    turned = Part(part.cell.name + "_turned")
    turned.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(1, False, 0, 0)))
    for net, x, y, way, metal in part.pins:
        turned.pin(net, -y, x, ways[net], metal)
    return turned


def npn(name, c, b, e):
    """The kit's drawn npn13G2 (Nx=1): collector on top, base below, emitter on Metal2."""
    part = Part(name)
    part.cell.insert(db.DCellInstArray(npn_cell.cell_index(), db.DTrans()))
    part.pin(c, 0, 1.13, "up")
    part.pin(b, 0, -1.14, "down")
    rect(part.cell, "m2", 0.9, -0.4, 1.75, 0.4)
    part.pin(e, 1.45, 0, "down", "m2")
    return part


def npn_column(name, c, b, e, count):
    """Parallel npn13G2 stacked upright: collectors joined on the left in Metal1, bases on the right,
    emitters by a Metal2 bar."""
    part = Part(name)
    step = 7.11  # implant boxes abut
    for index in range(count):
        y = index * step
        part.cell.insert(db.DCellInstArray(npn_cell.cell_index(), db.DTrans(db.DVector(0, y))))
        rect(part.cell, "m1", -2.35, y + 1.01, -0.9, y + 1.25)
        rect(part.cell, "m1", 0.9, y - 1.26, 2.55, y - 1.02)
        rect(part.cell, "m2", 0.9, y - 0.4, 1.75, y + 0.4)
    top = (count - 1) * step
    rect(part.cell, "m1", -2.35, 1.01, -2.05, top + 1.25)
    rect(part.cell, "m1", 2.25, -1.26, 2.55, top - 1.02)
    rect(part.cell, "m2", 1.3, -0.4, 1.6, top + 0.4)
    square(part.cell, "m1", -2.2, top + 1.13, 0.3)
    square(part.cell, "m1", 2.4, -1.14, 0.3)
    part.pin(c, -2.2, top + 1.13, "up")
    part.pin(b, 2.4, -1.14, "down")
    part.pin(e, 1.45, 0, "down", "m2")
    return part


def resistor(name, model, top, bottom, w, l, turned=False):
    assert model in ("rppd", "rhigh"), name
    part = Part(name)
    device = pcell(part, model, w=f"{um(w):g}u", l=f"{um(l):g}u")
    bars = sorted(shapes_of(device, "m1"), key=lambda box: box.bottom)
    if turned:
        # bars upright: the bottom one reached at its low end, the top one at its high end
        part.pin(bottom, bars[0].left + 0.2, bars[0].center().y, "down")
        part.pin(top, bars[-1].right - 0.2, bars[-1].center().y, "up")
        return turn(part, {bottom: "down", top: "up"})
    part.pin(bottom, bars[0].center().x, bars[0].center().y, "down")
    part.pin(top, bars[-1].center().x, bars[-1].center().y, "up")
    return part


def stack(cell, x, y):
    """Vias from Metal2 up to Metal5 at one point."""
    for metal in ("m2", "m3", "m4"):
        square(cell, metal, x, y, 0.5)
    for via in ("v2", "v3", "v4"):
        square(cell, via, x, y, VIA)


def mim(name, top, bottom, w):
    side = snap(um(w))  # 2.602u and 5.204u are drawn on the 5 nm grid, within 0.2% of their area
    part = Part(name)
    pcell(part, "cmim", w=f"{side:g}u", l=f"{side:g}u")
    middle = snap(side / 2)

    # bottom plate: a Metal5 tab below the plate, down to Metal2
    rect(part.cell, "m5", middle - 0.3, -0.6, middle + 0.3, -1.4)
    stack(part.cell, middle, -1.1)
    part.pin(bottom, middle, -1.1, "down", "m2")

    # top plate: a TopMetal1 tab over a separate Metal5 pad above the plate
    y = side + 1.16
    rect(part.cell, "tm1", middle - 0.82, 0.29, middle + 0.82, y + 0.63)
    square(part.cell, "tv1", middle, y, 0.42)
    square(part.cell, "m5", middle, y, 0.62)
    stack(part.cell, middle, y)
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
    """Rows of parts, with a channel of Metal3 tracks below and above every row, and Metal4 trunks on the left.
    Every terminal reaches its net's track in the next channel by a Metal2 strip."""

    def __init__(self, top):
        self.top = top
        self.rows = []

    def row(self, placed):
        """placed: (part, x) pairs, x being the left edge of the part's box."""
        self.rows.append(placed)

    def entries(self):
        rows = []
        for placed in self.rows:
            entries = []
            for part, x in placed:
                box = part.box()
                if part.flipped:
                    box = db.DBox(box.left, -box.top, box.right, -box.bottom)
                pins = part.pins
                if part.flipped:
                    pins = [(net, px, -py, {"up": "down", "down": "up"}[way], metal) for net, px, py, way, metal in pins]
                entries.append([part, snap(x - box.left), box, pins])
            rows.append(entries)
        return rows

    def plan(self, rows, matched, guard, gap):
        count = len(rows) + 1
        lower = [[] for _ in range(count)]
        upper = [[] for _ in range(count)]
        reach = {}
        for index, entries in enumerate(rows):
            for part, dx, box, pins in entries:
                for net, px, py, way, metal in pins:
                    side = lower[index + 1] if way == "up" else upper[index]
                    if net not in side:
                        side.append(net)
                    xs = reach.setdefault((index + 1 if way == "up" else index, net), [])
                    xs.append(px + dx)

        def order(nets):
            return sorted(nets, key=lambda net: (net not in matched, matched.index(net) if net in matched else 0, net))

        def guarded(nets):
            # matched nets get a guard track on each side, so every one has the same neighbours
            if not guard or not any(net in matched for net in nets):
                return nets
            plain = [net for net in nets if net not in matched]
            return plain + [item for net in nets if net in matched for item in (None, net)] + [None]

        tracks, guards, groups, bases, lanes = {}, {}, {}, [], {}
        heights = [max((box.height() for _, _, box, _ in entries), default=0) for entries in rows]
        y = 0.0
        for channel in range(count):
            shared = [net for net in lower[channel] if net in upper[channel]]
            below = order([net for net in lower[channel] if net not in shared])
            above = order([net for net in upper[channel] if net not in shared])
            plain = order([net for net in shared if net not in matched])
            group = guarded(order([net for net in shared if net in matched]))

            # matched nets whose taps lie apart share one track, each in its own stretch of it
            spans = sorted((min(reach[(channel, net)]), max(reach[(channel, net)])) for net in group if net)
            lane = len(spans) > 1 and all(after[0] - before[1] > 3.0 for before, after in zip(spans, spans[1:]))
            if lane:
                ends = [None] if guard else []
                group = ends + [tuple(net for net in group if net)] + ends
            y += gap
            for net in below + plain:
                width = SUPPLY.get(net, STRIP)
                tracks[(channel, net)] = y + width / 2
                y += PITCH - STRIP + width
            if group:
                # matched tracks sit wider apart, to keep their coupling low
                y += GROUP_PITCH - PITCH
                groups[channel] = (y + STRIP / 2, y + STRIP / 2 + GROUP_PITCH * (len(group) - 1))
                for net in group:
                    if net is None:
                        guards.setdefault(channel, []).append(y + STRIP / 2)
                    else:
                        for one in net if lane else [net]:
                            tracks[(channel, one)] = y + STRIP / 2
                            lanes[(channel, one)] = lane
                    y += GROUP_PITCH
            for net in above:
                width = SUPPLY.get(net, STRIP)
                tracks[(channel, net)] = y + width / 2
                y += PITCH - STRIP + width
            y += gap - (PITCH - STRIP)
            if channel < len(rows):
                y = snap(y)
                bases.append(y)
                y += heights[channel]

        strips = []
        for index, entries in enumerate(rows):
            for number, (part, dx, box, pins) in enumerate(entries):
                dy = bases[index] - box.bottom
                for net, px, py, way, metal in pins:
                    x, y0 = px + dx, py + dy
                    channel = index + 1 if way == "up" else index
                    y1 = tracks[(channel, net)]
                    strips.append((net, x, y0, y1, y1, way, metal, channel, index, number))
        return tracks, guards, bases, strips, lanes

    def build(self, ports, matched=(), guard=None, gap=0.6):
        rows = self.entries()

        # a part whose strip comes too close to another strip is moved right, with the rest of its row
        for attempt in range(200):
            tracks, guards, bases, strips, lanes = self.plan(rows, matched, guard, gap)
            spans = [(s[0], s[1], min(s[2], s[4]) - STRIP / 2, max(s[2], s[4]) + STRIP / 2, s[8], s[9]) for s in strips]
            spans.sort(key=lambda span: span[1])
            clash = None
            for i, a in enumerate(spans):
                for b in spans[i + 1:]:
                    if b[1] - a[1] >= STRIP + 0.21 - 1e-6:
                        break
                    apart = a[0] == b[0] and b[1] - a[1] < 1e-6 or (a[4], a[5]) == (b[4], b[5])
                    if not apart and a[2] < b[3] + 0.21 and b[2] < a[3] + 0.21:
                        clash = (a, b)
                        break
                if clash:
                    break
            if not clash:
                break
            a, b = clash
            mover, other = (a, b) if (a[4], a[5]) > (b[4], b[5]) else (b, a)
            shift = snap(other[1] + STRIP + 0.26 - mover[1] + 0.005)
            for entry in rows[mover[4]][mover[5]:]:
                entry[1] += shift
        else:
            raise SystemExit("error: Metal2 strips still too close after 200 moves")

        # parts, vias and strips
        for index, entries in enumerate(rows):
            oxide = []
            for part, dx, box, pins in entries:
                place = db.DTrans(0, part.flipped, dx, bases[index] - box.bottom)
                self.top.insert(db.DCellInstArray(part.cell.cell_index(), place))
                thick = db.DBox()
                for shape in shapes_of(part.cell, "tgo"):
                    thick += shape.transformed(place)
                oxide.append(thick)
            for left, right in zip(oxide, oxide[1:]):
                if not left.empty() and not right.empty() and right.left - left.right < 0.86:
                    rect(self.top, "tgo", left.right, max(left.bottom, right.bottom), right.left, min(left.top, right.top))
        taps = {}
        for net, x, y0, y1, end, way, metal, channel, index, number in strips:
            if metal == "m1":
                square(self.top, "v1", x, y0, VIA)
            sign = 1 if way == "up" else -1
            rect(self.top, "m2", x - STRIP / 2, y0 - sign * 0.1, x + STRIP / 2, end + sign * STRIP / 2)
            square(self.top, "v2", x, y1, VIA)
            taps.setdefault((channel, net), []).append(x)

        # trunks for nets on more than one track and for every port
        spread = {}
        for channel, net in tracks:
            spread.setdefault(net, []).append(channel)

        # a matched net on two neighbouring channels rises in Metal4 over the row between them, at its
        # first tap, so every one has one riser of one length and no run out to the trunks
        risers = {}
        for net in matched:
            channels = sorted(spread.get(net, []))
            if len(channels) == 2 and channels[1] == channels[0] + 1:
                risers[net] = min(taps[(channels[0], net)])
        trunked = sorted(({net for net, channels in spread.items() if len(channels) > 1} | set(ports)) - set(risers))
        left = min(dx + box.left for entries in rows for _, dx, box, _ in entries)
        trunk_x, x = {}, left - 2.0
        for net in reversed(trunked):
            width = 2 * SUPPLY.get(net, STRIP / 2)
            trunk_x[net] = x - width / 2
            x -= width + PITCH - STRIP

        # matched tracks in one channel get one length, each from its own first tap
        extent = {}
        for (channel, net), xs in taps.items():
            low, high = min(xs), max(xs)
            if net in trunk_x:
                low = min(low, trunk_x[net])
            if net in risers:
                low, high = min(low, risers[net]), max(high, risers[net])
            extent[(channel, net)] = [low, high]
        for channel in range(len(rows) + 1):
            group = [extent[(channel, net)] for net in matched if (channel, net) in extent]
            if group:
                length = max(g[1] - g[0] for g in group)
                right = max(g[1] for g in group)
                for g in group:
                    g[0] = min(g[0], right - length)
                    g[1] = g[0] + length
            if any(lanes.get((channel, net)) for net in matched):
                stretches = sorted(group)
                assert all(after[0] - before[1] > 1.0 for before, after in zip(stretches, stretches[1:])), channel
        for (channel, net), (low, high) in extent.items():
            y, half = tracks[(channel, net)], SUPPLY.get(net, STRIP) / 2
            reach = 2 * half if net in trunk_x else half
            rect(self.top, "m3", low - reach, y - half, high + STRIP / 2, y + half)
        for channel, ys in guards.items():
            high = max(extent[(channel, net)][1] for net in matched if (channel, net) in extent)
            low = min([trunk_x[guard]] + [extent[(channel, net)][0] for net in matched if (channel, net) in extent])
            for y in ys:
                rect(self.top, "m3", low - STRIP / 2, y - STRIP / 2, high + STRIP / 2, y + STRIP / 2)

        # a riser runs on past its upper track until its net's strips and riser add up to as much
        # upright wire as those of every net with the same taps, so the order of the tracks leaves
        # the phases alike
        upright, taps_of = {}, {}
        for net in risers:
            mine = [strip for strip in strips if strip[0] == net]
            low, high = sorted(tracks[(channel, net)] for channel in spread[net])
            upright[net] = sum(abs(end - y0) for _, _, y0, _, end, *_ in mine) + high - low
            taps_of[net] = tuple(sorted((strip[7], strip[5]) for strip in mine))
        for net, x in risers.items():
            low, high = sorted(tracks[(channel, net)] for channel in spread[net])
            for y in (low, high):
                square(self.top, "v3", x, y, VIA)
            high += max(upright[other] for other in risers if taps_of[other] == taps_of[net]) - upright[net]
            rect(self.top, "m4", x - STRIP / 2, low - STRIP / 2, x + STRIP / 2, high + STRIP / 2)
            if net in ports:
                rect(self.top, "m4pin", x - STRIP / 2, low - STRIP / 2, x + STRIP / 2, high + STRIP / 2)
                self.top.shapes(layer["m4text"]).insert(db.DText(net, db.DTrans(db.DVector(x, (low + high) / 2))))

        span = {}
        for net in trunk_x:
            ys = [tracks[(channel, net)] for channel in spread[net]]
            span[net] = [min(ys), max(ys)]
        for channel, ys in guards.items():
            span[guard][0] = min([span[guard][0]] + ys)
            span[guard][1] = max([span[guard][1]] + ys)
            for y in ys:
                square(self.top, "v3", trunk_x[guard], y, VIA)
        for net, x in trunk_x.items():
            low, high = span[net]
            half = SUPPLY.get(net, STRIP / 2)
            for channel in spread[net]:
                y = tracks[(channel, net)]
                vias(self.top, "v3", x - half, y - SUPPLY.get(net, STRIP) / 2, x + half, y + SUPPLY.get(net, STRIP) / 2)
            bottom = low - half - (1.0 if net in ports else 0)
            rect(self.top, "m4", x - half, bottom, x + half, high + half)
            if net in ports:
                rect(self.top, "m4pin", x - half, bottom, x + half, bottom + 1.0)
                self.top.shapes(layer["m4text"]).insert(db.DText(net, db.DTrans(db.DVector(x, bottom + 0.5))))
        return tracks


MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "rhigh", "cap_cmim")


def read_netlist(path):
    devices = {}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        at = next(index for index, word in enumerate(words) if word in MODELS)
        params = dict(word.split("=") for word in words[at + 1:])
        devices[words[0]] = (words[1:at], words[at], params)
    return devices


TIE = ptap("tie")


class Ring:
    def __init__(self, path):
        self.devices = read_netlist(path)
        self.used = set()

    def take(self, name):
        assert name not in self.used, name
        self.used.add(name)
        return self.devices[name]

    def mos(self, name, flip=False, turned=False):
        (d, g, s, b), model, params = self.take(name)
        part = mos(name, model, d, g, s, b, params["w"], params["l"], int(params.get("ng", 1)), turned)
        return [part.flip() if flip else part]

    def npn(self, name, flip=False, column=1):
        (c, b, e, _), _, params = self.take(name)
        count = int(params.get("m", 1))
        parts = []
        while count:
            size = min(column, count)
            label = f"{name}_{len(parts)}"
            part = npn(label, c, b, e) if size == 1 else npn_column(label, c, b, e, size)
            parts.append(part.flip() if flip else part)
            count -= size
        return parts

    def pair(self, names, flip=False):
        """Split halves of one device, with the same nets, drawn as one upright column."""
        nets = [self.take(name)[0] for name in names]
        assert all(other == nets[0] for other in nets), names
        c, b, e, _ = nets[0]
        part = npn_column(names[0] + "_pair", c, b, e, len(names))
        return [part.flip() if flip else part]

    def group(self, names, flip=False):
        devices = []
        for name in names:
            (d, g, s, b), model, params = self.take(name)
            devices.append((model, d, g, s, b, params["w"], params["l"], int(params.get("ng", 1))))
        part = mos_group(names[0] + "_group", devices)
        return [part.flip() if flip else part]

    def resistor(self, name, up, turned=False):
        nets, model, params = self.take(name)
        down = nets[1] if nets[0] == up else nets[0]
        assert up in nets[:2], name
        return [resistor(f"{name}_{index}", model, up, down, params["w"], params["l"], turned)
                for index in range(int(params.get("m", 1)))]

    def cap(self, name, flip=False):
        (top, bottom), _, params = self.take(name)
        assert params["w"] == params["l"], name
        part = mim(name, top, bottom, params["w"])
        return [part.flip() if flip else part]


def pack(parts, x, tie_every=18.0, gap=0.6):
    """Places parts left to right from x, with a substrate tie ahead of each run of about tie_every."""
    placed = []
    since, previous = None, "thin"
    for part in parts:
        if since is None or since > tie_every:
            x += 0.3 if previous == "thick" else 0
            placed.append((TIE, x))
            x += TIE.box().width() + gap
            since, previous = 0.0, "thin"
        # thick oxide of neighbours is bridged where they sit closer than its spacing, so only a well
        # or a thin device beside thick oxide needs room
        well = any(shapes_of(part.cell, "nwell"))
        thick = any(shapes_of(part.cell, "tgo"))
        apart = 1.0 if well or previous == "well" else 0.3 if thick != (previous == "thick") else 0
        x += apart
        placed.append((part, x))
        x += part.box().width() + gap
        since += part.box().width() + gap + apart
        previous = "well" if well else "thick" if thick else "thin"
    return placed, x


def main(netlist, out):
    ring = Ring(netlist)
    top = layout.create_cell("ring")
    floor = Floor(top)
    # stages in the order 0 1 3 2: a phase's inputs then span at most five slices, and no more for any
    order = [0, 4, 1, 5, 3, 7, 2, 6]

    # level shifters, bank gate drivers, tail enable and tuning, in rows below the ring
    control = []
    for bit in ["en", "band0", "band1", "band2", "band3"]:
        names = [f"xmi_{bit}n", f"xmi_{bit}p"] + [f"xml_{bit}{side}" for side in "abcd"]
        control += [part for name in names for part in ring.mos(name)]
    for bit in range(4):
        names = [f"xmr{bit}n", f"xmd{bit}n", f"xmr{bit}p", f"xmd{bit}p"]
        control += [part for name in names for part in ring.mos(name)]
    control += ring.mos("xmen_pass") + ring.mos("xmen_off")
    tuning = ring.mos("xmtf") + ring.resistor("xrt1", "tfs") + ring.mos("xmten") + ring.mos("xmtc")
    tuning += ring.mos("xmtp") + ring.mos("xmtm") + ring.mos("xmtd")
    tuning += ring.npn("xqt0", column=3) + ring.resistor("xrt0", "et0") + ring.resistor("xrt0b", "et1")
    wide = ring.resistor("xrtp", "vtune", turned=True)

    # one slice per phase in the rows that touch the phase tracks; a stage's two slices sit side by side
    sliced = {name: {phase: [] for phase in order} for name in ("switches", "plates", "core", "inputs")}
    for phase in order:
        stage, side = phase % 4, "n" if phase < 4 else "p"
        for bit in (3, 2, 1, 0):
            sliced["switches"][phase] += ring.mos(f"xmb{bit}ph{phase}", turned=True)
        sliced["switches"][phase] += ring.group([f"xmu{bit}ph{phase}" for bit in (3, 2, 1, 0)])

        # the bank is split the same way on every node: four plates in one order
        for bit in (3, 2, 1, 0):
            sliced["plates"][phase] += ring.cap(f"xcb{bit}ph{phase}")

        # the latch devices of a stage sit together between its split pairs
        pair = ring.pair([f"xq{stage}m0{side}", f"xq{stage}m1{side}"], flip=True)
        latch = ring.npn(f"xq{stage}l{side}", flip=True)
        load = ring.mos(f"xmpph{phase}", flip=True)
        sliced["core"][phase] += pair + latch + load if side == "n" else load + latch + pair

        sliced["inputs"][phase] += ring.resistor(f"xrpph{phase}", f"lhph{phase}")
        for name in ring.devices:
            base = ring.devices[name][0][1]
            if name.startswith(("xqdc", "xqdo")) and not name.endswith("t") and base == f"ph{phase}":
                sliced["inputs"][phase] += ring.npn(name)

    # tail and dummy devices go in the slice of their phase where it has room, else beyond the slices,
    # so each stage's tail wiring is alike
    rows = ("inputs", "tails", "emitters")
    local = {name: {phase: [] for phase in order} for name in rows}
    for phase in order:
        stage, side = phase % 4, "n" if phase < 4 else "p"
        tail = "tm" if side == "n" else "tl"
        local["inputs"][phase] += ring.resistor(f"xr{stage}{tail}c", f"c{tail}{stage}")
        local["tails"][phase] += ring.resistor(f"xrhph{phase}", "vdd", turned=True)
        local["tails"][phase] += ring.npn(f"xq{stage}{tail}", flip=True, column=2)
        local["emitters"][phase] += ring.resistor(f"xr{stage}{tail}", "vss")
    for phase in order:
        for name in sorted(ring.devices):
            nets = ring.devices[name][0]
            if name.startswith("xqdc") and not name.endswith("t") and nets[1] == f"ph{phase}":
                tag = name[2:]
                local["inputs"][phase] += ring.resistor(f"xr{tag}tc", f"cdfc{tag[2:]}") + ring.cap(f"xc{tag}", flip=True)
                local["tails"][phase] += ring.npn(f"xq{tag}t", flip=True)
                local["emitters"][phase] += ring.resistor(f"xr{tag}t", "vss")
            if name.startswith("xqdo") and not name.endswith("t") and nets[1] == f"ph{phase}":
                stage, other = name[4], "n" if name.endswith("p") else "p"
                local["inputs"][phase] += ring.cap(f"xcdo{stage}{other}")
                local["tails"][phase] += ring.resistor(f"xrdo{stage}{other}", "vdd")
                if name.endswith("p"):
                    local["inputs"][phase] += ring.resistor(f"xrdo{stage}tc", f"cdeo{stage}")
                    local["tails"][phase] += ring.npn(f"xqdo{stage}t", flip=True, column=3)
                    local["emitters"][phase] += ring.resistor(f"xrdo{stage}t", "vss")
    missing = set(ring.devices) - ring.used
    assert not missing, sorted(missing)

    # slices get one width across the sliced rows
    x0 = 0.0
    widths = {phase: max(pack(sliced[name][phase], 0)[1] for name in sliced) for phase in order}
    extra = {name: [] for name in rows}
    for name in rows:
        sliced.setdefault(name, {phase: [] for phase in order})
        for phase in order:
            for part in local[name][phase]:
                if pack(sliced[name][phase] + [part], 0)[1] <= widths[phase]:
                    sliced[name][phase].append(part)
                else:
                    extra[name].append(part)
    placed = {}
    width = 0.0
    for name in sliced:
        x, placed[name] = x0, []
        for phase in order:
            placed[name] += pack(sliced[name][phase], x)[0]
            x += widths[phase]
        if extra.get(name):
            placed[name] += pack(extra[name], x)[0]
            x = pack(extra[name], x)[1]
        width = max(width, x)

    def rows_of(parts):
        packed, current = [], []
        for part in parts:
            if current and pack(current + [part], x0)[1] > x0 + width:
                packed.append(pack(current, x0)[0])
                current = []
            current.append(part)
        return packed + [pack(current, x0)[0]]

    for row in rows_of(wide) + rows_of(control) + rows_of(tuning):
        floor.row(row)
    for name in sliced:
        floor.row(placed[name])

    phases = [f"ph{phase}" for phase in range(8)]
    ports = ["vdd", "vdd_logic", "vss", "vbn", "vctrl", "band0", "band1", "band2", "band3", "en"] + phases
    floor.build(ports, matched=phases, guard="vss")
    for cell in layout.top_cells():
        if cell.name != "ring":
            layout.prune_cell(cell.cell_index(), -1)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)


if __name__ == "__main__":
    main(*sys.argv[1:3])
