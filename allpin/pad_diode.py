import argparse
import csv
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from allpin import size, tlp
from allpin.outputs import write_together

MODELS = {"diode_b": "sky130_fd_pr__diode_pw2nd_05v5", "diode_a": "sky130_fd_pr__diode_pd2nw_05v5"}
CELLS = {"diode_b": "DB", "diode_a": "DA"}         # instance names in the layout's metal counts
ROW_CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
GATE_RATING_V = 5.0
REFERENCE_TEMP = 30.0          # tref of the kit's resistor models
STEPS = 400                    # candidates for the nominal R_s across the band

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
CORNER_PARAMETER = re.compile(r"(?m)^\.param\s+(\w+)\s*=\s*\{\s*" + NUMBER + r"\s*\+\s*corner_factor\s*\*\s*"
                              + NUMBER + r"\s*\}")
PLAIN_PARAMETER = re.compile(r"(?m)^\.param\s+(\w+)\s*=\s*" + NUMBER + r"\s*$")
SUBCKT_PARAMETER = re.compile(r"(?m)^\+\s*(\w+)\s*=\s*" + NUMBER + r"\s*$")
RULE = re.compile(r"dict set ruleset (\w+)\s+" + NUMBER)

# Each cut is valued as the kit's contact models value it (mrcn, mrcp, mrcl1,
# mrcvia to mrcvia4): its figure from the resistor file that the corner
# includes, and the model's temperature coefficients about 30 C.
CUTS = {"licon_n": ("rcn", "tc1rcn", "tc2rcn"), "licon_p": ("rcp", "tc1rcp", "tc2rcp"),
        "mcon": ("rcl1", "tc1rcl1", "tc2rcl1"), "via": ("rcvia", "tc1rvia", "tc2rvia"),
        "via2": ("rcvia2", "tc1rvia2", "tc2rvia2"), "via3": ("rcvia3", "tc1rvia3", "tc2rvia3"),
        "via4": ("rcvia4", "tc1rvia4", "tc2rvia4")}
RESISTOR_FILES = {"nom": "res_typical__cap_typical.spice", "high": "res_high__cap_high.spice",
                  "low": "res_low__cap_low.spice"}
SHEETS = {"li": ("sw_rl1", "tc1rl1", "tc2rl1")} | {
    f"met{index}": (f"sw_sky130_fd_pr__res_generic_m{index}_rs", f"tc1sky130_fd_pr__res_generic_m{index}",
                    f"tc2sky130_fd_pr__res_generic_m{index}") for index in range(1, 6)}
# The N-well's sheet comes from the resistor file, because the continuous one adds a Monte Carlo term
WELL_SHEETS = {"diode_b": "sw_pw_rs", "diode_a": "rnw"}
LINE_PARAMETER = re.compile(r"(?m)^\+\s*(\w+)\s*=\s*" + NUMBER + r"\s*$")


class PadDiodeError(Exception):
    pass


