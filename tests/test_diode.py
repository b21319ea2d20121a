import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from allpin import diode

ROOT = Path(__file__).parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def direct_drop(folder, area, perimeter, current):
    folder.mkdir()
    shutil.copy(Path(PDK_ROOT) / "sky130A/libs.tech/combined/spinit", folder / ".spiceinit")
    (folder / "op.sp").write_text(
        f"op\n.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
        f"ipad PAD 0 {current}\nxdb 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area={area} perim={perimeter}\n"
        ".control\nop\nlet drop = -v(PAD)\necho \"drop = $&drop\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    return float(re.search(r"drop = (\S+)", result.stdout).group(1))


def test_sweep_at_1a_against_an_operating_point(tmp_path):
    area, perimeter = diode.geometry(ROOT / "design/negative_sensor/sizing.toml")
    assert (area, perimeter) == (2025.0, 4140.0)
    corner, voltages = diode.sweep(("tt", "tt", 27, area, perimeter, str(tmp_path), PDK_ROOT))
    from_sweep = voltages[diode.CURRENTS.index(1.0)]
    direct = direct_drop(tmp_path / "op", 2025, 4140, 1.0)
    assert from_sweep == pytest.approx(direct, abs=0.005)
    assert 0.7 < from_sweep < 1.1


def test_magic_units_make_a_near_short(tmp_path):
    # The area as Magic writes it, 1e12 per um2, leaves almost no drop at 1 A
    assert direct_drop(tmp_path / "magic", 2.025e15, 1.8e8, 1.0) < 0.1


def test_deck_gives_um2_and_um():
    text = diode.deck(2025.0, 180.0, "tt", 27, "/opt/pdk")
    assert "area=2025 perim=180" in text


def test_missing_input_fails(tmp_path):
    with pytest.raises(diode.DiodeError, match="cannot read"):
        diode.geometry(tmp_path / "sizes.toml")


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("kit = [\n")
    with pytest.raises(diode.DiodeError, match="cannot parse"):
        diode.geometry(path)
