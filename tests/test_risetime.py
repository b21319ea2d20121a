from pathlib import Path

import pytest
from measure import run_measure

from allpin import risetime

CASES = Path(__file__).parent / "cases" / "risetime"


def run(name):
    return run_measure("allpin.risetime", CASES / name, "--pulse-start", "100e-9", "--width", "30e-9")


@pytest.mark.parametrize("case", ["larger_at_2n.txt", "larger_at_20n.txt"])
def test_larger_shift_in_either_position(case):
    result, figures = run(case)
    assert result.returncode == 0, result.stderr
    assert figures["shift_pct"] == pytest.approx(12.0, rel=1e-6)
    assert sorted([figures["shift_2n_pct"], figures["shift_20n_pct"]]) == pytest.approx([5.0, 12.0], rel=1e-6)


def test_readouts_are_taken_one_us_after_each_falling_edge():
    _, figures = run("larger_at_2n.txt")
    assert figures["readout_200p_ua"] == pytest.approx(100.0)
    assert figures["readout_2n_ua"] == pytest.approx(88.0)
    assert figures["readout_20n_ua"] == pytest.approx(95.0)
    assert figures["level_20n_v"] == pytest.approx(1.85)


def test_just_past_limit():
    _, figures = run("past_limit.txt")
    assert figures["shift_pct"] == pytest.approx(10.1, rel=1e-6)
    assert figures["shift_pct"] > 10


def test_well_lag_peak_and_time_above_half_a_volt():
    # the triangle rises to 1 V in 0.2 ns and falls in 1 ns, so it is above
    # 0.5 V for half of each ramp, 0.1 ns + 0.5 ns
    _, figures = run("larger_at_2n.txt")
    assert figures["well_lag_v"] == pytest.approx(1.0)
    assert figures["lag_time_ns"] == pytest.approx(0.6, rel=1e-6)


def test_least_x_of_the_fast_run():
    _, figures = run("larger_at_20n.txt")
    assert figures["x_min_v"] == pytest.approx(0.3)


def test_largest_gate_source_voltage_of_m1():
    # the case's -V(PAD) peaks at 1.1 V after 0.9 V
    _, figures = run("larger_at_20n.txt")
    assert figures["m1_vgs_max_v"] == pytest.approx(1.1)


def test_missing_file_fails():
    result, figures = run("no_such_file.txt")
    assert result.returncode != 0 and "shift_pct" not in figures


def test_garbled_file_fails():
    result, _ = run("garbled.txt")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_waveform_ending_before_the_last_readout_fails():
    result, _ = run("short.txt")
    assert result.returncode != 0
    assert "ends before" in result.stderr


def test_zero_reference_readout_fails():
    with pytest.raises(risetime.RisetimeError, match="shortest rise"):
        risetime.shifts_pct({200e-12: 0.0, 2e-9: 1e-6})


@pytest.mark.parametrize("name, seconds", [("200p", 200e-12), ("2n", 2e-9), ("20n", 20e-9), ("1.5u", 1.5e-6)])
def test_rise_from_column_suffix(name, seconds):
    assert risetime.rise_of(name) == pytest.approx(seconds)


def test_unreadable_suffix_fails():
    with pytest.raises(risetime.RisetimeError):
        risetime.rise_of("fast")


def test_waves_without_the_gate_source_column_fail(tmp_path):
    lines = (CASES / "larger_at_20n.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    result, _ = run_measure("allpin.risetime", tmp_path / "waves.txt", "--pulse-start", "100e-9", "--width", "30e-9")
    assert result.returncode == 1 and "gate-source" in result.stderr
