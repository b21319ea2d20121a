from pathlib import Path

import pytest

from allpin import tlp
from measure import ROOT, run_measure

CASES = ROOT / "tests" / "cases" / "tlp"
NOMINAL = tlp.read_curve(CASES / "nominal.csv")          # 20 uA per A, 0.5 A to 5 A
CURRENTS = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0]
READOUT = 1130.2e-9
FLOOR = 1e-5


def part(scale=1.0, offset=0.0, bend=None):
    """Readouts of a part that gives scale·N + offset at the code it is read at."""
    return {current: scale * 20 * current + offset + (bend(current) if bend else 0.0) for current in CURRENTS}


def factor(code):
    """A code's readout over code 3's: 0.85 at code 0 to 1.2 at code 7."""
    return 0.85 + 0.05 * code


def at_code(readouts, code):
    return {current: value * factor(code) for current, value in readouts.items()}


# CALIBRATION
def test_gain_and_offset_are_calibrated_out():
    readouts = part(scale=0.7, offset=5.0)
    result = tlp.calibrate(readouts, readouts, FLOOR, NOMINAL, 3)
    assert result["cal_error_a"] == pytest.approx(0.0, abs=1e-9)
    assert result["raw_error_a"] > 0.5


def test_error_just_past_half_an_ampere():
    # A bump at 3 A that the two points at 1 A and 5 A cannot see; N's slope is 20 uA per A
    for bump, above in ((10.002, True), (9.998, False)):
        readouts = part(bend=lambda current: bump if current == 3.0 else 0.0)
        result = tlp.calibrate(readouts, readouts, FLOOR, NOMINAL, 3)
        assert (result["cal_error_a"] > 0.5) is above


def test_raw_error_is_read_at_the_nominal_code_and_calibration_at_the_searched():
    nominal = part(scale=1.3)
    result = tlp.calibrate(nominal, at_code(part(), 6), FLOOR, NOMINAL, 6)
    assert result["cal_error_a"] == pytest.approx(0.0, abs=1e-9)
    assert result["raw_error_a"] == pytest.approx(1.05, abs=1e-9)


def test_worst_current_in_either_order():
    for first, second in ((3.0, 4.0), (4.0, 3.0)):
        bumps = {first: 4.0, second: 8.0}
        readouts = {current: 20 * current + bumps.get(current, 0.0) for current in CURRENTS}
        assert tlp.error_a(readouts, NOMINAL, 1.0, 0.0) == pytest.approx(0.4)


def test_code_search_in_either_order():
    search = [90.0, 99.0, 103.0, 120.0, 101.5, 80.0, 70.0, 60.0]
    assert tlp.search_code(search, NOMINAL) == 1
    assert tlp.search_code(list(reversed(search)), NOMINAL) == 6


def test_code_search_takes_the_lower_code_on_a_tie():
    assert tlp.search_code([90.0, 95.0, 105.0, 110.0, 120.0, 130.0, 140.0, 150.0], NOMINAL) == 1


def test_flat_curve_under_the_floor_is_the_whole_range():
    flat = {current: 1e-5 for current in CURRENTS}
    result = tlp.calibrate(flat, flat, 2e-5, NOMINAL, 3)
    assert result["cal_error_a"] == tlp.UNDEFINED_ERROR_A and result["gain"] is None


def test_spread_at_and_just_above_the_floor():
    assert tlp.two_point(10.0, 10.5, NOMINAL, 0.5) is None
    assert tlp.two_point(10.0, 10.5001, NOMINAL, 0.5) is not None


def test_inverse_clamps_into_the_curve():
    assert tlp.inverse(NOMINAL, 500.0) == 5.0
    assert tlp.inverse(NOMINAL, -3.0) == 0.5
    assert tlp.inverse(NOMINAL, 55.0) == pytest.approx(2.75)


