import json
import re
import subprocess
from pathlib import Path

import pytest

from allpin import drain, size
from allpin.devices import DiodeCurve, Kit
from allpin.poly import HighPo, PolyError

ROOT = Path(__file__).parents[1]
TABLES = ROOT / "build" / "tables"
COMBINED = Path("/opt/pdk/sky130A/libs.tech/combined")
CORNERS = {"tt": ("tt", 27.0), "ss": ("ss", 27.0), "ff": ("ff", 27.0), "tt_cold": ("tt", -40.0),
           "tt_hot": ("tt", 125.0), "ff_hot": ("ff", 125.0)}
M1, LOAD = (60.0, 1.0), (16.0, 0.5)


# OPERATING POINT WITH A DRAIN RESISTOR
class Constant:
    def __init__(self, current=None, vsg=None):
        self.value, self.vsg = current, vsg

    def current(self, length, width, vds, vgs):
        return self.value

    def vgs_for(self, current, length, width, vds=None):
        return self.vsg


class Switch:
    """An M1 that carries whatever its drain resistor lets through once it has 0.1 V across it."""

    def current(self, length, width, vds, vgs):
        return 1.0 if vds > 0.1 else 0.0


def test_operating_point_by_hand():
    x, current, _, clamped = drain.operating_point(Constant(current=1e-4), Constant(vsg=1.2), 1.6, 3.3,
                                                   (4, 1), (64, 0.5))
    assert x == pytest.approx(0.9, abs=1e-6) and current == 1e-4 and not clamped


def test_operating_point_below_the_table_is_clamped():
    x, _, _, clamped = drain.operating_point(Constant(current=1e-4), Constant(vsg=3.0), 1.6, 3.3, (4, 1), (64, 0.5))
    assert clamped and x == pytest.approx(0.1 - 1.6)


def test_drain_resistor_sets_the_current_of_a_switch():
    # (X + V_B - 0.1 V) / R_D = (0.8 + 1.6 - 0.1) / 25.6 kohm
    current, vds = drain.drain_current(Switch(), 1.6, 0.8, (60, 1), 25.6e3)
    assert current == pytest.approx(2.3 / 25.6e3, rel=1e-6)
    assert vds == pytest.approx(0.1, abs=1e-6)


def test_without_a_drain_resistor_m1_alone_sets_the_current():
    assert drain.drain_current(Constant(current=3e-4), 1.6, 0.8, (60, 1), 0.0) == pytest.approx((3e-4, 2.4))


