import argparse
import sys

import klayout.db as db

# The GDS reader of the pad diodes' metal count, in this folder
import diode_metal

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20),
}
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
TEXTS = {"li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
         "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)]}

PAD = "PAD"

# A stretch of ring longer than this without a licon counts as uncontacted. The rings drawn by
# place.py measure 0.62 um at their corners and the generator's tap loops 0.98 um, so 2 um
# leaves room for another generator's spacing and still rejects a ring whose contacts were thinned out.
CONTACT_GAP = 2.0            # um
# Closing distance used only to report a ring as open and to locate its gap
CLOSING = 1.0                # um


# RING KINDS, FROM THE RING TABLE OF doc/layout.md
class Kind:
    def __init__(self, implant, net, where, text, around):
        self.implant = implant
        self.net = net
        self.where = where    # "pwell", "nwell" or "substrate"
        self.text = text
        self.around = around  # "diffusion", "device" or "own", what one loop of the ring must hold

    def __str__(self):
        return f"{self.implant} ring at {self.net}"


# A body ring holds one device alone, and the island's ring and an outer ring in the substrate
# hold every diffusion of a device in one loop, so the generator's loops around each stripe of a
# pad diode do not stand in for its outer ring. The nwell's N+ loops may hold one diffusion each.
KINDS = {
    "well": Kind("P+", "PW", "pwell", "in the isolated P-well", "own"),
    "island": Kind("N+", "VDDIO", "nwell", "in the island's nwell", "device"),
    "nwell": Kind("N+", "VDDIO", "nwell", "in the diffusion's nwell", "diffusion"),
    "substrate": Kind("P+", "VSS", "substrate", "in the substrate", "device"),
}

# Each pad-facing diffusion falls in one class, and every kind of its class must enclose it.
# An N+ junction in the substrate needs a P+ ring. A P+ junction in an nwell needs the nwell's
# N+ loop and a P+ ring outside the nwell. A device in the isolated P-well needs its P+ body
# ring and the deep N-well's N+ ring around the island.
CLASSES = {
    "isolated": ("diffusion in the isolated P-well", ["well", "island"]),
    "junction_n": ("N+ diffusion at PAD in the substrate", ["substrate"]),
    "junction_p": ("P+ diffusion at PAD in an nwell", ["nwell", "substrate"]),
}


class CheckError(Exception):
    pass


# READING
def read(path):
    try:
        return diode_metal.read(path)
    except diode_metal.MetalError as error:
        raise CheckError(str(error)) from None


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))


