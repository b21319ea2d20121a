import math

import pytest

from allpin import signal
from allpin.signal import SignalError

# 20 uA per A from 10 uA at 0.5 A
NOMINAL = [(0.5 * step, 10.0 + 20.0 * (0.5 * step - 0.5)) for step in range(1, 11)]


# SIGNAL, SLOPE AND PEDESTAL
def test_signal_by_hand():
    assert signal.signal_mv_per_a(1.20, 1.86) == pytest.approx(165.0)


def test_signal_of_a_falling_level_is_negative():
    assert signal.signal_mv_per_a(1.86, 1.20) == pytest.approx(-165.0)


def test_slope_and_pedestal_by_hand():
    assert signal.slope_ua_per_a(20.0, 60.0) == pytest.approx(10.0)
    assert signal.pedestal(6.0, 60.0) == pytest.approx(0.1)


@pytest.mark.parametrize("name, value, meets", [
    ("signal_mv_per_a", 165.01, True), ("signal_mv_per_a", 164.99, False),
    ("slope_ua_per_a", 10.001, True), ("slope_ua_per_a", 9.999, False),
    ("pedestal", 0.0999, True), ("pedestal", 0.1001, False),
    ("supply_error_a", 0.2499, True), ("supply_error_a", 0.2501, False),
    ("width_error_pct", 9.99, True), ("width_error_pct", 10.01, False),
    ("supply_screen", 0.2499, True), ("supply_screen", 0.2501, False),
])
def test_targets_just_inside_and_past(name, value, meets):
    assert signal.meets(name, value) is meets


