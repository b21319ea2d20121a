import subprocess
import sys
from pathlib import Path

import pytest

from allpin import droop, waves

CASES = Path(__file__).parent / "cases" / "droop"
START, STOP = 230.2e-9, 2.1e-6


def figures(name):
    time, columns = waves.read_columns(CASES / name)
    return {key: droop.droop_pct(time, level, START, STOP) for key, level in columns.items()}


def run(name, tmp_path=None):
    command = [sys.executable, "-m", "allpin.droop", str(CASES / name),
               "--pulse-start", "100e-9", "--pulse-end", "130.2e-9"]
    return subprocess.run(command, capture_output=True, text=True, cwd=Path(__file__).parents[1])


def test_falling_level():
    result = figures("falling.txt")
    assert result["level_1a"] == pytest.approx(5.0, rel=1e-6)
    assert result["level_5a"] == pytest.approx(0.0, abs=1e-9)


def test_rising_level_counts_as_positive():
    result = figures("rising.txt")
    assert result["level_1a"] == pytest.approx(3.0, rel=1e-6)
    assert result["level_5a"] == pytest.approx(2.0, rel=1e-6)


def test_larger_of_two_in_either_order():
    first = run("rising.txt")
    assert first.returncode == 0, first.stderr
    assert "droop_pct = 3\n" in first.stdout

    swapped = CASES / "falling.txt"
    second = run(swapped.name)
    assert "droop_pct = 5\n" in second.stdout


def test_larger_droop_in_the_second_column():
    result = run("second_larger.txt")
    assert result.returncode == 0, result.stderr
    assert "droop_1a_pct = 2\n" in result.stdout
    assert "droop_5a_pct = 6\n" in result.stdout
    assert result.stdout.endswith("droop_pct = 6\n")


def test_just_past_limit():
    result = figures("past_limit.txt")
    assert result["level_5a"] == pytest.approx(10.1, rel=1e-6)
    assert result["level_5a"] > 10


def test_missing_file_fails():
    result = run("no_such_file.txt")
    assert result.returncode != 0
    assert "droop_pct" not in result.stdout


def test_garbled_file_fails():
    result = run("garbled.txt")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_short_waveform_fails():
    result = run("short.txt")
    assert result.returncode != 0
    assert "ends" in result.stderr


def test_level_at_zero_fails():
    with pytest.raises(droop.DroopError):
        droop.droop_pct([0, 1e-6, 3e-6], [0.0, 0.0, 0.0], 0.5e-6, 2e-6)


def test_hand_calculation_of_linear_leak():
    # 32 pA into 50 fF for 1.87 us moves the node 1.197 mV, 0.1197 % of a 1 V level
    leak, capacitance = 32e-12, 50e-15
    time = [0.0, START, STOP]
    level = [1.0, 1.0, 1.0 - leak * (STOP - START) / capacitance]
    assert droop.droop_pct(time, level, START, STOP) == pytest.approx(0.11968, rel=1e-3)