def by_instance(layout, top, name):
    """Shapes of one layer grouped by the cell instance that holds them, for naming only."""
    groups = {}
    shapes = top.begin_shapes_rec(layout.layer(*LAYERS[name]))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            key = (shapes.cell().name, shapes.trans().disp.x, shapes.trans().disp.y)
            groups.setdefault(key, db.Region()).insert(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return {key: region.merged() for key, region in groups.items()}


def labels_of(layout, top):
    names = set()
    for specs in TEXTS.values():
        for spec in specs:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    names.add(shapes.shape().text_string)
                shapes.next()
    return names


# CONNECTIVITY
def extract(layout, top, layers):
    """Nets from diffusion and tap up to met5, named by the labels on li and the metals."""
    netlist = db.LayoutToNetlist(top.name, layout.dbu)
    conductors = {"sd": layers["diff"] - layers["poly"], "tap": layers["tap"]}
    conductors.update({name: layers[name] for name in STACK})
    for name, region in conductors.items():
        netlist.register(region, name)
        netlist.connect(region)
    for lower in ("sd", "tap"):
        netlist.connect(conductors[lower], conductors["licon"])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(conductors[lower], conductors[upper])
    for metal, specs in TEXTS.items():
        for index, spec in enumerate(specs):
            texts = db.Texts(top.begin_shapes_rec(layout.layer(*spec)))
            netlist.register(texts, f"{metal}.text{index}")
            netlist.connect(conductors[metal], texts)
    netlist.extract_netlist()
    return netlist, conductors


def nets_named(netlist, name):
    found = []
    for circuit in netlist.netlist().each_circuit():
        for net in circuit.each_net():
            if name in net.name.split(","):
                found.append(net)
    return found


def inner_point(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


def um(value, dbu):
    return f"{value * dbu:.2f}"


# DEVICES
class Device:
    def __init__(self, label):
        self.label = label
        self.units = []       # (polygon, class)

    def kinds(self):
        return sorted({kind for _, name in self.units for kind in CLASSES[name][1]}, key=list(KINDS).index)


def device_label(key, top, counts, polygon, dbu):
    cell, x, y = key
    centre = polygon.bbox().center()
    if cell == top.name:
        return f"diffusion at ({um(centre.x, dbu)}, {um(centre.y, dbu)})"
    if counts[cell] > 1:
        return f"{cell} at ({um(x, dbu)}, {um(y, dbu)})"
    return cell


def find_devices(layout, top, layers, netlist, conductors):
    """Diffusions in the isolated P-well, and diffusions and taps on the PAD net, by instance."""
    dbu = layout.dbu
    nwell, dnwell = layers["nwell"].merged(), layers["dnwell"].merged()
    isolated = dnwell - nwell
    pad_sd, pad_tap = db.Region(), db.Region()
    for net in nets_named(netlist, PAD):
        pad_sd += netlist.shapes_of_net(net, conductors["sd"], True)
        pad_tap += netlist.shapes_of_net(net, conductors["tap"], True)

    groups = [(key, region, "diff") for key, region in by_instance(layout, top, "diff").items()]
    groups += [(key, region, "tap") for key, region in by_instance(layout, top, "tap").items()]
    instances = {}
    for key, _, _ in groups:
        instances.setdefault(key[0], set()).add(key[1:])
    counts = {cell: len(spots) for cell, spots in instances.items()}

    devices, unclassified = {}, []
    for key, region, layer in groups:
        for polygon in region.each():
            unit = db.Region(polygon)
            on_pad = not (unit & (pad_sd if layer == "diff" else pad_tap)).is_empty()
            in_well = layer == "diff" and not (unit & isolated).is_empty()
            if not on_pad and not in_well:
                continue
            label = device_label(key, top, counts, polygon, dbu)
            kind = classify(unit, in_well, layers, nwell, dnwell)
            if kind is None:
                unclassified.append(f"{label}: {layer} at PAD that no ring rule covers "
                                    f"({describe_unit(unit, layers, nwell, dnwell)})")
                continue
            devices.setdefault(label, Device(label)).units.append((polygon, kind))
    return list(devices.values()), unclassified


def implant_of(unit, layers):
    n = not (unit & layers["nsdm"]).is_empty()
    p = not (unit & layers["psdm"]).is_empty()
    return {(True, False): "N+", (False, True): "P+"}.get((n, p))


def classify(unit, in_well, layers, nwell, dnwell):
    if in_well:
        return "isolated"
    implant = implant_of(unit, layers)
    in_nwell = (unit - nwell).is_empty()
    in_substrate = (unit & nwell).is_empty() and (unit & dnwell).is_empty()
    if implant == "N+" and in_substrate:
        return "junction_n"
    if implant == "P+" and in_nwell and (unit & dnwell).is_empty():
        return "junction_p"
    return None


def describe_unit(unit, layers, nwell, dnwell):
    implant = implant_of(unit, layers) or "no single implant"
    if (unit - nwell).is_empty():
        where = "in nwell"
    elif (unit & nwell).is_empty():
        where = "in P-well" if not (unit & dnwell).is_empty() else "in the substrate"
    else:
        where = "across an nwell edge"
    return f"{implant} {where}"


# RINGS
class Ring:
    def __init__(self, polygon, implant, closed, gap=None):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.implant = implant
        self.closed = closed
        self.gap = gap        # box and length of the bridged gap of an open ring
        self.encloses = {}    # device label -> enclosed units
        self.held = []        # device label -> enclosed units, for each loop
        self.loops = 0
        self.kinds = set()    # kinds it is accepted as

    def faults(self, kind):
        found = []
        if self.implant != kind.implant:
            found.append(f"{self.implant} tap where {kind.implant} is needed")
        if not self.position[kind.where]:
            found.append({"pwell": "not inside the deep N-well outside nwell", "nwell": "not inside nwell",
                          "substrate": "over nwell or deep N-well"}[kind.where])
        if self.net != kind.net:
            found.append(f"tied to {self.net or 'no labelled net'}, not {kind.net}")
        if self.contacts == 0:
            found.append("no licon")
        elif self.stretch > CONTACT_GAP:
            found.append(f"a stretch longer than {CONTACT_GAP:g} um without licon")
        if not self.closed:
            found.append("open")
        return found


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosed_units(devices, outlines):
    """Units of each device inside the outlines, the units that each outline holds, and how many hold one."""
    found, held = {}, []
    for outline in outlines:
        box, area = outline.bbox(), db.Region(outline)
        inside = {}
        for device in devices:
            for polygon, kind in device.units:
                if polygon.bbox().inside(box) and db.Region(polygon).inside(area).count() == 1:
                    found.setdefault(device.label, []).append((polygon, kind))
                    inside.setdefault(device.label, []).append(polygon)
        if inside:
            held.append(inside)
    return found, held, len(held)


def longest_stretch(region, contacts, dbu):
    """Twice the largest distance from a point of the ring to its nearest licon, about the longest stretch without one.

    The search stops at four times the limit, because sizing thousands of contacts by tens of
    microns takes seconds and adds nothing to the verdict.
    """
    if contacts.is_empty():
        return None
    low, high = 0, round(2 * CONTACT_GAP / dbu)
    if not (region - contacts.sized(high)).is_empty():
        return float("inf")
    while high - low > 5:
        middle = (low + high) // 2
        if (region - contacts.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return 2 * high * dbu


def measure(ring, layers, netlist, conductors, dbu, licon_on_li):
    ring.contacts_region = licon_on_li.interacting(ring.region)
    ring.contacts = ring.contacts_region.count()
    ring.stretch = longest_stretch(ring.region, ring.contacts_region, dbu) if ring.contacts else None
    net = netlist.probe_net(conductors["tap"], inner_point(ring.polygon))
    ring.net = net.name if net is not None else ""
    nwell, dnwell = layers["nwell"], layers["dnwell"]
    outside_nwell = (ring.region & nwell).is_empty()
    ring.position = {
        "pwell": outside_nwell and (ring.region - dnwell).is_empty(),
        "nwell": (ring.region - nwell).is_empty(),
        "substrate": outside_nwell and (ring.region & dnwell).is_empty(),
    }


def find_rings(layers, devices):
    taps = {"P+": (layers["tap"] & layers["psdm"]).merged(), "N+": (layers["tap"] & layers["nsdm"]).merged()}
    rings = []
    for implant, region in taps.items():
        for polygon in region.each():
            if not polygon.holes():
                continue
            ring = Ring(polygon, implant, True)
            ring.encloses, ring.held, ring.loops = enclosed_units(devices, holes(polygon))
            if ring.encloses:
                rings.append(ring)
    return rings, taps


def find_open_ring(taps, implant, polygon, dbu):
    """A tap shape that would enclose the unit if a gap were bridged, for the message only."""
    distance = round(CLOSING / dbu)
    unit = db.Region(polygon)

    def around(shape):
        return any(unit.inside(db.Region(hole)).count() == 1 for hole in holes(shape))

    for shape in taps[implant].each():
        if not polygon.bbox().inside(shape.bbox()) or around(shape):
            continue
        closed = db.Region(shape).sized(distance).sized(-distance)
        gap = closed - taps[implant]
        if not gap.is_empty() and any(around(candidate) for candidate in closed.each()):
            return Ring(shape, implant, False, gap_length(gap.bbox(), taps[implant]))
    return None


def gap_length(box, tap):
    """The gap's box and its length between the two tap ends it bridges."""
    left = db.Region(db.Box(box.left - 1, box.bottom, box.left, box.top))
    along_x = not (left & tap).is_empty()
    return box, box.width() if along_x else box.height()


def guarded(polygon, label, kind, rings):
    for ring in rings:
        if kind in ring.kinds and any(polygon == unit for unit, _ in ring.encloses.get(label, [])):
            return True
    return False


def loop_fault(units, label, kind, rings):
    """Why no accepted loop of the kind holds the device as the kind asks, or None."""
    scope = KINDS[kind].around
    if scope == "diffusion":
        return None
    whole, others = [], set()
    for ring in rings:
        if kind not in ring.kinds:
            continue
        for inside in ring.held:
            if all(any(polygon == unit for unit in inside.get(label, [])) for polygon in units):
                whole.append(inside)
    if scope == "own":
        if any(set(inside) == {label} for inside in whole):
            return None
        others = sorted({name for inside in whole for name in inside} - {label})
    elif whole:
        return None
    if others:
        return f"shares its loop with {', '.join(others)}"
    return f"no one loop around its {plural(len(units), 'diffusion')}"


# REPORT
def ring_line(ring, names, dbu):
    around = ", ".join(sorted(ring.encloses))
    if ring.loops > 1:
        around += f" ({ring.loops} loops)"
    state = "closed"
    if not ring.closed:
        box, length = ring.gap
        state = f"open, gap {um(length, dbu)} um at ({um(box.center().x, dbu)}, {um(box.center().y, dbu)})"
    if ring.stretch is None:
        stretch = ""
    elif ring.stretch == float("inf"):
        stretch = f", gaps over {4 * CONTACT_GAP:g} um"
    else:
        stretch = f", gaps up to {ring.stretch:.2f} um"
    cells = f" [{', '.join(names)}]" if names else ""
    verdict = "ok as " + ", ".join(str(KINDS[kind]) for kind in sorted(ring.kinds)) if ring.kinds else ring.rejected
    return (f"  ring {ring.implant} tap, net {ring.net or '(none)'}, around {around}, {state}, "
            f"{ring.contacts} licon{stretch}{cells}: {verdict}")


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def ring_cells(ring, tap_groups):
    return sorted({key[0] for key, region in tap_groups.items() if not (region & ring.region).is_empty()})


def check(path):
    layout, top = read(path)
    dbu = layout.dbu
    layers = {name: flat(layout, top, name) for name in LAYERS}
    netlist, conductors = extract(layout, top, layers)
    names = labels_of(layout, top)
    if PAD not in names:
        raise CheckError(f"{path}: no label {PAD}, so the pad-facing diffusions cannot be found")

    devices, unclassified = find_devices(layout, top, layers, netlist, conductors)
    if not devices and not unclassified:
        raise CheckError(f"{path}: no diffusion in an isolated P-well and none on the PAD net")
    needed = sorted({KINDS[kind].net for device in devices for kind in device.kinds()} - names)
    if needed:
        raise CheckError(f"{path}: no label {', '.join(needed)}, needed for the rings")

    licon_on_li = layers["licon"].interacting(layers["tap"]).interacting(layers["li"])
    rings, taps = find_rings(layers, devices)
    for ring in rings:
        measure(ring, layers, netlist, conductors, dbu, licon_on_li)

    # accept each ring as every kind that an enclosed device needs and it meets in full
    for ring in rings:
        wanted = {kind for units in ring.encloses.values() for _, name in units for kind in CLASSES[name][1]}
        ring.kinds = {kind for kind in wanted if not ring.faults(KINDS[kind])}
        if not ring.kinds:
            nearest = min(sorted(wanted, key=list(KINDS).index), key=lambda kind: len(ring.faults(KINDS[kind])))
            ring.rejected = f"rejected as {KINDS[nearest]} ({', '.join(ring.faults(KINDS[nearest]))})"

    # every unit of a device needs an accepted ring of each kind of its class
    missing, open_rings = [], []
    for device in devices:
        for kind in device.kinds():
            units = [polygon for polygon, name in device.units if kind in CLASSES[name][1]]
            bare = [polygon for polygon in units if not guarded(polygon, device.label, kind, rings)]
            what = CLASSES[next(name for polygon, name in device.units if kind in CLASSES[name][1])][0]
            if not bare:
                fault = loop_fault(units, device.label, kind, rings)
                if fault:
                    missing.append(f"  missing: {KINDS[kind]} {KINDS[kind].text} around {device.label} "
                                   f"({what}, {fault})")
                continue
            if len(units) > 1:
                what += f", {len(bare)} of {len(units)} not enclosed"
            missing.append(f"  missing: {KINDS[kind]} {KINDS[kind].text} around {device.label} ({what})")
            candidate = find_open_ring(taps, KINDS[kind].implant, bare[0], dbu)
            if candidate is None:
                continue
            known = [ring for ring in open_rings if ring.polygon == candidate.polygon]
            if known:
                known[0].encloses[device.label] = []
                continue
            measure(candidate, layers, netlist, conductors, dbu, licon_on_li)
            candidate.encloses = {device.label: []}
            candidate.rejected = f"rejected as {KINDS[kind]} ({', '.join(candidate.faults(KINDS[kind]))})"
            open_rings.append(candidate)
    missing += [f"  missing: {text}" for text in unclassified]

    tap_groups = by_instance(layout, top, "tap")
    units = sum(len(device.units) for device in devices)
    print(f"{path}: top cell {top.name}, {plural(len(devices), 'pad-facing device')}, "
          f"{plural(units, 'diffusion')}")
    for device in devices:
        kinds = " and ".join(f"{KINDS[kind]} {KINDS[kind].text}" for kind in device.kinds())
        print(f"  device {device.label}: {plural(len(device.units), 'diffusion')}, needs {kinds}")
    for ring in rings + open_rings:
        print(ring_line(ring, ring_cells(ring, tap_groups), dbu))
    for line in missing:
        print(line)
    found = sum(1 for ring in rings if ring.kinds)
    print(f"  rings_found = {found}")
    return len(missing)


def main(argv=None):
    parser = argparse.ArgumentParser(description="guard rings around the pad-facing diffusions of a GDS")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)
    total = 0
    for path in arguments.gds:
        try:
            total += check(path)
        except CheckError as error:
            print(f"guard_rings.py: {error}", file=sys.stderr)
            return 2
    print(f"rings_missing = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
