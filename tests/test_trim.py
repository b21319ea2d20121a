import json
import re
from pathlib import Path

import pytest

from allpin import trim

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
COMMITTED = ROOT / "design" / "negative_sensor" / "trim.json"


# WORST CASE
def test_worst_case_in_either_order():
    gains = {"a": 1.0, "b": 0.8, "c": 1.2}
    for order in (gains, dict(reversed(list(gains.items())))):
        least, greatest = trim.worst_case(order)
        assert least == ("b", 0.8), "worst_case returned the wrong least gain"
        assert greatest == ("c", 1.2), "worst_case returned the wrong greatest gain"


def test_worst_case_of_one_run():
    assert trim.worst_case({"tt": 1.0}) == (("tt", 1.0), ("tt", 1.0))


def test_worst_case_of_nothing_fails():
    with pytest.raises(trim.TrimError, match="no gains"):
        trim.worst_case({})


# RANGE
def test_range_of_three_runs():
    gains = trim.read_gains(CASES / "three_runs.json")
    least, greatest = trim.worst_case(gains)
    chosen = trim.trim_range(6.0, least[1], greatest[1], 12.5)
    assert chosen["base_ratio"] == pytest.approx(6.0 / 1.3)
    assert chosen["unit_leg"] == pytest.approx((6.0 / 0.75 - 6.0 / 1.3) / 7)
    assert chosen["base_ratio"] * 1.3 == pytest.approx(6.0)                                # code 0, greatest gain
    assert (chosen["base_ratio"] + 7 * chosen["unit_leg"]) * 0.75 == pytest.approx(6.0)    # code 7, least gain
    ratios = [chosen["base_ratio"] + code * chosen["unit_leg"] for code in range(8)]
    assert chosen["nominal_code"] == min(range(8), key=lambda code: abs(ratios[code] - 6.0))


def test_a_spread_of_one_run_has_no_range():
    gains = trim.read_gains(CASES / "one_run.json")
    least, greatest = trim.worst_case(gains)
    with pytest.raises(trim.TrimError, match="do not spread"):
        trim.trim_range(6.0, least[1], greatest[1], 12.5)


def test_spread_just_past_three_bits_is_refused():
    # 1/least - 1/greatest = 7 steps; a step of 12.5 % covers 0.875
    greatest = 1.25
    edge = 1 / (1 / greatest + 7 * 0.125)
    assert trim.trim_range(6.0, edge * 1.0001, greatest, 12.5)["step_pct"] < 12.5
    with pytest.raises(trim.TrimError, match="beyond the 12.5 % that 3 bits may take"):
        trim.trim_range(6.0, edge * 0.9999, greatest, 12.5)


def test_residual_within_half_a_step():
    chosen = trim.trim_range(6.0, 0.75, 1.3, 12.5)
    for gain in (0.75, 0.8, 0.93, 1.0, 1.11, 1.3):
        code, left = trim.residual(gain, 6.0, chosen["base_ratio"], chosen["unit_leg"])
        assert abs(left) <= gain * chosen["step_pct"] / 200 + 1e-9


# GAINS FILES
def test_missing_gains_fail():
    with pytest.raises(trim.TrimError, match="cannot read"):
        trim.read_gains(CASES / "none.json")


@pytest.mark.parametrize("name, word", [
    ("garbled.json", "cannot parse"),
    ("negative_gain.json", "gains.ss"),
    ("no_gains.json", "gains: missing"),
])
def test_garbled_gains_fail(name, word):
    with pytest.raises(trim.TrimError, match=word):
        trim.read_gains(CASES / name)


# DRAWN LADDER
def covers(drawn, r0, least, greatest):
    return (greatest * drawn["base_ratio"] <= r0 * (1 + 1e-12)
            and least * (drawn["base_ratio"] + 7 * drawn["unit_leg"]) >= r0 * (1 - 1e-12))


def test_ladder_of_the_study_gains():
    drawn = trim.ladder(2.5, 5.8014, 0.855395, 1.191283, 12.5)
    assert (drawn["mirror_fingers"], drawn["base_fingers"], drawn["unit_fingers"]) == (3, 14, 1)
    assert drawn["finger_um"] == 0.83
    assert drawn["step_pct"] == pytest.approx(100 / 3 / 5.8014)
    assert covers(drawn, 5.8014, 0.855395, 1.191283)


@pytest.mark.parametrize("least, greatest", [(0.75, 1.3), (0.9, 1.1), (0.855, 0.856), (0.6, 1.0)])
def test_ladder_reaches_both_ends_within_half_a_step(least, greatest):
    drawn = trim.ladder(3.0, 6.0, least, greatest, 12.5)
    assert covers(drawn, 6.0, least, greatest)
    for gain in (least, (least + greatest) / 2, greatest):
        _, left = trim.residual(gain, 6.0, drawn["base_ratio"], drawn["unit_leg"])
        assert abs(left) <= gain * drawn["step_pct"] / 200 + 1e-9


