import importlib.util
import sys
from pathlib import Path

import pytest

FOLDER = Path(__file__).parents[1] / "design" / "negative_sensor" / "architecture"
sys.path.insert(0, str(FOLDER))


def load(name):
    spec = importlib.util.spec_from_file_location(f"architecture_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table, study, netlists, predict = (load(name) for name in ("table", "study", "netlists", "predict"))

NOMINAL = [(amps, 10.0 + 20.0 * amps) for amps in study.AMPS]
EXTRACTED = """* test cell
.subckt negative_sensor PAD VDDIO VSS SENSE RESET_N TRIM0 TRIM1 TRIM2
.param rs_db = {rcn/17820+rcp/6388}
.param rs_da = {rcp/17820+rcn/6388}
X1 xcore_x VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X2 PAD VSS xcore_x xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X3 xcore_pw VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X4 VDDIO kk kk VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X5 kk xcore_x xcore_x kk sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X6 xcore_x xcore_x xcore_c xcore_x sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X7 VDDIO xcore_c VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=8 l=7
X8 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=92 area=45 rs_int={rs_db*2025}
.ends negative_sensor
"""


# CALIBRATION AND SHAPE
def test_gain_and_offset_are_calibrated_out():
    readouts = [(amps, 3 * value - 7) for amps, value in NOMINAL]
    assert table.calibrated(NOMINAL, readouts)[2] == pytest.approx(0.0, abs=1e-12)


def test_bent_curve_by_hand():
    # 3 A reads 80 in place of 70, which the map leaves there; 80 is 3.5 A on N
    readouts = [(amps, 80.0 if amps == 3.0 else value) for amps, value in NOMINAL]
    assert table.calibrated(NOMINAL, readouts)[2] == pytest.approx(0.5)


def test_error_just_past_half_an_amp():
    readouts = [(amps, 81.0 if amps == 3.0 else value) for amps, value in NOMINAL]
    assert table.calibrated(NOMINAL, readouts)[2] == pytest.approx(0.55)


@pytest.mark.parametrize("readouts", [[(amps, 50.0) for amps in study.AMPS],
                                      [(amps, 100.0 - amps) for amps in study.AMPS]])
def test_flat_or_falling_curve_is_the_whole_range(readouts):
    assert table.calibrated(NOMINAL, readouts)[2] == table.UNDEFINED_A


def test_nominal_that_does_not_rise_is_the_whole_range():
    bent = [(amps, 5.0 if amps == 2.0 else value) for amps, value in NOMINAL]
    assert table.calibrated(bent, NOMINAL)[2] == table.UNDEFINED_A


def test_straight_line_in_the_pad_voltage():
    volts = [0.8 + 0.1 * index for index in range(5)]
    assert table.line_deviation_pct(volts, [2 * volt + 1 for volt in volts]) == pytest.approx(0.0, abs=1e-9)


def test_line_deviation_by_hand():
    # least-squares line through (0, 0), (1, 1), (2, 0): y = 1/3, so the middle point is 2/3 off over a span of 1
    assert table.line_deviation_pct([0.0, 1.0, 2.0], [0.0, 1.0, 0.0]) == pytest.approx(200 / 3)


def test_line_deviation_without_spread_fails():
    with pytest.raises(table.TableError):
        table.line_deviation_pct([1.0, 1.0], [1.0, 2.0])


@pytest.mark.parametrize("pairs", [[("tt", 0.1), ("ss", 0.6), ("ff", 0.3)], [("ss", 0.6), ("tt", 0.1), ("ff", 0.3)]])
def test_worst_in_either_order(pairs):
    assert table.worst(pairs) == ("ss", 0.6)
    assert table.worst(pairs, min) == ("tt", 0.1)


def test_worst_keeps_the_first_on_a_tie():
    assert table.worst([("tt", 0.2), ("ss", 0.2)]) == ("tt", 0.2)


def test_worst_of_nothing_fails():
    with pytest.raises(table.TableError):
        table.worst([])


# RUN FOLDERS
def test_folder_that_was_not_run_fails(tmp_path):
    with pytest.raises(table.TableError, match="not run"):
        table.figures(tmp_path / "missing")


def test_voided_run_is_marked(tmp_path):
    (tmp_path / "run.log").write_text("Timestep too small\n")
    assert table.figures(tmp_path) is None


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    (tmp_path / "post.log").write_text("shift_pct = 2.1x\n")
    with pytest.raises(table.TableError, match="not a number"):
        table.figures(tmp_path)


def test_missing_figure_fails():
    with pytest.raises(table.TableError, match="no x_s5_v"):
        table.need({"shift_pct": [1.0]}, "x_s5_v", "here")


def test_figure_printed_twice_needs_a_pick():
    with pytest.raises(table.TableError, match="2 times"):
        table.need({"idd_ua": [0.2, 1e-4]}, "idd_ua", "here")


@pytest.mark.parametrize("values", [[0.2, 1e-4], [1e-4, 0.2]])
def test_standby_takes_the_larger_in_either_order(values):
    assert table.need({"idd_ua": values}, "idd_ua", "here", max) == 0.2


# NETLISTS
def test_drain_resistor_moves_every_finger_of_m1():
    text = netlists.write(EXTRACTED, "drain_25k", 0.14, 0.09)
    fingers = [line for line in text.splitlines() if line.startswith(("X1 ", "X2 "))]
    assert all("xcore_d" in line and "xcore_x" not in line for line in fingers)
    resistors = [line for line in text.splitlines() if line.startswith("XRD")]
    assert resistors == ["XRD0 xcore_x xcore_d VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.5"]


def test_series_resistance_is_written_as_a_number():
    text = netlists.write(EXTRACTED, "present", 0.534, 0.262)
    assert ".param rs_db = 0.534" in text and ".param rs_da = 0.262" in text


def test_netlist_without_the_series_resistance_fails():
    with pytest.raises(netlists.NetlistError):
        netlists.write(EXTRACTED.replace(".param rs_da", "* rs_da"), "present", 0.1, 0.1)


def test_netlist_without_m1_fails():
    with pytest.raises(netlists.NetlistError, match="M1"):
        netlists.write(EXTRACTED.replace(" l=1\n", " l=2\n"), "narrow_m1", 0.1, 0.1)


def test_narrow_m1_keeps_one_finger_and_redraws_the_stack():
    lines = netlists.write(EXTRACTED, "narrow_m1", 0.1, 0.1).splitlines()
    assert sum(1 for line in lines if " xcore_pw sky130_fd_pr__nfet_g5v0d10v5 " in line and line.endswith("l=1")) == 1
    assert sum(1 for line in lines if line.startswith("XM2A") and " kk kk VDDIO VDDIO " in line) == 16
    assert sum(1 for line in lines if line.startswith("XM2B") and " xcore_x xcore_x kk kk " in line) == 16


def test_reset_path_sits_in_the_well():
    lines = netlists.write(EXTRACTED, "narrow_m1_reset", 0.1, 0.1).splitlines()
    reset = [line for line in lines if line.startswith("XMR ")]
    assert len(reset) == 1 and reset[0].split()[1:5] == ["VSS", "rst", "xcore_pw", "xcore_pw"]


@pytest.mark.parametrize("name", netlists.STUDY)
def test_no_candidate_repeats_a_device_by_multiplier(name):
    for line in netlists.write(EXTRACTED, name, 0.1, 0.1).splitlines():
        assert not any(word.startswith(("m=", "mult=")) for word in line.split()[1:])


# DECKS
def test_readout_is_one_microsecond_after_the_falling_edge():
    deck = study.pulses_deck(3.3, 3)
    assert "meas tran r_s1 find i(vsense_s1) at=1130.2n" in deck
    assert "meas tran r_w10_5 find i(vsense_w10_5) at=1110.2n" in deck
    assert "meas tran r_second_1 find i(vsense_second_1) at=2430.2n" in deck


def test_code_sets_the_trim_pins():
    deck = study.pulses_deck(3.3, 3)
    assert "vtrim0_s1 trim0_s1 0 1.8" in deck and "vtrim2_s1 trim2_s1 0 0" in deck


def test_slow_corner_takes_the_high_resistor_file():
    text = study.header("ss_cold_3v0")
    assert "res_high__cap_high.spice" in text and ".temp -40" in text and "parameters_fet_ss" in text


# PREDICTION
def test_drain_resistor_against_magics_sheet(tmp_path):
    # Magic's technology file gives xhigh_po 2 kohm a square; the kit's model at 0.35 um reads a little higher
    line = next(line for line in netlists.write(EXTRACTED, "drain_25k", 0.1, 0.1).splitlines()
                if line.startswith("XRD0"))
    length = float(line.split("l=")[1])
    deck = "\n".join(["* drain resistor", f".lib {study.PDK}/sky130.lib.spice tt", "v1 a 0 1",
                      f"xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={length}", ".op", ".control", "run",
                      "let ohm = -1/i(v1)", "print ohm", ".endc", ".end", ""])
    (tmp_path / "r.sp").write_text(deck)
    import subprocess
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True)
    ohm = float(next(line for line in result.stdout.splitlines() if line.startswith("ohm")).split("=")[1])
    squares = length / 0.35
    assert 2000 * squares <= ohm <= 1.5 * 2000 * squares


