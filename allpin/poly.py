import os
import re
from pathlib import Path

COMBINED = "sky130A/libs.tech/combined"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
CORNER_PARAMETER = r"(?m)^\.param\s+{name}\s*=\s*\{{\s*" + NUMBER + r"\s*\+\s*corner_factor\s*\*\s*" + NUMBER + r"\s*\}}"
PLAIN_PARAMETER = r"(?m)^\.param\s+{name}\s*=\s*" + NUMBER + r"\s*$"

# The kit's resistor setting and FET process files that set the poly's sheet, head and width
SETTINGS = {"typical": "nom", "nom": "nom", "low": "low", "high": "high"}
PROCESSES = ("tt", "ss", "ff")


class PolyError(Exception):
    pass


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise PolyError(f"{path}: cannot read ({error.strerror})") from None


def _corner_value(text, name, source):
    found = re.search(CORNER_PARAMETER.format(name=re.escape(name)), text)
    if not found:
        raise PolyError(f"{source}: no corner parameter {name}")
    # signoff's runs set corner_factor = 1
    return float(found.group(1)) + float(found.group(2))


def _plain_value(text, name, source):
    found = re.search(PLAIN_PARAMETER.format(name=re.escape(name)), text)
    if not found:
        raise PolyError(f"{source}: no parameter {name}")
    return float(found.group(1))


class HighPo:
    """The kit's sky130_fd_pr__res_high_po as ngspice evaluates it: one head and the body with its
    temperature terms, at a resistor setting, a FET process (its poly width bias) and a temperature."""

    # Constants of the subcircuit's weff, leff and head expressions
    BODY_DW = -0.001
    CROWDING = 0.0672
    CROWDING_WIDTH = 0.69
    LENGTH_ADDER = 0.247
    HEAD_WIDTH_ADDER = 0.1558
    TNOM = 30.0

    def __init__(self, pdk_root=None):
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / COMBINED / "continuous"
        models = root / "models_resistors.spice"
        text = _read(models)
        block = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_high_po\s.*?^\.ends", text)
        if not block:
            raise PolyError(f"{models}: no subcircuit sky130_fd_pr__res_high_po")
        head = re.search(r"rhead_ps\s*=\s*" + NUMBER, block.group(0))
        if not head:
            raise PolyError(f"{models}: no rhead_ps in sky130_fd_pr__res_high_po")
        self.head_sheet = float(head.group(1))
        self.tc1 = _plain_value(text, "tc1sky130_fd_pr__res_generic_pobody", models)
        self.tc2 = _plain_value(text, "tc2sky130_fd_pr__res_generic_pobody", models)
        self.sheet, self.head_factor, self.polycd = {}, {}, {}
        for setting in set(SETTINGS.values()):
            path = root / f"parameters_res_{setting}.spice"
            self.sheet[setting] = _corner_value(_read(path), "sw_sky130_fd_pr__res_high_po_rs", path)
            self.head_factor[setting] = _corner_value(_read(path), "sw_poly_head_res", path)
        for process in PROCESSES:
            path = root / f"parameters_fet_{process}.spice"
            self.polycd[process] = _corner_value(_read(path), "sw_polycd", path)

    def width_effective(self, width, process):
        polycd = self.polycd[process]
        # as the kit writes it: the width bias in um from sw_polycd times 2e6, and twice sw_polycd again
        return (width + self.BODY_DW + polycd * 2e6 - self.CROWDING * max(self.CROWDING_WIDTH - width, 0)
                + 2 * polycd)

    def body_factor(self, temperature):
        delta = temperature - self.TNOM
        return 1 + self.tc1 * delta + self.tc2 * delta ** 2

    def resistance(self, length, width=0.35, process="tt", setting="typical", temperature=27.0):
        """One resistor of the drawn length and width, in ohm."""
        if setting not in SETTINGS:
            raise PolyError(f"no resistor setting {setting!r}")
        if process not in self.polycd:
            raise PolyError(f"no process {process!r}")
        files = SETTINGS[setting]
        weff = self.width_effective(width, process)
        head = self.head_sheet * self.head_factor[files] / (weff + self.HEAD_WIDTH_ADDER)
        body = self.sheet[files] * (length + self.LENGTH_ADDER) / weff * self.body_factor(temperature)
        return head + body


# The least drain resistor: the low setting, the widest poly and -40 C
LEAST = ("ss", "low", -40.0)
