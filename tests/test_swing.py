from pathlib import Path

import pytest
from measure import run_measure

from allpin import swing

CASES = Path(__file__).parent / "cases" / "swing"


def run(name):
    return run_measure("allpin.swing", CASES / name, "--swing-readout", "1881e-9", "--pulse-readout", "1130.2e-9")


def test_idle_swings_give_a_small_ratio():
    result, figures = run("idle.txt")
    assert result.returncode == 0, result.stderr
    assert figures["ratio"] == pytest.approx(1e-5)
    assert figures["readout_pulse_ua"] == pytest.approx(2.0)


def test_just_past_limit():
    _, figures = run("past_limit.txt")
    assert figures["ratio"] == pytest.approx(1.01)


def test_pulse_at_the_floor_prints_a_failing_ratio_and_its_reason():
    result, figures = run("at_floor.txt")
    assert result.returncode == 0
    assert figures["ratio"] == swing.UNDEFINED_RATIO > 1
    assert "leakage floor" in result.stdout


def test_pulse_just_above_the_floor_gives_the_ratio():
    result, figures = run("above_floor.txt")
    assert figures["ratio"] == pytest.approx(2e-11 / 4.1e-11)
    assert "leakage floor" not in result.stdout


def test_negative_floor_counts_by_its_size():
    value, reason = swing.ratio(1e-11, 3e-11, -2e-11)
    assert value == swing.UNDEFINED_RATIO and reason


@pytest.mark.parametrize("case, message", [("no_floor.txt", "no column sense_floor"),
                                           ("garbled.txt", "not a number"),
                                           ("no_such_file.txt", "cannot read")])
def test_bad_input_fails(case, message):
    result, figures = run(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "ratio" not in figures
