import json
import statistics

import pytest

from allpin import spread, tlp, topology
from measure import ROOT

EXTRACTED = ROOT / "build" / "extracted" / "negative_sensor.spice"
NOMINAL = tlp.read_curve(ROOT / "tests" / "cases" / "tlp" / "nominal.csv")     # 20 uA per A, 0.5 A to 5 A
MODELS = {name: device["model"] for name, device in
          json.loads((ROOT / "design" / "negative_sensor" / "sizing.json").read_text())["device"].items()}
LIMITS = ROOT / "signoff" / "negative_sensor.limits.toml"


def lines_of(groups):
    return [f"X{index} a b c d sky130_fd_pr__nfet_01v8 w=1 l=1" for index in range(len(groups))]


# GROUPS
def test_every_core_device_is_in_one_group():
    named = [device for devices in spread.GROUPS.values() for device in devices]
    assert sorted(named) == sorted(topology.CORE_TERMINALS)


def test_every_extracted_device_falls_in_a_group():
    found = spread.groups_of(EXTRACTED.read_text(), MODELS)
    assert set(found.values()) == set(spread.GROUPS)
    # five high_po segments of RD, each its own line
    resistors = [index for index, name, nets, model, _ in spread.kit_lines(EXTRACTED.read_text()) if "res_" in model]
    assert len(resistors) == 5 and {found[index] for index in resistors} == {"m1_rd"}


@pytest.mark.parametrize("line, device", [
    ("X1 xcore_y xcore_c VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1", ["M3"]),
    ("X1 VDDIO xcore_c VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=8 l=7", ["M6"]),
    # drain and source in either order
    ("X1 PAD VSS xcore_d xcore_pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1", ["M1"]),
    ("X1 xcore_d VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1", ["M1"]),
    # an unlabelled source of a trim leg fits every leg
    ("X1 SENSE xcore_y a_1_2# VSS sky130_fd_pr__nfet_01v8 w=0.68 l=1", ["ML0", "ML1", "ML2"]),
])
def test_extracted_line_finds_its_device(line, device):
    [(_, _, nets, model, _)] = spread.kit_lines(line)
    assert spread.schematic_device(nets, model, MODELS) == device


def test_line_that_no_device_explains_fails():
    with pytest.raises(spread.SpreadError, match="no core device"):
        spread.groups_of("X1 xcore_y TRIM0 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1\n", MODELS)


def test_netlist_without_devices_fails():
    with pytest.raises(spread.SpreadError, match="no kit device"):
        spread.groups_of("* nothing\nR1 a b 1k\n", MODELS)


# WRAPPED NETLIST
def test_every_device_is_wrapped_and_only_the_loud_keep_mismatch():
    netlist = "\n".join(lines_of("ab")) + "\n"
    text = spread.grouped_netlist(netlist, {0: "stack", 1: "mirror"}, {"mirror"})
    assert "X0 a b c d allpin_quiet_nfet_01v8 w=1 l=1" in text
    assert "X1 a b c d allpin_loud_nfet_01v8 w=1 l=1" in text
    quiet = text[text.index(".subckt allpin_quiet_nfet_01v8"):]
    loud = text[text.index(".subckt allpin_loud_nfet_01v8"):text.index(".subckt allpin_quiet_nfet_01v8")]
    assert ".param mismatch_factor=0" in quiet.split(".ends")[0] and "mismatch_factor" not in loud
    assert "xkit d g s b sky130_fd_pr__nfet_01v8 l={l} w={w}" in quiet


def test_lines_of_one_model_with_other_parameters_fail():
    netlist = "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.2\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    with pytest.raises(spread.SpreadError, match="line 2: sky130_fd_pr__nfet_01v8 with parameters other"):
        spread.grouped_netlist(netlist, {0: "m3", 1: "m3"}, set())


def test_resistor_between_nets_of_no_segment_fails():
    with pytest.raises(spread.SpreadError, match="no core device"):
        spread.groups_of("X1 PAD SENSE VSS sky130_fd_pr__res_high_po_0p35 l=8\n", MODELS)
    assert spread.groups_of("X1 xcore_x a_1_2# VSS sky130_fd_pr__res_high_po_0p35 l=8\n", MODELS) == {0: "m1_rd"}


def test_device_with_an_unreadable_parameter_fails():
    with pytest.raises(spread.SpreadError, match="cannot read its parameters"):
        spread.grouped_netlist("X0 a b c d sky130_fd_pr__nfet_01v8 w= l=1\n", {0: "m3"}, set())


