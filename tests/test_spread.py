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


def test_device_with_an_unreadable_parameter_fails():
    with pytest.raises(spread.SpreadError, match="cannot read its parameters"):
        spread.grouped_netlist("X0 a b c d sky130_fd_pr__nfet_01v8 w= l=1\n", {0: "m3"}, set())


# FIGURES
def results(readouts, trim_codes=None, nominal=3):
    """Study results whose whole cell reads readouts[seed] and whose groups split each shift evenly."""
    off = 20.0
    found = [{"case": spread.NONE, "seed": 1, "readout_ua": off}]
    for seed, readout in readouts.items():
        found.append({"case": spread.ALL, "seed": seed, "readout_ua": readout})
        for group in spread.GROUPS:
            share = 1.0 if group == "mirror" else 0.0
            found.append({"case": group, "seed": seed, "readout_ua": off + share * (readout - off)})
        low = [readout] * 8
        code = (trim_codes or {}).get(seed, nominal)
        high = [100.0 + abs(each - code) for each in range(8)]
        low[code] = 20.0
        low[nominal] = readout
        found.append({"case": spread.TRIM, "seed": seed, "high_ua": high, "low_ua": low})
    return found


def test_summary_of_a_known_spread():
    readouts = {1: 18.0, 2: 22.0, 3: 20.0, 4: 24.0, 5: 16.0}
    figures = spread.summary(results(readouts, {1: 5, 2: 5, 3: 5, 4: 5, 5: 5}), NOMINAL, readouts, 3, 0.3)
    errors = [value / 20.0 - 1.0 for value in readouts.values()]
    assert figures["cases"]["signoff"]["three_sigma_a"] == pytest.approx(3 * statistics.stdev(errors))
    assert figures["cases"]["signoff"]["signoff_a"] == pytest.approx(3 * statistics.stdev(errors), abs=1e-12)
    assert figures["cases"]["trim"]["three_sigma_a"] == 0.0
    assert set(figures["codes"].values()) == {5}
    mirror = figures["shares"]["mirror"]
    assert mirror["variance"] == pytest.approx(1.0) and mirror["covariance"] == pytest.approx(1.0)
    assert mirror["factor"] == pytest.approx(0.3 / (3 * statistics.stdev(errors)))
    assert figures["residue_ua"] == pytest.approx(0.0, abs=1e-12)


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
    # code 5 is TRIM0 and TRIM2 high
    before = text[:text.index(f"wrdata {spread.pass_file(5.0, 5)}")].splitlines()
    assert before[-6:] == ["alter vtrim0 = 1.8", "alter vtrim1 = 0", "alter vtrim2 = 1.8",
                           "alter @ipad[pulse] = [ 0 5 100n 200p 200p 29.8n 10u ]", "run", "let sense = -i(vsense)"]
