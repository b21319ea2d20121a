import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from allpin import size as sizing_input, sizes as sizing, topology as connectivity  # noqa: E402

SIZES = Path("build/sizing/sizing.json")
INPUT = Path("design/negative_sensor/sizing.toml")
DEVICE_DIR = Path("build/devices")
GDS_DIR = Path("build/gds")

CORE = "negative_sensor_core"
TOP = "negative_sensor"
LINK = "d1_c_link"

# ROWS OF THE CORE, BOTTOM TO TOP
# RD ends the PMOS row, because the mirror's equal fingers fill the NMOS row.
PMOS_ROW = ["M2A", "M2B", "D1", "M7", "M3", "M6", "MRP", "RD"]
NMOS_ROW = ["M4", "M5", "ML0", "ML1", "ML2", "MS0", "MS1", "MS2"]
ISLAND_ROW = ["M1", "MB1", "MB2", "MR", "MRN", "MRC"]
SUPPLIES = ["PAD", "VSS", "VDDIO"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "hvi": (75, 20), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "met3.label": (70, 5), "met3.pin": (70, 16), "met4.label": (71, 5), "met4.pin": (71, 16),
    "met5.label": (72, 5), "met5.pin": (72, 16),
}

# RULE VALUES (um)
TAP_WIDTH = 0.29
IMPLANT_OVER_TAP = 0.125
LI_WIDTH = 0.17
CONTACT = 0.17
CONTACT_PITCH = 0.51
WIRE2 = 0.28                 # met2 verticals, wide enough for via2 with 0.04 side enclosure
TRACK = 0.4                  # met3 tracks
TRACK_PITCH = 0.8
COLUMN = 0.4                 # met4 columns
COLUMN_PITCH = 0.8
RING_CLEARANCE = 0.4         # device outline to the inner edge of a drawn tap ring
RING_GAP = 0.7                # keeps the psdm of neighbouring rings 0.38 apart
PWELL_TO_NWELL = 0.8         # P+ ring to the nwell ring of the island
NWELL_RING = 1.7
DNWELL_INSIDE = 1.1          # nwell ring reaches this far inside the deep nwell (rule 1.03)
PMOS_GAP = 2.05              # HV nwell spacing 2.0
NMOS_GAP = 0.6
DNWELL_TO_NWELL = 4.6        # rule 4.5
SEGMENT_PITCH = 0.83         # the generator's own pitch for nx > 1, poly 0.48 apart

# METAL STACK
METALS = ["met1", "met2", "met3", "met4", "met5"]
# Thickness of each metal in um, the extraction heights of the kit's Magic tech file
THICKNESS = {"met1": 0.36, "met2": 0.36, "met3": 0.845, "met4": 0.845, "met5": 1.26}
MIN_WIDTH = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
SPACING = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
WIDE_SPACING = {"met1": 0.28, "met2": 0.28, "met3": 0.4, "met4": 0.4, "met5": 1.6}  # to metal wider than 3 um
# Via up to each metal: cut, spacing, side enclosure by the metal below and by the
# metal above, and the enclosure at the end of a row of cuts
VIAS = {
    "met2": ("via1", 0.15, 0.17, 0.055, 0.055, 0.085),
    "met3": ("via2", 0.2, 0.2, 0.04, 0.065, 0.085),
    "met4": ("via3", 0.2, 0.2, 0.06, 0.065, 0.09),
    "met5": ("via4", 0.8, 0.8, 0.19, 0.31, 0.31),
}

# PAD DIODES
DIODE_RING_GAP = 0.6         # device outline to its outer P+ ring
DIODE_GAP = 1.5              # between the outer rings of DB and DA
ISLAND_CUTS = 5              # PAD cuts on each island in the tap plate
ISLAND_PHASES = 3            # neighbouring columns shift their islands by a third of the pitch
# Island to tap plate. Magic's halo rule (met3.3c) flags the corners of a hole at exactly 0.4.
HOLE_MARGIN = 0.5


def grid(value):
    return round(value / 0.005) * 0.005


def grid_up(value, step=0.01):
    return math.ceil(value / step - 1e-9) * step


