import json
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


@pytest.mark.parametrize("values", [[("tt", 4.0), ("ss", 10.2), ("ff", 7.0)],
                                    [("ss", 10.2), ("tt", 4.0), ("ff", 7.0)]])
def test_worst_of_max_row_in_either_order(values):
    worst, held = standin.verdict(values, {"figure": "droop.droop_pct", "max": 10})
    assert worst == ("ss", 10.2) and not held


@pytest.mark.parametrize("values", [[("tt", 0.9), ("ss", 0.4)], [("ss", 0.4), ("tt", 0.9)]])
def test_worst_of_min_row_in_either_order(values):
    worst, held = standin.verdict(values, {"figure": "b.gain", "min": 0.5})
    assert worst == ("ss", 0.4) and not held


def test_just_inside_limit_holds():
    assert standin.verdict([("ff_hot", 9.99)], {"figure": "droop.droop_pct", "max": 10}) == (("ff_hot", 9.99), True)


def test_no_value_fails():
    with pytest.raises(standin.StandinError):
        standin.verdict([], {"figure": "droop.droop_pct", "max": 10})


def test_tool_rows_of_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("negative_sensor:spec:droop   tool: voids\n"
                       "negative_sensor:spec:normal_swing   no bench yet\n"
                       "other:spec:droop   tool: another design\n\n"
                       "plan:tool:sizing   tool: not a spec row\n")
    assert standin.tool_rows(pending, "negative_sensor") == {"droop": "tool: voids"}


def test_pending_row_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("negative_sensor:spec:droop\n")
    with pytest.raises(standin.StandinError, match="no reason"):
        standin.tool_rows(pending, "negative_sensor")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(standin.StandinError, match="cannot read"):
        standin.tool_rows(tmp_path / "pending", "negative_sensor")


def test_garbled_figure_fails():
    with pytest.raises(standin.StandinError, match="not a number"):
        standin.figures_in("droop_pct = 3.2x\n")


def test_missing_run_folder_fails(tmp_path):
    code = standin.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out"),
                         "--config", str(ROOT / "signoff/negative_sensor.toml"),
                         "--limits", str(ROOT / "signoff/negative_sensor.limits.toml"),
                         "--pending", str(ROOT / "signoff/pending"), "droop"])
    assert code == 1


