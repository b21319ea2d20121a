import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from allpin import pad_diode, standin

CASE = Path(__file__).parent / "cases" / "pad_diode" / "pad_diode.sp"


def figures(tmp_path):
    deck = CASE.read_text().replace("/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (tmp_path / "pad_diode.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pad_diode.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert set(found) >= {"source_kit", "diode_kit", "source_zero", "diode_zero"}, result.stdout
    return {name: float(value) for name, value in found.items()}


def test_kit_series_resistance_breaks_kcl_and_rs_int_zero_mends_it(tmp_path):
    values = figures(tmp_path)

    # 0.5 V forward on a 2025 um2 diode is about 0.18 uA, the same for both
    assert 1e-7 < values["diode_kit"] < 1e-6
    assert abs(values["diode_zero"] / values["diode_kit"] - 1) < 1e-3

    # The kit's rs_int leaves the source current far from the diode's own
    assert abs(values["source_kit"] - values["diode_kit"]) > 100 * values["diode_kit"]

    # rs_int = 0, as the kit's ESD wrappers give it, keeps KCL
    assert abs(values["source_zero"] / values["diode_zero"] - 1) < 1e-3


# SERIES RESISTANCE OF THE DRAWN DIODES
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FINGER = {"finger_width_um": 1.0, "finger_length_um": 45.0, "fingers": 1}


@pytest.fixture(scope="module")
def kit():
    return pad_diode.Kit(PDK_ROOT)


def test_kit_figures_by_hand(kit):
    # sw_pw_rs is 3816 ohm/sq, 4850 at res high and 2800 at res low; the iso P-well resistor
    # rises by vvt = 3.531e-3 and ut = 7.238e-6 about 30 C, so 1.4008 times at 125 C
    assert kit.well_sheet("diode_b", "nom", 30.0) == pytest.approx(3816.0)
    assert kit.well_sheet("diode_b", "high", 30.0) == pytest.approx(4850.0)
    assert kit.well_sheet("diode_b", "low", 30.0) == pytest.approx(2800.0)
    assert kit.well_sheet("diode_b", "nom", 125.0) / kit.well_sheet("diode_b", "nom", 30.0) == pytest.approx(1.4008, abs=1e-4)
    assert kit.well_sheet("diode_a", "nom", 30.0) == pytest.approx(1700.0)
    assert kit.rs_int == {"sky130_fd_pr__diode_pw2nd_05v5": 981.0, "sky130_fd_pr__diode_pd2nw_05v5": 600.0}
    assert kit.cut("licon_n", "nom", 30.0) == pytest.approx(182.0)
    assert kit.cut("via", "nom", 30.0) == pytest.approx(4.5)
    assert kit.sheet("met1", "nom", 30.0) == pytest.approx(0.124)
    assert kit.diff_spacing == pytest.approx(0.28)


def test_well_part_by_hand():
    # 1000 ohm/sq, gap 0.28 um, 1 um stripe: 1000 (0.28 + 1/6) / 90 = 4.963 ohm for one 45 um finger
    assert pad_diode.well_part(FINGER, 1000.0, 0.28) == pytest.approx(4.963, abs=1e-3)
    assert pad_diode.well_part(dict(FINGER, fingers=45), 1000.0, 0.28) == pytest.approx(4.963 / 45, abs=1e-4)


def mesh_resistance(tmp_path, sheet, width, length, gap, step_across=0.04, step_along=0.5):
    """Effective resistance of the well under one finger, a resistor mesh in ngspice.

    The stripe injects a uniform current, the tap ring all around is ground, and
    P/I² is the mean drop under the stripe over I, read through 1e12 ohm taps.
    """
    across, along = round((width + 2 * gap) / step_across), round((length + 2 * gap) / step_along)
    lines, injected = ["well mesh of one finger"], []
    for i in range(across):
        for j in range(along):
            x, y = (i + 0.5) * step_across, (j + 0.5) * step_along
            node = f"n{i}_{j}"
            if gap < x < gap + width and gap < y < gap + length:
                injected.append(node)
            if i + 1 < across:
                lines.append(f"rx{i}_{j} {node} n{i + 1}_{j} {sheet * step_across / step_along:g}")
            if j + 1 < along:
                lines.append(f"ry{i}_{j} {node} n{i}_{j + 1} {sheet * step_along / step_across:g}")
            if i in (0, across - 1):
                lines.append(f"re{i}_{j} {node} 0 {sheet * step_across / 2 / step_along:g}")
            if j in (0, along - 1):
                lines.append(f"rf{i}_{j} {node} 0 {sheet * step_along / 2 / step_across:g}")
    for index, node in enumerate(injected):
        lines += [f"i{index} 0 {node} {1 / len(injected):.12g}", f"ra{index} {node} mean 1e12"]
    lines += [".control", "set num_threads=1", "op", "print v(mean)", ".endc", ".end"]
    (tmp_path / "mesh.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "mesh.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"v\(mean\) = (\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:]
    return float(found.group(1))


def test_well_part_against_a_resistor_mesh(tmp_path, kit):
    # One drawn finger of diode B at tt; the mesh also drains through the stripe's
    # ends, which the formula leaves out, so it may lie a few percent lower.
    sheet = kit.well_sheet("diode_b", "nom", 27.0)
    formula = pad_diode.well_part(FINGER, sheet, kit.diff_spacing)
    mesh = mesh_resistance(tmp_path, sheet, 1.0, 45.0, kit.diff_spacing)
    assert 0.9 * formula < mesh <= formula


def run_diode_lines(tmp_path, name, lines, resistance):
    netlist, _ = standin.with_series_rs("\n".join(lines) + "\n", {"sky130_fd_pr__diode_pw2nd_05v5": resistance})
    deck = "\n".join([f"diode lines {name}", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                      "ipad PAD 0 5", netlist, ".control", "set num_threads=1", "op",
                      'echo "v_b = $&v(PAD)"', ".endc", ".end"])
    (tmp_path / f"{name}.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"(?m)^v_b = (\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:]
    return -float(found.group(1))


def test_one_diode_and_twenty_fingers_give_the_same_drop(tmp_path):
    whole = run_diode_lines(tmp_path, "whole", ["XDB 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180"], 0.3)
    fingers = run_diode_lines(tmp_path, "fingers", [f"X{index} 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=101.25 perim=9"
                                                    for index in range(20)], 0.3)
    assert abs(whole - fingers) < 1e-3
    # and the resistance is in series: 5 A times 0.3 ohm above the junction alone
    junction = run_diode_lines(tmp_path, "junction", ["XDB 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180"], 0.0)
    assert whole - junction == pytest.approx(1.5, abs=1e-3)


def test_series_rs_refuses_m_and_mult():
    for line in ("X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=13 m=2",
                 "X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=13 mult=2"):
        with pytest.raises(standin.StandinError, match="m or mult"):
            standin.with_series_rs(line + "\n", {"sky130_fd_pr__diode_pw2nd_05v5": 0.1})
    text, _ = standin.with_series_rs("X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=13 mult=1\n",
                                     {"sky130_fd_pr__diode_pw2nd_05v5": 0.1})
    assert text.split()[-1] == "rs_int=1"


def test_series_rs_sums_by_model_and_nets():
    lines = ["X1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=13 rs_int=981e-12",
             "X2 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=13",
             "X3 PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=5 perim=13",
             "X4 VSS X sky130_fd_pr__diode_pw2nd_05v5 area=7 perim=13"]
    text, count = standin.with_series_rs("\n".join(lines) + "\n", {"sky130_fd_pr__diode_pw2nd_05v5": 0.5,
                                                                   "sky130_fd_pr__diode_pd2nw_05v5": 2.0})
    assert count == 4
    assert [line.split()[-1] for line in text.splitlines()] == ["rs_int=20", "rs_int=20", "rs_int=10", "rs_int=3.5"]
    assert text.count("rs_int") == 4


def test_series_rs_fails_on_garbled_lines():
    with pytest.raises(standin.StandinError, match="not a number"):
        standin.with_series_rs("X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=big\n",
                               {"sky130_fd_pr__diode_pw2nd_05v5": 0.1})
    with pytest.raises(standin.StandinError, match="without area"):
        standin.with_series_rs("X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5 perim=4\n",
                               {"sky130_fd_pr__diode_pw2nd_05v5": 0.1})
    with pytest.raises(standin.StandinError, match="no series resistance"):
        standin.with_series_rs("X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area=4\n", {})
    with pytest.raises(standin.StandinError, match="continued"):
        standin.with_series_rs("X1 0 PAD sky130_fd_pr__diode_pw2nd_05v5\n+ area=4\n",
                               {"sky130_fd_pr__diode_pw2nd_05v5": 0.1})


# SHAPE-ONLY ERROR
JUNCTION = {current: 0.8 + 0.03 * math.log(current) for current in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0)}


def test_shape_error_is_nil_at_the_nominal_resistance():
    assert pad_diode.shape_error(JUNCTION, JUNCTION, 0.1, 0.1) == pytest.approx(0.0, abs=1e-9)


def test_shape_error_grows_away_from_the_nominal_in_either_direction():
    low, high = (pad_diode.shape_error(JUNCTION, JUNCTION, 0.1, resistance) for resistance in (0.0, 0.5))
    assert low > 0.05 and high > 0.05
    assert pad_diode.shape_error(JUNCTION, JUNCTION, 0.1, 0.05) < low


def test_nominal_balances_the_two_ends():
    fraction, worst = pad_diode.choose_nominal({"tt": JUNCTION}, {"tt": (0.05, 0.5)})
    nominal = 0.05 + fraction * 0.45
    low = pad_diode.shape_error(JUNCTION, JUNCTION, nominal, 0.05)
    top = pad_diode.shape_error(JUNCTION, JUNCTION, nominal, 0.5)
    assert worst == pytest.approx(max(low, top))
    # one step either way makes the larger end worse
    for other in (fraction - 1 / pad_diode.STEPS, fraction + 1 / pad_diode.STEPS):
        nominal = 0.05 + other * 0.45
        assert max(pad_diode.shape_error(JUNCTION, JUNCTION, nominal, end) for end in (0.05, 0.5)) >= worst


def test_missing_and_garbled_sweep_fail(tmp_path):
    with pytest.raises(pad_diode.PadDiodeError, match="cannot read"):
        pad_diode.read_junction(tmp_path / "none.csv", ["tt"])
    (tmp_path / "sweep.csv").write_text("corner,current_a,drop_v\ntt,1.0,0.87\ntt,5.0,x\n")
    with pytest.raises(pad_diode.PadDiodeError, match="row 3 is garbled"):
        pad_diode.read_junction(tmp_path / "sweep.csv", ["tt"])
    (tmp_path / "sweep.csv").write_text("corner,current_a,drop_v\ntt,1.0,0.87\n")
    with pytest.raises(pad_diode.PadDiodeError, match="no sweep at tt"):
        pad_diode.read_junction(tmp_path / "sweep.csv", ["tt"])


def test_metal_part_of_parallel_cuts(kit):
    nets = {"PAD": {"licon_n": 182, "via": 45, "role": "junction"}, "VSS": {"mcon": 93, "role": "tap"}}
    # at 30 C: 182/182 + 4.5/45 + 9.3/93
    assert pad_diode.metal_part(nets, kit, "nom", 30.0) == pytest.approx(1.2)
    with pytest.raises(pad_diode.PadDiodeError, match="no via cuts"):
        pad_diode.metal_part({"PAD": {"via": 0}}, kit, "nom", 30.0)
    with pytest.raises(pad_diode.PadDiodeError, match="unknown cut layer"):
        pad_diode.metal_part({"PAD": {"via9": 3}}, kit, "nom", 30.0)
    # a licon counted without its implant is refused, not valued at either figure
    with pytest.raises(pad_diode.PadDiodeError, match="unknown cut layer licon"):
        pad_diode.metal_part({"PAD": {"licon": 3}}, kit, "nom", 30.0)


# CONTACT FIGURES
# Figures from the kit's resistor files (rescap/res_*__cap_*.spice) and the
# temperature terms of its contact models, read here apart from the code.
CONTACTS = {"nom": {"rcn": 182, "rcp": 600, "rcl1": 9.3, "rcvia": 4.5, "rcvia2": 3.41, "rcvia3": 3.41, "rcvia4": 0.38},
            "high": {"rcn": 296.1, "rcp": 789, "rcl1": 18.61, "rcvia": 11.85, "rcvia2": 6.623, "rcvia3": 6.623,
                     "rcvia4": 0.7377},
            "low": {"rcn": 103.6, "rcp": 411, "rcl1": 3.91, "rcvia": 2.75, "rcvia2": 1.373, "rcvia3": 1.373,
                    "rcvia4": 0.1224}}
# Magic's technology file (sky130A.tech, contact section), in ohm per cut
MAGIC_CONTACTS = {"licon_n": 185, "licon_p": 585, "mcon": 9.3, "via": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


def test_p_plus_contact_is_valued_at_rcp(kit):
    for setting, figures in CONTACTS.items():
        assert kit.cut("licon_p", setting, 30.0) == pytest.approx(figures["rcp"])
        assert kit.cut("licon_n", setting, 30.0) == pytest.approx(figures["rcn"])
        assert kit.cut("via4", setting, 30.0) == pytest.approx(figures["rcvia4"])
    # tc1rcp = 5.25e-4 and tc2rcp = 3.544e-6 about 30 C: 1.0818 at 125 C
    assert kit.cut("licon_p", "nom", 125.0) / kit.cut("licon_p", "nom", 30.0) == pytest.approx(1.0818, abs=1e-4)
    assert kit.cut("licon_p", "nom", None) == pytest.approx(600.0)


def test_metal_part_against_a_hand_sum_at_magics_figures(kit):
    # The counts of the drawn diode B (build/pad_diodes/metal.json of the finger-diode build)
    nets = {"PAD": {"licon_n": 17820, "mcon": 11250, "via": 18900, "via2": 1125, "via3": 1125, "via4": 1508},
            "VSS": {"licon_p": 6388, "mcon": 5842, "via": 6624, "via2": 5290, "via3": 1296, "via4": 1272}}
    hand = sum(MAGIC_CONTACTS[layer] / count for counts in nets.values() for layer, count in counts.items())
    # 185/17820 + 9.3/11250 + ... + 585/6388 + ... + 0.38/1272, summed term by term
    assert hand == pytest.approx(0.1152, abs=1e-4)
    assert pad_diode.metal_part(nets, kit, "nom", 30.0) == pytest.approx(hand, rel=0.05)
    # the P+ taps alone are most of it, so a swap of rcn and rcp is caught
    swapped = {"PAD": dict(nets["PAD"], licon_p=17820), "VSS": dict(nets["VSS"], licon_n=6388)}
    del swapped["PAD"]["licon_n"], swapped["VSS"]["licon_p"]
    assert pad_diode.metal_part(swapped, kit, "nom", 30.0) < 0.7 * hand


def test_netlist_expression_of_the_terms(kit):
    nets = {"PAD": {"licon_n": 100, "via4": 4, "role": "junction"}, "VSS": {"licon_p": 50, "role": "tap"}}
    terms = pad_diode.series_terms("diode_b", nets, FINGER, kit.diff_spacing, 0.5)
    assert pad_diode.series_expression(terms).startswith("rcn/100+rcvia4/4+rcp/50+sw_pw_rs*")
    # 182/100 + 0.38/4 + 600/50 + 0.5 (0.28 + 1/6) / 90 * 3816 at res nom, without temperature terms
    assert pad_diode.series_value(terms, kit, "diode_b", "nom", None) == pytest.approx(
        1.82 + 0.095 + 12.0 + 0.5 * 3816 * (0.28 + 1 / 6) / 90, rel=1e-6)
    assert pad_diode.series_value(terms, kit, "diode_b", "high", None) > pad_diode.series_value(
        terms, kit, "diode_b", "nom", None)


def test_resistance_at_a_band_point(tmp_path):
    path = tmp_path / "rs.json"
    path.write_text(json.dumps({"diodes": {"diode_b": {"model": "b", "corners": {"tt": {"nominal_ohm": 0.2}}},
                                           "diode_a": {"model": "a", "corners": {"tt": {"nominal_ohm": 0.1}}}}}))
    assert pad_diode.resistance_at(path, "tt", "nominal") == {"b": 0.2, "a": 0.1}
    assert set(pad_diode.resistance_at(path, "tt", "zero").values()) == {0.0}
    with pytest.raises(pad_diode.PadDiodeError, match="no top R_s at tt"):
        pad_diode.resistance_at(path, "tt", "top")
    with pytest.raises(pad_diode.PadDiodeError, match="cannot read"):
        pad_diode.resistance_at(tmp_path / "none.json", "tt", "nominal")


# THE STEP
METAL = {"diodes": {cell: {"nets": {"PAD": {"licon_n": 17820, "via": 18900, "role": "junction"},
                                    "VSS": {"licon_p": 6388, "role": "tap"}}} for cell in ("DB", "DA")}}


def write_sweep(path, corners):
    lines = ["corner,current_a,drop_v"]
    lines += [f"{corner},{current},{drop:.6f}" for corner in corners for current, drop in JUNCTION.items()]
    path.write_text("\n".join(lines) + "\n")


def rs_arguments(tmp_path, metal=METAL):
    (tmp_path / "metal.json").write_text(json.dumps(metal))
    write_sweep(tmp_path / "sweep.csv", ("tt", "ss", "ff", "tt_cold", "tt_hot", "ff_hot"))
    root = Path(__file__).parents[1]
    return ["--input", str(root / "design/negative_sensor/sizing.toml"),
            "--limits", str(root / "signoff/negative_sensor.limits.toml"),
            "--crossings", str(root / "signoff/crossings.toml"), "--metal", str(tmp_path / "metal.json"),
            "--sweep", str(tmp_path / "sweep.csv"), "--out", str(tmp_path / "out")]


def test_step_writes_the_band_of_both_diodes(tmp_path):
    assert pad_diode.main(rs_arguments(tmp_path)) == 0
    result = json.loads((tmp_path / "out/rs.json").read_text())
    for diode in result["diodes"].values():
        for part in diode["corners"].values():
            assert part["low_ohm"] <= part["nominal_ohm"] <= part["top_ohm"]
            assert part["top_ohm"] == pytest.approx(part["low_ohm"] + part["well_ohm"])
    # the crossings get their R_s too, and ss_cold sits at res high and -40 C
    assert {"ss_cold", "ff_hot_3v0"} <= set(result["diodes"]["diode_b"]["corners"])
    assert result["diodes"]["diode_b"]["edge_ma_per_um"] == pytest.approx(5000 / 4140)
    assert (tmp_path / "out/rs.md").read_text().startswith("# Series resistance of the pad diodes")


def test_step_fails_on_missing_or_garbled_counts(tmp_path, capsys):
    arguments = rs_arguments(tmp_path)
    (tmp_path / "metal.json").write_text("{")
    assert pad_diode.main(arguments) == 1
    assert "cannot parse" in capsys.readouterr().err
    (tmp_path / "metal.json").unlink()
    assert pad_diode.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err
    assert pad_diode.main(rs_arguments(tmp_path, {"diodes": {"DB": METAL["diodes"]["DB"]}})) == 1
    assert "no nets of DA" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