# DRAWING HELPERS
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def square(self, name, x, y, width, height=None):
        # centre on the grid first, so that both edges land on it
        height = width if height is None else height
        x, y = grid(x), grid(y)
        self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, name, label, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(label, db.DTrans(grid(x), grid(y))))

    def via1(self, x, y, wide_x=False):
        # met1 pad with the longer enclosure along the wire direction
        self.square("via1", x, y, 0.15)
        if wide_x:
            self.square("met1", x, y, 0.4, 0.26)
        else:
            self.square("met1", x, y, 0.26, 0.32)

    def mcon(self, x, y):
        self.square("mcon", x, y, CONTACT)
        self.square("met1", x, y, 0.32)

    def stack(self, x, y, top):
        """Contact stack from li up to a metal."""
        self.mcon(x, y)
        pads = {"met2": ("via1", 0.15, 0.37), "met3": ("via2", 0.2, 0.5), "met4": ("via3", 0.2, 0.5)}
        for metal in METALS[1:METALS.index(top) + 1]:
            via, cut, pad = pads[metal]
            self.square(via, x, y, cut)
            self.square(metal, x, y, pad)

    def cuts(self, metal, box, margin_x, margin_y, pitch=None):
        """Cuts of the via up to a metal, in a grid centred in a box."""
        via, cut, space = VIAS[metal][:3]
        pitch = pitch or cut + space
        x1, y1, x2, y2 = box
        room_x, room_y = x2 - x1 - 2 * margin_x - cut, y2 - y1 - 2 * margin_y - cut
        if room_x < -1e-6 or room_y < -1e-6:
            return
        nx, ny = int(room_x / pitch + 1e-6) + 1, int(room_y / pitch + 1e-6) + 1
        # the first cut on the grid, so that every cut keeps the pitch
        x0 = grid((x1 + x2) / 2 - (nx - 1) * pitch / 2)
        y0 = grid((y1 + y2) / 2 - (ny - 1) * pitch / 2)
        for i in range(nx):
            for j in range(ny):
                self.square(via, x0 + i * pitch, y0 + j * pitch, cut)

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def ring(self, inner, implant, contact_sides=True):
        """Closed tap ring whose tap starts at the inner box; returns the outer tap box."""
        x1, y1, x2, y2 = inner
        w = TAP_WIDTH
        X1, Y1, X2, Y2 = x1 - w, y1 - w, x2 + w, y2 + w
        sides = [(X1, Y2 - w, X2, Y2), (X1, Y1, X2, Y1 + w), (X1, Y1, X1 + w, Y2), (X2 - w, Y1, X2, Y2)]
        for side in sides:
            self.box("tap", *side)
        e = IMPLANT_OVER_TAP
        self.box(implant, X1 - e, Y2 - w - e, X2 + e, Y2 + e)
        self.box(implant, X1 - e, Y1 - e, X2 + e, Y1 + w + e)
        self.box(implant, X1 - e, Y1 - e, X1 + w + e, Y2 + e)
        self.box(implant, X2 - w - e, Y1 - e, X2 + e, Y2 + e)

        # li on the tap centre line
        h = LI_WIDTH / 2
        cx1, cy1, cx2, cy2 = X1 + w / 2, Y1 + w / 2, X2 - w / 2, Y2 - w / 2
        self.box("li", cx1 - h, cy2 - h, cx2 + h, cy2 + h)
        self.box("li", cx1 - h, cy1 - h, cx2 + h, cy1 + h)
        self.box("li", cx1 - h, cy1 - h, cx1 + h, cy2 + h)
        self.box("li", cx2 - h, cy1 - h, cx2 + h, cy2 + h)

        # contacts along every side, clear of the corners
        for y in (cy1, cy2):
            for x in spread(cx1, cx2, 0.25):
                self.square("licon", x, y, CONTACT)
        for x in (cx1, cx2):
            for y in spread(cy1, cy2, 0.45):
                self.square("licon", x, y, CONTACT)
        return (X1, Y1, X2, Y2), (cx1, cy1, cx2, cy2)


def spread(start, end, keep):
    start, end = start + keep, end - keep
    if end < start:
        return []
    count = int((end - start) / CONTACT_PITCH) + 1
    if count == 1:
        return [(start + end) / 2]
    step = (end - start) / (count - 1)
    return [start + i * step for i in range(count)]


def dbox(shape):
    b = shape.dbbox()
    return (b.left, b.bottom, b.right, b.top)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def centre(b):
    return ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)


def grow(b, d):
    return (b[0] - d, b[1] - d, b[2] + d, b[3] + d)


def shifted(b, dx, dy):
    return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)


# DEVICES
class Device:
    """A generated device cell and its terminal points in cell coordinates."""

    def __init__(self, layout, name, model):
        self.name = name
        self.model = model
        self.cell = layout.cell(name)
        self.outline = dbox_of(self.cell.dbbox())

        def shapes(key):
            return [dbox(s) for s in self.cell.shapes(layout.layer(*LAYERS[key])).each()]

        self.taps = shapes("tap")
        self.met1 = shapes("met1")
        self.li = shapes("li")
        self.psdm = shapes("psdm")
        if model in connectivity.RESISTOR_MODELS:
            # the generator draws the segment along y with one met1 strip on each end contact
            if len(self.met1) != 2:
                raise SystemExit(f"place.py: {name} has {len(self.met1)} met1 shapes, expected its two end contacts")
            self.ends = sorted(self.met1, key=lambda b: b[1])
            return
        if model.startswith("diode"):
            self.junctions = sorted(shapes("diff"), key=lambda b: b[0])
            return

        # Fingers alternate their diffusion strips, and every finger has its own gate contact on top.
        diff = union(shapes("diff"))
        strips = sorted((b for b in self.met1 if b[1] >= diff[1] - 0.05 and b[3] <= diff[3] + 0.05),
                        key=lambda b: centre(b)[0])
        ends = [(centre(b)[0], centre(diff)[1]) for b in strips]
        pads = [b for b in self.met1 if b[1] >= diff[3]]
        # Below 0.26 um the generator puts every other gate contact under the device.
        if any(b[3] <= diff[1] for b in self.met1):
            raise SystemExit(f"place.py: {name} has gate contacts below its fingers, "
                             f"which are not routed; draw it with nf = 1")
        lowest = min(b[1] for b in pads)
        gates = sorted(centre(b) for b in pads if b[1] < lowest + 0.01)
        self.points = {"source": ends[0::2], "drain": ends[1::2], "gate": gates}
        if self.taps:
            left = min(self.taps, key=lambda b: centre(b)[0])
            bottom = min(self.taps, key=lambda b: centre(b)[1])
            self.points["body"] = [(centre(left)[0], centre(bottom)[1])]


def dbox_of(b):
    return (b.left, b.bottom, b.right, b.top)


class Terminal:
    def __init__(self, net, x, y, kind, group=None):
        self.net = net
        self.x = x
        self.y = y
        self.kind = kind      # "down" into the channel below the row, "up" into the one above
        self.group = group


class Block:
    """Something placed in a row, with an outline relative to its own origin."""

    def __init__(self, outline, draw, well=None):
        self.outline = outline
        self.draw = draw      # draw(canvas, dx, dy) returns the terminals
        self.well = well      # net of the nwell that the block's outline bounds


