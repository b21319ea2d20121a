from pathlib import Path

from allpin import calibrate

ROOT = Path(__file__).parents[1]
CELL = """* cell
.subckt negative_sensor PAD VDDIO VSS SENSE RESET_N TRIM0 TRIM1 TRIM2
X1 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=4140{rs}
.ends
"""


def run(tmp_path, rs):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL.format(rs=rs))
    return calibrate.main(["--netlist", str(netlist), "--sizing", str(ROOT / "design/negative_sensor/sizing.json"),
                           "--out", str(tmp_path / "out" / "calibration.csv")])


def test_a_netlist_without_the_series_resistance_is_refused(tmp_path, capsys):
    assert run(tmp_path, "") == 1
    assert "carry no series resistance" in capsys.readouterr().err
    assert not (tmp_path / "out" / "calibration.csv").exists()


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert calibrate.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path / "c.csv")]) == 1
    assert "cannot read the inputs" in capsys.readouterr().err


def test_the_deck_takes_signoffs_options(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text('[spice]\noptions = "reltol=3e-3 method=gear"\n')
    text = calibrate.deck("* tlp\nvx x 0 1\n.end\n", "/pdk", calibrate.signoff_options(config))
    assert text.splitlines()[3] == ".option reltol=3e-3 method=gear"
    assert calibrate.deck("* tlp\n.end\n", "/pdk", "").count(".option") == 0


def test_garbled_options_fail(tmp_path):
    config = tmp_path / "signoff.toml"
    config.write_text("[spice]\noptions = 3\n")
    try:
        calibrate.signoff_options(config)
    except calibrate.CalibrateError as error:
        assert "not a string" in str(error)
    else:
        raise AssertionError("a number as options was taken")