# FIGURES
def results(readouts, trim_codes=None, nominal=3, split=None):
    """Study results whose whole cell reads readouts[seed], with each group taking split[group] of every
    shift from the readout without mismatch (the mirror all of it by default)."""
    off = 20.0
    split = split or {"mirror": 1.0}
    found = [{"case": spread.NONE, "seed": 1, "readout_ua": off}]
    for seed, readout in readouts.items():
        found.append({"case": spread.ALL, "seed": seed, "readout_ua": readout})
        for group in spread.GROUPS:
            found.append({"case": group, "seed": seed, "readout_ua": off + split.get(group, 0.0) * (readout - off)})
        low = [readout] * 8
        code = (trim_codes or {}).get(seed, nominal)
        high = [100.0 + abs(each - code) for each in range(8)]
        low[code] = 20.0
        low[nominal] = readout
        found.append({"case": spread.TRIM, "seed": seed, "high_ua": high, "low_ua": low})
    return found


def test_summary_of_a_known_spread():
    # N gives 20 uA per A, so a readout of 17 uA reads 0.85 A, an error of -0.15 A
    readouts = {1: 17.0, 2: 21.0, 3: 19.0, 4: 23.0, 5: 15.0}
    split = {"mirror": 0.75, "stack": 0.25}
    figures = spread.summary(results(readouts, {1: 5, 2: 5, 3: 5, 4: 5, 5: 5}, split=split), NOMINAL, readouts, 3, 0.3)
    errors = [value / 20.0 - 1.0 for value in readouts.values()]
    mean, width = statistics.fmean(errors), 3 * statistics.stdev(errors)
    whole = figures["cases"]["signoff"]
    assert mean == pytest.approx(-0.05) and whole["mean_error_a"] == pytest.approx(mean)
    assert whole["three_sigma_a"] == pytest.approx(width)
    assert whole["upper_a"] == pytest.approx(mean + width) and whole["bound_a"] == pytest.approx(-mean + width)
    assert figures["cases"]["trim"]["three_sigma_a"] == 0.0
    assert set(figures["codes"].values()) == {5}
    shares = figures["shares"]
    # own variances 0.75^2 and 0.25^2 of the whole, over their sum
    assert shares["mirror"]["variance"] == pytest.approx(0.9) and shares["stack"]["variance"] == pytest.approx(0.1)
    assert shares["mirror"]["covariance"] == pytest.approx(0.75) and shares["stack"]["covariance"] == pytest.approx(0.25)
    assert shares["hold"]["covariance"] == 0.0
    assert shares["mirror"]["factor"] == pytest.approx(0.3 / (0.75 * width))
    assert figures["residue_ua"] == pytest.approx(0.0, abs=1e-12)


def test_groups_that_do_not_add_up_fail():
    # every group moving with the whole cell, as where switching the mismatch off had no effect
    readouts = {1: 17.0, 2: 21.0, 3: 19.0}
    split = dict.fromkeys(spread.GROUPS, 1.0)
    with pytest.raises(spread.SpreadError, match="did not act by group"):
        spread.summary(results(readouts, split=split), NOMINAL, readouts, 3, 0.3)


def test_largest_share_in_either_order():
    for first, second in ((0.2, 0.5), (0.5, 0.2)):
        shares = {"stack": {"variance": first}, "m3": {"variance": second}}
        assert spread.largest(shares) == ("stack" if first > second else "m3")


def test_factor_just_past_the_limit():
    table = {group: {"sigma_ua": 1.0, "three_sigma_a": 0.1} for group in spread.GROUPS}
    table["m3"]["three_sigma_a"] = 0.3001
    shift = [[1.0, -1.0, 0.5]] * len(spread.GROUPS)
    shares = spread.shares(table, dict(zip(spread.GROUPS, shift)), [6.0, -6.0, 3.0], 0.3)
    assert shares["m3"]["factor"] == pytest.approx(0.3 / 0.3001) and shares["m3"]["factor"] < 1
    assert shares["stack"]["factor"] == 1.0


def test_sample_that_differs_from_signoffs_fails():
    readouts = {1: 18.0, 2: 22.0}
    with pytest.raises(spread.SpreadError, match="sample 2: the study reads 22 uA at code 3 where signoff printed 22.1"):
        spread.summary(results(readouts), NOMINAL, {1: 18.0, 2: 22.1}, 3, 0.3)