def mos_block(device, terminals):
    drain, gate, source, body = terminals

    def draw(canvas, dx, dy):
        dx, dy = grid(dx), grid(dy)
        canvas.cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(dx, dy)))
        nets = {"source": source, "drain": drain, "gate": gate, "body": body}
        result = []
        for kind, points in device.points.items():
            net = nets[kind]
            group = "D1" if device.name == "D1" and net == source else None
            for x, y in points:
                x, y = x + dx, y + dy
                if kind == "body":
                    canvas.mcon(x, y)
                    canvas.square("via1", x, y, 0.15)
                else:
                    canvas.via1(x, y, wide_x=kind == "gate")
                result.append(Terminal(net, x, y, "up" if kind == "gate" else "down", group))
        return result

    well = body if device.model.startswith("pfet") else None
    return Block(device.outline, draw, well)


def resistor_block(device, terminals, segments):
    """Segments lying along x, stacked at the generator's pitch and joined end to end on met1."""
    first, last, _ = terminals
    rotation = db.DTrans(db.DTrans.R90, db.DVector())

    def turned(b):
        box = rotation * db.DBox(*b)
        return (box.left, box.bottom, box.right, box.top)

    outline = turned(device.outline)
    ends = [turned(b) for b in device.ends]
    ends.sort(key=lambda b: b[0])
    implant = turned(union(device.psdm))
    span = (segments - 1) * SEGMENT_PITCH
    block = (outline[0], outline[1], outline[2], outline[3] + span)

    def draw(canvas, dx, dy):
        dx, dy = grid(dx), grid(dy)
        result = []
        # Separate segments would leave psdm slivers 0.26 um apart, so one box covers them all.
        canvas.box("psdm", implant[0] + dx, implant[1] + dy, implant[2] + dx, implant[3] + span + dy)
        pads = []
        for index in range(segments):
            y = grid(dy + index * SEGMENT_PITCH)
            placement = db.DTrans(db.DTrans.R90, db.DVector(dx, y))
            canvas.cell.insert(db.DCellInstArray(device.cell.cell_index(), placement))
            # met1 wide enough to enclose a via1 along the whole end strip
            left, right = (shifted(b, dx, y) for b in ends)
            for pad in (left, right):
                middle = centre(pad)[1]
                canvas.box("met1", pad[0], middle - 0.13, pad[2], middle + 0.13)
            pads.append((left, right))

        # segment i runs from its start to its far end, and the ends alternate sides
        for index in range(segments - 1):
            side = 1 if index % 2 == 0 else 0
            lower, upper = pads[index][side], pads[index + 1][side]
            canvas.box("met1", lower[0], centre(lower)[1] - 0.13, lower[2], centre(upper)[1] + 0.13)

        start = pads[0][0]
        finish = pads[-1][1 if segments % 2 else 0]
        # On a shared side the far end drops at the inner end of its strip, clear of the start's wire.
        spots = [(first, start[0] + 0.3, centre(start)[1]),
                 (last, finish[2] - 0.3 if segments % 2 == 0 else centre(finish)[0], centre(finish)[1])]
        for net, x, y in spots:
            canvas.square("via1", x, y, 0.15)
            result.append(Terminal(net, x, y, "down"))
        return result

    return Block(block, draw)


def island_block(devices, terminals):
    """The devices of the isolated P-well, each in its own P+ ring, inside the deep nwell."""
    sizes = [(d.outline[2] - d.outline[0] + 2 * (RING_CLEARANCE + TAP_WIDTH),
              d.outline[3] - d.outline[1] + 2 * (RING_CLEARANCE + TAP_WIDTH)) for d in devices]
    height = max(h for _, h in sizes)
    rings = []
    x = 0.0
    for width, h in sizes:
        outer = (x, grid((height - h) / 2), x + width, grid((height - h) / 2) + h)
        rings.append(grow(outer, -TAP_WIDTH))
        x += width + RING_GAP

    pwell = union([grow(r, TAP_WIDTH) for r in rings])
    hole = grow(pwell, PWELL_TO_NWELL)
    nwell_outer = grow(hole, NWELL_RING)
    shift = -nwell_outer[0], -nwell_outer[1]
    rings = [shifted(r, *shift) for r in rings]
    hole = shifted(hole, *shift)
    nwell_outer = shifted(nwell_outer, *shift)
    dnwell = grow(hole, DNWELL_INSIDE)
    tap_inner = grow(hole, (NWELL_RING - TAP_WIDTH) / 2)

    def draw(canvas, dx, dy):
        result = []
        canvas.box("dnwell", *shifted(dnwell, dx, dy))
        for side in ring_sides(shifted(nwell_outer, dx, dy), shifted(hole, dx, dy)):
            canvas.box("nwell", *side)
        canvas.box("hvi", *shifted(nwell_outer, dx, dy))
        _, line = canvas.ring(shifted(tap_inner, dx, dy), "nsdm")
        canvas.mcon(line[0], line[1])
        canvas.square("via1", line[0], line[1], 0.15)
        result.append(Terminal("VDDIO", line[0], line[1], "down"))

        for device, inner in zip(devices, rings):
            o = device.outline
            ox = inner[0] + dx + RING_CLEARANCE - o[0]
            oy = inner[1] + dy + RING_CLEARANCE - o[1]
            # each ring in its own cell, which a fault step can remove
            ring_cell = canvas.layout.cell("guard_" + device.name) or canvas.layout.create_cell("guard_" + device.name)
            ring_cell.clear()
            canvas.cell.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
            ring_canvas = Canvas(canvas.layout, ring_cell)
            _, line = ring_canvas.ring(shifted(inner, dx, dy), "psdm")
            ring_canvas.mcon(line[0], line[1])
            ring_canvas.square("via1", line[0], line[1], 0.15)
            block = mos_block(device, terminals[device.name])
            for terminal in block.draw(canvas, ox, oy):
                result.append(terminal)
            result.append(Terminal(terminals[device.name][3], line[0], line[1], "down"))
        return result

    return Block((0.0, 0.0, nwell_outer[2], nwell_outer[3]), draw), dnwell