# THE KIT'S HIGH_PO AGAINST NGSPICE
def ngspice_ohm(tmp_path, length, includes, temperature):
    deck = "\n".join(["* high_po", *includes, f".temp {temperature}", "v1 a 0 1",
                      f"xr a 0 0 sky130_fd_pr__res_high_po_0p35 l={length}", ".op", ".control", "run",
                      "let ohm = -1/i(v1)", "print ohm", ".endc", ".end", ""])
    (tmp_path / "r.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, capture_output=True, text=True)
    return float(next(line for line in result.stdout.splitlines() if line.startswith("ohm")).split("=")[1])


def explicit(process, setting):
    """The model files of a process and a resistor setting, as signoff's corners include them."""
    rescap = {"nom": "typical"}.get(setting, setting)
    return [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
            f".include {COMBINED}/continuous/parameters_res_{setting}.spice",
            f".include {COMBINED}/continuous/parameters_cap_{setting}.spice",
            *[f".include {COMBINED}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
            f".include {COMBINED}/corners/{process}.spice",
            f".include {COMBINED}/rescap/res_{rescap}__cap_{rescap}.spice"]


@pytest.mark.parametrize("process, setting, name, temperature", [
    ("tt", "typical", "nom", 27.0), ("tt", "typical", "nom", -40.0), ("tt", "typical", "nom", 125.0),
    ("ss", "low", "low", -40.0), ("ff", "high", "high", 125.0)])
def test_high_po_against_ngspice(tmp_path, process, setting, name, temperature):
    poly = HighPo()
    expected = ngspice_ohm(tmp_path, 9.43, explicit(process, name), temperature)
    assert poly.resistance(9.43, 0.35, process, setting, temperature) == pytest.approx(expected, rel=2e-3)


def test_high_po_temperature_terms_are_the_kits():
    text = (COMBINED / "continuous" / "models_resistors.spice").read_text()
    tc1 = float(re.search(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text).group(1))
    tc2 = float(re.search(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*(\S+)", text).group(1))
    poly = HighPo()
    assert poly.body_factor(125.0) == pytest.approx(1 + tc1 * 95 + tc2 * 95 ** 2)
    # Magic's technology file gives high_po 317 ohm a square (second source of the sheet)
    squares = (9.43 + 0.247) / poly.width_effective(0.35, "tt")
    assert 0.9 * 317 * squares < poly.resistance(9.43) < 1.2 * 317 * squares + 800


def test_high_po_without_its_model_fails(tmp_path):
    with pytest.raises(PolyError, match="cannot read"):
        HighPo(tmp_path)


def test_high_po_unknown_setting_fails():
    with pytest.raises(PolyError, match="no resistor setting"):
        HighPo().resistance(9.43, 0.35, "tt", "nokit")


# SIZING OF THE DRAIN RESISTOR
@pytest.fixture(scope="module")
def sized():
    kit = Kit(TABLES, ["nfet_g5v0d10v5", "pfet_g5v0d10v5"], {name: temp for name, (_, temp) in CORNERS.items()})
    diode = DiodeCurve(TABLES / "diode_b.csv")
    band = size.read_band(ROOT / "build" / "pad_diodes" / "rs.json")

    def v_b(corner, point, amps):
        return diode.drop(corner, amps) + amps * band[corner][point]
    return kit, v_b


def holds(kit, v_b, total, target=0.2):
    poly = HighPo()
    for corner, (process, temperature) in CORNERS.items():
        least = poly.resistance(total, 0.35, process, "low", temperature)
        nmos, pmos = kit("nfet_g5v0d10v5", corner), kit("pfet_g5v0d10v5", corner)
        if drain.operating_point(nmos, pmos, v_b(corner, "top", 5.0), 3.0, M1, LOAD, least)[0] < target:
            return False
        vds = drain.operating_point(nmos, pmos, v_b(corner, "low", 1.0), 3.3, M1, LOAD, least)[2]
        if not drain.in_triode(nmos, M1, v_b(corner, "low", 1.0), vds):
            return False
    return True


def test_drain_sizing_is_the_least_that_holds(sized):
    kit, v_b = sized
    segments, length = drain.size_drain(HighPo(), kit, CORNERS, v_b, 3.0, 3.3, M1, LOAD, 0.2, 10.0)
    assert length <= 10.0
    assert holds(kit, v_b, segments * length)
    assert not holds(kit, v_b, segments * length - 0.05)


def test_drain_sizing_does_not_depend_on_the_corners_order(sized):
    kit, v_b = sized
    reversed_corners = dict(reversed(list(CORNERS.items())))
    assert (drain.size_drain(HighPo(), kit, CORNERS, v_b, 3.0, 3.3, M1, LOAD, 0.2, 10.0)
            == drain.size_drain(HighPo(), kit, reversed_corners, v_b, 3.0, 3.3, M1, LOAD, 0.2, 10.0))


def test_higher_headroom_asks_for_more_resistor(sized):
    kit, v_b = sized
    low = drain.size_drain(HighPo(), kit, CORNERS, v_b, 3.0, 3.3, M1, LOAD, 0.2, 10.0)
    high = drain.size_drain(HighPo(), kit, CORNERS, v_b, 3.0, 3.3, M1, LOAD, 0.3, 10.0)
    assert high[0] * high[1] > low[0] * low[1]


def test_unreachable_headroom_fails(sized):
    kit, v_b = sized
    with pytest.raises(drain.DrainError, match="no drain resistor"):
        drain.size_drain(HighPo(), kit, CORNERS, v_b, 3.0, 3.3, M1, LOAD, 3.0, 10.0)


def test_knee_falls_with_a_larger_resistor(sized):
    kit, v_b = sized
    nmos, pmos = kit("nfet_g5v0d10v5", "tt_hot"), kit("pfet_g5v0d10v5", "tt_hot")
    knees = [drain.knee(nmos, pmos, lambda amps: v_b("tt_hot", "low", amps), 3.3, M1, LOAD, ohm, 5.0)
             for ohm in (25e3, 45e3)]
    assert knees[1] < knees[0]


# BAND OF DIODE B
def test_band_missing_or_garbled_fails(tmp_path):
    with pytest.raises(size.SizingError, match="cannot read"):
        size.read_band(tmp_path / "rs.json")
    (tmp_path / "rs.json").write_text(json.dumps({"diodes": {"diode_b": {"corners": {"tt": {"low_ohm": 0.1}}}}}))
    with pytest.raises(size.SizingError, match="no band"):
        size.read_band(tmp_path / "rs.json")


# GATE DRIVE OF MR
class Square:
    """A square-law device: k·W·(VGS - 0.7)² above threshold, whatever VDS."""

    def __init__(self, k):
        self.k = k

    def current(self, length, width, vds, vgs):
        return self.k * width * max(vgs - 0.7, 0.0) ** 2


def reset_sizing(pull_up_k):
    data = size.read_input(ROOT / "design" / "negative_sensor" / "sizing.toml")
    devices = {"nfet_g5v0d10v5": Square(1e-4), "pfet_g5v0d10v5": Square(pull_up_k)}
    return size.Sizing(data, lambda model, corner: devices[model], None, {"tt": 27.0, "ss": 27.0})


def test_clamp_is_the_least_width_that_sinks_the_pull_up():
    # onset 5.0 - 3.6 = 1.4 V: the clamp gives 1e-4·W·0.49 against six times the pull-up's k·0.42·(3.6 - 0.7)²;
    # above the least width the widths go in 0.5 um steps from 1 um
    pull_up = 1e-4 * 0.42 * 0.49 * 1.01 / (6 * 0.42 * 2.9 ** 2)
    widths, _ = size.size_reset(reset_sizing(pull_up), 4.4)
    assert widths["MRC"] == (1.0, 1)
    widths, _ = size.size_reset(reset_sizing(pull_up / 1.02), 4.4)
    assert widths["MRC"] == (0.42, 1)


def test_pull_down_holds_the_clamp_at_the_largest_drop():
    widths, figures = size.size_reset(reset_sizing(1e-7), 4.4)
    # MRN at 3.0 V against MRC (0.42 um) at 3.3 V, the tables' end: W·2.3² >= 0.42·2.6², so 0.537 um
    assert widths["MRC"][0] == pytest.approx(0.42)
    assert widths["MRN"][0] == pytest.approx(1.0)
    assert figures["tt"]["mrn_hold_ua"] >= figures["tt"]["mrc_top_ua"]


def test_clamp_that_cannot_win_fails():
    with pytest.raises(size.SizingError, match="no MRC"):
        size.size_reset(reset_sizing(1.0), 4.4)
