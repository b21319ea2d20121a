import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from allpin import drain as drain_step
from allpin import tables as table_step
from allpin.drain import highest_balanced
from allpin.poly import LEAST, HighPo, PolyError
from allpin.devices import DiodeCurve, Kit, TableError
from allpin.outputs import write_together

NMOS5, PMOS5, NMOS18 = "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8"
BOLTZMANN_OVER_Q = 8.617333e-5
FINGER = {NMOS5: 4.0, PMOS5: 4.0, NMOS18: 3.0}  # widest finger, the table's width
FIXED_POINT_PASSES = 20
BISECTIONS = 40
METALS = ["met1", "met2", "met3", "met4", "met5"]
DIODES = {"diode_b": "diode_pw2nd_05v5", "diode_a": "diode_pd2nw_05v5"}

SCHEMA = {
    "pad": {"current_min_a": "positive", "current_max_a": "positive", "edge_ma_per_um": "positive",
            "metal_ma_per_um2": "positive", "plate_metal": "metal", "tap_metal": "metal"},
    "diode_b": {"finger_width_um": "positive", "finger_length_um": "positive", "fingers": "count"},
    "diode_a": {"finger_width_um": "positive", "finger_length_um": "positive", "fingers": "count"},
    "supply": {"vddio_v": "positive", "vddio_min_v": "positive", "vddio_max_v": "positive", "sense_v": "positive"},
    "pulse": {"width_ns": "positive", "rise_fast_ns": "positive", "rise_slow_ns": "positive",
              "plateau_ns": "positive", "edge_v_per_ns": "positive", "swing_v_per_ns": "positive",
              "hold_us": "positive"},
    "target": {"x_min_v": "positive", "shift_max_pct": "positive", "m3_overdrive_min_v": "positive",
               "m3_current_ua": "positive", "readout_ua": "positive", "mirror_gm_id": "positive",
               "charge_margin": "positive", "cap_parasitic_ratio": "positive", "cap_margin": "positive",
               "droop_max_pct": "positive", "well_lag_max_v": "positive", "x_min_drain_v": "positive",
               "slope_min_ua_per_a": "positive", "gate_max_v": "positive", "reset_ns": "positive",
               "clamp_ratio": "positive", "rst_hold_v": "positive"},
    "estimate": {"wiring_c_ff": "nonnegative", "pwell_c_ff": "positive"},
    "length": {"M1": NMOS5, "MB1": NMOS5, "MB2": NMOS5, "load": PMOS5, "D1": PMOS5, "M6": PMOS5, "M7": PMOS5,
               "M3": PMOS5, "mirror": NMOS18, "switch": NMOS18, "MR": NMOS5, "MRP": PMOS5, "MRN": NMOS5,
               "MRC": NMOS5},
    "choice": {"load_fingers": "counts", "mb2_max_fingers": "count", "d1_widths": "widths",
               "rd_segment_max_um": "positive"},
    "trim": {"runs": "runs", "seed": "seed", "step_max_pct": "positive", "switch_ratio": "positive"},
}

ROLES = {
    "DB": "diode B, pad protection to VSS, given by the I/O cell",
    "DA": "diode A, pad protection to VDDIO, given by the I/O cell",
    "M1": "sense NMOS, gate at VSS, source at PAD",
    "MB1": "well bias, ties PW to VSS while PAD is high",
    "MB2": "well bias, ties PW to PAD while PAD is below VSS",
    "M2A": "upper half of the stacked load of M1, VDDIO to K",
    "M2B": "lower half of the stacked load of M1, K to X, in its own well at K",
    "D1": "charging diode from C to X, diode-connected PMOS",
    "M6": "storage capacitor on C",
    "M7": "reset switch, C to VDDIO",
    "M3": "converts the stored level to a current",
    "M4": "mirror input, diode-connected",
    "M5": "mirror output to SENSE, base leg",
    "ML0": "trim leg of 1 unit", "ML1": "trim leg of 2 units", "ML2": "trim leg of 4 units",
    "MS0": "switch of the 1-unit leg", "MS1": "switch of the 2-unit leg", "MS2": "switch of the 4-unit leg",
    "RD": "drain resistor from X to M1's drain, equal segments in series",
    "MR": "ties PW to VSS while RESET_N is low",
    "MRP": "pull-up of MR's gate, weak against MRC",
    "MRN": "pull-down of MR's gate, in PW, strong against MRC",
    "MRC": "clamp of MR's gate to PW while PAD is below VSS",
}


class SizingError(Exception):
    pass


# INPUT
def read_input(path, tables_lengths=None):
    """The sizing input, checked key by key; every fault names the file and the key."""
    path = Path(path)
    lengths = tables_lengths or {model: device["lengths"] for model, device in table_step.DEVICES.items()}
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: cannot parse ({error})") from None

    if data.get("kit") != "sky130":
        raise SizingError(f"{path}: kit: unknown kit {data.get('kit')!r}, the tables are of sky130")
    for section in data:
        if section != "kit" and section not in SCHEMA:
            raise SizingError(f"{path}: {section}: unknown section")

    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{path}: {section}: missing section")
        for key in table:
            if key not in keys:
                what = "unknown device" if section == "length" else "unknown key"
                raise SizingError(f"{path}: {section}.{key}: {what}")
        for key, kind in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise SizingError(f"{path}: {name}: missing")
            value = table[key]
            if kind in lengths:
                check_number(path, name, value)
                if not any(math.isclose(value, held) for held in lengths[kind]):
                    raise SizingError(f"{path}: {name}: the tables of {kind} hold no length {value} "
                                      f"(held: {', '.join(f'{held:g}' for held in lengths[kind])})")
            elif kind in ("positive", "nonnegative"):
                check_number(path, name, value)
                if value < 0 or (kind == "positive" and value == 0):
                    raise SizingError(f"{path}: {name}: {value} must be {'above' if kind == 'positive' else 'at least'} 0")
            elif kind == "metal":
                if value not in METALS:
                    raise SizingError(f"{path}: {name}: {value!r} is not one of {', '.join(METALS)}")
            elif kind in ("counts", "widths"):
                if not isinstance(value, list) or not value:
                    raise SizingError(f"{path}: {name}: not a list")
                for item in value:
                    check_number(path, name, item)
                    if kind == "counts" and (not isinstance(item, int) or item < 1):
                        raise SizingError(f"{path}: {name}: {item} is not a whole number of fingers")
                    if kind == "widths" and item < 0.42:
                        raise SizingError(f"{path}: {name}: {item} is below the minimum width 0.42")
            elif kind == "count":
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizingError(f"{path}: {name}: {value!r} is not a whole number of fingers")
            elif kind == "runs":
                if not isinstance(value, int) or isinstance(value, bool) or not 20 <= value <= 60:
                    raise SizingError(f"{path}: {name}: {value!r} is not a whole number of runs from 20 to 60")
            elif kind == "seed":
                if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                    raise SizingError(f"{path}: {name}: {value!r} is not a whole number from 1")

    pad, supply, pulse = data["pad"], data["supply"], data["pulse"]
    if pad["current_min_a"] >= pad["current_max_a"]:
        raise SizingError(f"{path}: pad.current_min_a: {pad['current_min_a']} is not below pad.current_max_a")
    if METALS.index(pad["plate_metal"]) <= METALS.index(pad["tap_metal"]):
        raise SizingError(f"{path}: pad.plate_metal: {pad['plate_metal']} is not above pad.tap_metal")
    if supply["vddio_min_v"] > supply["vddio_v"]:
        raise SizingError(f"{path}: supply.vddio_min_v: {supply['vddio_min_v']} is above supply.vddio_v")
    if pulse["rise_slow_ns"] >= pulse["width_ns"]:
        raise SizingError(f"{path}: pulse.rise_slow_ns: {pulse['rise_slow_ns']} is not below pulse.width_ns")
    return data


