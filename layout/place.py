import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from allpin import sizes as sizing, topology as connectivity  # noqa: E402

SIZES = Path("build/sizing/sizing.json")
DEVICE_DIR = Path("build/devices")
GDS_DIR = Path("build/gds")

CORE = "negative_sensor_core"
TOP = "negative_sensor"
LINK = "d1_c_link"

# ROWS OF THE CORE, BOTTOM TO TOP
PMOS_ROW = ["M2A", "M2B", "D1", "M7", "M3", "M6"]
NMOS_ROW = ["M4", "M5", "ML0", "ML1", "ML2", "MS0", "MS1", "MS2"]
ISLAND_ROW = ["M1", "MB1", "MB2"]
SUPPLIES = ["PAD", "VSS", "VDDIO"]

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "hvi": (75, 20), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20),
    "met3.label": (70, 5), "met3.pin": (70, 16), "met4.label": (71, 5), "met4.pin": (71, 16),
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


def grid(value):
    return round(value / 0.005) * 0.005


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

    def stack(self, x, y):
        # li to met4
        self.mcon(x, y)
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, 0.37)
        self.square("via2", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("via3", x, y, 0.2)
        self.square("met4", x, y, 0.5)

    def via_array(self, via, box, size, pitch, margin):
        x1, y1, x2, y2 = box
        nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square(via, x0 + i * pitch, y0 + j * pitch, size)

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
        if model.startswith("diode"):
            self.plate = max(self.met1, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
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

    def __init__(self, outline, draw):
        self.outline = outline
        self.draw = draw      # draw(canvas, dx, dy) returns the terminals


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

    return Block(device.outline, draw)


def island_block(devices, terminals):
    """M1 and the well-bias pair, each in its own P+ ring, inside the deep nwell."""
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
    rows = [
        ("pmos", [mos_block(devices[n], nets[n]) for n in PMOS_ROW], PMOS_GAP),
        ("nmos", [mos_block(devices[n], nets[n]) for n in NMOS_ROW], NMOS_GAP),
        ("island", [island], 0.0),
    ]

    # first pass: terminals relative to each row's own bottom
    placed = []
    for name, blocks, gap in rows:
        x = 0.0
        spots = []
        for block in blocks:
            o = block.outline
            spots.append((x - o[0], -o[1]))
            x += (o[2] - o[0]) + gap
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
    column_nets = [n for n in usage if len(usage[n]) > 1 or n in SUPPLIES]
    column_nets.sort(key=lambda n: (n not in SUPPLIES, n))
    columns = {net: right + 1.5 + i * COLUMN_PITCH for i, net in enumerate(column_nets)}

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


def build_top(layout, core, devices, topology, columns, tracks, labels):
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    db_dev, da_dev = devices["DB"], devices["DA"]

    # diodes side by side, each with its own outer P+ ring
    placed = {}
    x = 0.0
    for device in (db_dev, da_dev):
        o = device.outline
        ring_inner = (0.0, 0.0, (o[2] - o[0]) + 2 * 0.6, (o[3] - o[1]) + 2 * 0.6)
        dx = x + TAP_WIDTH + 0.6 - o[0]
        dy = TAP_WIDTH + 0.6 - o[1]
        top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(grid(dx), grid(dy))))
        ring_cell = layout.create_cell("guard_" + device.name)
        top.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans()))
        ring_canvas = Canvas(layout, ring_cell)
        _, line = ring_canvas.ring(shifted(ring_inner, x + TAP_WIDTH, TAP_WIDTH), "psdm")
        placed[device.name] = (dx, dy, line)
        x += (o[2] - o[0]) + 2 * (0.6 + TAP_WIDTH) + 1.5
    diode_top = max(p[2][3] for p in placed.values()) + TAP_WIDTH / 2

    # straps above the diodes
    strap_width = 1.0
    strap_y = {net: diode_top + 2.0 + i * 2.0 for i, net in enumerate(SUPPLIES)}
    core_box = dbox_of(core.dbbox())
    core_dx = 0.0
    core_dy = strap_y[SUPPLIES[-1]] + 3.0 - core_box[1]
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(grid(core_dx), grid(core_dy))))
    left = -1.0
    right = max(x - 1.5, core_dx + core_box[2])
    for net, sy in strap_y.items():
        canvas.box("met3", left, sy - strap_width / 2, right, sy + strap_width / 2)

    # core columns down to the straps
    for net in SUPPLIES:
        cx = columns[net] + core_dx
        cy = min(tracks[net]) + core_dy
        canvas.box("met4", cx - COLUMN / 2, strap_y[net] - 0.4, cx + COLUMN / 2, cy)
        canvas.square("via3", cx, strap_y[net], 0.2)

    def drop(net, x, y):
        """met4 from a point up to a strap."""
        canvas.box("met4", x - 0.3, y - 0.25, x + 0.3, strap_y[net] + 0.4)
        canvas.via_array("via3", (x - 0.3, strap_y[net] - 0.4, x + 0.3, strap_y[net] + 0.4), 0.2, 0.4, 0.1)

    # met4 drops may not share x with the core's columns or the plate drops
    busy = [(columns[net] + core_dx - COLUMN / 2, columns[net] + core_dx + COLUMN / 2) for net in SUPPLIES]

    def free(x1, x2):
        return all(x2 + 0.35 <= b1 or x1 - 0.35 >= b2 for b1, b2 in busy)

    def ring_drops(net, line, count=3, outward=0.0):
        x1, y1, x2, y2 = line
        made = 0
        for i in range(41):
            px = grid(x1 + (x2 - x1) * i / 40)
            if made == count or not free(px - 0.3, px + 0.3):
                continue
            # A diode's own ring lies close to its wide plate, so the stack moves out onto a li stub.
            py = grid(y2 + outward)
            if outward:
                canvas.box("li", px - 0.165, y2 - LI_WIDTH / 2, px + 0.165, py + 0.165)
            canvas.stack(px, py)
            drop(net, px, py)
            busy.append((px - 0.3, px + 0.3))
            made += 1
        if not made:
            raise SystemExit(f"place.py: no room for a {net} drop from a diode ring")

    def plate_drop(net, device, dx, dy, offset):
        p = shifted(device.plate, dx, dy)
        cx = grid((p[0] + p[2]) / 2 + offset)
        half = grid(max(0.5, min(3.0, (p[2] - p[0]) / 2 - 1.2)))
        area = (cx - half, grid(max(p[1] + 0.2, p[3] - 3.0)), cx + half, grid(p[3] - 0.2))
        busy.append((cx - half, cx + half))
        for layer in ("met2", "met3", "met4"):
            canvas.box(layer, *area)
        canvas.via_array("via1", area, 0.15, 0.5, 0.1)
        canvas.via_array("via2", area, 0.2, 0.6, 0.1)
        canvas.via_array("via3", area, 0.2, 0.6, 0.1)
        canvas.box("met4", cx - half, area[1], cx + half, strap_y[net] + 0.4)
        canvas.via_array("via3", (cx - half, strap_y[net] - 0.4, cx + half, strap_y[net] + 0.4), 0.2, 0.6, 0.1)

    # diode B: cathode PAD, anode VSS on its own tap ring
    dx, dy, line = placed["DB"]
    plate_drop("PAD", db_dev, dx, dy, 0.0)
    end = end_ring_line(db_dev, dx, dy)
    ring_drops("VSS", end, outward=0.35)
    ring_drops("VSS", line)

    # diode A: anode PAD, cathode VDDIO on its nwell tap ring, P+ ring to VSS
    dx, dy, line = placed["DA"]
    plate_drop("PAD", da_dev, dx, dy, 0.0)
    ring_drops("VDDIO", end_ring_line(da_dev, dx, dy), outward=0.35)
    ring_drops("VSS", line)

    for net in ("PAD", "VSS"):
        print(f"{net} strap: core column at x = {columns[net] + core_dx:.2f} um, strap at y = {strap_y[net]:.2f} um")
    print(f"DB cathode drop at x = {placed['DB'][0] + centre(db_dev.plate)[0]:.2f} um")

    # labels in the top cell
    for net, sy in strap_y.items():
        canvas.square("met3.pin", left + 1.0, sy, TRACK)
        canvas.text("met3.pin", net, left + 1.0, sy)
    for net, (lx, ly) in labels.items():
        if net in SUPPLIES:
            continue
        if net in topology.TOP_PORTS:
            canvas.square("met3.pin", lx + core_dx, ly + core_dy, TRACK)
            canvas.text("met3.pin", net, lx + core_dx, ly + core_dy)
        else:
            canvas.text("met3.label", net, lx + core_dx, ly + core_dy)
    return top


def end_ring_line(device, dx, dy):
    """Centre line of the generator's own tap ring around a diode."""
    taps = [shifted(b, dx, dy) for b in device.taps]
    outer = union(taps)
    w = min(b[3] - b[1] for b in taps) / 2
    return (outer[0] + w, outer[1] + w, outer[2] - w, outer[3] - w)


def write(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_all_cells()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)


def main():
    global SIZES
    if len(sys.argv) > 1:
        SIZES = Path(sys.argv[1])
    topology = connectivity
    sizes = sizing.load(SIZES)
    layout = db.Layout()
    layout.dbu = 0.001
    for name in sizes:
        layout.read(str(DEVICE_DIR / f"{name}.gds"))
    devices = {name: Device(layout, name, entry["model"]) for name, entry in sizes.items()}

    core, columns, tracks, labels = build_core(layout, devices, topology)
    top = build_top(layout, core, devices, topology, columns, tracks, labels)

    box = core.dbbox()
    print(f"{CORE}: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")
    write(layout, core, GDS_DIR / f"{CORE}.gds")
    write(layout, top, GDS_DIR / f"{TOP}.gds")


if __name__ == "__main__":
    main()
