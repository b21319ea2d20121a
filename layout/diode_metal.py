import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

DIODES = ["DB", "DA"]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
# li and up only, so that no MOS channel joins its source and drain
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
CUTS = ["licon", "mcon", "via", "via2", "via3", "via4"]
# A licon is valued by the diffusion it lands on, so it is counted by implant
IMPLANTS = {"licon_n": "nsdm", "licon_p": "psdm"}
COUNTED = list(IMPLANTS) + CUTS[1:]
METALS = ["met1", "met2", "met3", "met4", "met5"]
TEXTS = {"met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)]}
STRIP = 2.0                  # um, narrower metal is a strip or an island
ISLAND = 5.0                 # um, a strip is longer


class MetalError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MetalError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MetalError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MetalError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def extract(layout, top):
    """Nets of li and the metals, flat, named by the labels on met3 to met5."""
    netlist = db.LayoutToNetlist(top.name, layout.dbu)
    layers = {}
    for name in STACK:
        layers[name] = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
        netlist.register(layers[name], name)
        netlist.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    for metal, texts in TEXTS.items():
        for index, spec in enumerate(texts):
            label = db.Texts(top.begin_shapes_rec(layout.layer(*spec)))
            netlist.register(label, f"{metal}.text{index}")
            netlist.connect(layers[metal], label)
    netlist.extract_netlist()
    return netlist, layers


def cell_region(layout, top, cells, name):
    """Shapes of some cells on one layer, in the top cell's units."""
    shapes = db.RecursiveShapeIterator(layout, top, layout.layer(*LAYERS[name]))
    shapes.unselect_all_cells()
    shapes.select_cells([cell.cell_index() for cell in cells])
    return db.Region(shapes).merged()


def inner_point(region):
    """A point inside the first polygon of a region."""
    for polygon in region.each():
        return polygon.decompose_trapezoids()[0].bbox().center()
    return None


def narrowest_cut(region, vertical):
    """Shortest line across a region, horizontal for a vertical flow, in database units."""
    box = region.bbox()
    low, high = (box.bottom, box.top) if vertical else (box.left, box.right)
    places = {low, high - 1}
    for edge in region.edges().each():
        for point in (edge.p1, edge.p2):
            value = point.y if vertical else point.x
            places.update(p for p in (value, value - 1) if low <= p < high)

    def line(at):
        return db.Box(box.left, at, box.right, at + 1) if vertical else db.Box(at, box.bottom, at + 1, box.top)
    return min((region & db.Region(line(at))).area() for at in places)


def describe(polygon, net, layer, kind, vertical, dbu):
    box = polygon.bbox()
    across, along = (box.width(), box.height()) if vertical else (box.height(), box.width())
    return {"net": net, "layer": layer, "kind": kind, "count": 1,
            "width_um": round(across * dbu, 3), "length_um": round(along * dbu, 3),
            "narrowest_cut_um": round(narrowest_cut(db.Region(polygon), vertical) * dbu, 3)}


def metal_of(netlist, layers, region, net, layer, dbu):
    """The metal of one net on one layer of a diode: strips and islands counted by size, then plates."""
    name = net.expanded_name()
    plates, sizes = [], {}
    for polygon in (region & netlist.shapes_of_net(net, layers[layer], True)).each():
        box = polygon.bbox()
        narrow, wide = sorted((box.width() * dbu, box.height() * dbu))
        if narrow >= STRIP:
            plates.append(describe(polygon, name, layer, "plate", True, dbu))
            continue
        key = ("strip" if wide >= ISLAND else "island", round(narrow, 3), round(wide, 3))
        sizes[key] = sizes.get(key, 0) + 1
    counted = [{"net": name, "layer": layer, "kind": kind, "count": count, "width_um": narrow, "length_um": wide}
               for (kind, narrow, wide), count in sorted(sizes.items(), key=lambda entry: -entry[1])]
    return counted + plates


def measure(layout, top, netlist, layers, name):
    cells = [layout.cell(name), layout.cell("straps_" + name)]
    if any(cell is None for cell in cells):
        missing = name if cells[0] is None else "straps_" + name
        raise MetalError(f"diode {name}: no cell {missing}")
    dbu = layout.dbu
    junction = inner_point(cell_region(layout, top, cells[:1], "diff") & cell_region(layout, top, cells[:1], "li"))
    tap = inner_point(cell_region(layout, top, cells[:1], "tap") & cell_region(layout, top, cells[:1], "li"))
    if junction is None or tap is None:
        raise MetalError(f"diode {name}: no junction or no tap with li in cell {name}")
    nets = {"junction": netlist.probe_net(layers["li"], junction), "tap": netlist.probe_net(layers["li"], tap)}
    if any(net is None for net in nets.values()) or nets["junction"].cluster_id == nets["tap"].cluster_id:
        raise MetalError(f"diode {name}: its junctions and taps are not on two nets")

    diffusion = cell_region(layout, top, cells[:1], "diff") + cell_region(layout, top, cells[:1], "tap")
    implanted = {key: diffusion & cell_region(layout, top, cells[:1], implant) for key, implant in IMPLANTS.items()}
    result = {"nets": {}, "metal": []}
    for role, net in nets.items():
        counts = {}
        for cut in CUTS:
            own = cell_region(layout, top, cells, cut).interacting(netlist.shapes_of_net(net, layers[cut], True))
            if cut != "licon":
                counts[cut] = own.count()
                continue
            for key, region in implanted.items():
                found = own.inside(region).count()
                if found:
                    counts[key] = found
            stray = own.count() - sum(counts.get(key, 0) for key in implanted)
            if stray:
                raise MetalError(f"diode {name}: {stray} licon of net {net.expanded_name()} lie on no N+ or "
                                 f"P+ diffusion")
        result["nets"][net.expanded_name()] = dict(counts, role=role)
        for metal in METALS:
            result["metal"] += metal_of(netlist, layers, cell_region(layout, top, cells, metal), net, metal, dbu)

    # the shared plate and the bus that the diode's top cuts land on, both carrying current sideways
    for role, net in nets.items():
        cuts = cell_region(layout, top, cells, "via4") & netlist.shapes_of_net(net, layers["via4"], True)
        above = db.Region(top.shapes(layout.layer(*LAYERS["met5"]))).merged().interacting(cuts)
        for polygon in above.each():
            kind = "plate" if role == "junction" else "bus"
            result["metal"].append(describe(polygon, net.expanded_name(), "met5", kind, False, dbu))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="contacts, vias and straps of the pad diodes")
    parser.add_argument("gds", nargs="?", default="build/gds/negative_sensor.gds")
    parser.add_argument("--out", default="build/pad_diodes/metal.json")
    arguments = parser.parse_args(argv)
    try:
        layout, top = read(arguments.gds)
        netlist, layers = extract(layout, top)
        results = {name: measure(layout, top, netlist, layers, name) for name in DIODES}
    except MetalError as error:
        print(f"diode_metal.py: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        print(name)
        for net, counts in result["nets"].items():
            print(f"  {net:6s} " + " ".join(f"{cut} {counts[cut]}" for cut in COUNTED if cut in counts))
        for item in result["metal"]:
            line = f"  {item['net']:6s} {item['layer']} {item['kind']:6s} {item['count']:3d} x " \
                   f"{item['width_um']:g} um wide, {item['length_um']:g} um long"
            if "narrowest_cut_um" in item:
                line += f", narrowest cut {item['narrowest_cut_um']:g} um"
            print(line)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"gds": str(arguments.gds), "diodes": results}, indent=2) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
