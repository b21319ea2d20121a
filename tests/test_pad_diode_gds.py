import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "layout" / "diode_metal.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
PAD_DIODES = ROOT / "build" / "pad_diodes" / "pad_diodes.gds"
TOP = ROOT / "build" / "gds" / "negative_sensor.gds"


def measure(gds, out):
    result = subprocess.run([PYTHON, str(SCRIPT), str(gds), "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(out.read_text())["diodes"]


def straps(diode):
    return [item for item in diode["metal"] if item["kind"] != "bus"]


def bus_widths(diode):
    return [(item["net"], item["width_um"]) for item in diode["metal"] if item["kind"] == "bus"]


# Needs make layout first; without its GDS the test fails.
def test_pad_diodes_alone_count_as_in_the_top_cell(tmp_path):
    missing = [str(path.relative_to(ROOT)) for path in (PAD_DIODES, TOP) if not path.is_file()]
    if missing:
        pytest.fail(f"{' and '.join(missing)} missing, run make layout first")
    alone = measure(PAD_DIODES, tmp_path / "alone.json")
    whole = measure(TOP, tmp_path / "top.json")
    for name in ("DB", "DA"):
        assert alone[name]["nets"] == whole[name]["nets"], name
        assert straps(alone[name]) == straps(whole[name]), name
        # The top cell's buses also run under the core, so only their widths must agree.
        assert bus_widths(alone[name]) == bus_widths(whole[name]), name


def test_trimmed_sizes_leave_the_pad_diodes_up_to_date(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "layout.mk", tmp_path / "layout")
    sources = ["design/negative_sensor/sizing.toml", "pyproject.toml", "build/.setup", "allpin/size.py",
               "allpin/sizes.py", "allpin/topology.py", "layout/devices.tcl", "layout/place.py",
               "layout/pad_diodes.py", "layout/diode_metal.py"]
    built = ["build/pad_diodes/devices/sizes.tcl", "build/pad_diodes/devices/.stamp",
             "build/pad_diodes/pad_diodes.gds", "build/pad_diodes/metal.json"]
    past = time.time() - 100
    for order, name in enumerate(sources + built):
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
        stamp = past + 10 * max(0, order - len(sources) + 1)
        os.utime(path, (stamp, stamp))

    def remade(*flags):
        """What make would run for the cut counts, empty when they are up to date."""
        command = [*flags, "build/pad_diodes/metal.json"]
        if subprocess.run(["make", "-q", *command], cwd=tmp_path, capture_output=True).returncode == 0:
            return ""
        return subprocess.run(["make", "-n", *command], cwd=tmp_path, capture_output=True, text=True).stdout

    assert remade() == ""
    assert remade("-W", "build/sizing/sizing.json") == ""
    (tmp_path / "build/sizing").mkdir()
    (tmp_path / "build/sizing/sizing.json").write_text("{}\n")
    assert remade() == ""
    assert "allpin.sizes" in remade("-W", "design/negative_sensor/sizing.toml")
