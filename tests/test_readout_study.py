import importlib.util
import math
import sys
from pathlib import Path

import pytest

from allpin.signal import SignalError

FOLDER = Path(__file__).parents[1] / "design" / "negative_sensor" / "architecture"
sys.path.insert(0, str(FOLDER))


def load(name):
    spec = importlib.util.spec_from_file_location(name, FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


netlists, readout, readout_table, stress = (load(name) for name in ("netlists", "readout", "readout_table", "stress"))

BUILT = """* built test cell
.subckt negative_sensor PAD VDDIO VSS SENSE RESET_N TRIM0 TRIM1 TRIM2
.param rs_db = {rcn/17820+rcp/6388}
.param rs_da = {rcp/17820+rcn/6388}
X1 xcore_d VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X2 xcore_x a_1# VSS sky130_fd_pr__res_high_po_0p35 l=8.21
X3 a_1# xcore_d VSS sky130_fd_pr__res_high_po_0p35 l=8.21
X4 VDDIO kk kk VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X5 xcore_x xcore_x kk kk sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X6 xcore_x xcore_x xcore_c xcore_x sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X7 VDDIO xcore_c VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=8 l=7
X8 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=92 area=45 rs_int={rs_db*2025}
.ends negative_sensor
"""


# NETLIST EDITS
def test_drain_device_sits_between_x_and_the_top_of_the_resistor():
    lines = netlists.edited(BUILT, "probe").splitlines()
    assert [line for line in lines if line.startswith("XMC")] == [
        "XMC0 xcore_x VSS xcore_t xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=1"]
    segments = [line for line in lines if "res_high_po" in line]
    assert segments == ["X2 xcore_t a_1# VSS sky130_fd_pr__res_high_po_0p35 l=1.6",
                        "X3 a_1# xcore_d VSS sky130_fd_pr__res_high_po_0p35 l=1.6"]


def test_edit_keeps_the_series_resistance_expressions():
    text = netlists.edited(BUILT, "probe")
    assert ".param rs_db = {rcn/17820+rcp/6388}" in text


def test_drain_device_without_a_segment_at_x_fails():
    with pytest.raises(netlists.NetlistError, match="touch X"):
        netlists.edited(BUILT.replace("X2 xcore_x a_1#", "X2 a_2# a_1#"), "probe")


def test_drain_device_without_the_resistor_fails():
    with pytest.raises(netlists.NetlistError, match="R_D"):
        netlists.edited(BUILT.replace("res_high_po", "res_xhigh_po"), "probe")


def test_junction_replaces_the_pmos_d1():
    lines = netlists.edited(BUILT, "x_j").splitlines()
    assert "XD1 xcore_c xcore_x sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8 rs_int=0" in lines
    assert not any(line.startswith("X6 ") for line in lines)


def test_narrow_stack_keeps_its_halves_on_their_nets():
    lines = netlists.edited(BUILT, "x_st2").splitlines()
    assert sum(1 for line in lines if line.startswith("XM2A") and " kk kk VDDIO VDDIO " in line) == 2
    assert sum(1 for line in lines if line.startswith("XM2B") and " xcore_x xcore_x kk kk " in line) == 2


@pytest.mark.parametrize("name", list(netlists.ON_BUILT))
def test_no_readout_candidate_repeats_a_device_by_multiplier(name):
    for line in netlists.edited(BUILT, name).splitlines():
        assert not any(word.startswith(("m=", "mult=")) for word in line.split()[1:])


def test_stress_adds_mc_only_where_it_is_drawn(monkeypatch):
    monkeypatch.setattr(stress, "DEVICES", dict(stress.DEVICES))
    stress.add_extra("built")
    assert "MC" not in stress.DEVICES
    stress.add_extra("probe")
    assert stress.DEVICES["MC"][1:] == ("xcore_x", "VSS", "xcore_t", "xcore_pw")


# DECK
def test_each_station_is_read_one_microsecond_after_its_own_pulse():
    deck = readout.signal_deck(3.3, 3)
    assert "meas tran r_s1 find i(vsense_s1) at=1130.2n" in deck
    assert "meas tran r_w10_5 find i(vsense_w10_5) at=1110.2n" in deck
    assert "meas tran r_w100_1 find i(vsense_w100_1) at=1200.2n" in deck
    assert "meas tran r_second_1 find i(vsense_second_1) at=2430.2n" in deck


def test_supply_stations_take_their_own_rail():
    deck = readout.signal_deck(3.3, 3)
    assert "vddio_v30_1 vddio_v30_1 0 3" in deck and "vddio_v36_5 vddio_v36_5 0 3.6" in deck
    assert "vreset_v36_1 reset_v36_1 0 pwl(0 0 49n 0 50n 3.6)" in deck
    assert "vddio_s1 vddio_s1 0 {vdd}" in deck


def test_hmm_like_event_peaks_at_5a_within_0p7ns():
    deck = readout.signal_deck(3.3, 3)
    assert "ipad_hmm pad_hmm 0 pwl(0 0 100n 0 100.7n 5 102n 1.5 130n 1.5 130.2n 0)" in deck


# TABLE
NOMINAL = {amps: 10.0 + 20.0 * amps for amps in readout.AMPS}


def post(folder, readouts, levels=None, extra=None, options=readout.OPTIONS):
    folder.mkdir(parents=True)
    lines = []
    for name in readout.STATIONS:
        lines += [f"readout_{name}_ua = {readouts.get(name, 50.0):.9g}",
                  f"level_{name}_v = {(levels or {}).get(name, 1.2):.9g}", f"x_{name}_v = 0.8"]
    lines += [f"{name} = {value}" for name, value in (extra or {}).items()]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* deck\n.option seed=1 {options}\n")


def curve_stations(gain=1.0, offset=0.0):
    return {f"s{amps:g}".replace(".", "p"): gain * value + offset for amps, value in NOMINAL.items()}


def test_point_figures_by_hand(tmp_path):
    root = tmp_path / "runs"
    post(root / "cand" / "nominal" / "signal_tt", curve_stations(), {"s1": 1.20, "s5": 1.86})
    # ss reads twice N plus 7 uA; its 1 A pulse at 3.6 V reads 5.02 uA of N high
    stations = curve_stations(2.0, 7.0)
    stations.update(v36_1=2.0 * (NOMINAL[1.0] + 5.02) + 7.0, v30_1=2.0 * NOMINAL[1.0] + 7.0,
                    v30_5=2.0 * NOMINAL[5.0] + 7.0, v36_5=2.0 * NOMINAL[5.0] + 7.0,
                    w10_5=2.0 * (NOMINAL[5.0] - 10.0) + 7.0, w100_5=2.0 * NOMINAL[5.0] + 7.0,
                    w10_1=2.0 * NOMINAL[1.0] + 7.0, w100_1=2.0 * (NOMINAL[1.0] + 1.0) + 7.0)
    post(root / "cand" / "nominal" / "signal_ss", stations, {"s1": 1.20, "s5": 1.86})
    figures = readout_table.Candidate(root, "cand").point("nominal", "ss")
    assert figures["cal_error_a"] == pytest.approx(0.0, abs=1e-9)
    assert figures["v36_1"] == pytest.approx(1.251)
    assert figures["supply_error_a"] == pytest.approx(0.251)
    assert figures["w10_5"] == pytest.approx(4.5)
    assert figures["w100_1"] == pytest.approx(1.05)
    assert figures["width_error_pct"] == pytest.approx(10.0)
    assert figures["signal_mv_per_a"] == pytest.approx(165.0)
    assert figures["untrimmed_1a_a"] == pytest.approx(2.85)  # 2 * 30 + 7 = 67 uA, N^-1(67 uA)


def test_run_that_was_not_run_fails(tmp_path):
    with pytest.raises(SignalError, match="not run"):
        readout_table.Candidate(tmp_path, "cand").point("nominal", "tt")


def test_voided_run_is_listed(tmp_path):
    post(tmp_path / "cand" / "nominal" / "signal_tt", curve_stations())
    folder = tmp_path / "cand" / "nominal" / "signal_ss"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Timestep too small\n")
    candidate = readout_table.Candidate(tmp_path, "cand")
    assert candidate.point("nominal", "ss") is None and candidate.voids == ["signal ss nominal"]


def test_run_with_other_options_is_listed(tmp_path):
    post(tmp_path / "cand" / "nominal" / "signal_tt", curve_stations())
    post(tmp_path / "cand" / "nominal" / "signal_ss", curve_stations(), options="reltol=2e-3 method=gear")
    candidate = readout_table.Candidate(tmp_path, "cand")
    candidate.point("nominal", "ss")
    assert candidate.loose == ["signal ss nominal (reltol=2e-3 method=gear)"]


def test_run_without_its_options_line_fails(tmp_path):
    folder = tmp_path / "cand" / "nominal" / "signal_tt"
    post(folder, curve_stations())
    (folder / "run.sp").write_text("* deck\n")
    with pytest.raises(SignalError, match="options"):
        readout_table.Candidate(tmp_path, "cand").point("nominal", "tt")


def test_missing_station_fails(tmp_path):
    folder = tmp_path / "cand" / "nominal" / "signal_tt"
    post(folder, curve_stations())
    text = (folder / "post.log").read_text().replace("readout_v30_1_ua", "readout_v31_1_ua")
    (folder / "post.log").write_text(text)
    with pytest.raises(SignalError, match="readout_v30_1_ua"):
        readout_table.Candidate(tmp_path, "cand").point("nominal", "tt")


def test_mismatch_spread_through_the_candidates_own_curve(tmp_path):
    post(tmp_path / "cand" / "signoff" / "signal_tt", curve_stations())
    # readouts of 1 A +- 0.1 A through 20 uA/A
    for index, readout_ua in enumerate((28.0, 30.0, 32.0), start=1):
        folder = tmp_path / "cand" / "mismatch" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"readout_1a_ua = {readout_ua}\n")
    spread = readout_table.Candidate(tmp_path, "cand").mismatch()
    assert spread["mean_a"] == pytest.approx(0.0, abs=1e-12)
    assert spread["three_sigma_a"] == pytest.approx(0.3)
    assert spread["local_three_sigma_a"] == pytest.approx(0.3)
    assert spread["clamped"] == 0