def ring_sides(outer, inner):
    X1, Y1, X2, Y2 = outer
    x1, y1, x2, y2 = inner
    return [(X1, y2, X2, Y2), (X1, Y1, X2, y1), (X1, y1, x1, y2), (x2, y1, X2, y2)]


# ROUTING
def inner_columns(nets, channels, right):
    """met4 columns of the inner nets over the rows, each where its tracks need the least extension."""
    spans = {net: [] for net in nets}
    for channel in channels:
        xs = {}
        for t in channel.terminals:
            xs.setdefault(t.net, []).append(t.x)
        for net in nets:
            if net in xs:
                spans[net].append((min(xs[net]), max(xs[net])))

    def extension(net, x):
        return sum(max(low - x, 0.0, x - high) for low, high in spans[net])

    # nets with the narrowest choice first
    def room(net):
        return min(high for _, high in spans[net]) - max(low for low, _ in spans[net])

    taken = []
    placed = {}
    candidates = [grid(0.5 + index * 0.05) for index in range(int((right - 1.0) / 0.05) + 1)]
    for net in sorted(nets, key=lambda net: (room(net), net)):
        middle = sum(low + high for low, high in spans[net]) / (2 * len(spans[net]))
        free = [x for x in candidates if all(abs(x - other) >= COLUMN_PITCH - 1e-6 for other in taken)]
        if not free:
            raise SystemExit(f"place.py: no room for the met4 column of {net}")
        x = min(free, key=lambda x: (round(extension(net, x), 3), abs(x - middle)))
        placed[net] = x
        taken.append(x)
    return placed


class Channel:
    def __init__(self, name):
        self.name = name
        self.terminals = []
        self.tracks = {}      # net -> (y, x1, x2)


def assign_tracks(channel, columns, first_y, direction):
    spans = {}
    for t in channel.terminals:
        spans.setdefault(t.net, []).append(t.x)
    for net, column in columns.items():
        if net in spans:
            spans[net].append(column)
    intervals = sorted((min(xs) - 0.3, max(xs) + 0.3, net) for net, xs in spans.items())
    rows = []
    for x1, x2, net in intervals:
        for index, last in enumerate(rows):
            if last + 0.4 <= x1:
                rows[index] = x2
                break
        else:
            index = len(rows)
            rows.append(x2)
        channel.tracks[net] = (first_y + direction * index * TRACK_PITCH, x1, x2)
    return len(rows)


def route_channel(canvas, channel, direction, link_canvas):
    """direction -1: tracks below the terminals, +1: above."""
    joined = {}
    for t in channel.terminals:
        if t.group:
            joined.setdefault(t.group, []).append(t)
    for net, (y, x1, x2) in channel.tracks.items():
        canvas.box("met3", x1, y - TRACK / 2, x2, y + TRACK / 2)
    for t in channel.terminals:
        y = channel.tracks[t.net][0]
        if t.group:
            continue
        end = y + direction * 0.185
        canvas.box("met2", t.x - WIRE2 / 2, t.y - direction * 0.16, t.x + WIRE2 / 2, end)
        canvas.square("via2", t.x, y, 0.2)
    for group, members in joined.items():
        # D1's terminals on C meet on one bar, and one wire in the link cell leaves it
        join_y = channel.join_y
        for t in members:
            canvas.box("met2", t.x - WIRE2 / 2, t.y + 0.16, t.x + WIRE2 / 2, join_y - WIRE2 / 2)
        xs = [t.x for t in members]
        canvas.box("met2", min(xs) - WIRE2 / 2, join_y - WIRE2 / 2, max(xs) + WIRE2 / 2, join_y + WIRE2 / 2)
        lead = max(members, key=lambda t: t.x)
        y = channel.tracks[lead.net][0]
        link_canvas.box("met2", lead.x - WIRE2 / 2, join_y + WIRE2 / 2, lead.x + WIRE2 / 2, y - 0.185)
        link_canvas.square("via2", lead.x, y, 0.2)
        link_canvas.square("met3", lead.x, y, 0.4)