def test_ladder_step_just_past_the_limit_is_refused():
    # M4 of 0.5 um is one finger, so the unit leg is a whole M4 and the step 1 / R0
    edge = 100 / 6.0
    assert trim.ladder(0.5, 6.0, 1.0, 1.2, edge * 1.0001)["step_pct"] == pytest.approx(edge)
    with pytest.raises(trim.TrimError, match="no ladder of equal fingers"):
        trim.ladder(0.5, 6.0, 1.0, 1.2, edge * 0.9999)


def test_ladder_base_just_past_the_greatest_gain():
    # 12 fingers of M5 at R0 = 6 and two M4 fingers bring a gain of exactly 1 to 1
    assert trim.ladder(0.84, 6.0, 0.9, 1.0, 50)["base_fingers"] == 12
    assert trim.ladder(0.84, 6.0, 0.9, 1.0001, 50)["base_fingers"] == 11


def test_ladder_takes_the_finest_step_at_either_end_of_the_counts():
    # M4 of 2.5 um can be 1 to 5 fingers. Gains of 0.95 to 1.05 at R0 = 6 step by 3.33 % at 5
    # fingers and by more at fewer; gains of 0.8 to 1.3 step by 16.7, 8.33, 11.1, 8.33 and 10 %.
    assert trim.ladder(2.5, 6.0, 0.95, 1.05, 12.5)["mirror_fingers"] == 5
    drawn = trim.ladder(2.5, 6.0, 0.8, 1.3, 100)
    assert drawn["mirror_fingers"] == 2 and drawn["step_pct"] == pytest.approx(100 / 12)


def test_ladder_of_equal_steps_takes_the_fewest_fingers():
    # Gains of 0.5 to 1.2 at R0 = 5 step by 20 % at every count of M4's fingers
    drawn = trim.ladder(2.5, 5.0, 0.5, 1.2, 100)
    assert drawn["mirror_fingers"] == 1 and drawn["step_pct"] == pytest.approx(20.0)


def test_ladder_of_an_m4_below_one_finger_fails():
    with pytest.raises(trim.TrimError, match="no ladder for M4 at 0.4 um"):
        trim.ladder(0.4, 6.0, 0.9, 1.1, 12.5)
    with pytest.raises(trim.TrimError, match="no ladder"):
        trim.ladder(2.5, 6.0, 1.1, 0.9, 12.5)


def test_legs_are_drawn_in_the_ladder_fingers():
    untrimmed = {"device": {"M4": {"model": "nfet_01v8", "role": "mirror input", "w": 2.5, "l": 1.0, "nf": 1},
                            "M5": {"model": "nfet_01v8", "role": "mirror output", "w": 14.5, "l": 1.0, "nf": 5}}}
    drawn = trim.ladder(2.5, 5.8014, 0.855395, 1.191283, 12.5)
    devices = trim.with_legs(untrimmed, drawn, 5.0, 0.26)
    for name in ("M4", "M5") + trim.LEGS:
        assert devices[name]["w"] / devices[name]["nf"] == pytest.approx(0.83)
        assert devices[name]["l"] == 1.0
    assert [devices[leg]["nf"] for leg in trim.LEGS] == [1, 2, 4]
    assert devices["M5"]["nf"] == 14 and devices["M4"]["nf"] == 3
    for leg, switch in zip(trim.LEGS, trim.SWITCHES):
        assert devices[switch]["w"] == pytest.approx(5 * devices[leg]["w"], abs=0.01 * devices[switch]["nf"])
        assert devices[switch]["w"] / devices[switch]["nf"] <= 3.0 and devices[switch]["l"] == 0.26
    assert trim.code_ratio(devices, 7) == pytest.approx(21 / 3)


# COMMITTED STUDY
def test_committed_range_follows_from_its_gains():
    study = json.loads(COMMITTED.read_text())
    least, greatest = trim.worst_case(trim.read_gains(COMMITTED))
    assert [least[0], least[1]] == study["least"]
    assert [greatest[0], greatest[1]] == study["greatest"]
    needed = trim.trim_range(study["r0"], least[1], greatest[1], 12.5)
    assert needed["base_ratio"] == pytest.approx(study["needed"]["base_ratio"], rel=1e-5)
    assert needed["unit_leg"] == pytest.approx(study["needed"]["unit_leg"], rel=1e-5)
    drawn = trim.ladder(study["m4_um"], study["r0"], least[1], greatest[1], 12.5)
    assert drawn["base_ratio"] == pytest.approx(study["base_ratio"], rel=1e-5)
    assert drawn["unit_leg"] == pytest.approx(study["unit_leg"], rel=1e-5)
    assert drawn["nominal_code"] == study["nominal_code"]