# FILES
def write_pass(path, columns, floor=1e-11):
    """A wrdata file whose columns hold each value, in uA, from 1 us to past the readout."""
    names = list(columns) + (["idle"] if floor is not None else [])
    values = [columns[name] * 1e-6 for name in columns] + ([floor] if floor is not None else [])
    lines = ["time " + " ".join(names)]
    for moment in (0.0, 1e-6, 1.14e-6):
        lines.append(f"{moment:.9e} " + " ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, readouts, nominal=3, code=3, chosen=None, floor=1e-11):
    """The three pass files of a tlp run whose part reads readouts at the nominal code."""
    folder.mkdir(exist_ok=True)
    write_pass(folder / tlp.NOMINAL_FILE, {tlp.column_name(current): value for current, value in readouts.items()},
               floor)
    search = {f"code{index}": readouts[5.0] * factor(index) / factor(nominal) for index in range(tlp.CODES)}
    search["chosen_code"] = (code if chosen is None else chosen) * 1e6
    write_pass(folder / tlp.SEARCH_FILE, search, floor)
    if code != nominal:
        moved = {current: value * factor(code) / factor(nominal) for current, value in readouts.items()}
        write_pass(folder / tlp.CHOSEN_FILE, {tlp.column_name(current): value for current, value in moved.items()},
                   floor)


def test_run_at_the_nominal_code_reads_one_pass(tmp_path):
    # 5 A reads 100 uA at code 3, nearest N(5 A) = 100 uA
    write_run(tmp_path, part())
    at_nominal, at_searched, floor, code = tlp.read_run(tmp_path, READOUT, NOMINAL, 3)
    assert code == 3 and at_searched == at_nominal
    assert at_nominal[2.5] == pytest.approx(50.0) and floor == pytest.approx(1e-5)


def test_run_at_another_code_reads_the_chosen_pass(tmp_path):
    # 5 A reads 100 uA at code 3 only after scaling, so a part at 0.8 N is nearest at code 7
    write_run(tmp_path, part(scale=0.8), code=7)
    at_nominal, at_searched, _, code = tlp.read_run(tmp_path, READOUT, NOMINAL, 3)
    assert code == 7
    assert at_searched[5.0] == pytest.approx(80.0 * 1.2)
    assert at_nominal[5.0] == pytest.approx(80.0)


def test_stale_deck_choice_fails(tmp_path):
    write_run(tmp_path, part(scale=0.8), code=7, chosen=6)
    with pytest.raises(tlp.TlpError, match="the deck chose code 6, but code 7"):
        tlp.read_run(tmp_path, READOUT, NOMINAL, 3)


def test_missing_chosen_pass_fails(tmp_path):
    write_run(tmp_path, part(scale=0.8), code=7)
    (tmp_path / tlp.CHOSEN_FILE).unlink()
    with pytest.raises(tlp.TlpError, match="cannot read"):
        tlp.read_run(tmp_path, READOUT, NOMINAL, 3)


def test_missing_search_pass_fails(tmp_path):
    write_run(tmp_path, part())
    (tmp_path / tlp.SEARCH_FILE).unlink()
    with pytest.raises(tlp.TlpError, match="cannot read"):
        tlp.read_run(tmp_path, READOUT, NOMINAL, 3)


def test_search_without_a_code_fails(tmp_path):
    write_pass(tmp_path / tlp.SEARCH_FILE, {f"code{index}": 100.0 for index in range(7)} | {"chosen_code": 3e6})
    with pytest.raises(tlp.TlpError, match="no column code7"):
        tlp.read_search(tmp_path / tlp.SEARCH_FILE, READOUT)


def test_search_with_a_chosen_code_that_is_no_code_fails(tmp_path):
    write_pass(tmp_path / tlp.SEARCH_FILE, {f"code{index}": 100.0 for index in range(8)} | {"chosen_code": 8e6})
    with pytest.raises(tlp.TlpError, match="is not a code"):
        tlp.read_search(tmp_path / tlp.SEARCH_FILE, READOUT)


def test_pass_without_a_calibration_station_fails(tmp_path):
    write_pass(tmp_path / "pass.txt", {tlp.column_name(current): 1.0 for current in CURRENTS[:-1]})
    with pytest.raises(tlp.TlpError, match="no column s5p0"):
        tlp.read_pass(tmp_path / "pass.txt", READOUT)


def test_pass_without_the_idle_station_fails(tmp_path):
    write_pass(tmp_path / "pass.txt", {tlp.column_name(current): 1.0 for current in CURRENTS}, floor=None)
    with pytest.raises(tlp.TlpError, match="no column idle"):
        tlp.read_pass(tmp_path / "pass.txt", READOUT)


def test_readout_past_the_waveform_fails(tmp_path):
    write_pass(tmp_path / "pass.txt", {tlp.column_name(current): 1.0 for current in CURRENTS})
    with pytest.raises(tlp.TlpError, match="ends before"):
        tlp.read_pass(tmp_path / "pass.txt", 1.2e-6)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(tlp.TlpError, match="cannot read"):
        tlp.read_curve(tmp_path / "none.csv")


def test_non_monotone_curve_fails():
    with pytest.raises(tlp.TlpError, match="does not rise"):
        tlp.read_curve(CASES / "falling.csv")


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("current_a,readout_ua\n1,twenty\n")
    with pytest.raises(tlp.TlpError, match="row 2: garbled"):
        tlp.read_curve(path)


def test_post_step_prints_the_figures(tmp_path):
    write_run(tmp_path, part(scale=0.8, offset=2.0), code=7)
    result, figures = run_measure("allpin.tlp", tmp_path, "--readout", str(READOUT), "--corner", "tt",
                                  "--curve", str(CASES / "nominal.csv"))
    assert result.returncode == 0, result.stderr
    assert figures["code"] == 7
    assert figures["cal_error_a"] == pytest.approx(0.0, abs=1e-6)
    assert {"raw_error_a", "predict_dev_pct", "readout_5p0a_ua"} <= set(figures)


def test_post_step_fails_on_a_garbled_file(tmp_path):
    write_run(tmp_path, part())
    (tmp_path / tlp.NOMINAL_FILE).write_text("time s1p0 s5p0 idle\n0 1 2 0\n1e-6 1 x 0\n2e-6 1 2 0\n")
    result, _ = run_measure("allpin.tlp", tmp_path, "--readout", str(READOUT), "--corner", "tt",
                            "--curve", str(CASES / "nominal.csv"))
    assert result.returncode == 1 and "not a number" in result.stderr


def test_post_step_needs_a_corner(tmp_path):
    write_run(tmp_path, part())
    result, _ = run_measure("allpin.tlp", tmp_path, "--readout", str(READOUT))
    assert result.returncode == 1 and "no corner" in result.stderr


# PREDICTIONS
def test_deviation_picks_the_larger_in_either_order():
    assert tlp.deviation_pct((110.0, 50.0), (100.0, 40.0)) == pytest.approx(25.0)
    assert tlp.deviation_pct((50.0, 110.0), (40.0, 100.0)) == pytest.approx(25.0)
    assert tlp.deviation_pct((1.0,), (0.0,)) == tlp.UNDEFINED_DEVIATION_PCT
    assert tlp.deviation_pct((1.0, 1.0), (1.0, -1e-4)) == tlp.UNDEFINED_DEVIATION_PCT
    with pytest.raises(tlp.TlpError):
        tlp.deviation_pct((1.0,), ())


# A CALIBRATED FIGURE AGAINST A SEPARATE CALCULATION
def test_printed_ss_figure_against_a_separate_calculation():
    # tests/cases/tlp/ss_post.txt is the post output of signoff's ss run of the built cell, with the committed curve.
    printed = {}
    for line in (CASES / "ss_post.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    curve = [tuple(float(field) for field in line.split(","))
             for line in (ROOT / "design/negative_sensor/calibration.csv").read_text().splitlines()[2:]]

    n1 = [value for current, value in curve if current == 1.0][0]
    n5 = [value for current, value in curve if current == 5.0][0]
    r1, r5 = printed["readout_1p0a_ua"], printed["readout_5p0a_ua"]
    gain = (n5 - n1) / (r5 - r1)
    offset = n1 - gain * r1
    assert gain == pytest.approx(printed["gain"], rel=1e-4)
    assert offset == pytest.approx(printed["offset_ua"], abs=1e-3)

    worst = 0.0
    for current in (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0):
        mapped = gain * printed[f"readout_{current:.1f}a_ua".replace(".", "p", 1)] + offset
        for (low_i, low_n), (high_i, high_n) in zip(curve, curve[1:]):
            if low_n <= mapped <= high_n:
                estimate = low_i + (mapped - low_n) / (high_n - low_n) * (high_i - low_i)
                break
        worst = max(worst, abs(estimate - current))
    assert worst == pytest.approx(printed["cal_error_a"], rel=1e-3)


def test_corner_without_prediction_prints_no_deviation(tmp_path):
    write_run(tmp_path, part())
    result, figures = run_measure("allpin.tlp", tmp_path, "--readout", str(READOUT), "--corner", "ss_cold",
                                  "--curve", str(CASES / "nominal.csv"))
    assert result.returncode == 0, result.stderr
    assert "predict_dev_pct" not in figures and "cal_error_a" in figures
    assert "predicts no readouts at ss_cold" in result.stdout


def test_predictions_with_one_readout_fail(tmp_path):
    path = tmp_path / "predictions.csv"
    path.write_text("corner,figure,value,unit\ntt,readout_5a_ua,100,uA\n")
    with pytest.raises(tlp.TlpError, match="no 1 A and 5 A readouts at tt"):
        tlp.predicted_readouts(path, ROOT / "design/negative_sensor/sizing.json", "tt")


# TRIM LADDER
# Picks of a ladder with a base of 5 units, so a step is 20 % of code 0
BASE, UNIT, NOMINAL_CODE = 5.0, 1.0, 3


def ladder_readouts(code0=50.0, step=0.2, last=None):
    readouts = [code0 * (1 + step * code) for code in range(tlp.CODES)]
    if last is not None:
        readouts[-1] = code0 * (1 + last)
    return readouts


def test_exact_ladder_has_no_error():
    figures = tlp.ladder(ladder_readouts(), BASE, UNIT)
    assert figures["trim_step_pct"] == pytest.approx(20.0)
    assert figures["trim_range_pct"] == pytest.approx(140.0)
    assert figures["trim_step_error"] == pytest.approx(0.0, abs=1e-12)
    assert figures["trim_range_error"] == pytest.approx(0.0, abs=1e-12)


def test_step_error_just_past_a_tenth_of_a_step_in_either_sense():
    # a step of 0.2 missed by 0.02 is a tenth of a step
    for step, above in ((0.22002, True), (0.21998, False), (0.17998, True), (0.18002, False)):
        figures = tlp.ladder(ladder_readouts(step=step, last=1.4), BASE, UNIT)
        assert (figures["trim_step_error"] > 0.1) is above
        assert figures["trim_range_error"] == pytest.approx(0.0, abs=1e-12)


def test_range_error_is_counted_in_steps():
    # code 7 at +138 % against a picked +140 % lies a tenth of a 20 % step short
    for last, above in ((1.37998, True), (1.38002, False), (1.42002, True), (1.41998, False)):
        figures = tlp.ladder(ladder_readouts(last=last), BASE, UNIT)
        assert (figures["trim_range_error"] > 0.1) is above


def test_short_legs_of_the_issue_are_caught():
    # 4.62 % and 31.1 % drawn against 5.61 % and 39.3 % picked
    readouts = [100.0, 104.62] + [110.0] * 5 + [131.1]
    figures = tlp.ladder(readouts, 4.869876, 0.273179)
    assert figures["trim_step_error"] == pytest.approx((5.6096 - 4.62) / 5.6096, rel=1e-3)
    assert figures["trim_range_error"] == pytest.approx((39.267 - 31.1) / 5.6096, rel=1e-3)


def test_ladder_without_a_code_0_readout_fails():
    with pytest.raises(tlp.TlpError, match="code 0 is 0"):
        tlp.ladder([0.0] + ladder_readouts()[1:], BASE, UNIT)
    with pytest.raises(tlp.TlpError, match="not positive"):
        tlp.ladder(ladder_readouts(), BASE, 0.0)


def test_reach_of_a_part_inside_the_ladder():
    # N(5 A) = 100 uA; this corner reads 100 uA at code 3 and so lies on N
    readouts = ladder_readouts(code0=100.0 / 1.6)
    figures = tlp.reach(readouts, NOMINAL, BASE, UNIT, NOMINAL_CODE)
    assert figures["trim_reach"] == pytest.approx(0.0, abs=1e-12)
    # half of a 1/8 step at a gain of 1
    assert figures["trim_half_step_pct"] == pytest.approx(6.25)


def test_reach_just_past_half_a_step_at_either_end():
    # With code 3 at 1.6 times code 0, half a step at this gain is a tenth of code 0's readout,
    # so code 0 above N reaches it up to 100 / 0.9 uA
    for code0, above in ((111.12, True), (111.10, False)):
        figures = tlp.reach(ladder_readouts(code0=code0), NOMINAL, BASE, UNIT, NOMINAL_CODE)
        assert figures["trim_left_pct"] == pytest.approx(code0 - 100.0)
        assert figures["trim_half_step_pct"] == pytest.approx(code0 / 10)
        assert (figures["trim_reach"] > 1) is above
    # code 7 below N, at 2.4 times code 0, where half a step is code 7's readout / 24
    for code7, above in ((95.99, True), (96.01, False)):
        readouts = ladder_readouts(code0=code7 / 2.4)
        figures = tlp.reach(readouts, NOMINAL, BASE, UNIT, NOMINAL_CODE)
        assert figures["trim_left_pct"] == pytest.approx(code7 - 100.0)
        assert (figures["trim_reach"] > 1) is above


def test_reach_takes_the_code_nearest_n_in_either_order():
    rising = ladder_readouts(code0=100.0 / 1.6)
    falling = list(reversed(rising))
    assert tlp.reach(rising, NOMINAL, BASE, UNIT, NOMINAL_CODE)["trim_reach"] == pytest.approx(0.0, abs=1e-12)
    assert tlp.reach(falling, NOMINAL, BASE, UNIT, 4)["trim_reach"] == pytest.approx(0.0, abs=1e-12)


def test_reach_of_tt_cold_in_the_issue_is_caught():
    # code 0 reads 81.6 uA against N(5 A) = 79.0 uA, code 3 reads 92.9 uA
    curve = [(1.0, 20.0), (5.0, 79.0)]
    readouts = [81.6, 85.4, 89.1, 92.9, 96.6, 100.4, 104.2, 107.0]
    figures = tlp.reach(readouts, curve, 4.869876, 0.273179, 3)
    assert figures["trim_left_pct"] == pytest.approx(3.29, abs=0.01)
    assert figures["trim_half_step_pct"] == pytest.approx(92.9 / 79.0 * 0.273179 / (2 * 5.689413) * 100, rel=1e-6)
    assert figures["trim_reach"] > 1


def test_picks_of_a_sizing_without_a_trim_fail(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"trim": {"base_ratio": 5.0, "unit_leg": 1.0}}')
    with pytest.raises(tlp.TlpError, match="no trim picks"):
        tlp.read_picks(path)
    path.write_text('{"trim": {"base_ratio": 5.0, "unit_leg": 1.0, "nominal_code": 8}}')
    with pytest.raises(tlp.TlpError, match="is not a code"):
        tlp.read_picks(path)
    path.write_text('{"trim": ')
    with pytest.raises(tlp.TlpError, match="no trim picks"):
        tlp.read_picks(path)
    with pytest.raises(tlp.TlpError, match="cannot read"):
        tlp.read_picks(tmp_path / "none.json")


def test_post_step_prints_the_trim_figures(tmp_path):
    write_run(tmp_path, part())
    result, figures = run_measure("allpin.tlp", tmp_path, "--readout", str(READOUT), "--corner", "tt",
                                  "--curve", str(CASES / "nominal.csv"))
    assert result.returncode == 0, result.stderr
    assert {"trim_step_error", "trim_range_error", "trim_reach", "code0_5a_ua", "code7_5a_ua"} <= set(figures)
    # the written ladder goes 0.85 to 1.2 of code 3 in steps of 0.05
    assert figures["trim_step_pct"] == pytest.approx(100 * 0.05 / 0.85, rel=1e-5)
    assert figures["trim_reach"] == pytest.approx(0.0, abs=1e-6)


def test_printed_trim_figures_against_a_separate_calculation():
    # tests/cases/tlp/tt_cold_post.txt is the post output of signoff's tt_cold run of the cell with
    # the short legs, whose trim picked a base ratio of 4.869876 and a unit leg of 0.273179 at
    # code 3, with N(5 A) at 79.0064 uA.
    printed = {}
    for line in (CASES / "tt_cold_post.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    codes = [printed[f"code{code}_5a_ua"] for code in range(8)]
    picked_step = 0.273179 / 4.869876

    drawn_step = codes[1] / codes[0] - 1
    drawn_range = codes[7] / codes[0] - 1
    assert 100 * drawn_step == pytest.approx(printed["trim_step_pct"], rel=1e-4)
    assert abs(drawn_step - picked_step) / picked_step == pytest.approx(printed["trim_step_error"], rel=1e-4)
    assert abs(drawn_range - 7 * picked_step) / picked_step == pytest.approx(printed["trim_range_error"], rel=1e-4)

    # code 0 is the nearest to N; half a step at this corner's gain, read at code 3
    left = codes[0] / 79.0064 - 1
    half = codes[3] / 79.0064 * 0.273179 / (2 * (4.869876 + 3 * 0.273179))
    assert printed["code"] == 0
    assert 100 * left == pytest.approx(printed["trim_left_pct"], rel=1e-4)
    assert left / half == pytest.approx(printed["trim_reach"], rel=1e-4)