def test_pedestal_without_a_5a_readout_fails():
    with pytest.raises(SignalError):
        signal.pedestal(6.0, 0.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.2"])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(SignalError):
        signal.signal_mv_per_a(value, 1.5)


# CALIBRATED ESTIMATES
def test_gain_and_offset_are_mapped_out():
    # a point reading 2 times N plus 7 uA reads its own currents back
    mapping = signal.mapping(NOMINAL, 2 * 20.0 + 7, 2 * 100.0 + 7)
    assert signal.estimate_a(NOMINAL, mapping, 2 * 60.0 + 7) == pytest.approx(3.0)


def test_supply_estimate_just_past_the_target():
    # a 1 A pulse that reads 5.02 uA high through a 20 uA/A calibration is 0.251 A off
    mapping = signal.mapping(NOMINAL, 20.0, 100.0)
    error = signal.estimate_a(NOMINAL, mapping, 25.02) - 1.0
    assert error == pytest.approx(0.251)
    assert not signal.meets("supply_error_a", error)


def test_estimate_is_clamped_into_n():
    mapping = signal.mapping(NOMINAL, 20.0, 100.0)
    assert signal.estimate_a(NOMINAL, mapping, 500.0) == 5.0
    assert signal.estimate_a(NOMINAL, mapping, -3.0) == 0.5


def test_calibration_that_does_not_rise_is_undefined():
    mapping = signal.mapping(NOMINAL, 50.0, 50.0)
    assert mapping is None and signal.estimate_a(NOMINAL, mapping, 50.0) is None


def test_curve_that_does_not_rise_fails():
    with pytest.raises(SignalError):
        signal.mapping([(0.5, 10.0), (1.0, 9.0), (5.0, 90.0)], 20.0, 100.0)


def test_untrimmed_reading_is_the_raw_mapping():
    assert signal.untrimmed_a(NOMINAL, 30.0) == pytest.approx(1.5)


def test_width_error_by_hand_and_just_past():
    assert signal.width_error_pct(4.5, 5.0) == pytest.approx(10.0)
    assert not signal.meets("width_error_pct", signal.width_error_pct(4.49, 5.0))
    assert signal.meets("width_error_pct", signal.width_error_pct(1.099, 1.0))


def test_supply_screen_by_hand():
    # 25 mV of level over 0.6 V of supply is 41.7 mV/V; 0.3 V of it over 100 mV/A reads 0.125 A
    assert signal.supply_screen(1.200, 1.225, 3.0, 3.6, 100.0) == pytest.approx(0.125)
    assert signal.supply_screen(1.225, 1.200, 3.0, 3.6, 100.0) == pytest.approx(0.125)


def test_supply_screen_just_past():
    # 0.25 A at 100 mV/A is 83.3 mV/V
    assert signal.meets("supply_screen", signal.supply_screen(1.2, 1.2 + 0.6 * 0.0833, 3.0, 3.6, 100.0))
    assert not signal.meets("supply_screen", signal.supply_screen(1.2, 1.2 + 0.6 * 0.0834, 3.0, 3.6, 100.0))


@pytest.mark.parametrize("arguments", [(1.2, 1.3, 3.6, 3.0, 100.0), (1.2, 1.3, 3.0, 3.6, 0.0)])
def test_supply_screen_without_a_span_or_signal_fails(arguments):
    with pytest.raises(SignalError):
        signal.supply_screen(*arguments)


# WORST, LEAST AND SPREAD
@pytest.mark.parametrize("cases", [[("tt", 0.2), ("ss", -0.7)], [("ss", -0.7), ("tt", 0.2)]])
def test_worst_is_the_farthest_from_zero_in_either_order(cases):
    assert signal.worst(cases) == ("ss", -0.7)


@pytest.mark.parametrize("cases", [[("tt", 0.2), ("ss", -0.7)], [("ss", -0.7), ("tt", 0.2)]])
def test_greatest_in_either_order(cases):
    assert signal.worst(cases, magnitude=False) == ("tt", 0.2)


@pytest.mark.parametrize("cases", [[("tt", 0.2), ("ss", 0.05)], [("ss", 0.05), ("tt", 0.2)]])
def test_least_in_either_order(cases):
    assert signal.least(cases) == ("ss", 0.05)


def test_worst_keeps_the_first_on_a_tie():
    assert signal.worst([("tt", 0.5), ("ss", -0.5)]) == ("tt", 0.5)


@pytest.mark.parametrize("cases", [[], [("tt", None)], [("tt", math.nan)]])
def test_worst_without_a_figure_fails(cases):
    with pytest.raises(SignalError):
        signal.worst(cases)


def test_three_sigma_by_hand():
    # sample sigma of 1, 2, 3 is 1
    assert signal.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(3.0)


def test_three_sigma_of_one_sample_fails():
    with pytest.raises(SignalError):
        signal.three_sigma([1.0])


# FIGURES OF A RUN
def test_figures_are_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("Circuit: study\nreadout_s1_ua = 17.25\nlevel_s1_v = 1.23\n")
    assert signal.read_figures(log) == {"readout_s1_ua": 17.25, "level_s1_v": 1.23}


def test_missing_log_fails(tmp_path):
    with pytest.raises(SignalError, match="missing"):
        signal.read_figures(tmp_path / "post.log")


@pytest.mark.parametrize("text", ["readout_s1_ua = seventeen\n", "readout_s1_ua = 1\nreadout_s1_ua = 2\n",
                                  "readout_s1_ua = nan\n"])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(SignalError):
        signal.read_figures(log)


def test_missing_figure_fails():
    with pytest.raises(SignalError, match="no level_s5_v"):
        signal.need({"level_s1_v": 1.2}, "level_s5_v", "tt")


# CHANGE OVER THE LOCAL SLOPE
def test_local_slope_between_neighbours_and_at_the_ends():
    readouts = {0.5: 10.0, 1.0: 20.0, 1.5: 40.0, 5.0: 100.0}
    assert signal.local_slope(readouts, 1.0) == pytest.approx(30.0)
    assert signal.local_slope(readouts, 0.5) == pytest.approx(20.0)
    assert signal.local_slope(readouts, 5.0) == pytest.approx(60.0 / 3.5)


def test_shift_over_the_slope_keeps_its_sign():
    assert signal.shift_a(20.5, 18.0, 10.0) == pytest.approx(0.25)
    assert signal.shift_a(18.0, 20.5, 10.0) == pytest.approx(-0.25)


@pytest.mark.parametrize("readouts, current", [({0.5: 10.0, 1.0: 10.0}, 1.0), ({0.5: 10.0, 1.0: 20.0}, 2.0)])
def test_local_slope_of_a_flat_curve_or_a_missing_point_fails(readouts, current):
    with pytest.raises(SignalError):
        signal.local_slope(readouts, current)


# READINGS PAST N'S ENDS
def test_extended_reading_follows_the_end_segments():
    # N rises 20 uA/A, so 4 uA past either end is 0.2 A past it
    assert signal.extended_inverse(NOMINAL, 104.0) == pytest.approx(5.2)
    assert signal.extended_inverse(NOMINAL, 6.0) == pytest.approx(0.3)
    assert signal.extended_inverse(NOMINAL, 50.0) == signal.untrimmed_a(NOMINAL, 50.0)


def test_extended_error_sees_what_the_clamp_hides():
    # 5 A reads 5.02 uA past N's top: the clamp scores 0, the extension 0.251 A
    readouts = {1.0: 20.0, 5.0: 105.02}
    assert signal.untrimmed_a(NOMINAL, 105.02) == 5.0
    assert signal.untrimmed_extended_a(NOMINAL, readouts) == pytest.approx(0.251)


def test_extended_error_without_a_readout_in_range_fails():
    with pytest.raises(SignalError):
        signal.untrimmed_extended_a(NOMINAL, {0.5: 10.0})
