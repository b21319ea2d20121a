import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "design" / "negative_sensor" / "candidates" / "table.py"
spec = importlib.util.spec_from_file_location("candidates_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

NOMINAL = [10.0, 20.0, 28.0, 34.0, 38.0]


def test_gain_and_offset_are_calibrated_out():
    readouts = [2 * value + 5 for value in NOMINAL]
    assert table.calibrated_error(NOMINAL, readouts) == pytest.approx(0.0, abs=1e-12)


def test_bent_curve_by_hand():
    # 3 A reads 30 in place of 28; the two-point map leaves it there, and 30
    # lies a third of the way from 3 A (28) to 4 A (34), so the error is 1/3 A
    readouts = [10.0, 20.0, 30.0, 34.0, 38.0]
    assert table.calibrated_error(NOMINAL, readouts) == pytest.approx(1 / 3)


@pytest.mark.parametrize("readouts", [[10.0, 10.0, 10.0, 10.0, 10.0], [38.0, 34.0, 28.0, 20.0, 10.0]])
def test_flat_or_falling_curve_is_the_whole_range(readouts):
    assert table.calibrated_error(NOMINAL, readouts) == table.UNDEFINED_A


def test_missing_readout_is_the_whole_range():
    assert table.calibrated_error(NOMINAL, [10.0, None, 28.0, 34.0, 38.0]) == table.UNDEFINED_A


@pytest.mark.parametrize("values", [[0.1, 0.6, 0.3], [0.6, 0.1, 0.3]])
def test_worst_in_either_order(values):
    assert table.worst(values) == 0.6
    assert table.worst(values, min) == 0.1


def test_worst_with_a_missing_value_is_missing():
    assert table.worst([0.1, None]) is None


def test_garbled_post_log_fails(tmp_path):
    (tmp_path / "post.log").write_text("shift_pct = 3.2x\nlevel_200p_v = 1.5\n")
    with pytest.raises(SystemExit, match="not a number"):
        table.figures(tmp_path)


def test_missing_post_log_gives_no_figure(tmp_path):
    assert table.figures(tmp_path) == {}
