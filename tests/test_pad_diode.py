import os
import re
import subprocess
from pathlib import Path

CASE = Path(__file__).parent / "cases" / "pad_diode" / "pad_diode.sp"


def figures(tmp_path):
    deck = CASE.read_text().replace("/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (tmp_path / "pad_diode.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pad_diode.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    assert set(found) >= {"source_kit", "diode_kit", "source_zero", "diode_zero"}, result.stdout
    return {name: float(value) for name, value in found.items()}


def test_kit_series_resistance_breaks_kcl_and_rs_int_zero_mends_it(tmp_path):
    values = figures(tmp_path)

    # 0.5 V forward on a 2025 um2 diode is about 0.18 uA, the same for both
    assert 1e-7 < values["diode_kit"] < 1e-6
    assert abs(values["diode_zero"] / values["diode_kit"] - 1) < 1e-3

    # The kit's rs_int leaves the source current far from the diode's own
    assert abs(values["source_kit"] - values["diode_kit"]) > 100 * values["diode_kit"]

    # rs_int = 0, as the kit's ESD wrappers give it, keeps KCL
    assert abs(values["source_zero"] / values["diode_zero"] - 1) < 1e-3