def build_core(layout, devices, topology):
    core = layout.create_cell(CORE)
    canvas = Canvas(layout, core)
    link = layout.create_cell(LINK)
    link_canvas = Canvas(layout, link)
    nets = topology.CORE_TERMINALS

    island, dnwell_local = island_block([devices[n] for n in ISLAND_ROW], nets)

    def block(name):
        device = devices[name]
        if device.model in topology.RESISTOR_MODELS:
            return resistor_block(device, nets[name], device.segments)
        return mos_block(device, nets[name])

    rows = [
        ("pmos", [block(n) for n in PMOS_ROW], PMOS_GAP),
        ("nmos", [block(n) for n in NMOS_ROW], NMOS_GAP),
        ("island", [island], 0.0),
    ]

    # first pass: terminals relative to each row's own bottom
    placed = []
    for name, blocks, gap in rows:
        x = 0.0
        spots = []
        for block, following in zip(blocks, blocks[1:] + [None]):
            o = block.outline
            spots.append((x - o[0], -o[1]))
            x += o[2] - o[0]
            # Wells on one net abut and merge, with the generators' N+ rings 0.66 um apart.
            if not (block.well and following and following.well == block.well):
                x += gap
        height = max(b.outline[3] - b.outline[1] for b in blocks)
        placed.append((name, blocks, spots, height))

    # terminals of every row, drawn into a scratch cell to learn the channel contents
    scratch = layout.create_cell("scratch")
    scratch_canvas = Canvas(layout, scratch)
    row_terminals = []
    for name, blocks, spots, height in placed:
        terms = []
        for block, (dx, dy) in zip(blocks, spots):
            terms += block.draw(scratch_canvas, dx, dy)
        row_terminals.append(terms)
    layout.delete_cell(scratch.cell_index())

    channels = []
    for (name, _, _, height), terms in zip(placed, row_terminals):
        down, up = Channel(name + ".down"), Channel(name + ".up")
        down.terminals = [t for t in terms if t.kind == "down"]
        up.terminals = [t for t in terms if t.kind == "up"]
        channels.append((down, up))

    usage = {}
    for down, up in channels:
        for channel in (down, up):
            for net in {t.net for t in channel.terminals}:
                usage.setdefault(net, []).append(channel.name)
    right = max(spots[-1][0] + blocks[-1].outline[2] for _, blocks, spots, _ in placed)
    columns = {net: right + 1.5 + i * COLUMN_PITCH for i, net in enumerate(sorted(SUPPLIES))}
    inner = [net for net in usage if len(usage[net]) > 1 and net not in SUPPLIES]
    columns.update(inner_columns(inner, [c for pair in channels for c in pair], right))

    # second pass: stack rows and channels from the bottom
    y = 0.0
    row_y = []
    for index, ((name, blocks, spots, height), (down, up)) in enumerate(zip(placed, channels)):
        count = assign_tracks(down, columns, 0.0, -1)
        depth = 1.0 + (count - 1) * TRACK_PITCH + TRACK / 2 if count else 0.0
        bottom = y + depth + 0.5
        if name == "island":
            pmos_top = row_y[0] + placed[0][3]
            bottom = max(bottom, pmos_top - dnwell_local[1] + DNWELL_TO_NWELL)
        row_y.append(bottom)
        for net, (ty, x1, x2) in down.tracks.items():
            down.tracks[net] = (ty + bottom - 1.0, x1, x2)
        down.join_y = bottom - 0.35
        count = assign_tracks(up, columns, 0.0, 1)
        top = bottom + height
        for net, (ty, x1, x2) in up.tracks.items():
            up.tracks[net] = (ty + top + 0.8, x1, x2)
        y = top + (0.8 + (count - 1) * TRACK_PITCH + TRACK / 2 if count else 0.0) + 0.5

    # draw rows and routing
    for (name, blocks, spots, height), bottom, (down, up) in zip(placed, row_y, channels):
        terms = []
        for block, (dx, dy) in zip(blocks, spots):
            terms += block.draw(canvas, dx, dy + bottom)
        down.terminals = [t for t in terms if t.kind == "down"]
        up.terminals = [t for t in terms if t.kind == "up"]
        route_channel(canvas, down, -1, link_canvas)
        route_channel(canvas, up, 1, link_canvas)

    core.insert(db.DCellInstArray(link.cell_index(), db.DTrans()))

    # met4 columns join a net's tracks
    tracks = {}
    for down, up in channels:
        for channel in (down, up):
            for net, (ty, x1, x2) in channel.tracks.items():
                tracks.setdefault(net, []).append(ty)
    for net, x in columns.items():
        ys = tracks[net]
        canvas.box("met4", x - COLUMN / 2, min(ys) - 0.3, x + COLUMN / 2, max(ys) + 0.3)
        for ty in ys:
            canvas.square("via3", x, ty, 0.2)

    # labels on the first track of each net
    labels = {}
    for net in list(topology.CORE_PORTS) + list(topology.PROBED_NETS):
        found = [(c.name, c.tracks[net]) for pair in channels for c in pair if net in c.tracks]
        _, (ty, x1, x2) = found[0]
        labels[net] = (x1 + 0.3, ty)
    for net, (lx, ly) in labels.items():
        if net in topology.CORE_PORTS:
            canvas.square("met3.pin", lx, ly, TRACK)
            canvas.text("met3.pin", net, lx, ly)
        else:
            canvas.text("met3.label", net, lx, ly)

    return core, columns, tracks, labels


# PAD DIODES
class FingerArray:
    """A pad diode as the generator draws it, a row of junction stripes, in top-cell coordinates."""

    def __init__(self, device, dx, dy):
        self.name = device.name
        self.outline = shifted(device.outline, dx, dy)
        self.junctions = [shifted(b, dx, dy) for b in device.junctions]
        # the generator's met1 on each junction stripe
        self.stripe_met1 = [shifted(max((m for m in device.met1 if m[0] >= j[0] - 0.01 and m[2] <= j[2] + 0.01),
                                   key=lambda m: (m[2] - m[0]) * (m[3] - m[1])), dx, dy)
                       for j in device.junctions]
        taps = union([shifted(b, dx, dy) for b in device.taps])
        width = min(min(b[2] - b[0], b[3] - b[1]) for b in device.taps)
        self.pitch = (taps[2] - taps[0] - width) / len(self.junctions)
        self.taps = [taps[0] + width / 2 + k * self.pitch for k in range(len(self.junctions) + 1)]
        self.tap_span = (taps[1] + width / 2, taps[3] - width / 2)
        for index, junction in enumerate(self.junctions):
            if abs(centre(junction)[0] - (self.taps[index] + self.taps[index + 1]) / 2) > 0.01:
                raise SystemExit(f"place.py: {self.name}: junction stripe {index} is not centred between "
                                 f"its tap stripes")
        self.ring = grow(self.outline, DIODE_RING_GAP)
        self.ring_outer = grow(self.ring, TAP_WIDTH)


def metal_above(metal):
    return METALS[METALS.index(metal) + 1]