def diode_geometry(data, name):
    """Fingers and finger size of a pad diode, with the area and perimeter of the whole diode in um2 and um."""
    if name not in DIODES:
        raise SizingError(f"no pad diode {name!r}, only {', '.join(DIODES)}")
    diode = data[name]
    fingers, width, length = diode["fingers"], diode["finger_width_um"], diode["finger_length_um"]
    return {"fingers": fingers, "finger_width_um": width, "finger_length_um": length,
            "area_um2": fingers * width * length, "perimeter_um": fingers * 2 * (width + length)}


def check_number(path, name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SizingError(f"{path}: {name}: {value!r} is not a number")


# ROUNDING
def drawn(model, width):
    """Drawn width and fingers: the fewest fingers up to the table's width, each in 0.5 um steps."""
    if width <= 0.42:
        return 0.42, 1
    count = math.ceil(width / FINGER[model] - 1e-9)
    finger = math.ceil(width / count / 0.5 - 1e-9) * 0.5
    return round(count * finger, 6), count


# SIZING
class Sizing:
    def __init__(self, data, kit, diode, corners):
        self.data, self.kit, self.diode = data, kit, diode
        self.corners = corners                    # name: temperature
        self.length = data["length"]

    def thermal(self, corner):
        return BOLTZMANN_OVER_Q * (self.corners[corner] + 273.15)

    # M1 and the stacked load
    def operating_point(self, corner, pad_current, vddio, m1_width, load_width):
        """M1 and the stacked load at a pad current, by bisection on X."""
        nmos, pmos = self.kit(NMOS5, corner), self.kit(PMOS5, corner)
        v_b = self.diode.drop(corner, pad_current)

        def balance(x):
            i1 = nmos.current(self.length["M1"], m1_width, x + v_b, v_b)
            vsg = pmos.vgs_for(i1, self.length["load"], load_width)
            return vddio - 2 * vsg - x, i1, vsg

        # M1's drain can fall to 0.1 V above PAD, the table's least VDS
        low, high = 0.1 - v_b, vddio
        if balance(low)[0] < 0:
            _, i1, vsg = balance(low)
            return {"v_b": v_b, "i1": i1, "vsg": vsg, "x": low, "clamped": True}
        low = highest_balanced(balance, low, high)
        _, i1, vsg = balance(low)
        return {"v_b": v_b, "i1": i1, "vsg": vsg, "x": low, "clamped": False}

    # D1 at the end of the charge
    def d1_drop(self, corner, d1_width, capacitance, time):
        """D1's drop when its current has fallen to C·n·Vt/T, and n·Vt there."""
        diode = self.kit.diodes[corner]
        slope = 2.0 * self.thermal(corner)
        for _ in range(FIXED_POINT_PASSES):
            drop, new_slope = diode.drop(capacitance * slope / time, self.length["D1"], d1_width)
            if abs(new_slope - slope) < 1e-7:
                break
            slope = new_slope
        return drop, new_slope

    def readout(self, corner, level, m3_width, m4_width, ratio):
        """M3's current and the SENSE current at a stored level."""
        pmos, nmos = self.kit(PMOS5, corner), self.kit(NMOS18, corner)
        vddio, sense = self.data["supply"]["vddio_v"], self.data["supply"]["sense_v"]
        vgs4 = 0.5
        for _ in range(FIXED_POINT_PASSES):
            i3 = pmos.current(self.length["M3"], m3_width, vddio - vgs4, level)
            new_vgs4 = nmos.vgs_for(i3, self.length["mirror"], m4_width)
            if abs(new_vgs4 - vgs4) < 1e-6:
                break
            vgs4 = new_vgs4
        drain = (nmos.current(self.length["mirror"], 1.0, sense, vgs4)
                 / nmos.current(self.length["mirror"], 1.0, vgs4, vgs4))
        vth3 = pmos.lookup("vth", self.length["M3"], vddio - vgs4, level)
        return {"i3": i3, "vgs4": vgs4, "sense": i3 * ratio * drain, "vov3": level - vth3}

    # CAPACITANCE ON C
    def gate_cap(self, model, corner, length, width, vds, vgs):
        device = self.kit(model, corner)
        return device.lookup("cgg", length, vds, vgs) * width / device.width

    def node_c(self, corner, widths, level, vgs4, vddio):
        """M6 and the rest of node C, in F. D1 and M7 count with half their gate."""
        rest = (self.gate_cap(PMOS5, corner, self.length["M3"], widths["M3"], vddio - vgs4, level)
                + 0.5 * self.gate_cap(PMOS5, corner, self.length["D1"], widths["D1"], 0.1, 0.0)
                + 0.5 * self.gate_cap(PMOS5, corner, self.length["M7"], widths["M7"], level, 0.0)
                + self.data["estimate"]["wiring_c_ff"] * 1e-15)
        capacitor = self.gate_cap(PMOS5, corner, self.length["M6"], widths["M6"], 0.1, level)
        return capacitor, rest

    # LEAKAGE ON C
    def leakage(self, corner, widths, level, x_rest, vddio):
        """Current into C during the hold: D1 off with X above C, and M7 off."""
        pmos = self.kit(PMOS5, corner)
        reverse = max(x_rest - (vddio - level), 0.1)
        d1 = pmos.current(self.length["D1"], widths["D1"], reverse, 0.0)
        m7 = pmos.current(self.length["M7"], widths["M7"], level, 0.0)
        return d1, m7

    def rest_of_x(self, corner, m1_width, load_width, vddio):
        """X with the pad at 0 V, where M1 carries only its off current."""
        nmos, pmos = self.kit(NMOS5, corner), self.kit(PMOS5, corner)
        off = nmos.current(self.length["M1"], m1_width, vddio / 2, 0.0)
        return vddio - 2 * pmos.vgs_for(off, self.length["load"], load_width)

    # STORED LEVEL
    def stored(self, corner, widths, point, time, x_rest):
        """Level at the end of the charge, and at readout after X's recovery has coupled into C."""
        vddio = self.data["supply"]["vddio_v"]
        level = 1.5
        for _ in range(FIXED_POINT_PASSES):
            capacitor, rest = self.node_c(corner, widths, level, 0.6, vddio)
            drop, n_vt = self.d1_drop(corner, widths["D1"], capacitor + rest, time)
            new_level = 2 * point["vsg"] - drop
            if abs(new_level - level) < 1e-6:
                break
            level = new_level
        coupling = self.data["estimate"]["wiring_c_ff"] * 1e-15 + 0.5 * self.gate_cap(
            PMOS5, corner, self.length["D1"], widths["D1"], 0.1, 0.0)
        kick = (x_rest - point["x"]) * coupling / (capacitor + rest)
        return {"end": level, "read": level - kick, "kick": kick, "drop": drop, "n_vt": n_vt,
                "capacitor": capacitor, "rest": rest}

    # ONE DESIGN
    def design(self, load_fingers, d1_width):
        """Widths of M1, M3 and M6 for one load and one D1, iterated unrounded and then drawn."""
        data, target = self.data, self.data["target"]
        supply, pulse = data["supply"], data["pulse"]
        vddio, top = supply["vddio_v"], data["pad"]["current_max_a"]
        plateau = pulse["plateau_ns"] * 1e-9
        fast = self.effective_time(pulse["rise_fast_ns"], 0.0, 1.0)
        load_width = load_fingers * FINGER[PMOS5]
        widths = {"M1": 40.0, "M3": 2.0, "M6": 7.0, "M7": 0.42, "D1": d1_width}
        corners = list(self.corners)

        for _ in range(FIXED_POINT_PASSES):
            before = dict(widths)
            points = {corner: self.operating_point(corner, top, vddio, widths["M1"], load_width)
                      for corner in corners}
            levels, ends = {}, {}
            for corner in corners:
                x_rest = self.rest_of_x(corner, widths["M1"], load_width, vddio)
                level = self.stored(corner, widths, points[corner], fast, x_rest)
                levels[corner], ends[corner] = level["read"], level["end"]

            # M3 for its current at tt
            per_um = self.kit(PMOS5, "tt").current(self.length["M3"], 1.0, vddio - 0.6, levels["tt"])
            widths["M3"] = max(0.42, target["m3_current_ua"] * 1e-6 / per_um)

            # C from its lower bounds
            capacitor, rest = self.node_c("tt", widths, levels["tt"], 0.6, vddio)
            x_rest = self.rest_of_x("ff_hot", widths["M1"], load_width, vddio)
            leak = sum(self.leakage("ff_hot", widths, levels["ff_hot"], x_rest, vddio))
            for_droop = leak * pulse["hold_us"] * 1e-6 / (target["droop_max_pct"] / 100 * levels["ff_hot"])
            needed = target["cap_margin"] * max(target["cap_parasitic_ratio"] * rest, for_droop)
            widths["M6"] = max(1.0, needed / (capacitor / widths["M6"]))

            # M1 charges C within the plateau at its slowest corner
            need = 0.0
            for corner in corners:
                capacitor, rest = self.node_c(corner, widths, ends[corner], 0.6, vddio)
                charge = (capacitor + rest) * ends[corner] / plateau
                need = max(need, target["charge_margin"] * charge / (points[corner]["i1"] / widths["M1"]))
            widths["M1"] = need
            if all(abs(widths[name] - before[name]) <= 1e-4 * before[name] for name in widths):
                break
        else:
            raise SizingError(f"the sizing with {load_fingers} load fingers did not settle "
                              f"in {FIXED_POINT_PASSES} passes")

        drawn_widths = {"M1": drawn(NMOS5, widths["M1"]), "M3": drawn(PMOS5, widths["M3"]),
                        "M6": (math.ceil(widths["M6"] / 0.5 - 1e-9) * 0.5, 1), "M7": (0.42, 1),
                        "D1": (d1_width, 1), "load": (load_width, load_fingers)}
        return drawn_widths

    def effective_time(self, rise_ns, swing_v, n_vt):
        """Time that D1 charges C on a pulse of the given rise, in s.

        swing_v is |dX/dI| at the peak times the peak current.
        """
        pulse = self.data["pulse"]
        rise = rise_ns * 1e-9
        share = 1.0 if swing_v <= 0 else min(1.0, n_vt / swing_v)
        return (pulse["width_ns"] * 1e-9 - rise) + 2 * rise * share

    # MIRROR
    def mirror(self, widths, level):
        """M4 at its gm/ID target at tt, and the untrimmed ratio R0 for the full-scale readout."""
        target, nmos = self.data["target"], self.kit(NMOS18, "tt")
        vddio = self.data["supply"]["vddio_v"]
        length = self.length["mirror"]
        ratios = nmos.lookup("gm_id", length, nmos.vgs, nmos.vgs)
        above = [index for index in range(1, len(ratios)) if ratios[index] <= target["mirror_gm_id"] < ratios[index - 1]]
        if not above:
            raise SizingError(f"M4 reaches no gm/ID of {target['mirror_gm_id']:g} /V at tt")
        vgs4 = float(nmos.vgs[above[0]])
        i3 = self.kit(PMOS5, "tt").current(self.length["M3"], widths["M3"][0], vddio - vgs4, level)
        m4 = drawn(NMOS18, i3 / nmos.current(length, 1.0, vgs4, vgs4))
        unit = self.readout("tt", level, widths["M3"][0], m4[0], 1.0)["sense"]
        return m4, target["readout_ua"] * 1e-6 / unit

    # PREDICTIONS
    def evaluate(self, widths, m4_width, ratio):
        data, pulse = self.data, self.data["pulse"]
        vddio, vddio_min = data["supply"]["vddio_v"], data["supply"]["vddio_min_v"]
        low, top = data["pad"]["current_min_a"], data["pad"]["current_max_a"]
        w = {name: value[0] for name, value in widths.items()}
        figures = {}
        for corner in self.corners:
            point = self.operating_point(corner, top, vddio, w["M1"], w["load"])
            lower = self.operating_point(corner, 0.95 * top, vddio, w["M1"], w["load"])
            small = self.operating_point(corner, low, vddio, w["M1"], w["load"])
            supply_low = self.operating_point(corner, top, vddio_min, w["M1"], w["load"])
            swing = (lower["x"] - point["x"]) / 0.05       # |dX/dI| times the peak current

            x_rest = self.rest_of_x(corner, w["M1"], w["load"], vddio)
            first = self.stored(corner, w, point, 30e-9, x_rest)
            fast = self.effective_time(pulse["rise_fast_ns"], swing, first["n_vt"])
            slow = self.effective_time(pulse["rise_slow_ns"], swing, first["n_vt"])
            state = self.stored(corner, w, point, fast, x_rest)
            level, n_vt, drop = state["read"], state["n_vt"], state["drop"]
            capacitor, rest = state["capacitor"], state["rest"]
            lost = n_vt * math.log(fast / slow)
            level_1a = self.stored(corner, w, small, fast, x_rest)["read"]

            full = self.readout(corner, level, w["M3"], m4_width, ratio)
            late = self.readout(corner, level - lost, w["M3"], m4_width, ratio)
            one = self.readout(corner, level_1a, w["M3"], m4_width, ratio)

            nmos, pmos = self.kit(NMOS5, corner), self.kit(PMOS5, corner)
            gm_id1 = nmos.lookup("gm_id", self.length["M1"], point["x"] + point["v_b"], point["v_b"])
            gm_id2 = pmos.lookup("gm_id", self.length["load"], point["vsg"], point["vsg"])
            series = supply_low["x"] * gm_id2 / (2 * gm_id1 * top)

            d1_leak, m7_leak = self.leakage(corner, w, level, x_rest, vddio)
            hold = pulse["hold_us"] * 1e-6
            total = capacitor + rest
            figures[corner] = {
                "v_b_5a_v": point["v_b"], "i_m1_1a_ua": small["i1"] * 1e6, "i_m1_5a_ua": point["i1"] * 1e6,
                "vsg_load_5a_v": point["vsg"], "x_5a_v": point["x"], "x_5a_low_supply_v": supply_low["x"],
                "x_1a_v": small["x"], "dx_di_mv_per_a": swing / top * 1e3,
                "d1_drop_v": drop, "n_vt_mv": n_vt * 1e3, "level_5a_v": level, "level_1a_v": level_1a,
                "lost_20n_mv": lost * 1e3, "vov3_5a_v": full["vov3"], "vov3_1a_v": one["vov3"],
                "i_m3_5a_ua": full["i3"] * 1e6, "readout_5a_ua": full["sense"] * 1e6,
                "readout_1a_ua": one["sense"] * 1e6,
                "shift_pct": 100 * abs(1 - late["sense"] / full["sense"]),
                "level_end_5a_v": state["end"], "kick_mv": state["kick"] * 1e3, "x_rest_v": x_rest,
                "rs_max_mohm": series * 1e3,
                "c_node_ff": total * 1e15, "c_rest_ff": rest * 1e15,
                "leak_c_pa": (d1_leak + m7_leak) * 1e12,
                "droop_pct": 100 * (d1_leak + m7_leak) * hold / total / level,
                "droop_half_c_pct": 100 * (d1_leak + m7_leak) * hold / (rest + capacitor / 2) / level,
                "clamped": point["clamped"] or supply_low["clamped"],
            }
        return figures

    # WELL BIAS
    def well_bias(self, pad_corners=("ss", "tt_cold")):
        """MB2 from the P-well's charge on PAD's fastest fall, MB1 from a normal swing."""
        data, target = self.data, self.data["target"]
        charge = data["estimate"]["pwell_c_ff"] * 1e-15
        edge = charge * data["pulse"]["edge_v_per_ns"] * 1e9
        swing = charge * data["pulse"]["swing_v_per_ns"] * 1e9
        lag = target["well_lag_max_v"]
        top = data["pad"]["current_max_a"]
        vddio = data["supply"]["vddio_v"]
        need2 = max(edge / self.kit(NMOS5, corner).current(self.length["MB2"], 1.0, lag,
                                                           self.diode.drop(corner, top))
                    for corner in pad_corners)
        need1 = max(swing / self.kit(NMOS5, corner).current(self.length["MB1"], 1.0, lag, vddio / 2)
                    for corner in pad_corners)
        return drawn(NMOS5, need1), drawn(NMOS5, need2), edge, swing

    def lag(self, corner, width, length, current, vgs):
        """VDS at which a bias device carries the well's charging current."""
        nmos = self.kit(NMOS5, corner)
        low, high = 0.0, float(nmos.vds[-1])
        if nmos.current(length, width, high, vgs) < current:
            return None
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if nmos.current(length, width, middle, vgs) < current:
                low = middle
            else:
                high = middle
        return high

    # CHOICES
    def choose_d1(self, load_fingers):
        """D1 candidates as (width, drop at the charging current, leakage on C in pA, droop at ff_hot in %)."""
        pulse = self.data["pulse"]
        rows = []
        for width in self.data["choice"]["d1_widths"]:
            figures = self.evaluate(self.design(load_fingers, width), 4.0, 1.0)
            slowest = min(figures, key=lambda corner: figures[corner]["i_m1_5a_ua"])
            charging = figures[slowest]["c_node_ff"] * 1e-15 * figures[slowest]["level_end_5a_v"] / (
                pulse["plateau_ns"] * 1e-9)
            drop = self.kit.diodes[slowest].drop(charging, self.length["D1"], width)[0]
            rows.append((width, drop, figures["ff_hot"]["leak_c_pa"], figures["ff_hot"]["droop_pct"]))
        return pick_d1(rows, self.data["target"]["droop_max_pct"]), rows

    def load_holds(self, figures):
        """Targets that one load misses, as text."""
        target, missed = self.data["target"], []
        for corner, figure in figures.items():
            if figure["clamped"]:
                missed.append(f"X at 5 A at {corner} lies below the swept range of M1")
            if figure["x_5a_low_supply_v"] < target["x_min_v"]:
                missed.append(f"X at 5 A at {corner} and the lowest VDDIO is "
                              f"{figure['x_5a_low_supply_v']:.3f} V, target {target['x_min_v']:g} V or more")
            if figure["shift_pct"] > target["shift_max_pct"]:
                missed.append(f"rise-time shift at {corner} is {figure['shift_pct']:.2f} %, "
                              f"target {target['shift_max_pct']:g} % or less")
            if figure["vov3_5a_v"] < target["m3_overdrive_min_v"]:
                missed.append(f"M3's overdrive at 5 A at {corner} is {figure['vov3_5a_v']:.3f} V, "
                              f"target {target['m3_overdrive_min_v']:g} V or more")
        return missed


def pick_d1(rows, droop_max):
    """The least forward drop among the candidates whose droop is within target, or None."""
    best = None
    for row in rows:
        if row[3] <= droop_max and (best is None or row[1] < best[1]):
            best = row
    return best


def pick_load(candidates):
    """The widest load that misses nothing, else the one that misses the fewest targets.

    Each candidate is (fingers, D1 row, D1 rows, missed targets); returns it and whether it holds.
    """
    holding = [candidate for candidate in candidates if not candidate[3]]
    if holding:
        return max(holding, key=lambda candidate: candidate[0]), True
    return min(candidates, key=lambda candidate: (len(candidate[3]), -candidate[0])), False


def capacitor_fits(figures, upper_ff):
    """Whether node C at every corner charges within the plateau's upper bound."""
    return all(figure["c_node_ff"] <= upper_ff for figure in figures.values())


def d2_corners(figures):
    """Corners where M3 is at or below threshold at the least pad current."""
    return [corner for corner, figure in figures.items() if figure["vov3_1a_v"] <= 0]


# THE WHOLE SIZING
def size(data, kit, diode, corners, band, settings, poly):
    sizing = Sizing(data, kit, diode, corners)
    choice, target = data["choice"], data["target"]
    notes, unmet = [], []

    # Load and D1: the widest load that holds every target, each with its best D1
    candidates = []
    for fingers in sorted(choice["load_fingers"]):
        best, rows = sizing.choose_d1(fingers)
        if best is None:
            candidates.append((fingers, None, rows, ["no D1 width keeps the droop within target"]))
            continue
        widths = sizing.design(fingers, best[0])
        candidates.append((fingers, best, rows, sizing.load_holds(sizing.evaluate(widths, 4.0, 1.0))))
    (fingers, best, rows, missed), holds = pick_load(candidates)
    if holds:
        held = ", ".join(str(candidate[0]) for candidate in candidates if not candidate[3])
        notes.append(f"load: {fingers} fingers of {FINGER[PMOS5]:g} um in each half, the widest that holds "
                     f"every target ({held} hold)")
    else:
        notes.append(f"load: no width holds every target; {fingers} fingers miss the fewest")
        unmet.extend(missed)
    if best is None:
        best = min(rows, key=lambda row: row[3])
        unmet.append(f"D1: no width keeps the droop at ff_hot within {target['droop_max_pct']:g} %")
    for width, drop, leak, droop in rows:
        mark = "chosen" if width == best[0] else "not chosen"
        notes.append(f"D1 {width:g}/{sizing.length['D1']:g} um: {drop:.3f} V at the charging current, "
                     f"{leak:.2f} pA on C and {droop:.4f} % droop at ff_hot, {mark}")
    widths = sizing.design(fingers, best[0])

    # Mirror and R0; the trim study adds the legs
    level_tt = sizing.evaluate(widths, 4.0, 1.0)["tt"]["level_5a_v"]
    m4, ratio = sizing.mirror(widths, level_tt)
    figures = sizing.evaluate(widths, m4[0], ratio)

    # Well bias
    mb1, mb2, edge, swing = sizing.well_bias()
    most = choice["mb2_max_fingers"]
    if mb2[1] > most:
        notes.append(f"MB2: {mb2[0]:g} um would hold the lag to {target['well_lag_max_v']:g} V in the model; "
                     f"stopped at {most} fingers (mb2_max_fingers)")
        mb2 = (most * FINGER[NMOS5], most)
    lags = {corner: sizing.lag(corner, mb2[0], sizing.length["MB2"], edge, figures[corner]["v_b_5a_v"])
            for corner in ("ss", "tt_cold")}
    for corner, lag in lags.items():
        if lag is None:
            unmet.append(f"P-well lag at 5 A and 200 ps at {corner}: MB2 of {mb2[0]:g} um carries less than the "
                         f"well's {edge * 1e3:.2f} mA at any VDS of the tables; the well's own junction to PAD, "
                         f"which the model leaves out, then sets the lag")
        else:
            figures[corner]["well_lag_v"] = lag
            if lag > target["well_lag_max_v"]:
                unmet.append(f"P-well lag at 5 A and 200 ps at {corner} is {lag:.3f} V, "
                             f"target {target['well_lag_max_v']:g} V or less")

    # Capacitor bounds, D2 and the other targets
    rest = max(figure["c_rest_ff"] for figure in figures.values())
    upper = min(figure["i_m1_5a_ua"] * 1e-6 * data["pulse"]["plateau_ns"] * 1e-9
                / figure["level_end_5a_v"] for figure in figures.values()) * 1e15
    capacitor = figures["tt"]["c_node_ff"] - figures["tt"]["c_rest_ff"]
    notes.append(f"C: M6 gives {capacitor:.1f} fF; lower bound {target['cap_parasitic_ratio']:g} x "
                 f"{rest:.1f} fF = {target['cap_parasitic_ratio'] * rest:.1f} fF, upper bound {upper:.1f} fF")
    if not capacitor_fits(figures, upper):
        unmet.append(f"C: {max(figure['c_node_ff'] for figure in figures.values()):.1f} fF on C cannot charge within the plateau "
                     f"(upper bound {upper:.1f} fF)")
    below = d2_corners(figures)
    if below:
        notes.append(f"D2: needed, M3 is below threshold at 1 A at {', '.join(below)}")
        unmet.append(f"D2: M3 is below threshold at 1 A at {', '.join(below)}, and the topology has no D2")
    else:
        least = min(figures, key=lambda corner: figures[corner]["vov3_1a_v"])
        notes.append(f"D2: not needed, M3's overdrive at 1 A is {figures[least]['vov3_1a_v']:.3f} V "
                     f"or more (least at {least})")
    unmet.extend(sizing.load_holds(figures))
    readout = figures["tt"]["readout_5a_ua"]
    notes.append(f"full-scale readout at tt with M5 at R0 = {ratio:.3f}: {readout:.1f} uA "
                 f"(target {target['readout_ua']:g} uA)")

    # Drain resistor, then the predictions with it and the nominal series resistance
    drain = Drain(sizing, poly, band, settings)
    segments, length = drain.size(widths)
    w = {name: value[0] for name, value in widths.items()}
    drained = drain.figures(w, m4[0], ratio, segments, length)
    for corner, values in drained.items():
        # the figures of M1 without R_D and R_s would only mislead beside the runs
        for stale in ("x_5a_low_supply_v", "rs_max_mohm", "dx_di_mv_per_a"):
            figures[corner].pop(stale, None)
        figures[corner].update(values)
    tt = drained["tt"]
    notes.append(f"RD: {segments} segments of {length:g} um of 0.35 um high_po, {tt['rd_kohm']:.1f} kohm at tt "
                 f"({min(value['rd_least_kohm'] for value in drained.values()):.1f} to "
                 f"{max(value['rd_greatest_kohm'] for value in drained.values()):.1f} kohm over the corners' "
                 f"settings), the least that holds X at {data['target']['x_min_drain_v']:g} V and the knee "
                 f"below {data['pad']['current_min_a']:g} A")
    unmet.extend(drain.misses(drained))
    top, vddio_min = data["pad"]["current_max_a"], data["supply"]["vddio_min_v"]
    for corner, crossing in LEAST_POINT.items():
        least = segments * drain.poly.resistance(length, 0.35, *LEAST)
        point = drain.point(corner, w, top, least, vddio_min, "top")
        notes.append(f"RD at its least ({crossing}, {least / 1e3:.1f} kohm): X at {top:g} A, the band's top and "
                     f"{vddio_min:g} V is {point['x']:.3f} V")

    # Reset of the well
    v_b_max = max(drain.v_b(corner, "top", top) for corner in settings)
    reset, reset_figures = size_reset(sizing, v_b_max)
    for corner, values in reset_figures.items():
        figures[corner].update(values)
    onset = data["target"]["gate_max_v"] - data["supply"]["vddio_max_v"]
    notes.append(f"MR gate drive: MRC {reset['MRC'][0]:g} um sinks {data['target']['clamp_ratio']:g} times MRP's "
                 f"current from {onset:.2f} V of diode B's drop, MRN {reset['MRN'][0]:g} um holds RST within "
                 f"{data['target']['rst_hold_v']:g} V of VSS against MRC at {v_b_max:.2f} V")

    devices = build_devices(data, sizing, widths, m4, ratio, mb1, mb2, (segments, length), reset)
    return devices, {"r0": round(ratio, 4)}, figures, notes, unmet


def build_devices(data, sizing, widths, m4, ratio, mb1, mb2, rd, reset):
    """Every device but the trim legs, with M5 at the untrimmed ratio R0."""
    length = sizing.length
    diode_b, diode_a = diode_geometry(data, "diode_b"), diode_geometry(data, "diode_a")
    m5 = mirror_leg(ratio * m4[0])
    # a diode's w and l are those of one finger
    entries = {
        "DB": (DIODES["diode_b"], diode_b["finger_width_um"], diode_b["finger_length_um"], diode_b["fingers"]),
        "DA": (DIODES["diode_a"], diode_a["finger_width_um"], diode_a["finger_length_um"], diode_a["fingers"]),
        "M1": (NMOS5, widths["M1"][0], length["M1"], widths["M1"][1]),
        "RD": ("res_high_po_0p35", 0.35, rd[1], rd[0]),
        "MB1": (NMOS5, mb1[0], length["MB1"], mb1[1]),
        "MB2": (NMOS5, mb2[0], length["MB2"], mb2[1]),
        "MR": (NMOS5, reset["MR"][0], length["MR"], reset["MR"][1]),
        "MRP": (PMOS5, reset["MRP"][0], length["MRP"], reset["MRP"][1]),
        "MRN": (NMOS5, reset["MRN"][0], length["MRN"], reset["MRN"][1]),
        "MRC": (NMOS5, reset["MRC"][0], length["MRC"], reset["MRC"][1]),
        "M2A": (PMOS5, widths["load"][0], length["load"], widths["load"][1]),
        "M2B": (PMOS5, widths["load"][0], length["load"], widths["load"][1]),
        "D1": (PMOS5, widths["D1"][0], length["D1"], 1),
        "M6": (PMOS5, widths["M6"][0], length["M6"], 1),
        "M7": (PMOS5, widths["M7"][0], length["M7"], 1),
        "M3": (PMOS5, widths["M3"][0], length["M3"], widths["M3"][1]),
        "M4": (NMOS18, m4[0], length["mirror"], m4[1]),
        "M5": (NMOS18, m5[0], length["mirror"], m5[1]),
    }
    return {name: {"model": model, "role": ROLES[name], "w": round(w, 4), "l": l, "nf": nf}
            for name, (model, w, l, nf) in entries.items()}


def mirror_leg(width):
    """A mirror leg in the fewest fingers of at most the table's width, each on the 0.01 um grid."""
    count = math.ceil(width / FINGER[NMOS18] - 1e-9)
    finger = round(width / count, 2)
    return round(count * finger, 4), count


# DRAIN RESISTOR
def read_band(path):
    """Diode B's series resistance at each corner: the band's low end, the netlist's nominal and the top."""
    try:
        corners = json.loads(Path(path).read_text())["diodes"]["diode_b"]["corners"]
        return {corner: {"low": float(part["low_ohm"]), "nominal": float(part["netlist_ohm"]),
                         "top": float(part["top_ohm"])} for corner, part in corners.items()}
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: no band of diode B ({error!r})") from None


# The drain resistor's least point, a crossing: its table corner and the band's corner of the same
# resistor setting and temperature
LEAST_POINT = {"ss_cold": "ss_cold_rc_low"}


class Drain:
    """The drain resistor and M1 with diode B's series resistance, after the rest is sized."""

    def __init__(self, sizing, poly, band, settings):
        self.sizing, self.poly = sizing, poly
        self.settings = settings            # corner: (process, resistor setting, temperature)
        self.band = dict(band)
        for corner, crossing in LEAST_POINT.items():
            if crossing in band:
                self.band[corner] = band[crossing]
        missing = [corner for corner in list(settings) + list(LEAST_POINT) if corner not in self.band]
        if missing:
            raise SizingError(f"no series resistance of diode B at {', '.join(missing)}")

    def v_b(self, corner, point, amps):
        return self.sizing.diode.drop(corner, amps) + amps * self.band[corner][point]

    def size(self, widths):
        data = self.sizing.data
        corners = {corner: (process, temperature) for corner, (process, _, temperature) in self.settings.items()}
        process, _, temperature = LEAST
        corners.update({corner: (process, temperature) for corner in LEAST_POINT})
        try:
            return drain_step.size_drain(
                self.poly, self.sizing.kit, corners, self.v_b, data["supply"]["vddio_min_v"],
                data["supply"]["vddio_max_v"], (widths["M1"][0], self.sizing.length["M1"]),
                (widths["load"][0], self.sizing.length["load"]), data["target"]["x_min_drain_v"],
                data["choice"]["rd_segment_max_um"], low_a=data["pad"]["current_min_a"],
                top_a=data["pad"]["current_max_a"], headroom_only=tuple(LEAST_POINT))
        except drain_step.DrainError as error:
            raise SizingError(str(error)) from None

    def resistance(self, segments, length, corner, setting=None):
        process, own, temperature = self.settings[corner]
        return segments * self.poly.resistance(length, 0.35, process, setting or own, temperature)

    def point(self, corner, widths, amps, ohm, vddio, band="nominal"):
        sizing = self.sizing
        nmos, pmos = sizing.kit(NMOS5, corner), sizing.kit(PMOS5, corner)
        v_b = self.v_b(corner, band, amps)
        m1 = (widths["M1"], sizing.length["M1"])
        load = (widths["load"], sizing.length["load"])
        x, i1, vds, clamped = drain_step.operating_point(nmos, pmos, v_b, vddio, m1, load, ohm)
        vsg = pmos.vgs_for(i1, load[1], load[0])
        return {"v_b": v_b, "i1": i1, "vsg": vsg, "x": x, "vds": vds, "clamped": clamped}

    def readouts(self, corner, widths, m4_width, ratio, segments, length, currents):
        """Predicted SENSE current in A at each pad current, R_D at the corner's setting."""
        sizing, data = self.sizing, self.sizing.data
        vddio = data["supply"]["vddio_v"]
        fast = sizing.effective_time(data["pulse"]["rise_fast_ns"], 0.0, 1.0)
        ohm = self.resistance(segments, length, corner)
        x_rest = sizing.rest_of_x(corner, widths["M1"], widths["load"], vddio)
        found = {}
        for amps in currents:
            level = sizing.stored(corner, widths, self.point(corner, widths, amps, ohm, vddio), fast, x_rest)
            found[amps] = sizing.readout(corner, level["read"], widths["M3"], m4_width, ratio)["sense"]
        return found

    def figures(self, widths, m4_width, ratio, segments, length):
        """Predictions at each corner with the nominal series resistance and R_D at the corner's setting."""
        sizing, data = self.sizing, self.sizing.data
        vddio, vddio_min = data["supply"]["vddio_v"], data["supply"]["vddio_min_v"]
        low, top = data["pad"]["current_min_a"], data["pad"]["current_max_a"]
        fast = sizing.effective_time(data["pulse"]["rise_fast_ns"], 0.0, 1.0)
        plateau = data["pulse"]["plateau_ns"] * 1e-9
        found = {}
        for corner in self.settings:
            ohm = self.resistance(segments, length, corner)
            greatest = self.resistance(segments, length, corner, "high")
            least = self.resistance(segments, length, corner, "low")
            x_rest = sizing.rest_of_x(corner, widths["M1"], widths["load"], vddio)
            figure = {"rd_kohm": ohm / 1e3, "rd_least_kohm": least / 1e3, "rd_greatest_kohm": greatest / 1e3}
            readouts, levels = {}, {}
            for amps in (0.5, low, top):
                point = self.point(corner, widths, amps, ohm, vddio)
                level = sizing.stored(corner, widths, point, fast, x_rest)
                levels[amps] = level
                readouts[amps] = sizing.readout(corner, level["read"], widths["M3"], m4_width, ratio)["sense"]
                if amps == top:
                    figure.update({"v_b_5a_v": point["v_b"], "x_5a_v": point["x"], "i_m1_5a_ua": point["i1"] * 1e6,
                                   "vsg_load_5a_v": point["vsg"], "level_5a_v": level["read"]})
                elif amps == low:
                    figure.update({"x_1a_v": point["x"], "i_m1_1a_ua": point["i1"] * 1e6, "level_1a_v": level["read"]})
            figure.update({"readout_0p5a_ua": readouts[0.5] * 1e6, "readout_1a_ua": readouts[low] * 1e6,
                           "readout_5a_ua": readouts[top] * 1e6,
                           "slope_ua_per_a": (readouts[top] - readouts[low]) / (top - low) * 1e6})

            # headroom and knee at the least R_D, slope and charge at the greatest
            headroom = self.point(corner, widths, top, least, vddio_min, "top")
            figure["x_5a_top_low_supply_v"] = headroom["x"]
            nmos, pmos = sizing.kit(NMOS5, corner), sizing.kit(PMOS5, corner)
            m1 = (widths["M1"], sizing.length["M1"])
            load = (widths["load"], sizing.length["load"])
            bend = drain_step.knee(nmos, pmos, lambda amps: self.v_b(corner, "low", amps),
                                   data["supply"]["vddio_max_v"], m1, load, least, top)
            figure["knee_low_end_a"] = top if bend is None else bend
            steep = [self.point(corner, widths, amps, greatest, vddio) for amps in (low, top)]
            sense = [sizing.readout(corner, sizing.stored(corner, widths, point, fast, x_rest)["read"],
                                    widths["M3"], m4_width, ratio)["sense"] for point in steep]
            figure["slope_greatest_ua_per_a"] = (sense[1] - sense[0]) / (top - low) * 1e6
            weak = self.point(corner, widths, low, greatest, vddio, "low")
            total = levels[low]["capacitor"] + levels[low]["rest"]
            figure["charge_margin_1a"] = weak["i1"] * plateau / (total * levels[low]["read"])
            found[corner] = figure
        return found

    def misses(self, figures):
        target, data = self.sizing.data["target"], self.sizing.data
        missed = []
        for corner, figure in figures.items():
            if figure["x_5a_top_low_supply_v"] < target["x_min_drain_v"] - 1e-6:
                missed.append(f"X at 5 A, the band's top and {data['supply']['vddio_min_v']:g} V at {corner} is "
                              f"{figure['x_5a_top_low_supply_v']:.3f} V with R_D at its least, target "
                              f"{target['x_min_drain_v']:g} V or more")
            if figure["knee_low_end_a"] >= data["pad"]["current_min_a"]:
                missed.append(f"the knee at the band's low end at {corner} is {figure['knee_low_end_a']:.2f} A, "
                              f"target below {data['pad']['current_min_a']:g} A")
            if figure["slope_greatest_ua_per_a"] < target["slope_min_ua_per_a"]:
                missed.append(f"the readout's slope at {corner} with R_D at its greatest is "
                              f"{figure['slope_greatest_ua_per_a']:.2f} uA/A, target "
                              f"{target['slope_min_ua_per_a']:g} uA/A or more")
            if figure["charge_margin_1a"] < target["charge_margin"]:
                missed.append(f"M1's charge at 1 A within the plateau at {corner} with R_D at its greatest is "
                              f"{figure['charge_margin_1a']:.2f} times what C needs, target "
                              f"{target['charge_margin']:g}")
        return missed


def corner_settings(limits):
    """Each corner's process, resistor setting and temperature, from the limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
        return {corner["name"]: (corner["process"], corner.get("res", "typical"), float(corner["temp"]))
                for corner in data["corner"]}
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{limits}: cannot read the corners ({error!r})") from None


# WELL RESET
def size_reset(sizing, v_b_max):
    """MR, its weak pull-up MRP, the clamp MRC and the pull-down MRN, as (width, fingers) each.

    With RESET_N low during an event, MRC (gate at VSS) must sink clamp_ratio times MRP's current once
    VDDIO plus diode B's drop would pass the gate rating, that is at a gate drive of the rating minus the
    highest VDDIO. With RESET_N high, MRN must carry MRC's current at the largest drop with RST no more
    than rst_hold_v below VSS. The tables end at 3.3 V, so a larger drop is taken at 3.3 V.
    """
    data, length = sizing.data, sizing.length
    target, supply = data["target"], data["supply"]
    onset = target["gate_max_v"] - supply["vddio_max_v"]
    figures, widths = {}, {"MR": 0.42, "MRP": 0.42}

    def least_width(model, need):
        for steps in range(1, 41):
            width = 0.42 if steps == 1 else 0.5 * steps
            if all(need(corner, width) for corner in sizing.corners):
                return width
        raise SizingError(f"no {model} up to 20 um holds the gate drive")

    def pull_up(corner):
        return sizing.kit(PMOS5, corner).current(length["MRP"], widths["MRP"], 3.3, supply["vddio_max_v"])

    def clamp(corner, width, vgs):
        return sizing.kit(NMOS5, corner).current(length["MRC"], width, 3.3, min(vgs, 3.3))

    widths["MRC"] = least_width("MRC", lambda corner, width: clamp(corner, width, onset)
                                >= target["clamp_ratio"] * pull_up(corner))
    widths["MRN"] = least_width("MRN", lambda corner, width: sizing.kit(NMOS5, corner).current(
        length["MRN"], width, target["rst_hold_v"], supply["vddio_min_v"]) >= clamp(corner, widths["MRC"], v_b_max))
    charge = data["estimate"]["pwell_c_ff"] * 1e-15 * target["well_lag_max_v"]
    for corner in sizing.corners:
        reset = sizing.kit(NMOS5, corner).current(length["MR"], widths["MR"], 0.1, supply["vddio_min_v"])
        figures[corner] = {"mrp_ua": pull_up(corner) * 1e6, "mrc_onset_ua": clamp(corner, widths["MRC"], onset) * 1e6,
                           "mrn_hold_ua": sizing.kit(NMOS5, corner).current(length["MRN"], widths["MRN"],
                                                                           target["rst_hold_v"],
                                                                           supply["vddio_min_v"]) * 1e6,
                           "mrc_top_ua": clamp(corner, widths["MRC"], v_b_max) * 1e6,
                           "mr_reset_margin": reset * target["reset_ns"] * 1e-9 / charge}
    return {name: drawn(NMOS5 if name != "MRP" else PMOS5, width) for name, width in widths.items()}, figures


# OUTPUT
FIGURE_UNITS = {"_kohm": "kohm", "_ua_per_a": "uA/A", "_a": "A", "_ua": "uA", "_v": "V", "_mv": "mV", "_pct": "%", "_mohm": "mohm", "_ff": "fF", "_pa": "pA",
                "_mv_per_a": "mV/A"}


def unit_of(name):
    for suffix, unit in sorted(FIGURE_UNITS.items(), key=lambda item: -len(item[0])):
        if name.endswith(suffix):
            return unit
    return "1"


def write_outputs(out, source, tables_folder, devices, trim, figures, notes, unmet):
    """Writes untrimmed.json and predictions.csv together, or neither."""
    out = Path(out)
    stamp = f"generated by allpin size from {source} and the tables in {tables_folder}; do not edit"
    sizing = {"generated": stamp, "kit": "sky130", "device": devices, "trim": trim,
              "choices": notes, "unmet": unmet}
    lines = [f"# {stamp}", "corner,figure,value,unit"]
    for corner, values in figures.items():
        for name, value in values.items():
            if name == "clamped":
                continue
            lines.append(f"{corner},{name},{float(value):.6g},{unit_of(name)}")
    return write_together({out / "untrimmed.json": json.dumps(sizing, indent=2) + "\n",
                           out / "predictions.csv": "\n".join(lines) + "\n"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin size", description="device sizes from targets and gm/ID tables")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json", help="diode B's series resistance, allpin rs")
    parser.add_argument("--out", default="build/sizing")
    arguments = parser.parse_args(argv)

    try:
        data = read_input(arguments.input)
        corners = {name: temp for name, _, temp in table_step.corners(arguments.limits)}
        settings = corner_settings(arguments.limits)
        for needed in ("tt", "ss", "tt_cold", "ff_hot"):
            if needed not in corners:
                raise SizingError(f"{arguments.limits}: corner {needed}: missing")
        kit = Kit(arguments.tables, [NMOS5, PMOS5, NMOS18],
                  dict(corners, **{name: temp for name, _, temp in table_step.SIZING_CORNERS}))
        diode = DiodeCurve(Path(arguments.tables) / "diode_b.csv")
        devices, trim, figures, notes, unmet = size(data, kit, diode, corners, read_band(arguments.rs), settings,
                                                    HighPo())
    except (SizingError, TableError, table_step.TablesError, PolyError) as error:
        print(f"allpin size: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for item in unmet:
        print(f"UNMET {item}")
    for path in write_outputs(arguments.out, arguments.input, arguments.tables, devices, trim, figures, notes, unmet):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
