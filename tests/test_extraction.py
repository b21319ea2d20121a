import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from allpin import extraction

ROOT = Path(__file__).parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
BUILT = ROOT / "build/extracted/negative_sensor.spice"
BAND = ROOT / "build/pad_diodes/rs.json"
DIODE_B = "sky130_fd_pr__diode_pw2nd_05v5"
DIODE_A = "sky130_fd_pr__diode_pd2nw_05v5"
RS = {DIODE_B: ("rs_db", "rcp/10+rcn/20"), DIODE_A: ("rs_da", "rcn/10+rcp/20")}

MAGIC = """* NGSPICE file created from negative_sensor.ext - technology: sky130A

.subckt negative_sensor PAD VDDIO VSS SENSE RESET_N TRIM0 TRIM1 TRIM2
X1 X VSS PAD PW sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=9.2e+07 area=4.5e+13
X4 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=9.2e+07 area=1.5e+13
X8 PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 perim=9.2e+07 area=4.5e+13
X9 w_1518_26896# C VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
C0 C w_1518_26896# 2.06317f
C104 PW VSS 8.69027f $ **FLOATING
.ends
"""


def written(text=MAGIC, rs=RS):
    return extraction.write_netlist(text, rs, "cell.gds")


# NETLIST WRITER
def test_pad_diodes_get_the_expression_times_their_whole_area():
    text, count = written()
    assert count == 3
    lines = text.splitlines()
    assert lines[0].startswith("* negative_sensor, extracted by Magic")
    assert lines[1] == ".subckt negative_sensor PAD VDDIO VSS SENSE RESET_N TRIM0 TRIM1 TRIM2"
    assert ".param rs_db = {rcp/10+rcn/20}" in lines and ".param rs_da = {rcn/10+rcp/20}" in lines
    # 45 + 15 um2 between VSS and PAD, perimeters in um
    assert "X3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=92 area=45 rs_int={rs_db*60}" in lines
    assert "X4 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=92 area=15 rs_int={rs_db*60}" in lines
    assert "X8 PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 perim=92 area=45 rs_int={rs_da*45}" in lines
    assert lines[-1] == ".ends negative_sensor"


def test_probed_nets_take_the_schematic_names():
    text, _ = written()
    assert "X1 xcore_x VSS PAD xcore_pw sky130_fd_pr__nfet_g5v0d10v5" in text
    assert "C0 xcore_c w_1518_26896# 2.06317f" in text
    assert "C104 xcore_pw VSS" in text
    # an unlabelled net keeps Magic's name, and the MOS sizes are left alone
    assert "X9 w_1518_26896# xcore_c VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=0.58" in text


# The drain resistor's segments as Magic writes them from the kit's high_po generator
SEGMENTS = """X15 D a_9418_31044# VSS sky130_fd_pr__res_high_po_0p35 l=9.43
X47 X a_9418_30712# VSS sky130_fd_pr__res_high_po_0p35 l=9.43
"""


def test_resistor_segments_keep_three_nodes_and_their_length():
    text, count = written(MAGIC.replace("C0 C", SEGMENTS + "C0 C"))
    assert count == 3
    lines = text.splitlines()
    assert "X15 xcore_d a_9418_31044# VSS sky130_fd_pr__res_high_po_0p35 l=9.43" in lines
    assert "X47 xcore_x a_9418_30712# VSS sky130_fd_pr__res_high_po_0p35 l=9.43" in lines


def test_resistor_segment_without_its_model_fails():
    garbled = SEGMENTS.replace(" sky130_fd_pr__res_high_po_0p35", "", 1)
    with pytest.raises(extraction.ExtractionError, match="line 9: cannot read 'X15 D a_9418_31044# VSS l=9.43'"):
        written(MAGIC.replace("C0 C", garbled + "C0 C"))


def test_refuses_m_and_mult():
    for extra in (" m=2", " mult=3"):
        with pytest.raises(extraction.ExtractionError, match="m or mult"):
            written(MAGIC.replace("area=1.5e+13", "area=1.5e+13" + extra))


def test_fails_on_garbled_or_missing_parts():
    cases = {
        "area=big": MAGIC.replace("area=1.5e+13", "area=big"),
        "no .ends": MAGIC.replace(".ends\n", ""),
        "ports": MAGIC.replace(" TRIM2\n", "\n", 1),
        "cannot read": MAGIC.replace("C0 C", "R0 C"),
        "continued": MAGIC.replace("ps=4.29 w=4 l=1\n", "ps=4.29\n+ w=4 l=1\n"),
        "no port and no probed net": MAGIC.replace("C0 C w_1518", "C0 K w_1518"),
        "expected both": MAGIC.replace("X8 PAD VDDIO sky130_fd_pr__diode_pd2nw_05v5 perim=9.2e+07 area=4.5e+13\n", ""),
        "one subcircuit": MAGIC.replace("negative_sensor PAD", "other PAD"),
    }
    for message, text in cases.items():
        with pytest.raises(extraction.ExtractionError, match=message):
            written(text)