def strip_width(metal):
    """Width of a tap strip on a metal below the tap plate, set by the vias that land on it."""
    needs = [MIN_WIDTH[metal]]
    if metal in VIAS:
        needs.append(VIAS[metal][1] + 2 * VIAS[metal][4])
    above = VIAS[metal_above(metal)]
    needs.append(above[1] + 2 * above[3])
    return grid_up(max(needs), 0.02)


def diode_straps(layout, array, tap_metal, plate_metal, tap_plate, overlap):
    """Strips, vias and plates of one pad diode in its own cell; returns the cell, the tap plate and the islands.

    Below the tap metal every stripe has a strip of its own on each metal. The PAD cuts pass the
    tap plate on islands in its holes, and the metals above it are solid PAD plates.
    """
    cell = layout.create_cell("straps_" + array.name)
    canvas = Canvas(layout, cell)
    tap_index, plate_index = METALS.index(tap_metal), METALS.index(plate_metal)

    # STRIPS BELOW THE TAP METAL
    strips = {"met1": ([], array.stripe_met1)}
    for metal in METALS[:tap_index]:
        tap_width = strip_width(metal)
        taps = [(x - tap_width / 2, array.tap_span[0] - tap_width / 2, x + tap_width / 2,
                 array.tap_span[1] + tap_width / 2) for x in array.taps]
        pads = strips.get(metal, ([], []))[1]
        if metal != "met1":
            room = math.floor((array.pitch - 2 * SPACING[metal] - tap_width) / 0.02) * 0.02
            for stripe in array.stripe_met1:
                half, x = min(stripe[2] - stripe[0], room) / 2, centre(stripe)[0]
                pads.append((x - half, stripe[1], x + half, stripe[3]))
                canvas.box(metal, *pads[-1])
        for box in taps:
            canvas.box(metal, *box)
        strips[metal] = (taps, pads)
    for metal in METALS[1:tap_index]:
        lower, upper = strips[METALS[METALS.index(metal) - 1]], strips[metal]
        side, end = max(VIAS[metal][3:5]), VIAS[metal][5]
        for group in range(2):
            for below, above in zip(lower[group], upper[group]):
                box = (max(below[0], above[0]), max(below[1], above[1]), min(below[2], above[2]), min(below[3], above[3]))
                canvas.cuts(metal, box, side, end)

    # TAP PLATE WITH PAD ISLANDS
    lowest = METALS[tap_index - 1]
    below, above = VIAS[tap_metal], VIAS[metal_above(tap_metal)]
    for strip in strips[lowest][0]:
        canvas.cuts(tap_metal, strip, below[3], below[5])
    island_width = grid_up(max(MIN_WIDTH[tap_metal], below[1] + 2 * below[4], above[1] + 2 * above[3]), 0.02)
    island_pitch = max(below[1] + below[2], above[1] + above[2])
    island_length = grid_up((ISLAND_CUTS - 1) * island_pitch + max(below[1], above[1])
                            + 2 * max(below[5], above[5]), 0.02)
    keep = max(HOLE_MARGIN, WIDE_SPACING[tap_metal])
    step = island_length + 2 * keep
    holes = db.Region()
    islands = []
    for index, strip in enumerate(strips[lowest][1]):
        x = centre(strip)[0]
        # the first hole starts at the end of the strip, so that no sliver of plate is left below it
        y = strip[1] + keep + island_length / 2 + (index % ISLAND_PHASES) * step
        while y + island_length / 2 <= strip[3] + 1e-6:
            island = (x - island_width / 2, y - island_length / 2, x + island_width / 2, y + island_length / 2)
            islands.append(island)
            holes.insert(to_box(layout, grow(island, keep)))
            y += ISLAND_PHASES * step
    plate = db.Region(to_box(layout, tap_plate)) - holes
    canvas.region(tap_metal, plate)
    for island in islands:
        canvas.box(tap_metal, *island)
        canvas.cuts(tap_metal, island, below[4], below[5])
        canvas.cuts(metal_above(tap_metal), island, above[3], above[5])

    # PAD PLATES BETWEEN THE TAP METAL AND THE PLATE METAL
    for metal in METALS[tap_index + 1:plate_index]:
        canvas.box(metal, *array.outline)
    for metal in METALS[tap_index + 2:plate_index + 1]:
        margin = VIAS[metal][5]
        canvas.cuts(metal, array.outline, margin, margin)

    # TAP PLATE UP TO ITS BUS
    pitch = max(VIAS[metal][1] + VIAS[metal][2] for metal in METALS[tap_index + 1:plate_index + 1])
    margin = max(VIAS[metal][5] for metal in METALS[tap_index + 1:plate_index + 1])
    for metal in METALS[tap_index + 1:plate_index]:
        canvas.box(metal, *overlap)
    for metal in METALS[tap_index + 1:plate_index + 1]:
        canvas.cuts(metal, overlap, margin, margin, pitch)
    return cell, plate, islands


def to_box(layout, box):
    return db.DBox(*box).to_itype(layout.dbu)


def narrowest_cut(layout, region, y1, y2):
    """Length in um of the shortest horizontal line across a region between two heights."""
    bbox = region.bbox()
    low, high = round(y1 / layout.dbu), round(y2 / layout.dbu)
    heights = {low, high - 1}
    for edge in region.edges().each():
        for y in (edge.p1.y, edge.p1.y - 1):
            if low <= y < high:
                heights.add(y)
    return min((region & db.Region(db.Box(bbox.left, y, bbox.right, y + 1))).area() for y in heights) * layout.dbu


