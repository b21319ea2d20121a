from pathlib import Path

import pytest

from allpin import standin

ROOT = Path(__file__).parents[1]


def test_pad_diodes_get_zero_rs():
    netlist = ("XDB VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180\n"
               "XM1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4\n"
               "XDA PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 area=2025 perim=180 rs_int=0\n")
    text, count = standin.with_zero_rs(netlist)
    assert count == 2
    assert text.splitlines()[0].endswith(" rs_int=0")
    assert text.splitlines()[1].endswith("w=4")
    assert text.count("rs_int") == 2


def test_netlist_without_pad_diode_fails():
    with pytest.raises(standin.StandinError, match="no pad diode"):
        standin.with_zero_rs("XM1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4\n")


@pytest.mark.parametrize("values", [[4.0, 10.2, 7.0], [10.2, 4.0, 7.0]])
def test_worst_of_max_row_in_either_order(values):
    worst, held = standin.verdict(values, {"figure": "droop.droop_pct", "max": 10})
    assert worst == 10.2 and not held


@pytest.mark.parametrize("values", [[0.9, 0.4], [0.4, 0.9]])
def test_worst_of_min_row_in_either_order(values):
    worst, held = standin.verdict(values, {"figure": "b.gain", "min": 0.5})
    assert worst == 0.4 and not held


def test_just_inside_limit_holds():
    assert standin.verdict([9.99], {"figure": "droop.droop_pct", "max": 10}) == (9.99, True)


def test_no_value_fails():
    with pytest.raises(standin.StandinError):
        standin.verdict([], {"figure": "droop.droop_pct", "max": 10})


def test_garbled_figure_fails():
    with pytest.raises(standin.StandinError, match="not a number"):
        standin.figures_in("droop_pct = 3.2x\n")


def test_missing_run_folder_fails(tmp_path):
    code = standin.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out"),
                         "--config", str(ROOT / "signoff/negative_sensor.toml"),
                         "--limits", str(ROOT / "signoff/negative_sensor.limits.toml"), "droop"])
    assert code == 1


def test_droop_row_is_read_from_the_limits():
    row = standin.entry(ROOT / "signoff/negative_sensor.limits.toml", "spec", "droop")
    assert row["figure"] == "droop.droop_pct" and row["max"] == 10 and row["corners"] == ["ff_hot"]
