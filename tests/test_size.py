import os
import re
import subprocess
from pathlib import Path

import pytest

from allpin.spice import run_deck
from allpin import outputs, size
from allpin.devices import DiodeCurve, Kit, TableError

ROOT = Path(__file__).parents[1]
INPUT = ROOT / "design" / "negative_sensor" / "sizing.toml"
TABLES = ROOT / "build" / "tables"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CORNERS = {"tt": 27, "ss": 27, "ff": 27, "tt_cold": -40, "tt_hot": 125, "ff_hot": 125}

def edited(tmp_path, old, new):
    text = INPUT.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# BAD INPUT
def test_committed_input_reads():
    assert size.read_input(INPUT)["length"]["M1"] == 1.0


def test_missing_input_fails(tmp_path):
    with pytest.raises(size.SizingError, match="cannot read"):
        size.read_input(tmp_path / "none.toml")


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("kit = 'sky130'\n[target\n")
    with pytest.raises(size.SizingError, match="cannot parse"):
        size.read_input(path)


@pytest.mark.parametrize("old, new, key", [
    ('kit = "sky130"', 'kit = "nokit"', "kit"),
    ("x_min_v = 0.5", "x_min_v = -0.5", "target.x_min_v"),
    ("readout_ua = 100.0", "readout_ua = 0.0", "target.readout_ua"),
    ("readout_ua = 100.0", 'readout_ua = "many"', "target.readout_ua"),
    ("M1 = 1.0", "M1 = 1.5", "length.M1"),
    ("M7 = 1.0", "M7 = 1.0\nM9 = 1.0", "length.M9"),
    ("well_lag_max_v = 0.3\n", "", "target.well_lag_max_v"),
    ("metal_ma_per_um2 = 100.0", "metal_ma_per_um2 = 0.0", "pad.metal_ma_per_um2"),
    ("edge_ma_per_um = 10.0", "edge_ma_per_um = -10.0", "pad.edge_ma_per_um"),
    ("edge_ma_per_um = 10.0\n", "", "pad.edge_ma_per_um"),
    ("metal_ma_per_um2 = 100.0", 'metal_ma_per_um2 = "high"', "pad.metal_ma_per_um2"),
    ('plate_metal = "met5"', 'plate_metal = "met6"', "pad.plate_metal"),
    ('plate_metal = "met5"', 'plate_metal = "met2"', "pad.plate_metal"),
    ("[diode_b]\nfinger_width_um = 1.0\n", "[diode_b]\n", "diode_b.finger_width_um"),
    ("[diode_b]\nfinger_width_um = 1.0", "[diode_b]\nfinger_width_um = -1.0", "diode_b.finger_width_um"),
    ("[diode_a]\nfinger_width_um = 1.0\nfinger_length_um = 45.0",
     '[diode_a]\nfinger_width_um = 1.0\nfinger_length_um = "long"', "diode_a.finger_length_um"),
    ("fingers = 45\n\n[diode_a]", "fingers = 0\n\n[diode_a]", "diode_b.fingers"),
    ("fingers = 45\n\n[diode_a]", "fingers = 22.5\n\n[diode_a]", "diode_b.fingers"),
    ("fingers = 45\n\n[diode_a]", 'fingers = "45"\n\n[diode_a]', "diode_b.fingers"),
    ("[diode_a]\n", "[diode_c]\n", "diode_c"),
    ("runs = 40", "runs = 61", "trim.runs"),
    ("runs = 40", "runs = 19", "trim.runs"),
    ("seed = 1", "seed = 0", "trim.seed"),
    ("load_fingers = [1, 2, 3, 4]", "load_fingers = [1, 2.5]", "choice.load_fingers"),
    ("d1_widths = [0.42, 1.0, 2.0, 4.0]", "d1_widths = [0.3]", "choice.d1_widths"),
    ("vddio_min_v = 3.0", "vddio_min_v = 3.6", "supply.vddio_min_v"),
])
def test_bad_input_names_file_and_key(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(size.SizingError) as caught:
        size.read_input(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: {key}:")
    assert "\n" not in message


def test_missing_diode_section_is_named(tmp_path):
    text = INPUT.read_text()
    start = text.index("[diode_a]")
    path = tmp_path / "sizing.toml"
    path.write_text(text[:start] + text[text.index("\n\n", start):])
    with pytest.raises(size.SizingError, match=f"^{path}: diode_a: missing section$"):
        size.read_input(path)


def test_diode_geometry_of_the_whole_diode():
    geometry = size.diode_geometry(size.read_input(INPUT), "diode_a")
    assert geometry == {"fingers": 45, "finger_width_um": 1.0, "finger_length_um": 45.0,
                        "area_um2": 2025.0, "perimeter_um": 4140.0}
    with pytest.raises(size.SizingError, match="no pad diode"):
        size.diode_geometry(size.read_input(INPUT), "diode_c")


def test_diode_entries_carry_the_fingers():
    data = size.read_input(INPUT)
    sizing = size.Sizing(data, None, None, {})
    devices = size.build_devices(data, sizing, {"M1": (40.0, 10), "load": (16.0, 4), "D1": (1.0, 1), "M6": (7.0, 1),
                                                "M7": (0.42, 1), "M3": (2.0, 1)}, (1.0, 1), 4.0, (1.0, 1), (20.0, 5),
                                 (4, 9.43), {name: (0.42, 1) for name in ("MR", "MRP", "MRN", "MRC")})
    assert {key: devices["DB"][key] for key in ("w", "l", "nf")} == {"w": 1.0, "l": 45.0, "nf": 45}
    assert {key: devices["RD"][key] for key in ("model", "w", "l", "nf")} == {
        "model": "res_high_po_0p35", "w": 0.35, "l": 9.43, "nf": 4}
    assert devices["DA"]["model"] == "diode_pd2nw_05v5"


def test_unknown_device_is_named(tmp_path):
    path = edited(tmp_path, "M7 = 1.0", "M7 = 1.0\nM9 = 1.0")
    with pytest.raises(size.SizingError, match="unknown device"):
        size.read_input(path)


def test_length_not_in_tables_lists_the_held_ones(tmp_path):
    path = edited(tmp_path, "M6 = 7.0", "M6 = 6.0")
    with pytest.raises(size.SizingError, match=r"length.M6: the tables of pfet_g5v0d10v5 hold no length 6.0"):
        size.read_input(path)


def test_bad_input_leaves_no_output(tmp_path):
    path = edited(tmp_path, "x_min_v = 0.5", "x_min_v = -0.5")
    out = tmp_path / "out"
    result = subprocess.run(["python3", "-m", "allpin.cli", "size", "--input", str(path), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1
    assert f"{path}: target.x_min_v:" in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TableError, match="missing, run allpin tables first"):
        Kit(tmp_path, [size.NMOS5], ["tt"])


def test_garbled_diode_table_fails(tmp_path):
    path = tmp_path / "diode_b.csv"
    path.write_text("corner,current_a,drop_v\ntt,1.0,x\n")
    with pytest.raises(TableError, match="line 2: garbled"):
        DiodeCurve(path)


def test_diode_current_outside_the_sweep_fails(tmp_path):
    path = tmp_path / "diode_b.csv"
    path.write_text("corner,current_a,drop_v\ntt,1.0,0.87\ntt,5.0,0.93\n")
    curve = DiodeCurve(path)
    assert curve.drop("tt", 1.0) == pytest.approx(0.87)
    with pytest.raises(TableError, match="lies outside"):
        curve.drop("tt", 6.0)


def test_partial_output_is_cleaned_up(tmp_path, monkeypatch):
    def broken(*arguments, **keywords):
        raise OSError("disk full")
    written = size.write_outputs(tmp_path, "in", "tables", {}, {}, {"tt": {"x_5a_v": 1.0}}, [], [])
    assert [path.name for path in written] == ["untrimmed.json", "predictions.csv"]
    monkeypatch.setattr(outputs.os, "replace", broken)
    with pytest.raises(OSError):
        size.write_outputs(tmp_path / "second", "in", "tables", {}, {}, {"tt": {"x_5a_v": 1.0}}, [], [])
    assert list((tmp_path / "second").iterdir()) == []


# CHOICES
def test_least_drop_wins_in_either_order():
    rows = [(1.0, 0.80, 5.0, 0.01), (4.0, 0.70, 20.0, 0.02)]
    assert size.pick_d1(rows, 1.0)[0] == 4.0
    assert size.pick_d1(list(reversed(rows)), 1.0)[0] == 4.0


def test_droop_just_past_target_rules_a_d1_out():
    rows = [(1.0, 0.80, 5.0, 0.5), (4.0, 0.70, 20.0, 1.0001)]
    assert size.pick_d1(rows, 1.0)[0] == 1.0
    assert size.pick_d1([(4.0, 0.70, 20.0, 1.0001)], 1.0) is None
    assert size.pick_d1([(4.0, 0.70, 20.0, 1.0)], 1.0)[0] == 4.0


def test_widest_holding_load_wins_in_either_order():
    candidates = [(3, None, [], []), (4, None, [], []), (5, None, [], ["shift"])]
    assert size.pick_load(candidates) == ((4, None, [], []), True)
    assert size.pick_load(list(reversed(candidates))) == ((4, None, [], []), True)


def test_fewest_misses_win_when_no_load_holds():
    candidates = [(3, None, [], ["a", "b"]), (4, None, [], ["a"])]
    assert size.pick_load(candidates) == ((4, None, [], ["a"]), False)
    assert size.pick_load(list(reversed(candidates))) == ((4, None, [], ["a"]), False)


def figure(**changes):
    values = {"clamped": False, "x_5a_low_supply_v": 0.6, "shift_pct": 5.0, "vov3_5a_v": 0.6}
    values.update(changes)
    return values


@pytest.mark.parametrize("changes, word", [
    ({"x_5a_low_supply_v": 0.4999}, "X at 5 A"),
    ({"shift_pct": 7.5001}, "rise-time shift"),
    ({"vov3_5a_v": 0.4999}, "overdrive"),
    ({"clamped": True}, "swept range"),
])
def test_each_target_just_missed(changes, word):
    sizing = size.Sizing(size.read_input(INPUT), None, None, CORNERS)
    missed = sizing.load_holds({"tt": figure(), "ss": figure(**changes)})
    assert len(missed) == 1 and word in missed[0] and "at ss" in missed[0]


def test_targets_exactly_met_hold():
    sizing = size.Sizing(size.read_input(INPUT), None, None, CORNERS)
    assert sizing.load_holds({"tt": figure(x_5a_low_supply_v=0.5, shift_pct=7.5, vov3_5a_v=0.5)}) == []


def test_drawn_widths():
    assert size.drawn(size.NMOS5, 0.3) == (0.42, 1)
    assert size.drawn(size.PMOS5, 1.2) == (1.5, 1)
    assert size.drawn(size.NMOS5, 40.0) == (40.0, 10)
    assert size.drawn(size.NMOS5, 40.1) == (44.0, 11)
    assert size.drawn(size.NMOS18, 7.0) == (7.5, 3)


# AGAINST A SECOND SIMULATION
# Needs make tables first; without them the Kit raises and the test fails.
def test_load_vsg_at_5a_against_an_operating_point(tmp_path):
    data = size.read_input(INPUT)
    sizing = size.Sizing(data, Kit(TABLES, [size.NMOS5, size.PMOS5], ["tt"]),
                         DiodeCurve(TABLES / "diode_b.csv"), {"tt": 27})
    point = sizing.operating_point("tt", 5.0, 3.3, 40.0, 16.0)
    diode_b = size.diode_geometry(data, "diode_b")

    deck = (
        "M1 with the stacked load at 5 A\n"
        f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        "vddio vddio 0 3.3\nipad pad 0 5\n"
        f"xdb 0 pad sky130_fd_pr__diode_pw2nd_05v5 area={diode_b['area_um2']:g} perim={diode_b['perimeter_um']:g}\n"
        "xm1 x 0 pad pad sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=10\n"
        "xm2a k k vddio vddio sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4\n"
        "xm2b x x k k sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=4\n"
        ".control\nset num_threads=1\nop\nlet vsg = v(vddio) - v(k)\necho \"vsg = $&vsg\"\n"
        "let x = v(x)\necho \"x = $&x\"\n.endc\n.end\n")
    result = run_deck(tmp_path / "op", "op.sp", deck, PDK_ROOT)
    vsg = float(re.search(r"vsg = (\S+)", result.stdout).group(1))
    x = float(re.search(r"x = (\S+)", result.stdout).group(1))
    assert point["vsg"] == pytest.approx(vsg, abs=0.01)
    assert point["x"] == pytest.approx(x, abs=0.02)


def test_capacitor_just_past_its_upper_bound():
    figures = {"tt": {"c_node_ff": 150.0}, "ss": {"c_node_ff": 200.001}}
    assert not size.capacitor_fits(figures, 200.0)
    assert not size.capacitor_fits(dict(reversed(list(figures.items()))), 200.0)
    assert size.capacitor_fits({"tt": {"c_node_ff": 200.0}}, 200.0)


def test_d2_needed_where_m3_is_just_below_threshold():
    figures = {"tt": {"vov3_1a_v": 0.3}, "ss": {"vov3_1a_v": -0.0001}}
    assert size.d2_corners(figures) == ["ss"]
    assert size.d2_corners({"tt": {"vov3_1a_v": 0.0001}}) == []