def test_case_without_all_samples_fails():
    readouts = {1: 18.0, 2: 22.0}
    found = [result for result in results(readouts) if not (result["case"] == "hold" and result["seed"] == 2)]
    with pytest.raises(spread.SpreadError, match="case hold lacks samples"):
        spread.summary(found, NOMINAL, readouts, 3, 0.3)


def test_one_sample_has_no_spread():
    with pytest.raises(spread.SpreadError, match="two samples"):
        spread.three_sigma([0.1])


def test_limit_comes_from_the_row(tmp_path):
    assert spread.row_limit(LIMITS) == 0.3
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "mismatch_spread"\nmax = "low"\n')
    with pytest.raises(spread.SpreadError, match="no max"):
        spread.row_limit(garbled)
    with pytest.raises(spread.SpreadError, match="cannot read"):
        spread.row_limit(tmp_path / "none.toml")


def test_sample_folders_with_their_seeds(tmp_path):
    for seed in (2, 1):
        folder = tmp_path / f"tt_sample_{seed}"
        folder.mkdir()
        (folder / "run.sp").write_text(f"* run\n.option seed={seed} reltol=3e-3\n")
    assert list(spread.samples(tmp_path)) == [1, 2]
    (tmp_path / "tt_sample_2" / "run.sp").write_text("* run without a seed\n")
    with pytest.raises(spread.SpreadError, match="0 seed options"):
        spread.samples(tmp_path)


def test_no_sample_folders_fail(tmp_path):
    with pytest.raises(spread.SpreadError, match="no sample folders"):
        spread.samples(tmp_path)


def test_trim_control_reads_every_code_at_both_currents():
    from allpin import benches, size
    stimulus = benches.read_stimulus(ROOT / "design" / "negative_sensor" / "benches.toml")
    sizing_input = size.read_input(ROOT / "design" / "negative_sensor" / "sizing.toml")
    text = spread.trim_control(stimulus, sizing_input, 1130.2e-9)
    assert text.count("\nrun\n") == 16
    # code 1 is TRIM0 high, code 4 TRIM2 and code 6 TRIM1 and TRIM2
    for current, code, pins in ((5.0, 1, ("1.8", "0", "0")), (1.0, 4, ("0", "0", "1.8")), (5.0, 6, ("0", "1.8", "1.8"))):
        before = text[:text.index(f"wrdata {spread.pass_file(current, code)}")].splitlines()
        assert before[-6:] == [f"alter vtrim{bit} = {pin}" for bit, pin in enumerate(pins)] + [
            f"alter @ipad[pulse] = [ 0 {current:g} 100n 200p 200p 29.8n 10u ]", "run", "let sense = -i(vsense)"]


def test_trim_pass_missing_or_without_its_column_fails(tmp_path):
    for current in (5.0, 1.0):
        for code in range(8):
            (tmp_path / spread.pass_file(current, code)).write_text(
                "time sense\n0 2e-5\n1e-6 2e-5\n1.14e-6 2e-5\n")
    passes = spread.trim_passes(tmp_path, 1130.2e-9)
    assert passes[5.0] == [pytest.approx(20.0)] * 8
    (tmp_path / spread.pass_file(1.0, 7)).write_text("time other\n0 2e-5\n1e-6 2e-5\n1.14e-6 2e-5\n")
    with pytest.raises(spread.SpreadError, match="no column sense"):
        spread.trim_passes(tmp_path, 1130.2e-9)
    (tmp_path / spread.pass_file(1.0, 7)).unlink()
    with pytest.raises(spread.SpreadError, match="cannot read"):
        spread.trim_passes(tmp_path, 1130.2e-9)


def test_signoffs_readout_missing_or_garbled_fails(tmp_path):
    (tmp_path / "post.log").write_text("readout_1a_ua = 66.9959\nestimate_1a_a = 0.08\n")
    assert spread.signoff_readout(tmp_path) == 66.9959
    (tmp_path / "post.log").write_text("readout_1a_ua = sixty\n")
    with pytest.raises(spread.SpreadError, match="is not a number"):
        spread.signoff_readout(tmp_path)
    (tmp_path / "post.log").write_text("estimate_1a_a = 0.08\n")
    with pytest.raises(spread.SpreadError, match="no readout_1a_ua"):
        spread.signoff_readout(tmp_path)
    (tmp_path / "post.log").unlink()
    with pytest.raises(spread.SpreadError, match="cannot read"):
        spread.signoff_readout(tmp_path)