def drawn_widths(schematic):
    text = schematic.read_text()
    found = {}
    for name, width, fingers in re.findall(r"\{name=(\w+)\nW=(\S+)\nL=\S+\nnf=(\d+)", text):
        found[name] = {"w": float(width), "nf": int(fingers)}
    return found


def test_drawn_legs_equal_the_trim_study():
    study = json.loads(COMMITTED.read_text())
    drawn = drawn_widths(ROOT / "xschem" / "negative_sensor_core.sch")
    for name, leg in study["legs_um"].items():
        assert drawn[name] == leg, f"{name} is drawn at {drawn[name]}, the trim study gives {leg}"
    for name in ("M4", "M5") + trim.LEGS:
        assert drawn[name]["w"] / drawn[name]["nf"] == pytest.approx(study["finger_um"])
    assert [drawn[leg]["nf"] for leg in trim.LEGS] == [study["fingers"]["unit"] * 2 ** bit for bit in range(3)]


# WRITTEN RESULTS
def trim_outputs(tmp_path):
    result = json.loads(COMMITTED.read_text())
    sizing = {"generated": "test", "device": {}, "trim": {"r0": result["r0"]}}
    out, sizing_out = tmp_path / "trim", tmp_path / "sizing" / "sizing.json"
    return out, sizing_out, result, sizing, result["generated"]


def test_results_are_written_together(tmp_path):
    out, sizing_out, result, sizing, stamp = trim_outputs(tmp_path)
    written = trim.write_results(out, sizing_out, result, sizing, stamp)
    assert written == [out / "trim.json", out / "trim-study.md", sizing_out]
    assert json.loads((out / "trim.json").read_text()) == result
    assert (out / "trim-study.md").read_text() == trim.report(result, stamp)
    assert json.loads(sizing_out.read_text()) == sizing


def test_failed_rename_leaves_the_study_and_sizing_as_they_were(tmp_path, monkeypatch):
    out, sizing_out, result, sizing, stamp = trim_outputs(tmp_path)
    targets = [out / "trim.json", out / "trim-study.md", sizing_out]
    for target in targets:
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(f"old {target.name}\n")

    real, calls = trim.os.replace, []

    def replace(source, target):
        calls.append(target)
        if len(calls) == 2:
            raise OSError("disk full")
        return real(source, target)

    monkeypatch.setattr("allpin.outputs.os.replace", replace)
    with pytest.raises(OSError, match="disk full"):
        trim.write_results(out, sizing_out, result, sizing, stamp)
    assert [target.read_text() for target in targets] == [f"old {target.name}\n" for target in targets]
    assert sorted(path.name for path in out.iterdir()) == ["trim-study.md", "trim.json"]
    assert [path.name for path in sizing_out.parent.iterdir()] == ["sizing.json"]


# UNTRIMMED NETLIST
def test_untrimmed_netlist_carries_the_series_resistance_and_the_segments():
    devices = json.loads((ROOT / "design" / "negative_sensor" / "sizing.json").read_text())["device"]
    series = {"sky130_fd_pr__diode_pw2nd_05v5": ("rs_db", "rcn/100+rcp/200"),
              "sky130_fd_pr__diode_pd2nw_05v5": ("rs_da", "rcp/100")}
    netlist = trim.untrimmed_netlist(devices, 7.3, series)
    assert ".param rs_db = {rcn/100+rcp/200}" in netlist and ".param rs_da = {rcp/100}" in netlist
    diode = next(line for line in netlist.splitlines() if line.startswith("XDB "))
    area = devices["DB"]["nf"] * devices["DB"]["w"] * devices["DB"]["l"]
    assert diode.endswith(f"rs_int={{rs_db*{area:g}}}")
    segments = [line.split() for line in netlist.splitlines() if "res_high_po" in line]
    assert len(segments) == devices["RD"]["nf"]
    assert segments[0][1] == "X" and segments[-1][2] == "D"
    assert all(words[3] == "VSS" and words[-1] == f"l={devices['RD']['l']:g}" for words in segments)


def test_untrimmed_netlist_without_a_diodes_resistance_fails():
    devices = json.loads((ROOT / "design" / "negative_sensor" / "sizing.json").read_text())["device"]
    with pytest.raises(trim.TrimError, match="no series resistance"):
        trim.untrimmed_netlist(devices, 7.3, {"sky130_fd_pr__diode_pw2nd_05v5": ("rs_db", "1")})