def write_rs(path, expression_b="rcn/10", model_b=DIODE_B):
    path.write_text(json.dumps({"diodes": {
        "diode_b": {"model": model_b, "netlist_expression": expression_b},
        "diode_a": {"model": DIODE_A, "netlist_expression": "rcp/10"}}}))


def test_band_file_is_read_and_checked(tmp_path):
    path = tmp_path / "rs.json"
    write_rs(path)
    assert extraction.read_rs(path) == {DIODE_B: ("rs_db", "rcn/10"), DIODE_A: ("rs_da", "rcp/10")}
    write_rs(path, "rcn/10*(1+0.001*(temper-30))")
    with pytest.raises(extraction.ExtractionError, match="temper"):
        extraction.read_rs(path)
    write_rs(path, model_b=DIODE_A)
    with pytest.raises(extraction.ExtractionError, match="not sky130_fd_pr__diode_pw2nd_05v5"):
        extraction.read_rs(path)
    path.write_text("{")
    with pytest.raises(extraction.ExtractionError, match="cannot parse"):
        extraction.read_rs(path)
    path.write_text("{}")
    with pytest.raises(extraction.ExtractionError, match="no netlist expression of diode_b"):
        extraction.read_rs(path)
    with pytest.raises(extraction.ExtractionError, match="cannot read"):
        extraction.read_rs(tmp_path / "none.json")


def test_step_writes_nothing_on_failure(tmp_path, capsys):
    write_rs(tmp_path / "rs.json")
    (tmp_path / "magic.spice").write_text(MAGIC.replace(".ends\n", ""))
    arguments = ["--magic", str(tmp_path / "magic.spice"), "--rs", str(tmp_path / "rs.json"),
                 "--out", str(tmp_path / "out.spice")]
    assert extraction.main(arguments) == 1
    assert "no .ends" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
    (tmp_path / "magic.spice").write_text(MAGIC)
    assert extraction.main(arguments) == 0
    assert (tmp_path / "out.spice").read_text().count("rs_int={rs_") == 3


# ONE FINGER OF THE BUILT NETLIST
# Each resistor setting of the limits' corners, through the kit's own library
# sections that include its resistor file (tt nominal, hh high, ll low), at 27 C.
SETTINGS = {"tt": "tt", "ss": "hh", "ff": "ll"}


def finger_drop(tmp_path, section, parameter, line, rs_int):
    """V_B of one finger of diode B carrying its share of 5 A."""
    area = float(re.search(r"area=(\S+)", line).group(1))
    total = float(re.search(r"rs_int=\{rs_db\*(\S+)\}", line).group(1))
    finger = re.sub(r"rs_int=\S+", f"rs_int={rs_int}", line)
    deck = "\n".join([f"one finger of diode B, {section}",
                      f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice {section}",
                      ".temp 27", parameter, finger.replace(finger.split()[1], "0", 1).replace(" PAD ", " pad ", 1),
                      f"ipad pad 0 {5 * area / total:.9g}",
                      ".control", "set num_threads=1", "op", 'echo "v_b = $&v(pad)"', ".endc", ".end"])
    folder = tmp_path / f"{section}_{rs_int.strip('{}').split('*')[0]}"
    folder.mkdir()
    (folder / "finger.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "finger.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"(?m)^v_b = (\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    return -float(found.group(1))


def test_one_finger_adds_the_nominal_series_resistance(tmp_path):
    for path in (BUILT, BAND):
        assert path.is_file(), f"{path} is missing, run make extraction first"
    text = BUILT.read_text()
    parameter = next(line for line in text.splitlines() if line.startswith(".param rs_db"))
    line = next(line for line in text.splitlines() if DIODE_B in line)
    band = json.loads(BAND.read_text())["diodes"]["diode_b"]["corners"]
    for corner, section in SETTINGS.items():
        with_rs = finger_drop(tmp_path, section, parameter, line, "{rs_db*" + line.split("rs_db*")[1].rstrip("}") + "}")
        bare = finger_drop(tmp_path, section, parameter, line, "0")
        added = with_rs - bare
        assert added == pytest.approx(5 * band[corner]["nominal_ohm"], rel=0.01), (corner, added)
