import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from allpin.spice import run_deck
from allpin import tables

ROOT = Path(__file__).parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def test_sizing_input_does_not_resweep_the_tables(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "layout.mk", tmp_path / "layout")
    for name in ("allpin/tables.py", "allpin/spice.py", "signoff/negative_sensor.limits.toml", "build/.setup",
                 "design/negative_sensor/sizing.toml", "pyproject.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    past = time.time() - 100
    for path in tmp_path.rglob("*"):
        os.utime(path, (past, past))
    (tmp_path / "build/tables").mkdir()
    (tmp_path / "build/tables/.stamp").write_text("")

    def up_to_date():
        return subprocess.run(["make", "-q", "build/tables/.stamp"], cwd=tmp_path,
                              capture_output=True).returncode == 0

    (tmp_path / "design/negative_sensor/sizing.toml").write_text("# changed\n")
    assert up_to_date()
    os.utime(tmp_path / "allpin/tables.py")
    assert not up_to_date()


def write_table(path, rows, names="vgs vds id0 gm0 gds0 vth0 cgg0 id1 gm1 gds1 vth1 cgg1 id2 gm2 gds2 vth2 cgg2 "
                                  "id3 gm3 gds3 vth3 cgg3"):
    path.write_text(" v-sweep " + names + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def grid_rows(current="1e-6"):
    rows = []
    for vds in ("0.1", "0.3"):
        for vgs in ("0", "0.025", "0.05"):
            rows.append([vgs, vgs, vds] + [current, "1e-5", "1e-7", "0.8", "1e-15"] * 4)
    return rows


def test_table_shape_and_ratios(tmp_path):
    write_table(tmp_path / "table.txt", grid_rows())
    result = tables.parse(tmp_path / "table.txt", "nfet_g5v0d10v5")
    assert result["id_w"].shape == (4, 2, 3)
    assert result["gm_id"][0, 0, 0] == pytest.approx(10.0)
    assert result["gds_id"][0, 0, 0] == pytest.approx(0.1)
    assert result["id_w"][0, 0, 0] == pytest.approx(1e-6 / 4.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="cannot read"):
        tables.parse(tmp_path / "table.txt", "nfet_g5v0d10v5")


def test_garbled_table_fails(tmp_path):
    rows = grid_rows()
    rows[2][5] = "1e-5x"
    write_table(tmp_path / "table.txt", rows)
    with pytest.raises(tables.TablesError, match="not a number"):
        tables.parse(tmp_path / "table.txt", "nfet_g5v0d10v5")


def test_missing_rows_fail(tmp_path):
    write_table(tmp_path / "table.txt", grid_rows()[:-1])
    with pytest.raises(tables.TablesError, match="rows"):
        tables.parse(tmp_path / "table.txt", "nfet_g5v0d10v5")


def test_current_of_the_wrong_sign_fails(tmp_path):
    write_table(tmp_path / "table.txt", grid_rows(current="-1e-6"))
    with pytest.raises(tables.TablesError, match="not positive"):
        tables.parse(tmp_path / "table.txt", "nfet_g5v0d10v5")


def test_no_corner_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(tables.TablesError, match="corner"):
        tables.corners(tmp_path / "limits.toml")


def test_gm_id_of_m1_against_an_operating_point(tmp_path):
    # M1's bias at 5 A at tt: VGS is diode B's drop and VDS reaches X, both on the grid
    vgs, vds, length = 0.925, 1.9, 1.0
    tables.sweep(("nfet_g5v0d10v5", "tt", "tt", 27, str(tmp_path), PDK_ROOT))
    table = np.load(tmp_path / "nfet_g5v0d10v5_tt.npz")
    row = list(table["lengths"]).index(length)
    column = int(np.argmin(abs(table["vds"] - vds)))
    point = int(np.argmin(abs(table["vgs"] - vgs)))
    from_table = table["gm_id"][row, column, point]

    folder = tmp_path / "op"
    folder.mkdir()
    shutil.copy(Path(PDK_ROOT) / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit")
    (folder / "op.sp").write_text(
        f"op\n.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
        f"vg g 0 {vgs}\nvd d 0 {vds}\nx1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l={length}\n"
        ".control\nset num_threads=1\nop\n"
        "let ratio = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[gm] / (-i(vd))\n"
        'echo "gm_id = $&ratio"\n.endc\n.end\n')
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    direct = float(re.search(r"gm_id = (\S+)", result.stdout).group(1))
    assert from_table == pytest.approx(direct, rel=0.01)
    assert 5 < direct < 20


# DIODE-CONNECTED D1
def write_diode(path, rows):
    path.write_text(" v-sweep v(c) i(vm0) i(vm1) i(vm2) i(vm3)\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_diode_table_shape(tmp_path):
    write_diode(tmp_path / "diode.txt", [["0.01", "0.01"] + ["1e-14"] * 4, ["0.02", "0.02"] + ["3e-14"] * 4])
    result = tables.parse_diode(tmp_path / "diode.txt")
    assert result["id_w"].shape == (4, 2)
    assert result["vsd"][1] == pytest.approx(0.02)


def test_diode_table_garbled_fails(tmp_path):
    write_diode(tmp_path / "diode.txt", [["0.01", "0.01", "1e-14"]])
    with pytest.raises(tables.TablesError, match="garbled"):
        tables.parse_diode(tmp_path / "diode.txt")


def test_diode_current_that_falls_fails(tmp_path):
    write_diode(tmp_path / "diode.txt", [["0.01", "0.01"] + ["3e-14"] * 4, ["0.02", "0.02"] + ["1e-14"] * 4])
    with pytest.raises(tables.TablesError, match="does not rise"):
        tables.parse_diode(tmp_path / "diode.txt")


def test_missing_diode_table_fails(tmp_path):
    with pytest.raises(tables.TablesError, match="cannot read"):
        tables.parse_diode(tmp_path / "none.txt")


def d1_drop(folder, width, current):
    """D1's drop at a current, from its sweep and from an operating point of the same device at tt."""
    from allpin.devices import DiodeConnected
    table = DiodeConnected(ROOT / "build/tables/pfet_g5v0d10v5_diode_tt.npz")
    deck = (
        f"D1 of {width:g} um with its body at X\n"
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f"ic c 0 {-current:g}\nxd1 0 0 c 0 sky130_fd_pr__pfet_g5v0d10v5 w={width:g} l=0.5\n"
        ".control\nset num_threads=1\nop\necho \"drop = $&v(c)\"\n.endc\n.end\n")
    result = run_deck(folder, "op.sp", deck, PDK_ROOT)
    return table.drop(current, 0.5, width), float(re.search(r"drop = (\S+)", result.stdout).group(1))


# Needs make tables first; without them the load fails and so does the test.
def test_d1_drop_against_an_operating_point(tmp_path):
    (drop, n_vt), direct = d1_drop(tmp_path / "op", 4.0, 4e-7)
    (doubled, _), _ = d1_drop(tmp_path / "doubled", 4.0, 8e-7)
    assert drop == pytest.approx(direct, abs=0.005)
    assert doubled - drop > 0.01           # a factor of 2 in current is caught
    assert 0.02 < n_vt < 0.08


# Listed miss (doc/sizing-tool.md): the sweep is at 4 um, and scaled to 2 um
# its drop lies 22 mV above an operating point of a 2 um device.
@pytest.mark.xfail(strict=True, reason="listed miss: D1's sweep scaled from 4 um to 2 um is 22 mV high")
def test_d1_drop_scaled_to_2um_against_an_operating_point(tmp_path):
    (drop, _), direct = d1_drop(tmp_path / "op", 2.0, 4e-7)
    assert drop == pytest.approx(direct, abs=0.005)