def risetime_runs(root, slow):
    for band, figures in (("top", {"readout_200p_ua": 100.0}),
                          ("low", {"readout_2n_ua": slow[0], "readout_20n_ua": slow[1]}),
                          ("nominal", {"shift_pct": 2.5})):
        for point in study.ROWS:
            folder = root / "cand" / band / f"risetime_{point}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("")
            (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.mark.parametrize("slow", [(90.0, 112.0), (112.0, 90.0)])
def test_bounding_shift_takes_the_larger_change(tmp_path, slow):
    risetime_runs(tmp_path, slow)
    row = table.bounding_table(tmp_path, "cand").splitlines()[2]
    assert row.split("|")[5].strip() == "12.0"


def test_bounding_shift_of_a_voided_run_is_marked(tmp_path):
    risetime_runs(tmp_path, (90.0, 112.0))
    (tmp_path / "cand" / "top" / "risetime_tt" / "post.log").unlink()
    assert "| tt | voids |" in table.bounding_table(tmp_path, "cand")


def kit_body_terms():
    """tc1 (as offset and slope in the sheet), tc2 and tnom of the xhigh_po body, read from the kit's model file."""
    import re
    text = (study.PDK / "continuous" / "models_resistors.spice").read_text()
    body = text[text.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    body = body[:body.index(".ends")]
    number = r"\d[\d.]*(?:e[-+]?\d+)?"
    match = re.search(rf"\.model resbody r tc1 = \{{(-?{number})-({number})\*sw_sky130_fd_pr__res_xhigh_po_rs\}} "
                      r"tc2 = (\S+) tnom = (\S+)", body)
    return float(match.group(1)), -float(match.group(2)), float(match.group(3)), float(match.group(4))


def test_resistor_body_takes_the_kits_temperature_terms():
    offset, slope, tc2, tnom = kit_body_terms()
    for temperature, resistor, sheet in ((125, "typical", 2000), (-40, "high", 2300), (125, "low", 1700)):
        tc1 = offset + slope * sheet
        expected = 1 + tc1 * (temperature - tnom) + tc2 * (temperature - tnom) ** 2
        assert netlists.body_factor(temperature, resistor) == pytest.approx(expected)
    line = next(line for line in netlists.write(EXTRACTED, "drain_25k", 0.1, 0.1, 125, "typical").splitlines()
                if line.startswith("XRD0"))
    assert float(line.split("l=")[1]) == pytest.approx(0.0592 + (3.5 - 0.0592) * 0.78, abs=1e-4)


def test_sheet_of_each_resistor_setting_is_the_kits():
    import re
    for resistor, name in (("typical", "nom"), ("high", "high"), ("low", "low")):
        text = (study.PDK / "continuous" / f"parameters_res_{name}.spice").read_text()
        match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+)\+corner_factor\*(\S+)\}", text)
        assert netlists.SHEET[resistor] == pytest.approx(float(match.group(1)) + float(match.group(2)))


def test_resistor_at_25_c_keeps_its_length():
    line = next(line for line in netlists.write(EXTRACTED, "drain_25k", 0.1, 0.1, 25, "low").splitlines()
                if line.startswith("XRD0"))
    assert line.endswith("l=3.5")


def test_run_with_other_options_is_listed(tmp_path):
    folder = tmp_path / "cand" / "top" / "pulses_ss"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    (folder / "post.log").write_text("readout_s1_ua = 1.0\n")
    (folder / "run.sp").write_text("* deck\n.option seed=1 reltol=3e-3\n")
    candidate = table.Candidate(tmp_path, "cand")
    candidate.run("top", "pulses", "ss")
    assert candidate.loose == {"top pulses ss (reltol=3e-3)"}


def test_unknown_point_is_refused(capsys):
    with pytest.raises(SystemExit):
        study.main(["present", "--points", "tt,nocorner", "--out", "/nonexistent"])
    assert "no point nocorner" in capsys.readouterr().err
