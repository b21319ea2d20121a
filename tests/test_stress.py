import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

FOLDER = Path(__file__).parents[1] / "design" / "negative_sensor" / "architecture"
sys.path.insert(0, str(FOLDER))


def load(name):
    spec = importlib.util.spec_from_file_location(f"architecture_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stress, idle = load("stress"), load("idle")

EXTRACTED = """* test cell
.subckt negative_sensor PAD VDDIO VSS SENSE RESET_N TRIM0 TRIM1 TRIM2
.param rs_db = {rcn/17820+rcp/6388}
.param rs_da = {rcp/17820+rcn/6388}
X1 xcore_x VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X2 PAD VSS xcore_x xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X3 xcore_pw VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X4 xcore_pw PAD VSS xcore_pw sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=3 l=0.5
X8 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=92 area=45 rs_int={rs_db*2025}
.ends negative_sensor
"""
RS = {"diodes": {name: {"corners": {"tt": {"nominal_ohm": 0.1, "top_ohm": 0.5}}} for name in ("diode_b", "diode_a")}}
NODES = ["v(pad)", "v(reset)", "v(vddio)", "v(xdut.rst)", "v(xdut.xcore_d)", "v(xdut.xcore_pw)", "v(xdut.xcore_x)"]


def waves(**columns):
    """Three time points at 3.3 V rest, with the given node voltages in place."""
    rest = {"v(pad)": 0.0, "v(reset)": 3.3, "v(vddio)": 3.3, "v(xdut.rst)": 0.0, "v(xdut.xcore_d)": 3.0,
            "v(xdut.xcore_pw)": 0.0, "v(xdut.xcore_x)": 3.0}
    result = {"time": [0.0, 1e-9, 2e-9]}
    for node, value in rest.items():
        result[node] = list(columns.get(node, [value] * 3))
    return result


def write_waves(path, rows, names=("time", *NODES)):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# GATE VOLTAGES
def test_reset_gate_by_hand():
    # MR's gate is RST and its source PW: |(-0.2) - (-3.5)| = 3.3 and |3.6 - (-0.9)| = 4.5
    figures = stress.gate_stress(waves(**{"v(xdut.rst)": [-0.2, 3.6, 0.0], "v(xdut.xcore_pw)": [-3.5, -0.9, 0.0]}))
    assert figures["MR"]["vgs"] == pytest.approx(4.5)
    assert figures["MR"]["vgd"] == pytest.approx(3.6)


def test_gate_at_vss_reads_minus_the_pad():
    figures = stress.gate_stress(waves(**{"v(pad)": [0.0, 5.7, -4.3]}))
    assert figures["M1"]["vgs"] == pytest.approx(5.7)
    assert figures["MB1"]["vgs"] == pytest.approx(5.7)


@pytest.mark.parametrize("drain", [[4.4, -4.5, 0.0], [0.0, -4.5, 4.4]])
def test_largest_magnitude_in_either_order(drain):
    assert stress.gate_stress(waves(**{"v(xdut.xcore_d)": drain}))["M1"]["vgd"] == pytest.approx(4.5)


def test_built_cell_reads_its_own_reset_net():
    columns = waves(**{"v(xdut.rst)": [0.0, 4.2, 0.0]})
    columns["v(xdut.xcore_rst)"] = columns.pop("v(xdut.rst)")
    assert stress.gate_stress(columns, stress.BUILT)["MR"]["vgs"] == pytest.approx(4.2)


# PICKING
@pytest.mark.parametrize("cases", [[("a", 4.9), ("b", 5.1)], [("b", 5.1), ("a", 4.9)]])
def test_worst_in_both_orders(cases):
    assert stress.worst(cases, "MR vgs") == ("b", 5.1)


@pytest.mark.parametrize("cases", [[("a", 0.23), ("b", 0.51)], [("b", 0.51), ("a", 0.23)]])
def test_least_in_both_orders(cases):
    assert stress.least(cases, "x_min_v") == ("a", 0.23)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_missing_figure_fails_the_pick(value):
    with pytest.raises(stress.StressError):
        stress.worst([("a", 4.0), ("b", value)], "MR vgs")


def test_just_past_the_rating():
    rows = [("MR", "VGS", 5.0, "a"), ("MRC", "VGS", 5.01, "b")]
    assert stress.past_rating(rows) == ["MRC VGS 5.01 V (b)"]


def test_summary_names_the_case():
    results = [("a", {"devices": {name: {"vgs": 3.0, "vgd": 3.0} for name in stress.DEVICES}, "x_min_v": 0.5}),
               ("b", {"devices": {name: {"vgs": 3.0, "vgd": 3.0} for name in stress.DEVICES}, "x_min_v": 0.2})]
    results[1][1]["devices"]["MRP"]["vgd"] = 4.1
    rows, x_least = stress.summary(results)
    assert ("MRP", "VGD", 4.1, "b") in rows
    assert x_least == ("b", 0.2)


# WAVE FILES
def test_wave_file_is_read(tmp_path):
    path = write_waves(tmp_path / "w.txt", [[0, 0, 3.3, 3.3, 0, 3, 0, 3], [1e-9, -1, 3.3, 3.3, 0, 3, -1, 2]])
    assert stress.read_waves(path, NODES)["v(pad)"] == [0.0, -1.0]


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_waves(tmp_path / "absent.txt", NODES)


def test_missing_column_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", [[0, 0], [1e-9, -1]], names=("time", "v(pad)"))
    with pytest.raises(stress.StressError, match="lacks"):
        stress.read_waves(path, NODES)


@pytest.mark.parametrize("garbled", ["abc", "nan", "inf"])
def test_garbled_value_fails(tmp_path, garbled):
    path = write_waves(tmp_path / "w.txt", [[0, 0, 3.3, 3.3, 0, 3, 0, 3], [1e-9, garbled, 3.3, 3.3, 0, 3, -1, 2]])
    with pytest.raises(stress.StressError):
        stress.read_waves(path, NODES)


def test_short_row_fails(tmp_path):
    path = write_waves(tmp_path / "w.txt", [[0, 0, 3.3, 3.3, 0, 3, 0, 3], [1e-9, -1, 3.3]])
    with pytest.raises(stress.StressError):
        stress.read_waves(path, NODES)


def test_run_that_stops_early_fails(tmp_path):
    rows = [[0, 0, 3.3, 3.3, 0, 3, 0, 3], [1e-9, -1, 3.3, 3.3, 0, 3, -1, 2], [150e-9, -1, 3.3, 3.3, 0, 3, -1, 2]]
    write_waves(tmp_path / "stress_waves.txt", rows, names=("time", *stress.probes({})))
    with pytest.raises(stress.StressError, match="ends at"):
        stress.figures_of(tmp_path, "negative", "", {})


# NETLIST
def test_candidate_holds_every_device():
    cells = stress.netlists.write(EXTRACTED, "drain_hp_reset", 0.1, 0.1)
    stress.find_devices(cells, {})


def test_missing_device_fails():
    cells = stress.netlists.write(EXTRACTED, "drain_hp_reset", 0.1, 0.1).replace("XMRC rst VSS", "XMRC rst PAD")
    with pytest.raises(stress.StressError, match="MRC"):
        stress.find_devices(cells, {})


# VOIDED RUNS
@pytest.mark.parametrize("log, code", [("doAnalyses: TRAN:  Timestep too small; time = 1e-07", 0), ("", 1)])
def test_voided_run_fails(tmp_path, monkeypatch, log, code):
    (tmp_path / "spinit").write_text("* spinit\n")
    monkeypatch.setattr(stress.study, "PDK", tmp_path)
    monkeypatch.setattr(subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess(arguments, code, log, ""))
    with pytest.raises(stress.StressError, match="voids"):
        stress.run_case(tmp_path, EXTRACTED, RS, "drain_hp_reset", "negative", "tt", 3.3, "top", "reltol=2e-3")


def test_voided_idle_run_fails(tmp_path, monkeypatch):
    (tmp_path / "spinit").write_text("* spinit\n")
    monkeypatch.setattr(idle.study, "PDK", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess(
        arguments, 0, "Error: measure  sense  :  out of interval\nreadout_ua = 70.0\n", ""))
    with pytest.raises(idle.IdleError, match="voids"):
        idle.run_case(tmp_path, EXTRACTED, RS, "drain_hp_reset", "idle_1", "tt", "reltol=2e-3")


# RESET AND STANDBY
@pytest.mark.parametrize("last, settles", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_reset_just_past_the_tolerance(last, settles):
    times = [0.0, 20e-9, 40e-9, 49e-9, 60e-9]
    figures = stress.reset_figures(times, [0.3, 0.05, 0.02, last, -0.07])
    assert figures["passes"] is settles
    assert figures["pw_after_v"] == -0.07


def test_reset_settles_from_the_last_entry():
    times = [0.0, 10e-9, 20e-9, 30e-9, 49e-9]
    assert stress.reset_figures(times, [0.3, 0.005, 0.02, 0.004, 0.001])["settle_s"] == 30e-9


def test_reset_run_that_ends_early_fails():
    with pytest.raises(stress.StressError):
        stress.reset_figures([0.0, 20e-9], [0.3, 0.0])


@pytest.mark.parametrize("current, passes", [(1.999, True), (2.001, False)])
def test_standby_just_past_the_limit(current, passes):
    log = f"idd_ua = 2.0e-01\nidd_ua = {current}\n"
    assert stress.standby_figures(log)["passes"] is passes


@pytest.mark.parametrize("log", ["idd_ua = 2.0e-01\n", "idd_ua = 2.0e-01\nidd_ua = abc\n",
                                 "idd_ua = 2.0e-01\nidd_ua = nan\n", ""])
def test_missing_or_garbled_standby_fails(log):
    with pytest.raises(stress.StressError):
        stress.standby_figures(log)


# LONG IDLE
def test_idle_figures_are_read():
    log = "sense = -6.7e-05\nreadout_ua = 67.668\npw_before_v = 0.176936\nc_before_v = 2.62\n"
    assert idle.read_figures(log) == {"readout_ua": 67.668, "pw_before_v": 0.176936, "c_before_v": 2.62}


@pytest.mark.parametrize("log", ["readout_ua = 67.6\npw_before_v = 0.17\n",
                                 "readout_ua = 67.6\npw_before_v = $&well\nc_before_v = 2.6\n",
                                 "readout_ua = 67.6\nreadout_ua = 67.7\npw_before_v = 0.17\nc_before_v = 2.6\n",
                                 "readout_ua = nan\npw_before_v = 0.17\nc_before_v = 2.6\n"])
def test_missing_or_garbled_idle_figure_fails(log):
    with pytest.raises(idle.IdleError):
        idle.read_figures(log)


@pytest.mark.parametrize("idle_ua, amps", [(70.0, 0.5), (66.0, -0.5)])
def test_difference_by_hand(idle_ua, amps):
    # 68 uA at 1 A and 70 uA at 1.5 A: 4 uA/A
    assert idle.difference_amps(idle_ua, 68.0, 70.0) == (pytest.approx(amps), pytest.approx(4.0))


@pytest.mark.parametrize("high", [68.0, 67.0])
def test_flat_or_falling_reset_curve_fails(high):
    with pytest.raises(idle.IdleError):
        idle.difference_amps(70.0, 68.0, high)


def test_table_lists_a_point_without_slope():
    good = {"idle_1": {"readout_ua": 70.0, "pw_before_v": 0.2, "c_before_v": 2.6},
            "reset_1": {"readout_ua": 68.0, "pw_before_v": -0.07, "c_before_v": 3.3},
            "reset_1p5": {"readout_ua": 70.0, "pw_before_v": -0.07, "c_before_v": 3.3}}
    good["idle_1_c_held"] = {"readout_ua": 68.2, "pw_before_v": 0.2, "c_before_v": 3.3}
    flat = {**good, "reset_1p5": good["reset_1"]}
    text, failures = idle.table({"tt": good, "ss": flat})
    assert "| tt |" in text and "+0.500" in text and "68.20, +0.050" in text
    assert failures and failures[0].startswith("ss")


def event_figures(vgs, vgd, x):
    return {"x_min_v": x, "devices": {name: {"vgs": vgs, "vgd": vgd} for name in stress.DEVICES}}


@pytest.mark.parametrize("order", [1, -1])
def test_grouped_table_takes_the_worst_corner_in_either_order(order):
    results = [("positive, tt, 3.3 V, top", event_figures(4.1, 4.9, 0.8)),
               ("positive, ss, 3.3 V, top", event_figures(5.2, 1.0, 0.3)),
               ("negative, ss, 3.3 V, top", event_figures(1.0, 1.0, 0.1))][::order]
    rows = {line.split("|")[1].strip(): line for line in stress.grouped_table(results).splitlines()[2:]}
    assert "| 5.20 (ss) |" in rows["positive"] and rows["positive"].endswith("| 0.300 (ss) |")
    assert rows["negative"].endswith("| 0.100 (ss) |")


def test_grouped_table_of_a_garbled_case_fails():
    with pytest.raises(ValueError):
        stress.grouped_table([("positive, tt, 3.3 V", event_figures(1.0, 1.0, 1.0))])
