import re
import os
import subprocess
from pathlib import Path

import pytest

from allpin import schematic, sizes, topology

ROOT = Path(__file__).parents[1]
FIRST_PASS = ROOT / "tests" / "cases" / "sizes.toml"


def edited(tmp_path, old, new):
    text = FIRST_PASS.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_first_pass_loads_every_device():
    devices = sizes.load(FIRST_PASS)
    assert set(devices) == set(topology.CORE_TERMINALS) | set(topology.TOP_TERMINALS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("kit = 'sky130'\n[device.M1\n")
    with pytest.raises(sizes.SizesError, match="cannot parse"):
        sizes.load(path)


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="kit"):
        sizes.load(edited(tmp_path, 'kit = "sky130"', 'kit = "nokit"'))


def test_unknown_model_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"device\.MRP\.model"):
        sizes.load(edited(tmp_path, 'model = "pfet_g5v0d10v5"', 'model = "pfet_g5v0d99v9"'))


def test_missing_device_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"device\.M7: missing"):
        sizes.load(edited(tmp_path, "[device.M7]", "[device.M7x]"))


def test_width_just_below_minimum_fails(tmp_path):
    text = FIRST_PASS.read_text()
    text = re.sub(r"(\[device\.M7\]\n(?:.*\n){2})w = \S+", r"\1w = 0.419", text)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match=r"device\.M7\.w: 0.419 is below the minimum 0.42"):
        sizes.load(path)


def test_negative_length_fails(tmp_path):
    text = re.sub(r"(\[device\.M1\]\n(?:.*\n){3})l = \S+", r"\1l = -1.0", FIRST_PASS.read_text())
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(sizes.SizesError, match=r"device\.M1\.l"):
        sizes.load(path)


def test_diode_units_in_schematic():
    devices = sizes.load(FIRST_PASS)
    text = schematic.device_properties("DB", devices["DB"])
    fingers = devices["DB"]["nf"]
    area = fingers * devices["DB"]["w"] * devices["DB"]["l"]
    assert f"area={area * 1e12:.6g}" in text
    assert f"perim={fingers * 2 * (devices['DB']['w'] + devices['DB']['l']) * 1e6:.6g}" in text


def test_netlist_sizes_equal_the_sizes_file(tmp_path):
    devices = sizes.load(FIRST_PASS)
    schematic.write_schematics(devices, tmp_path / "xschem", str(FIRST_PASS))
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rc = schematic.kit_symbol_dir() / "xschemrc"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
               f"set top_is_subckt 1; set lvs_netlist 1; set undo_type memory; "
               f"append XSCHEM_LIBRARY_PATH :{tmp_path / 'xschem'}",
               "-o", str(tmp_path), "-N", "top.spice", str(tmp_path / "xschem" / "negative_sensor.sch")]
    subprocess.run(command, check=True, env={**os.environ, "HOME": str(home)})
    netlist = (tmp_path / "top.spice").read_text()
    for name, device in devices.items():
        if device["model"] in topology.RESISTOR_MODELS:
            for segment, nets in topology.segment_nets(name, topology.CORE_TERMINALS[name], device["nf"]):
                line = re.search(rf"(?m)^X{segment} (.*)$", netlist)
                assert line and tuple(line.group(1).split()[:3]) == nets, segment
                assert f"sky130_fd_pr__{device['model']} L={device['l']:.6g} " in line.group(1), segment
            continue
        line = re.search(rf"(?m)^X{name} (.*)$", netlist)
        assert line, name
        if device["model"].startswith("diode"):
            assert f"area={device['nf'] * device['w'] * device['l'] * 1e12:.6g}" in line.group(1)
            continue
        nets = line.group(1).split()[:4]
        assert tuple(nets) == topology.CORE_TERMINALS[name], name
        assert f"L={device['l']:.6g} " in line.group(1) and f"W={device['w']:.6g} " in line.group(1), name
        assert f"nf={device['nf']} " in line.group(1), name


def test_fingers_below_minimum_width_fail(tmp_path):
    path = edited(tmp_path, "[device.M7]\n", "[device.M7]\nnf = 2\n")
    with pytest.raises(sizes.SizesError, match=r"device\.M7\.nf: 2 fingers"):
        sizes.load(path)


def test_diode_fingers_keep_their_width(tmp_path):
    path = edited(tmp_path, "[device.DB]\n", "[device.DB]\nnf = 45\n")
    assert sizes.load(path)["DB"]["w"] == 45.0


def test_diode_fingers_in_schematic():
    device = {"model": "diode_pw2nd_05v5", "w": 1.0, "l": 45.0, "nf": 45}
    text = schematic.device_properties("DB", device)
    assert "area=2.025e+15" in text
    assert "perim=4.14e+09" in text


def test_fraction_of_a_finger_fails(tmp_path):
    path = edited(tmp_path, "nf = 10", "nf = 2.5")
    with pytest.raises(sizes.SizesError, match=r"device\.M1\.nf: not a whole number"):
        sizes.load(path)


def test_device_list_for_magic(tmp_path):
    from allpin import cli

    out = tmp_path / "sizes.tcl"
    assert cli.main(["devices", "--sizes", str(FIRST_PASS), "--out", str(out)]) == 0
    text = out.read_text()
    devices = sizes.load(FIRST_PASS)
    assert f"M1 {{model nfet_g5v0d10v5 w {devices['M1']['w']} l {devices['M1']['l']} nf {devices['M1']['nf']}}}" in text
    assert "set pad_facing {" + " ".join(topology.PAD_FACING) + "}" in text


def test_device_list_refuses_bad_sizes(tmp_path):
    from allpin import cli

    out = tmp_path / "sizes.tcl"
    bad = edited(tmp_path, 'kit = "sky130"', 'kit = "nokit"')
    assert cli.main(["devices", "--sizes", str(bad), "--out", str(out)]) == 1
    assert not out.exists()