class PadDiodes:
    """DB and DA in their rings with their straps and the PAD plate, from the VSS bus at y = 0 up to the VDDIO bus."""

    def __init__(self, layout, cell, devices, pad):
        self.layout = layout
        self.cell = cell
        self.pad = pad
        canvas = Canvas(layout, cell)
        self.tap_metal, self.plate_metal = tap_metal, plate_metal = pad["tap_metal"], pad["plate_metal"]
        # The core's columns are met4 and pass below the buses.
        if METALS.index(tap_metal) not in (1, 2) or METALS.index(plate_metal) <= METALS.index("met4"):
            raise SystemExit(f"place.py: the diode straps are drawn with the tap plate on met2 or met3 and the "
                             f"plate above met4, not {tap_metal} and {plate_metal}")
        self.current_ma = pad["current_max_a"] * 1000
        self.need = self.current_ma / pad["metal_ma_per_um2"]               # um2 of cross-section
        self.bus_height = bus_height = grid_up(self.need / THICKNESS[plate_metal], 0.1)
        plate_space = SPACING[plate_metal]

        # VSS BUS, DIODES, PAD PLATE AND VDDIO BUS, FROM THE BOTTOM
        row = bus_height + plate_space
        self.arrays = arrays = {}
        x = 0.0
        for device in (devices["DB"], devices["DA"]):
            o = device.outline
            dx = grid(x + TAP_WIDTH + DIODE_RING_GAP - o[0])
            dy = grid(row - o[1])
            cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(dx, dy)))
            arrays[device.name] = FingerArray(device, dx, dy)
            x = arrays[device.name].ring_outer[2] + DIODE_GAP
        self.db_array, self.da_array = db_array, da_array = arrays["DB"], arrays["DA"]
        self.plate = plate = (db_array.outline[0], row, da_array.outline[2],
                              max(a.outline[3] for a in arrays.values()))
        self.vddio_bus_y = vddio_bus_y = plate[3] + plate_space
        self.buses = buses = {"VSS": (0.0, 0.0, 0.0, bus_height),
                              "VDDIO": (0.0, vddio_bus_y, 0.0, vddio_bus_y + bus_height)}
        canvas.box(plate_metal, *plate)

        # outer P+ rings
        for array in arrays.values():
            ring_cell = layout.create_cell("guard_" + array.name)
            cell.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
            array.ring_canvas = Canvas(layout, ring_cell)
            _, array.ring_line = array.ring_canvas.ring(array.ring, "psdm")

        # STRAPS OF EACH DIODE
        # DB's tap plate reaches down through the VSS bus and up past its ring, where the core's VSS lands.
        self.core_vss_y = core_vss_y = db_array.ring_outer[3] + 0.6
        # The plate covers the pads of the ring's contact stacks too.
        tap_plates = {
            "DB": (db_array.ring_outer[0] - 0.3, 0.5, db_array.ring_outer[2] + 0.3, core_vss_y + 1.2),
            "DA": (da_array.ring_outer[0], da_array.outline[1], da_array.ring_outer[2], buses["VDDIO"][3] - 0.5),
        }
        overlaps = {
            "DB": (tap_plates["DB"][0], tap_plates["DB"][1], tap_plates["DB"][2], buses["VSS"][3]),
            "DA": (tap_plates["DA"][0], buses["VDDIO"][1], tap_plates["DA"][2], tap_plates["DA"][3]),
        }
        self.regions = {}
        for name, array in arrays.items():
            straps, region, islands = diode_straps(layout, array, tap_metal, plate_metal, tap_plates[name],
                                                   overlaps[name])
            cell.insert(db.DCellInstArray(straps.cell_index(), db.DTrans()))
            self.regions[name] = region
            print(f"{name}: {len(array.junctions)} stripes at {array.pitch:.2f} um pitch, "
                  f"outline {array.outline[2] - array.outline[0]:.2f} x {array.outline[3] - array.outline[1]:.2f} um, "
                  f"{len(islands)} PAD islands")

        # DB's ring joins its tap plate on every side.
        line = db_array.ring_line
        for y in (line[1], line[3]):
            for px in spread(line[0], line[2], 0.5)[::2]:
                db_array.ring_canvas.stack(px, y, tap_metal)
        for px in (line[0], line[2]):
            for py in spread(line[1], line[3], 0.5)[::2]:
                db_array.ring_canvas.stack(px, py, tap_metal)

        # DA's ring is at VSS under a VDDIO plate, so it reaches the VSS bus from its lower side on a bar.
        line = da_array.ring_line
        bar_metal = METALS[METALS.index(plate_metal) - 1]
        bar = (line[0] - 0.25, buses["VSS"][3] - 4.0, line[2] + 0.25, line[1] + 0.25)
        da_array.ring_canvas.box(bar_metal, *bar)
        for px in spread(line[0], line[2], 0.5)[::4]:
            da_array.ring_canvas.stack(px, line[1], bar_metal)
        margin = VIAS[plate_metal][5]
        da_array.ring_canvas.cuts(plate_metal, (bar[0], bar[1], bar[2], buses["VSS"][3]), margin, margin)

    def finish(self):
        """Buses across the cell as drawn so far, the supply pins, and the cross-sections of the 5 A path."""
        canvas = Canvas(self.layout, self.cell)
        plate_metal, buses, plate = self.plate_metal, self.buses, self.plate

        # BUSES ACROSS THE CELL
        extent = self.cell.dbbox()
        for net, box in buses.items():
            buses[net] = (extent.left, box[1], extent.right, box[3])
            canvas.box(plate_metal, *buses[net])

        # SUPPLY PINS
        pin = MIN_WIDTH[plate_metal]
        for net, box in (("PAD", plate), ("VSS", buses["VSS"]), ("VDDIO", buses["VDDIO"])):
            x, y = box[0] + pin, centre(box)[1]
            canvas.square(plate_metal + ".pin", x, y, pin)
            canvas.text(plate_metal + ".pin", net, x, y)

        # CROSS-SECTIONS OF THE 5 A PATH
        cuts = [
            ("DB tap plate", self.tap_metal,
             narrowest_cut(self.layout, self.regions["DB"], buses["VSS"][3], self.db_array.outline[3])),
            ("DA tap plate", self.tap_metal,
             narrowest_cut(self.layout, self.regions["DA"], self.da_array.outline[1], buses["VDDIO"][1])),
            ("PAD plate", plate_metal, min(plate[2] - plate[0], plate[3] - plate[1])),
            ("VSS bus", plate_metal, self.bus_height),
            ("VDDIO bus", plate_metal, self.bus_height),
        ]
        for what, metal, width in cuts:
            area = width * THICKNESS[metal]
            print(f"{what}: {metal}, narrowest cut {width:.2f} um, {area:.1f} um2 for {self.need:.1f} um2")
            if area < self.need:
                raise SystemExit(f"place.py: {what} on {metal}: the narrowest cut of {width:.2f} um carries "
                                 f"{self.current_ma / area:.0f} mA/um2 at {self.pad['current_max_a']:g} A, "
                                 f"above pad.metal_ma_per_um2 = {self.pad['metal_ma_per_um2']:g}")