def fake_project(tmp_path, figures, reason):
    """A limits file, a configuration, a pending list and one ngspice run a corner that echoes its figure."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'
        '[[spec]]\nname = "droop"\nfigure = "droop.droop_pct"\nmax = 10\n')
    (tmp_path / "negative_sensor.toml").write_text('[[bench]]\nname = "droop"\ndeck = "droop.sp"\n')
    (tmp_path / "pending").write_text(f"negative_sensor:spec:droop   {reason}\n")
    for corner, value in figures:
        folder = tmp_path / "runs" / "droop" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("XDB VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n")
        (folder / "run.sp").write_text(f"* fake run\nv1 a 0 1\nr1 a 0 1\n.control\nop\necho droop_pct = {value}\n.endc\n.end\n")
    corners = {corner: {"nominal_ohm": 0.2} for corner in ("tt", "ss")}
    (tmp_path / "rs.json").write_text(json.dumps({"diodes": {
        "diode_b": {"model": "sky130_fd_pr__diode_pw2nd_05v5", "corners": corners},
        "diode_a": {"model": "sky130_fd_pr__diode_pd2nw_05v5", "corners": corners}}}))
    return ["--config", str(tmp_path / "negative_sensor.toml"), "--limits", str(tmp_path / "limits.toml"),
            "--pending", str(tmp_path / "pending"), "--runs", str(tmp_path / "runs"),
            "--out", str(tmp_path / "out"), "--rs", str(tmp_path / "rs.json")]


def test_runs_get_the_series_resistance_of_their_band_point(tmp_path):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 4)], "tool: voids")
    assert standin.main(arguments) == 0
    assert (tmp_path / "out/droop/tt/cells.spice").read_text().split()[-1] == "rs_int=0.2"
    assert standin.main(arguments + ["--band", "zero"]) == 0
    assert (tmp_path / "out/droop/tt/cells.spice").read_text().split()[-1] == "rs_int=0"


def test_a_voided_rerun_leaves_no_old_figures(tmp_path):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 4)], "tool: voids")
    assert standin.main(arguments) == 0
    (tmp_path / "out/droop/tt/post.log").write_text("droop_pct = 3\n")
    (tmp_path / "runs/droop/tt/run.sp").write_text("* fake run\n.control\necho error: no such thing\n.endc\n.end\n")
    assert standin.main(arguments) == 1
    assert not (tmp_path / "out/droop/tt/post.log").exists()


def test_missing_series_resistance_fails(tmp_path, capsys):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 4)], "tool: voids")
    assert standin.main(arguments + ["--band", "top"]) == 1
    assert "no top R_s at tt" in capsys.readouterr().err
    (tmp_path / "rs.json").unlink()
    assert standin.main(arguments) == 1


@pytest.mark.parametrize("figures", [[("tt", 12), ("ss", 3)], [("tt", 3), ("ss", 12)]])
def test_unmet_row_fails_unless_listed_as_unmet(tmp_path, figures, capsys):
    listed = fake_project(tmp_path / "listed", figures, f"tool: voids, {standin.UNMET} at 12 %")
    assert standin.main(listed) == 0
    worst = dict(figures)
    corner = "tt" if worst["tt"] == 12 else "ss"
    assert f"stand-in droop: droop_pct = 12 at {corner} (max 10), UNMET" in capsys.readouterr().out

    silent = fake_project(tmp_path / "silent", figures, "tool: voids")
    assert standin.main(silent) == 1


def test_study_prints_verdicts_without_the_pending_list(tmp_path, capsys):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 12)], "tool: voids")
    assert standin.main(arguments) == 1
    assert standin.main(arguments + ["--study"]) == 0
    assert "stand-in droop: droop_pct = 12 at ss (max 10), UNMET" in capsys.readouterr().out


def test_met_row_listed_as_unmet_fails(tmp_path):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 4)], f"tool: voids, {standin.UNMET}")
    assert standin.main(arguments) == 1


def test_droop_row_is_read_from_the_limits():
    row = standin.entry(ROOT / "signoff/negative_sensor.limits.toml", "spec", "droop")
    assert row["figure"] == "droop.droop_pct" and row["max"] == 10 and row["corners"] == ["ff_hot"]


def test_rows_on_one_bench_share_its_runs(tmp_path, capsys):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 4)], "tool: voids")
    limits = tmp_path / "limits.toml"
    limits.write_text(limits.read_text() + '[[spec]]\nname = "droop_low"\nfigure = "droop.droop_pct"\nmin = 1\n')
    (tmp_path / "pending").write_text("negative_sensor:spec:droop   tool: voids\n"
                                      "negative_sensor:spec:droop_low   tool: voids\n")
    assert standin.main(arguments) == 0
    out = capsys.readouterr().out
    assert out.count("droop tt: droop_pct = 3 ") == 2
    assert "stand-in droop_low: droop_pct = 3 at tt (min 1), met" in out
    assert sorted(path.name for path in (tmp_path / "out" / "droop").iterdir()) == ["ss", "tt"]


# FAULT RUNS
def fault_project(tmp_path, figures, reason):
    arguments = fake_project(tmp_path, figures, "tool: voids")
    pending = tmp_path / "pending"
    pending.write_text(pending.read_text() + f"negative_sensor:faults:shrunk   {reason}\n")
    return arguments + ["--fault", "shrunk", "droop"]


def test_caught_fault_passes_and_a_listed_miss_must_miss(tmp_path, capsys):
    assert standin.main(fault_project(tmp_path / "caught", [("tt", 3), ("ss", 12)], "tool: voids")) == 0
    assert "stand-in fault shrunk: caught" in capsys.readouterr().out
    listed = fault_project(tmp_path / "listed", [("tt", 12), ("ss", 3)], f"tool: voids, {standin.NOT_CAUGHT}")
    assert standin.main(listed) == 1


def test_uncaught_fault_fails_unless_listed(tmp_path, capsys):
    assert standin.main(fault_project(tmp_path / "silent", [("tt", 3), ("ss", 10)], "tool: voids")) == 1
    listed = fault_project(tmp_path / "listed", [("tt", 3), ("ss", 10)], f"tool: voids, {standin.NOT_CAUGHT}")
    assert standin.main(listed) == 0
    assert "stand-in fault shrunk: not caught" in capsys.readouterr().out


def test_fault_without_a_tool_row_fails(tmp_path):
    arguments = fault_project(tmp_path, [("tt", 3), ("ss", 12)], "no tool reason")
    assert standin.main(arguments) == 1
    assert standin.main(fake_project(tmp_path / "none", [("tt", 3)], "tool: voids") + ["--fault", "other", "droop"]) == 1


# STRETCH ROWS
def test_stretch_row_is_printed_and_gates_nothing(tmp_path, capsys):
    arguments = fake_project(tmp_path, [("tt", 3), ("ss", 12)], f"tool: voids, {standin.UNMET}")
    limits = tmp_path / "limits.toml"
    limits.write_text(limits.read_text() + '[[spec]]\nname = "droop_tight"\nfigure = "droop.droop_pct"\n'
                                           'max = 1\nstretch = true\n')
    assert standin.main(arguments) == 1                     # unmet, and not on the pending list
    assert "stand-in droop_tight (stretch, gates nothing): droop_pct = 12 at ss (max 1), UNMET" in \
        capsys.readouterr().out
    pending = tmp_path / "pending"
    pending.write_text(pending.read_text() + f"stretch:droop_tight   tool: voids, {standin.UNMET}\n")
    assert standin.main(arguments) == 0


def test_met_stretch_row_listed_as_unmet_fails(tmp_path):
    arguments = fake_project(tmp_path, [("tt", 0.5), ("ss", 0.2)], "tool: voids")
    limits = tmp_path / "limits.toml"
    limits.write_text(limits.read_text() + '[[spec]]\nname = "droop_tight"\nfigure = "droop.droop_pct"\n'
                                           'max = 1\nstretch = true\n')
    pending = tmp_path / "pending"
    pending.write_text(pending.read_text() + f"stretch:droop_tight   tool: voids, {standin.UNMET}\n")
    assert standin.main(arguments) == 1


# ROWS WITH BOTH BOUNDS
BOTH = {"figure": "b.gain", "min": 0.5, "max": 10}


@pytest.mark.parametrize("values", [[("ss", 0.4999), ("ff", 9.0)], [("ff", 9.0), ("ss", 0.4999)]])
def test_value_just_below_the_min_of_a_two_bound_row(values):
    assert standin.verdict(values, BOTH) == (("ss", 0.4999), False)


@pytest.mark.parametrize("values", [[("ff", 10.0001), ("ss", 1.0)], [("ss", 1.0), ("ff", 10.0001)]])
def test_value_just_above_the_max_of_a_two_bound_row(values):
    assert standin.verdict(values, BOTH) == (("ff", 10.0001), False)


def test_least_value_can_be_the_worst_of_a_two_bound_row():
    values = [("tt", 5.0), ("ss", 0.55), ("ff", 9.9)]
    assert standin.verdict(values, BOTH) == (("ss", 0.55), True)


@pytest.mark.parametrize("values", [[("tt", 2.0), ("ff", 9.7), ("ss", 5.0)], [("ss", 5.0), ("ff", 9.7), ("tt", 2.0)]])
def test_all_values_hold_and_the_nearest_to_a_bound_is_worst(values):
    assert standin.verdict(values, BOTH) == (("ff", 9.7), True)


def test_first_pair_wins_a_tie_of_margins():
    values = [("ss", 0.75), ("ff", 9.75)]
    assert standin.verdict(values, BOTH) == (("ss", 0.75), True)
    assert standin.verdict(list(reversed(values)), BOTH) == (("ff", 9.75), True)
