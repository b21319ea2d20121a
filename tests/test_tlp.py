from pathlib import Path

import pytest

from allpin import tlp
from measure import ROOT, run_measure

CASES = ROOT / "tests" / "cases" / "tlp"
NOMINAL = tlp.read_curve(CASES / "nominal.csv")          # 20 uA per A, 0.5 A to 5 A


def readouts(scale=1.0, offset=0.0, bend=None):
    """Readouts of a part whose code 3 gives scale·N + offset, with the codes 0.9 to 1.25 apart."""
    result = {}
    for current in tlp.CURRENTS:
        value = scale * 20 * current + offset + (bend(current) if bend else 0.0)
        result[current] = [value * (0.85 + 0.05 * code) for code in range(tlp.CODES)]
    return result


FLOOR = [1e-5] * tlp.CODES


def write_waves(path, table, floor=1e-11, columns=None):
    """A wrdata file whose SENSE columns hold each code's readout over its slot."""
    names = columns or [tlp.column_name(current) for current in tlp.CURRENTS] + ["idle"]
    lines = ["time " + " ".join(names)]
    times = [0.0] + [tlp.FIRST_SLOT + code * tlp.SLOT + offset
                     for code in range(tlp.CODES) for offset in (1e-9, 99e-9)]
    for moment in times:
        code = min(max(int((moment - tlp.FIRST_SLOT) // tlp.SLOT), 0), tlp.CODES - 1)
        row = [table[current][code] * 1e-6 for current in tlp.CURRENTS] + [floor]
        lines.append(f"{moment:.9e} " + " ".join(f"{value:.9e}" for value in row[:len(names)]))
    path.write_text("\n".join(lines) + "\n")


# CALIBRATION
def test_gain_and_offset_are_calibrated_out():
    result = tlp.calibrate(readouts(scale=0.7, offset=5.0), FLOOR, NOMINAL, 3)
    assert result["cal_error_a"] == pytest.approx(0.0, abs=1e-9)
    assert result["raw_error_a"] > 0.5


def test_error_just_past_half_an_ampere():
    # A bump at 3 A that the two points at 1 A and 5 A cannot see; N's slope is 20 uA per A
    for bump, above in ((10.002, True), (9.998, False)):
        part = readouts(bend=lambda current: bump if current == 3.0 else 0.0)
        result = tlp.calibrate({current: [value / (0.85 + 0.05 * 3) for value in values]
                                for current, values in part.items()}, FLOOR, NOMINAL, 3)
        assert (result["cal_error_a"] > 0.5) is above


def test_worst_current_in_either_order():
    for first, second in ((3.0, 4.0), (4.0, 3.0)):
        bumps = {first: 4.0, second: 8.0}
        part = {current: [20 * current + bumps.get(current, 0.0)] * tlp.CODES for current in tlp.CURRENTS}
        assert tlp.error_a(part, 0, NOMINAL, 1.0, 0.0) == pytest.approx(0.4)


def test_code_search_in_either_order():
    part = {current: [0.0] * tlp.CODES for current in tlp.CURRENTS}
    part[5.0] = [90.0, 99.0, 103.0, 120.0, 101.5, 80.0, 70.0, 60.0]
    assert tlp.search_code(part, NOMINAL) == 1
    part[5.0] = list(reversed(part[5.0]))
    assert tlp.search_code(part, NOMINAL) == 6


def test_flat_curve_under_the_floor_is_the_whole_range():
    flat = {current: [1e-5] * tlp.CODES for current in tlp.CURRENTS}
    result = tlp.calibrate(flat, [2e-5] * tlp.CODES, NOMINAL, 3)
    assert result["cal_error_a"] == tlp.UNDEFINED_ERROR_A and result["gain"] is None


def test_spread_at_and_just_above_the_floor():
    assert tlp.two_point(10.0, 10.5, NOMINAL, 0.5) is None
    assert tlp.two_point(10.0, 10.5001, NOMINAL, 0.5) is not None


def test_inverse_clamps_into_the_curve():
    assert tlp.inverse(NOMINAL, 500.0) == 5.0
    assert tlp.inverse(NOMINAL, -3.0) == 0.5
    assert tlp.inverse(NOMINAL, 55.0) == pytest.approx(2.75)


# FILES
def test_non_monotone_curve_fails():
    with pytest.raises(tlp.TlpError, match="does not rise"):
        tlp.read_curve(CASES / "falling.csv")


def test_missing_curve_fails(tmp_path):
    with pytest.raises(tlp.TlpError, match="cannot read"):
        tlp.read_curve(tmp_path / "none.csv")


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("current_a,readout_ua\n1,twenty\n")
    with pytest.raises(tlp.TlpError, match="row 2: garbled"):
        tlp.read_curve(path)


def test_readouts_from_waves(tmp_path):
    table = readouts(scale=0.9)
    write_waves(tmp_path / "tlp_waves.txt", table)
    found, floor = tlp.read_readouts(tmp_path / "tlp_waves.txt")
    assert found[5.0][7] == pytest.approx(table[5.0][7], rel=1e-6)
    assert floor[0] == pytest.approx(1e-5)


def test_missing_readout_file_fails(tmp_path):
    with pytest.raises(tlp.TlpError, match="cannot read"):
        tlp.read_readouts(tmp_path / "none.txt")


def test_waves_without_a_station_fail(tmp_path):
    names = [tlp.column_name(current) for current in tlp.CURRENTS[:-1]] + ["idle"]
    write_waves(tmp_path / "tlp_waves.txt", readouts(), columns=names)
    with pytest.raises(tlp.TlpError, match="no column s5p0"):
        tlp.read_readouts(tmp_path / "tlp_waves.txt")


def test_post_step_prints_the_figures(tmp_path):
    write_waves(tmp_path / "tlp_waves.txt", readouts(scale=0.8, offset=2.0))
    result, figures = run_measure("allpin.tlp", tmp_path / "tlp_waves.txt", "--corner", "tt",
                                  "--curve", str(CASES / "nominal.csv"))
    assert result.returncode == 0, result.stderr
    assert figures["cal_error_a"] == pytest.approx(0.0, abs=1e-6)
    assert {"raw_error_a", "predict_dev_pct", "readout_5p0a_ua"} <= set(figures)


def test_post_step_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "tlp_waves.txt").write_text("time s0p5\n0 x\n")
    result, _ = run_measure("allpin.tlp", tmp_path / "tlp_waves.txt", "--corner", "tt")
    assert result.returncode == 1


def test_post_step_needs_a_corner(tmp_path):
    write_waves(tmp_path / "tlp_waves.txt", readouts())
    result, _ = run_measure("allpin.tlp", tmp_path / "tlp_waves.txt")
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
    # tests/cases/tlp/ss_post.txt is the stand-in's post output at ss on the extracted cell.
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
    write_waves(tmp_path / "tlp_waves.txt", readouts())
    result, figures = run_measure("allpin.tlp", tmp_path / "tlp_waves.txt", "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    assert "predict_dev_pct" not in figures and "cal_error_a" in figures
    assert "predicts no readouts at ss_cold" in result.stdout


def test_predictions_with_one_readout_fail(tmp_path):
    path = tmp_path / "predictions.csv"
    path.write_text("corner,figure,value,unit\ntt,readout_5a_ua,100,uA\n")
    with pytest.raises(tlp.TlpError, match="no 1 A and 5 A readouts at tt"):
        tlp.predicted_readouts(path, ROOT / "design/negative_sensor/sizing.json", "tt")