def build_top(layout, core, devices, topology, columns, tracks, labels, pad):
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    diodes = PadDiodes(layout, top, devices, pad)
    tap_metal, plate_metal = diodes.tap_metal, diodes.plate_metal

    # CORE ABOVE THE VDDIO BUS
    core_box = dbox_of(core.dbbox())
    core_dx = grid(-core_box[0])
    core_dy = grid(diodes.buses["VDDIO"][3] + 1.0 - core_box[1])
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(core_dx, core_dy)))

    # CORE COLUMNS
    # PAD meets DB's PAD plate and VSS DB's tap plate at the far side from the VSS bus, so M1's
    # source and gate see DB's own drop and none of the bus.
    x_pad, x_vss, x_vddio = (columns[net] + core_dx for net in SUPPLIES)
    top_of = {net: min(tracks[net]) + core_dy for net in SUPPLIES}
    core_vss_y = diodes.core_vss_y
    canvas.box("met4", x_pad - COLUMN / 2, diodes.db_array.outline[3] - 0.5, x_pad + COLUMN / 2, top_of["PAD"])
    canvas.box("met4", x_vss - COLUMN / 2, core_vss_y, x_vss + COLUMN / 2, top_of["VSS"])
    foot = (x_vss - COLUMN / 2, core_vss_y, x_vss + COLUMN / 2, core_vss_y + 1.0)
    for metal in METALS[METALS.index(tap_metal) + 1:METALS.index("met4")]:
        canvas.box(metal, *foot)
    for metal in METALS[METALS.index(tap_metal) + 1:METALS.index("met4") + 1]:
        canvas.cuts(metal, foot, 0.1, 0.1)
    # VDDIO's column lies between PAD's and VSS's, so it jogs on met3 past VSS's to land on the bus.
    jog_y = diodes.vddio_bus_y + diodes.bus_height / 2
    beyond = max(x_pad, x_vss) + COLUMN / 2 + WIDE_SPACING["met4"]
    landing = (beyond, jog_y - 0.8, beyond + 3.2, jog_y + 0.8)
    canvas.box("met4", x_vddio - COLUMN / 2, jog_y - 0.2, x_vddio + COLUMN / 2, top_of["VDDIO"])
    canvas.box("met3", x_vddio - COLUMN / 2, jog_y - 0.2, landing[0] + 0.6, jog_y + 0.2)
    canvas.box("met4", *landing)
    for x in (x_vddio, landing[0] + 0.4):
        canvas.square("via3", x, jog_y, 0.2)
    canvas.cuts(plate_metal, (landing[0] + 0.8, landing[1], landing[2], landing[3]), 0.19, 0.19)

    diodes.finish()

    # CORE LABELS
    for net, (lx, ly) in labels.items():
        if net in SUPPLIES:
            continue
        if net in topology.TOP_PORTS:
            canvas.square("met3.pin", lx + core_dx, ly + core_dy, TRACK)
            canvas.text("met3.pin", net, lx + core_dx, ly + core_dy)
        else:
            canvas.text("met3.label", net, lx + core_dx, ly + core_dy)
    print(f"PAD at x = {x_pad:.2f} um and VSS at x = {x_vss:.2f} um meet DB's plates")
    return top


def write(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_all_cells()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    global SIZES, INPUT
    if len(sys.argv) > 1:
        SIZES = Path(sys.argv[1])
    if len(sys.argv) > 2:
        INPUT = Path(sys.argv[2])
    topology = connectivity
    sizes = sizing.load(SIZES)
    try:
        pad = sizing_input.read_input(INPUT)["pad"]
    except sizing_input.SizingError as error:
        raise SystemExit(f"place.py: {error}") from None
    layout = db.Layout()
    layout.dbu = 0.001
    for name in sizes:
        layout.read(str(DEVICE_DIR / f"{name}.gds"))
    devices = {name: Device(layout, name, entry["model"]) for name, entry in sizes.items()}
    for name, entry in sizes.items():
        devices[name].segments = entry.get("nf", 1)

    core, columns, tracks, labels = build_core(layout, devices, topology)
    top = build_top(layout, core, devices, topology, columns, tracks, labels, pad)

    box = core.dbbox()
    print(f"{CORE}: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
    write(layout, core, GDS_DIR / f"{CORE}.gds")
    write(layout, top, GDS_DIR / f"{TOP}.gds")


if __name__ == "__main__":
    main()
