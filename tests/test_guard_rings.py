import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "layout" / "guard_rings.py"
FAULT = ROOT / "tests" / "faults" / "no_guard_ring.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
DOC = ROOT / "doc" / "layout.md"
BUILT = {"negative_sensor_core": ROOT / "build" / "gds" / "negative_sensor_core.gds",
         "negative_sensor": ROOT / "build" / "gds" / "negative_sensor.gds"}

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3.label": (70, 5), "met3.pin": (70, 16),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TAP = 0.29
IMPLANT = 0.125
GAP = 0.27                   # difftap.3, the smallest tap spacing
PITCH = 0.51
STRIPE_PITCH = 6.0           # between the diffusions of one device cell

# met3 buses below and above the cells, one per net
BUSES = {"PAD": 12.0, "PW": -10.0, "VSS": -12.0, "VDDIO": -14.0}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def device(self, name, x0, junction, width=2.0, gate=False, stripes=1):
        """Diffusions in their own cell, each with licons, li and a met2 riser to the PAD bus."""
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0.0)))
        for index in range(stripes):
            x = index * STRIPE_PITCH
            self.box("diff", x, 0.0, x + width, 4.0, cell)
            self.box(junction, x - IMPLANT, -IMPLANT, x + width + IMPLANT, 4.0 + IMPLANT, cell)
            if gate:
                self.box("poly", x + width - 0.75, -0.5, x + width - 0.25, 4.5, cell)
            self.box("li", x + 0.2, 0.5, x + 0.8, 3.5, cell)
            for y in (1.0, 1.5, 2.0, 2.5, 3.0):
                self.square("licon", x + 0.5, y, 0.17, cell)
            self.square("mcon", x + 0.5, 2.0, 0.17, cell)
            self.box("met1", x + 0.3, 1.7, x + 0.7, 2.3, cell)
            self.square("via", x + 0.5, 2.0, 0.15, cell)
            self.box("met2", x + 0.3, 1.7, x + 0.7, BUSES["PAD"] + 0.3, cell)
            self.square("via2", x + 0.5, BUSES["PAD"], 0.2, cell)

    def ring(self, inner, implant, net, gap=False, contacts=True, strap=True, bare_side=False):
        """Closed tap ring drawn as place.py draws it, strapped at its lower left corner to a bus."""
        x1, y1, x2, y2 = inner
        X1, Y1, X2, Y2 = x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP
        sides = [(X1, Y2 - TAP, X2, Y2), (X1, Y1, X2, Y1 + TAP), (X1, Y1, X1 + TAP, Y2)]
        middle = (Y1 + Y2) / 2
        opening = (middle - GAP / 2, middle + GAP / 2)
        if gap:
            sides += [(X2 - TAP, Y1, X2, opening[0]), (X2 - TAP, opening[1], X2, Y2)]
        else:
            sides.append((X2 - TAP, Y1, X2, Y2))
        for side in sides:
            self.box("tap", *side)
            self.box(implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)

        cx1, cy1, cx2, cy2 = X1 + TAP / 2, Y1 + TAP / 2, X2 - TAP / 2, Y2 - TAP / 2
        for side in [(cx1, cy1, cx2, cy1), (cx1, cy2, cx2, cy2), (cx1, cy1, cx1, cy2), (cx2, cy1, cx2, cy2)]:
            self.box("li", side[0] - 0.085, side[1] - 0.085, side[2] + 0.085, side[3] + 0.085)
        if contacts:
            for x, y in contact_points(cx1, cy1, cx2, cy2):
                if gap and x == cx2 and abs(y - middle) < GAP / 2 + 0.2:
                    continue
                if bare_side and x == cx2 and cy1 < y < cy2:
                    continue
                self.square("licon", x, y, 0.17)

        self.square("mcon", cx1, cy1, 0.17)
        self.square("met1", cx1, cy1, 0.32)
        self.square("via", cx1, cy1, 0.15)
        self.box("met2", cx1 - 0.15, BUSES[net] - 0.3, cx1 + 0.15, cy1 + 0.15)
        if strap:
            self.square("via2", cx1, BUSES[net], 0.2)

    def buses(self, nets, labelled=None):
        for net in nets:
            y = BUSES[net]
            self.box("met3", -8.0, y - 0.5, 40.0, y + 0.5)
            if net in (labelled if labelled is not None else nets):
                layer = "met3.label" if net == "PW" else "met3.pin"
                self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(net, db.DTrans(-7.0, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact_points(cx1, cy1, cx2, cy2):
    points = []
    for y in (cy1, cy2):
        points += [(x, y) for x in spread(cx1, cx2)]
    for x in (cx1, cx2):
        points += [(x, y) for y in spread(cy1, cy2)]
    return points


def spread(start, end, keep=0.3):
    count = int((end - start - 2 * keep) / PITCH) + 1
    return [round(start + keep + index * PITCH, 3) for index in range(count)]


# CASES
def junction_case(path, rings=({},), labelled=None, junction="nsdm"):
    """N+ junctions at PAD in the substrate, each with a P+ ring at VSS unless its entry is None."""
    drawing = Drawing()
    for index, ring in enumerate(rings):
        x0 = 10.0 * index
        drawing.device(f"DEV{'AB'[index]}", x0, junction)
        if ring is not None:
            options = {"implant": "psdm", **ring}
            drawing.ring((x0 - 1.0, -1.0, x0 + 3.0, 5.0), net="VSS", **options)
    drawing.buses(["PAD", "VSS"], labelled)
    return drawing.write(path)


def striped_case(path, outer=False):
    """One device of two N+ stripes at PAD in the substrate, each in a P+ ring at VSS, as the generator draws DB."""
    drawing = Drawing()
    drawing.device("DEVA", 0.0, "nsdm", stripes=2)
    for index in range(2):
        x0 = index * STRIPE_PITCH
        drawing.ring((x0 - 1.0, -1.0, x0 + 3.0, 5.0), "psdm", "VSS")
    if outer:
        drawing.ring((-3.0, -3.0, STRIPE_PITCH + 5.0, 7.0), "psdm", "VSS")
    drawing.buses(["PAD", "VSS"])
    return drawing.write(path)


def island_case(path, ring=None, labelled=None, shared=False):
    """An NMOS-like diffusion with its source at PAD in an isolated P-well, in its P+ ring and the island's N+ ring.

    A shared case puts a second device in the same P+ ring.
    """
    drawing = Drawing()
    drawing.device("MN", 0.0, "nsdm", width=3.0, gate=True)
    right = 4.0
    if shared:
        drawing.device("MM", 5.0, "nsdm", width=3.0, gate=True)
        right += 5.0
    drawing.ring((-1.0, -1.0, right, 5.0), **{"implant": "psdm", "net": "PW", **(ring or {})})
    hole = (-2.09, -2.09, right + 1.09, 6.09)
    outer = (hole[0] - 1.7, hole[1] - 1.7, hole[2] + 1.7, hole[3] + 1.7)
    drawing.box("dnwell", hole[0] - 1.1, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1)
    for side in [(outer[0], hole[3], outer[2], outer[3]), (outer[0], outer[1], outer[2], hole[1]),
                 (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])]:
        drawing.box("nwell", *side)
    middle = (1.7 - TAP) / 2
    drawing.ring((hole[0] - middle, hole[1] - middle, hole[2] + middle, hole[3] + middle), "nsdm", "VDDIO")
    drawing.buses(["PAD", "PW", "VDDIO"], labelled)
    return drawing.write(path)


def nwell_case(path, outer=True):
    """A P+ junction at PAD in an nwell, inside the nwell's N+ loop and an outer P+ ring."""
    drawing = Drawing()
    drawing.device("DP", 0.0, "psdm")
    drawing.ring((-1.0, -1.0, 3.0, 5.0), "nsdm", "VDDIO")
    drawing.box("nwell", -1.8, -1.8, 3.8, 5.8)
    if outer:
        drawing.ring((-3.0, -3.0, 5.0, 7.0), "psdm", "VSS")
    drawing.buses(["PAD", "VSS", "VDDIO"])
    return drawing.write(path)


def run(*paths):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, paths)], cwd=ROOT, capture_output=True, text=True)