def test_mismatch_sample_without_a_readout_fails(tmp_path):
    post(tmp_path / "cand" / "signoff" / "signal_tt", curve_stations())
    folder = tmp_path / "cand" / "mismatch" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("readout_1a_ua = none\n")
    with pytest.raises(SignalError):
        readout_table.Candidate(tmp_path, "cand").mismatch()


def write_tail(folder, currents, drops):
    folder.mkdir(parents=True)
    lines = []
    for amps in readout.TAIL_AMPS:
        for moment in readout.TAIL_TIMES:
            lines += [f"id1_t{amps:g}_{moment} = {currents[moment]}", f"drop_t{amps:g}_{moment} = {drops[moment]}",
                      f"x_t{amps:g}_{moment} = 1.0", f"level_t{amps:g}_{moment} = 1.5"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text(f"* deck\n.option seed=1 {readout.OPTIONS}\n")


def test_emission_coefficient_of_the_tail_by_hand(tmp_path):
    thermal = 8.617333e-5 * 300.15  # tt runs at 27 C
    currents = {5: 20.0, 10: 8.0, 20: 4.0, 30: 2.0, 50: 1.0, 100: 0.5}
    drops = {moment: 0.9 for moment in readout.TAIL_TIMES}
    drops[10] = 0.7
    drops[30] = drops[10] - 3.0 * thermal * math.log(4.0)  # n of 3 from 10 to 30 ns
    drops[100] = drops[30] - 1.5 * thermal * math.log(4.0)  # n of 1.5 from 30 to 100 ns
    write_tail(tmp_path / "cand" / "nominal" / "tail_tt", currents, drops)
    rows = readout_table.tail(readout_table.Candidate(tmp_path, "cand"), "tt")
    assert rows[0]["n"] == pytest.approx([3.0, 1.5])


def test_tail_whose_current_does_not_fall_fails(tmp_path):
    currents = {5: 20.0, 10: 8.0, 20: 4.0, 30: 8.0, 50: 1.0, 100: 0.5}
    write_tail(tmp_path / "cand" / "nominal" / "tail_tt", currents, {moment: 0.8 for moment in readout.TAIL_TIMES})
    with pytest.raises(SignalError, match="does not fall"):
        readout_table.tail(readout_table.Candidate(tmp_path, "cand"), "tt")


def test_present_cell_against_the_review_by_its_farthest_end(tmp_path):
    post(tmp_path / "built" / "signoff" / "signal_tt", curve_stations())
    for point in readout.ROWS:
        if point != "tt":
            post(tmp_path / "built" / "signoff" / f"signal_{point}", curve_stations())
    for index, readout_ua in enumerate((28.0, 30.0, 32.0), start=1):
        folder = tmp_path / "built" / "mismatch" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"readout_1a_ua = {readout_ua}\n")
    table, distances = readout_table.review_check(readout_table.Candidate(tmp_path, "built"))
    # every station reads 50 uA, which is 2.0 A through N, so 1 A at 3.0 V sits 1.5 A from the review's 0.50 A
    assert distances["1 A at 3.0 V"] == pytest.approx(1.5)
    assert distances["1 A at 3.6 V"] == pytest.approx(max(abs(2.0 - 2.4), abs(2.0 - 3.8)))
    assert distances["mismatch 3-sigma at 1 A"] == pytest.approx(1.74 - 0.3)


def test_review_check_without_mismatch_samples_fails(tmp_path):
    for point in readout.ROWS:
        post(tmp_path / "built" / "signoff" / f"signal_{point}", curve_stations())
    with pytest.raises(SignalError, match="mismatch"):
        readout_table.review_check(readout_table.Candidate(tmp_path, "built"))


def test_mismatch_sample_without_signoffs_spiceinit_fails(tmp_path):
    source = tmp_path / "sim" / "spec" / "mismatch" / "tt_sample_1"
    source.mkdir(parents=True)
    (source / "run.sp").write_text("* deck\n")
    (source / "cells.spice").write_text(BUILT)
    message = readout.mismatch_one(tmp_path / "out", source, "built")
    assert message.endswith("is missing")
