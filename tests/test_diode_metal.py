import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "layout" / "diode_metal.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "met5.pin": (72, 16),
    "nsdm": (93, 44), "psdm": (94, 20),
}
# diode B is N+ in the P-well with P+ taps, diode A P+ in the N-well with N+ taps
IMPLANTS = {"DB": ("nsdm", "psdm"), "DA": ("psdm", "nsdm")}


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def cuts(layout, cell, layer, x, ys, size=0.2):
    for y in ys:
        box(layout, cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diode(layout, top, name, x0, implants=True):
    """One junction stripe between two tap stripes, with its straps up to met5."""
    device, straps = layout.create_cell(name), layout.create_cell("straps_" + name)
    for cell in (device, straps):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0.0)))

    # junction at x = 2, taps at x = 0 and 4
    box(layout, device, "diff", 1.5, 0.0, 2.5, 10.0)
    if implants:
        junction, tap = IMPLANTS[name]
        box(layout, device, junction, 1.3, -0.2, 2.7, 10.2)
        for x in (0.0, 4.0):
            box(layout, device, tap, x - 0.3, -0.2, x + 0.3, 10.2)
    for x in (0.0, 4.0):
        box(layout, device, "tap", x - 0.1, 0.0, x + 0.1, 10.0)
        box(layout, device, "li", x - 0.1, 0.0, x + 0.1, 10.0)
        cuts(layout, device, "licon", x, [2.0, 5.0])
        cuts(layout, device, "mcon", x, [5.0])
        box(layout, device, "met1", x - 0.2, 0.0, x + 0.2, 10.0)
    box(layout, device, "li", 1.6, 0.0, 2.4, 10.0)
    cuts(layout, device, "licon", 2.0, [2.0, 4.0, 6.0])
    cuts(layout, device, "mcon", 2.0, [3.0, 7.0])
    box(layout, device, "met1", 1.5, 0.0, 2.5, 10.0)

    # junction up to the PAD plate on met5
    box(layout, straps, "met2", 1.5, 0.0, 2.5, 10.0)
    cuts(layout, straps, "via", 2.0, [1.0, 3.0, 5.0, 7.0])
    box(layout, straps, "met3", 1.8, 4.0, 2.2, 6.0)
    cuts(layout, straps, "via2", 2.0, [4.5, 5.5])
    cuts(layout, straps, "via3", 2.0, [5.0])
    box(layout, straps, "met4", 0.0, 3.0, 4.0, 10.0)
    cuts(layout, straps, "via4", 3.0, [7.0, 9.0], 0.8)

    # taps up to a plate on met3 and down to the bus below
    for x in (0.0, 4.0):
        box(layout, straps, "met2", x - 0.2, -6.0, x + 0.2, 10.0)
        cuts(layout, straps, "via", x, [6.0, 8.0])
        cuts(layout, straps, "via2", x, [-5.0, 8.0])
    box(layout, straps, "met3", -1.0, -6.0, 5.0, -1.0)
    box(layout, straps, "met3", -1.0, 7.5, 5.0, 8.5)
    box(layout, straps, "met3", -0.4, -6.0, 0.4, 8.5)
    cuts(layout, straps, "via3", 2.0, [-4.0, -3.0])
    box(layout, straps, "met4", 0.0, -5.0, 4.0, -2.0)
    cuts(layout, straps, "via4", 2.0, [-3.5], 0.8)


def build(path, names=("DB", "DA"), implants=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("negative_sensor")
    for index, name in enumerate(names):
        diode(layout, top, name, 20.0 * index, implants)
    box(layout, top, "met5", -2.0, 2.0, 40.0, 12.0)
    box(layout, top, "met5", -2.0, -8.0, 40.0, 0.0)
    for net, y in (("PAD", 11.0), ("VSS", -4.0)):
        top.shapes(layout.layer(*LAYERS["met5.pin"])).insert(db.DText(net, db.DTrans(-1.0, y)))
    layout.write(str(path))


def run(*arguments):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def test_counts_on_each_net(tmp_path):
    gds, out = tmp_path / "cell.gds", tmp_path / "metal.json"
    build(gds)
    result = run(gds, "--out", out)
    assert result.returncode == 0, result.stderr
    diodes = json.loads(out.read_text())["diodes"]
    for name, (junction, tap) in (("DB", ("licon_n", "licon_p")), ("DA", ("licon_p", "licon_n"))):
        nets = diodes[name]["nets"]
        assert nets["PAD"] == {junction: 3, "mcon": 2, "via": 4, "via2": 2, "via3": 1, "via4": 2, "role": "junction"}
        assert nets["VSS"] == {tap: 4, "mcon": 2, "via": 4, "via2": 4, "via3": 2, "via4": 1, "role": "tap"}
    metal = {(item["net"], item["layer"], item["kind"]): item for item in diodes["DB"]["metal"]}
    assert metal["PAD", "met2", "strip"]["width_um"] == 1.0
    assert metal["VSS", "met2", "strip"]["count"] == 2
    assert metal["PAD", "met4", "plate"]["width_um"] == 4.0
    assert metal["VSS", "met5", "bus"]["width_um"] == 8.0
    assert metal["PAD", "met5", "plate"]["narrowest_cut_um"] == 10.0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds", "--out", tmp_path / "metal.json")
    assert result.returncode == 1
    assert "none.gds: no such file" in result.stderr
    assert not (tmp_path / "metal.json").exists()


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    result = run(gds, "--out", tmp_path / "metal.json")
    assert result.returncode == 1
    assert "cell.gds: cannot read" in result.stderr


def test_missing_diode_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    build(gds, names=("DB",))
    result = run(gds, "--out", tmp_path / "metal.json")
    assert result.returncode == 1
    assert "diode DA: no cell DA" in result.stderr


def test_licon_without_implant_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    build(gds, implants=False)
    result = run(gds, "--out", tmp_path / "metal.json")
    assert result.returncode == 1
    assert "licon of net" in result.stderr and "no N+ or P+ diffusion" in result.stderr