def missing(result):
    return [line.strip() for line in result.stdout.splitlines() if line.strip().startswith("missing:")]


def rings_missing(result):
    found = re.findall(r"^rings_missing = (\d+)$", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return int(found[-1])


CASES = {"junction": junction_case, "island": island_case}


# RINGS THAT PASS
@pytest.mark.parametrize("case", CASES)
def test_closed_contacted_strapped_ring_passes(tmp_path, case):
    result = run(CASES[case](tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert rings_missing(result) == 0
    assert "rings_found = " + ("1" if case == "junction" else "2") in result.stdout


def test_junction_in_nwell_with_both_rings_passes(tmp_path):
    result = run(nwell_case(tmp_path / "cell.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "ok as N+ ring at VDDIO" in result.stdout and "ok as P+ ring at VSS" in result.stdout


# RINGS THAT FAIL
@pytest.mark.parametrize("case", CASES)
def test_ring_with_one_gap_fails(tmp_path, case):
    result = run(CASES[case](tmp_path / "cell.gds", **ring_option(case, gap=True)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 1
    assert re.search(r"open, gap 0\.27 um", result.stdout), result.stdout


@pytest.mark.parametrize("case", CASES)
def test_ring_without_contacts_fails(tmp_path, case):
    result = run(CASES[case](tmp_path / "cell.gds", **ring_option(case, contacts=False)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 1
    assert "no licon" in result.stdout


def test_ring_with_one_side_without_contacts_fails(tmp_path):
    result = run(junction_case(tmp_path / "cell.gds", rings=[{"bare_side": True}]))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "a stretch longer than 2 um without licon" in result.stdout


@pytest.mark.parametrize("case", CASES)
def test_ring_with_its_strap_cut_fails(tmp_path, case):
    result = run(CASES[case](tmp_path / "cell.gds", **ring_option(case, strap=False)))
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 1
    assert "tied to no labelled net" in result.stdout


@pytest.mark.parametrize("case", CASES)
def test_ring_of_the_wrong_type_fails(tmp_path, case):
    result = run(CASES[case](tmp_path / "cell.gds", **ring_option(case, implant="nsdm")))
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 1
    assert "N+ tap where P+ is needed" in result.stdout


def test_junction_in_nwell_without_its_outer_ring_fails(tmp_path):
    result = run(nwell_case(tmp_path / "cell.gds", outer=False))
    assert result.returncode == 1, result.stdout + result.stderr
    assert missing(result) == ["missing: P+ ring at VSS in the substrate around DP (P+ diffusion at PAD in an nwell)"]


@pytest.mark.parametrize("bare", [0, 1])
def test_two_devices_one_ring_missing_names_the_device(tmp_path, bare):
    rings = [{}, {}]
    rings[bare] = None
    result = run(junction_case(tmp_path / "cell.gds", rings=rings))
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 1
    name = "DEV" + "AB"[bare]
    assert missing(result) == [f"missing: P+ ring at VSS in the substrate around {name} "
                               f"(N+ diffusion at PAD in the substrate)"]


def test_stripes_in_their_own_loops_without_an_outer_ring_fail(tmp_path):
    result = run(striped_case(tmp_path / "cell.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert missing(result) == ["missing: P+ ring at VSS in the substrate around DEVA "
                               "(N+ diffusion at PAD in the substrate, no one loop around its 2 diffusions)"]


def test_stripes_with_an_outer_ring_pass(tmp_path):
    result = run(striped_case(tmp_path / "cell.gds", outer=True))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rings_found = 3" in result.stdout


def test_two_devices_in_one_body_ring_fail(tmp_path):
    result = run(island_case(tmp_path / "cell.gds", shared=True))
    assert result.returncode == 1, result.stdout + result.stderr
    assert missing(result) == [f"missing: P+ ring at PW in the isolated P-well around {name} "
                               f"(diffusion in the isolated P-well, shares its loop with {other})"
                               for name, other in (("MN", "MM"), ("MM", "MN"))]


def test_pad_diffusion_that_no_rule_covers_fails(tmp_path):
    result = run(junction_case(tmp_path / "cell.gds", junction="psdm"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert missing(result) == ["missing: DEVA: diff at PAD that no ring rule covers (P+ in the substrate)"]


def ring_option(case, **options):
    return {"rings": [options]} if case == "junction" else {"ring": options}


# CHECKS THAT CANNOT RUN
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "none.gds: no such file" in result.stderr
    assert "rings_missing" not in result.stdout


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    result = run(gds)
    assert result.returncode == 2
    assert "cell.gds: cannot read" in result.stderr
    assert "rings_missing" not in result.stdout


def test_second_file_missing_fails_after_a_good_one(tmp_path):
    result = run(junction_case(tmp_path / "cell.gds"), tmp_path / "none.gds")
    assert result.returncode == 2
    assert "rings_missing" not in result.stdout


def test_two_top_cells_fail(tmp_path):
    gds = junction_case(tmp_path / "cell.gds")
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("SPARE")
    layout.write(str(gds))
    result = run(gds)
    assert result.returncode == 2
    assert "2 top cells, expected one" in result.stderr


def test_missing_well_label_fails(tmp_path):
    result = run(island_case(tmp_path / "cell.gds", labelled=["PAD", "VDDIO"]))
    assert result.returncode == 2
    assert "no label PW" in result.stderr


def test_missing_pad_label_fails(tmp_path):
    result = run(junction_case(tmp_path / "cell.gds", labelled=["VSS"]))
    assert result.returncode == 2
    assert "no label PAD" in result.stderr


# BUILT LAYOUT
def table_rings():
    """Rings of each row of the ring table in doc/layout.md, by what they are around.

    A row "one each" counts once for every device it names.
    """
    lines = DOC.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("| Ring |"))
    rows = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    header = rows[0]
    counts = []
    for row in rows[2:]:
        around = dict(zip(header, row))["Around"]
        names = [name for name in around.split(",") if name.strip() != "one each"]
        counts.append((around, len(names) if "one each" in around else 1))
    return counts


# Needs make layout first, and fails without its GDS.
def test_built_layout_has_the_rings_of_the_table():
    absent = [str(path.relative_to(ROOT)) for path in BUILT.values() if not path.is_file()]
    if absent:
        pytest.fail(f"{' and '.join(absent)} missing, run make layout first")
    result = run(*BUILT.values())
    assert result.returncode == 0, result.stdout + result.stderr
    assert rings_missing(result) == 0
    found = dict(zip(BUILT, map(int, re.findall(r"rings_found = (\d+)", result.stdout))))

    table = table_rings()
    # The top cell holds every ring, the core all but those of the pad diodes.
    core = sum(count for around, count in table if not re.search(r"\bD[AB]\b", around))
    assert found["negative_sensor"] == sum(count for _, count in table), (found, table)
    assert found["negative_sensor_core"] == core, (found, table)


# Needs make layout first. The fault step runs on copies of the built GDS.
def test_fault_step_removes_the_ring_around_m1(tmp_path):
    absent = [str(path.relative_to(ROOT)) for path in BUILT.values() if not path.is_file()]
    if absent:
        pytest.fail(f"{' and '.join(absent)} missing, run make layout first")
    copies = [tmp_path / "build" / "gds" / path.name for path in BUILT.values()]
    copies[0].parent.mkdir(parents=True)
    for path, copy in zip(BUILT.values(), copies):
        shutil.copy(path, copy)
    fault = subprocess.run([PYTHON, str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert fault.returncode == 0, fault.stderr

    result = run(*copies)
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 2
    expected = "missing: P+ ring at PW in the isolated P-well around M1 (diffusion in the isolated P-well)"
    assert missing(result) == [expected, expected]

    again = subprocess.run([PYTHON, str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert again.returncode == 1
    assert "no guard_M1" in again.stderr


# DB's own tap loops hold one stripe each, so only guard_DB holds the whole diode.
# Needs make layout first.
@pytest.mark.parametrize("ring", ["guard_DB", "guard_DA"])
def test_removed_outer_ring_of_a_pad_diode_fails(tmp_path, ring):
    top = BUILT["negative_sensor"]
    if not top.is_file():
        pytest.fail(f"{top.relative_to(ROOT)} missing, run make layout first")
    layout = db.Layout()
    layout.read(str(top))
    layout.delete_cell(layout.cell(ring).cell_index())
    copy = tmp_path / top.name
    layout.write(str(copy))
    result = run(copy)
    assert result.returncode == 1, result.stdout + result.stderr
    assert rings_missing(result) == 1
    name = ring.removeprefix("guard_")
    expected = f"P+ ring at VSS in the substrate around {name} "
    assert [line for line in missing(result) if expected in line], result.stdout