# KIT FIGURES
class Kit:
    """Sheet, contact and temperature figures of the kit's resistor models, and its diode rs_int."""

    def __init__(self, pdk_root):
        folder = Path(pdk_root) / "sky130A/libs.tech/combined/continuous"
        self.corner = {}
        for setting in ("nom", "high", "low"):
            text = read(folder / f"parameters_res_{setting}.spice")
            # signoff's runs set corner_factor = 1
            self.corner[setting] = {name: float(base) + float(delta)
                                    for name, base, delta in CORNER_PARAMETER.findall(text)}
        self.contacts = {}
        for setting, name in RESISTOR_FILES.items():
            path = Path(pdk_root) / "sky130A/libs.tech/combined/rescap" / name
            self.contacts[setting] = {key: float(value) for key, value in LINE_PARAMETER.findall(read(path))}
            for parameter in [item[0] for item in CUTS.values()] + [WELL_SHEETS["diode_a"]]:
                need(self.contacts[setting], parameter, name)
        models = read(folder / "models_resistors.spice")
        self.plain = {name: float(value) for name, value in PLAIN_PARAMETER.findall(models)}
        pwell = block(models, "sky130_fd_pr__res_iso_pw", folder / "models_resistors.spice")
        self.pwell = {name: float(value) for name, value in SUBCKT_PARAMETER.findall(pwell)}
        diodes = read(folder / "models_diodes.spice")
        self.rs_int = {}
        for model in MODELS.values():
            match = re.search(r"\.param\s+rs_int\s*=\s*\{\s*" + NUMBER + r"\s*\*\s*1e-12\s*\}",
                              block(diodes, model, folder / "models_diodes.spice"))
            if not match:
                raise PadDiodeError(f"{folder / 'models_diodes.spice'}: no rs_int in {model}")
            self.rs_int[model] = float(match.group(1))
        rules = dict(RULE.findall(read(Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.tcl")))
        self.diff_spacing = float(need(rules, "diff_spacing", "the Magic ruleset"))
        for name in ("vvt", "ut", "tref"):
            need(self.pwell, name, "sky130_fd_pr__res_iso_pw")
        for setting in self.corner:
            for name in (WELL_SHEETS["diode_b"],) + tuple(item[0] for item in SHEETS.values()):
                need(self.corner[setting], name, f"parameters_res_{setting}.spice")
        for name in ("tc1rsnw", "tc2rsnw") + tuple(coefficient for item in list(CUTS.values()) + list(SHEETS.values())
                                                   for coefficient in item[1:]):
            need(self.plain, name, "models_resistors.spice")

    def well_sheet(self, name, setting, temp):
        """Sheet resistance in ohm/sq of diode B's P-well or diode A's N-well at a corner.

        A temp of None gives the bare parameter, as a netlist without temper sees it.
        """
        if name == "diode_b":
            sheet = self.corner[setting][WELL_SHEETS[name]]
            if temp is None:
                return sheet
            delta = temp - self.pwell["tref"]
            return sheet * (1 + self.pwell["vvt"] * delta + self.pwell["ut"] * delta ** 2)
        sheet = self.contacts[setting][WELL_SHEETS[name]]
        if temp is None:
            return sheet
        delta = temp - REFERENCE_TEMP
        return sheet * (1 + self.plain["tc1rsnw"] * delta + self.plain["tc2rsnw"] * delta ** 2)

    def scaled(self, table, layer, setting, temp):
        value, tc1, tc2 = table[layer]
        delta = temp - REFERENCE_TEMP
        return self.corner[setting][value] * (1 + self.plain[tc1] * delta + self.plain[tc2] * delta ** 2)

    def cut(self, layer, setting, temp):
        """Ohm per cut, or the bare figure of the resistor file where temp is None."""
        if layer not in CUTS:
            raise PadDiodeError(f"unknown cut layer {layer}")
        value, tc1, tc2 = CUTS[layer]
        figure = self.contacts[setting][value]
        if temp is None:
            return figure
        delta = temp - REFERENCE_TEMP
        return figure * (1 + self.plain[tc1] * delta + self.plain[tc2] * delta ** 2)

    def sheet(self, layer, setting, temp):
        return self.scaled(SHEETS, layer, setting, temp)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PadDiodeError(f"{path}: cannot read ({error.strerror})") from None


def block(text, subckt, where):
    match = re.search(r"(?ms)^\.subckt\s+" + re.escape(subckt) + r"\s.*?^\.ends", text)
    if not match:
        raise PadDiodeError(f"{where}: no subcircuit {subckt}")
    return match.group(0)


def need(table, name, where):
    if name not in table:
        raise PadDiodeError(f"{where}: no {name}")
    return table[name]


# SERIES RESISTANCE
def well_part(geometry, sheet, spacing):
    """The lateral path through the well at low injection, in ohm.

    Each junction stripe injects evenly over its width w and drains through
    the gap g to the tap stripes on both long sides, which is sheet·(g + w/6)
    over twice the stripe length. The ends of the stripes are left out, so the
    figure is an upper bound on the low-injection path as well.
    """
    per_finger = sheet * (spacing + geometry["finger_width_um"] / 6) / (2 * geometry["finger_length_um"])
    return per_finger / geometry["fingers"]


def series_terms(name, nets, geometry, spacing, fraction):
    """R_s of one diode as [(layer, parameter, factor)], the resistance being the sum of factor·parameter.

    Every cut layer on each of the diode's two nets is taken as all its cuts
    in parallel, each at its kit parameter over the count. The plates and
    strips are fed over their whole area by the via stacks along every
    stripe, so their lateral share is left out, and the cuts alone are a
    lower bound on the metal's share. The well part enters as the fraction
    of the band's width that the nominal lies above its low end.
    """
    terms = []
    for net, counts in nets.items():
        for layer, count in counts.items():
            if layer == "role":
                continue
            if layer not in CUTS:
                raise PadDiodeError(f"{net}: unknown cut layer {layer}")
            if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
                raise PadDiodeError(f"{net}: no {layer} cuts in the path")
            terms.append((layer, CUTS[layer][0], 1.0 / count))
    if not terms:
        raise PadDiodeError(f"no cuts in the path of {name}")
    if fraction:
        coefficient = well_part(geometry, 1.0, spacing)
        terms.append(("well", WELL_SHEETS[name], fraction * coefficient))
    return terms


def series_value(terms, kit, name, setting, temp):
    """The terms in ohm at a resistor setting and temperature, or as a netlist sees them where temp is None."""
    total = 0.0
    for layer, _, factor in terms:
        figure = kit.well_sheet(name, setting, temp) if layer == "well" else kit.cut(layer, setting, temp)
        total += factor * figure
    return total


def series_expression(terms):
    """The terms as an ngspice expression of the kit's own parameters."""
    return "+".join(f"{parameter}*{factor:.12g}" if layer == "well" else f"{parameter}/{round(1 / factor)}"
                    for layer, parameter, factor in terms)


def metal_part(nets, kit, setting, temp):
    """Contacts and vias in the current path of one diode, in ohm."""
    return series_value(series_terms("the diode", nets, None, None, 0.0), kit, None, setting, temp)


# SHAPE-ONLY ERROR
def shape_error(junction, reference, nominal, resistance):
    """Calibrated error of a readout exactly linear in V_B at resistance, against N at nominal, in A.

    junction and reference are {current: drop} of the junction alone at the
    corner and at tt. N is reference's drop plus I·nominal, and the readout
    is calibrated at 1 A and 5 A onto it as the tlp bench does.
    """
    curve = [(current, drop + current * nominal) for current, drop in sorted(reference.items())]
    readouts = {current: drop + current * resistance for current, drop in junction.items()}
    gain, offset = tlp.two_point(readouts[tlp.LOW], readouts[tlp.HIGH], curve, 0.0)
    return tlp.error_a(readouts, curve, gain, offset)


def choose_nominal(junctions, bands):
    """The fraction f of the band, and the worst shape-only error, that make the larger of the two ends' errors
    least over the corners, with the nominal R_s at each corner low + f·(top - low)."""
    best = None
    reference = junctions["tt"]
    low_tt, top_tt = bands["tt"]
    for step in range(STEPS + 1):
        fraction = step / STEPS
        nominal = low_tt + fraction * (top_tt - low_tt)
        worst = max(shape_error(junctions[corner], reference, nominal, end)
                    for corner, ends in bands.items() for end in ends)
        if best is None or worst < best[1]:
            best = (fraction, worst)
    return best


def read_junction(path, corners):
    """Diode B's drop against current at each corner, from allpin diode's sweep."""
    try:
        with Path(path).open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PadDiodeError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for number, row in enumerate(rows, start=2):
        try:
            found.setdefault(row["corner"], {})[float(row["current_a"])] = float(row["drop_v"])
        except (KeyError, TypeError, ValueError):
            raise PadDiodeError(f"{path}: row {number} is garbled") from None
    for corner in corners:
        if corner not in found or tlp.LOW not in found[corner] or tlp.HIGH not in found[corner]:
            raise PadDiodeError(f"{path}: no sweep at {corner} with 1 A and 5 A")
    return found


# STUDY
def study(data, kit, metal, junctions, corners):
    """R_s of both diodes at every corner, the band, the nominal and the shape-only errors."""
    result = {"diodes": {}, "corners": {}}
    inputs = {}
    for name, model in MODELS.items():
        geometry = size.diode_geometry(data, name)
        try:
            nets = metal["diodes"][CELLS[name]]["nets"]
        except (KeyError, TypeError):
            raise PadDiodeError(f"the metal counts hold no nets of {CELLS[name]}") from None
        inputs[name] = (nets, geometry)
        parts = {}
        for corner, (setting, temp) in corners.items():
            well = well_part(geometry, kit.well_sheet(name, setting, temp), kit.diff_spacing)
            wiring = metal_part(nets, kit, setting, temp)
            parts[corner] = {"well_ohm": well, "metal_ohm": wiring, "low_ohm": wiring, "top_ohm": wiring + well}
        result["diodes"][name] = {"model": model, "area_um2": geometry["area_um2"],
                                  "perimeter_um": geometry["perimeter_um"],
                                  "edge_ma_per_um": 1e3 * data["pad"]["current_max_a"] / geometry["perimeter_um"],
                                  "kit_estimate_ohm": kit.rs_int[model] / geometry["area_um2"], "corners": parts}

    diode_b = result["diodes"]["diode_b"]["corners"]
    rows = [corner for corner in ROW_CORNERS if corner in corners]
    bands = {corner: (diode_b[corner]["low_ohm"], diode_b[corner]["top_ohm"]) for corner in rows}
    fraction, worst = choose_nominal(junctions, bands)
    result["fraction"] = fraction
    result["worst_shape_error_a"] = worst
    for name, diode in result["diodes"].items():
        terms = series_terms(name, *inputs[name], kit.diff_spacing, fraction)
        diode["netlist_expression"] = series_expression(terms)
        for corner, part in diode["corners"].items():
            setting, temp = corners[corner]
            part["nominal_ohm"] = series_value(terms, kit, name, setting, temp)
            part["netlist_ohm"] = series_value(terms, kit, name, setting, None)

    nominal_tt = diode_b["tt"]["nominal_ohm"]
    for corner in rows:
        low, top = bands[corner]
        result["corners"][corner] = {
            "shape_error_low_a": shape_error(junctions[corner], junctions["tt"], nominal_tt, low),
            "shape_error_top_a": shape_error(junctions[corner], junctions["tt"], nominal_tt, top)}
    for corner in corners:
        if corner in junctions:
            top = diode_b[corner]["top_ohm"]
            result["corners"].setdefault(corner, {})["v_b_5a_top_v"] = junctions[corner][tlp.HIGH] + tlp.HIGH * top
    return result


def resistance_at(rs_path, corner, band):
    """{model: ohm} for the stand-in at a corner and a point of the band (zero, low, nominal, top)."""
    if band == "zero":
        return dict.fromkeys(MODELS.values(), 0.0)
    try:
        result = json.loads(Path(rs_path).read_text())
        return {diode["model"]: diode["corners"][corner][f"{band}_ohm"] for diode in result["diodes"].values()}
    except OSError as error:
        raise PadDiodeError(f"{rs_path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise PadDiodeError(f"{rs_path}: no {band} R_s at {corner} ({error!r})") from None


def report(result, stamp):
    lines = ["# Series resistance of the pad diodes", "", f"<!-- {stamp} -->", "",
             f"The nominal R_s lies {100 * result['fraction']:.1f} % of the way from the band's low end to its top "
             f"at every corner, which makes the larger shape-only error at the two ends "
             f"{result['worst_shape_error_a']:.3f} A.", ""]
    for name, diode in result["diodes"].items():
        lines += [f"## {name} ({diode['model']}, {diode['area_um2']:g} um2)", "",
                  f"The junction edge of {diode['perimeter_um']:g} um carries {diode['edge_ma_per_um']:.2f} mA/um "
                  f"at 5 A. The kit's rs_int read per um2 gives {diode['kit_estimate_ohm']:.3f} ohm.", "",
                  "| Corner | Well part (ohm) | Metal part (ohm) | Low end (ohm) | Nominal (ohm) | Top (ohm) |",
                  "|---|---|---|---|---|---|"]
        for corner, part in diode["corners"].items():
            lines.append(f"| {corner} | {part['well_ohm']:.4f} | {part['metal_ohm']:.4f} | {part['low_ohm']:.4f} | "
                         f"{part['nominal_ohm']:.4f} | {part['top_ohm']:.4f} |")
        lines.append("")
    lines += ["## Diode B at the band's ends", "",
              "| Corner | Shape-only error, low end (A) | Shape-only error, top (A) | V_B(5 A) at the top (V) |",
              "|---|---|---|---|"]
    for corner, figures in result["corners"].items():
        low = figures.get("shape_error_low_a")
        top = figures.get("shape_error_top_a")
        lines.append(f"| {corner} | {'' if low is None else f'{low:.3f}'} | {'' if top is None else f'{top:.3f}'} | "
                     f"{figures['v_b_5a_top_v']:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin rs", description="series resistance of the drawn pad diodes")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--crossings", default="signoff/crossings.toml",
                        help="corners run outside CI, which get their R_s too")
    parser.add_argument("--metal", default="build/pad_diodes/metal.json")
    parser.add_argument("--sweep", default="build/tables/diode_b.csv")
    parser.add_argument("--out", default="build/pad_diodes")
    arguments = parser.parse_args(argv)

    try:
        data = size.read_input(arguments.input)
        kit = Kit(os.environ.get("PDK_ROOT", "/opt/pdk"))
        corners = {}
        for path in (arguments.limits, arguments.crossings):
            try:
                for corner in tomllib.loads(Path(path).read_text())["corner"]:
                    corners.setdefault(corner["name"], (corner.get("res", "nom"), float(corner["temp"])))
            except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
                raise PadDiodeError(f"{path}: cannot read the corners ({error!r})") from None
        try:
            metal = json.loads(Path(arguments.metal).read_text())
        except OSError as error:
            raise PadDiodeError(f"{arguments.metal}: cannot read ({error.strerror}), run make layout first") from None
        except ValueError as error:
            raise PadDiodeError(f"{arguments.metal}: cannot parse ({error})") from None
        junctions = read_junction(arguments.sweep, [corner for corner in ROW_CORNERS if corner in corners])
        result = study(data, kit, metal, junctions, corners)
    except (PadDiodeError, size.SizingError, tlp.TlpError) as error:
        print(f"allpin rs: {error}", file=sys.stderr)
        return 1

    stamp = f"generated by allpin rs from {arguments.input}, {arguments.metal} and {arguments.sweep}; do not edit"
    result["generated"] = stamp
    out = Path(arguments.out)
    text = report(result, stamp)
    for path in write_together({out / "rs.json": json.dumps(result, indent=2) + "\n", out / "rs.md": text}):
        print(f"wrote {path}")
    print(text, end="")
    top = max(figures["v_b_5a_top_v"] for figures in result["corners"].values())
    if top > GATE_RATING_V:
        print(f"UNMET V_B(5 A) at the band's top reaches {top:.3f} V, past M1's {GATE_RATING_V:g} V gate rating")
    for name, diode in result["diodes"].items():
        if diode["edge_ma_per_um"] > data["pad"]["edge_ma_per_um"]:
            print(f"UNMET {name}'s junction edge carries {diode['edge_ma_per_um']:.2f} mA/um at 5 A, past the "
                  f"{data['pad']['edge_ma_per_um']:g} mA/um of the sizing input")
    return 0


if __name__ == "__main__":
    sys.exit(main())
