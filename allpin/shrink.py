import argparse
import json
import sys
from pathlib import Path

from allpin import benches, size, tlp
from allpin.trim import code_ratio
from allpin import tables as table_step
from allpin.devices import DiodeCurve, Kit, TableError
from allpin.poly import HighPo, PolyError

FACTORS = [0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2, 0.15, 0.1, 0.07, 0.05, 0.035, 0.025, 0.015, 0.01]
CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
FLOOR_UA = 2e-5          # the idle readout of the tlp stand-in runs is about 20 pA
MARGIN = 2.0             # the chosen shrink must be predicted at twice the 0.5 A limit


class ShrinkError(Exception):
    pass


def widths_of(devices):
    """The sizing's drawn widths in the form that Sizing takes."""
    return {"M1": (devices["M1"]["w"], devices["M1"]["nf"]), "M3": (devices["M3"]["w"], devices["M3"]["nf"]),
            "M6": (devices["M6"]["w"], 1), "M7": (devices["M7"]["w"], 1), "D1": (devices["D1"]["w"], 1),
            "load": (devices["M2A"]["w"], devices["M2A"]["nf"])}


def curve(drain, corner, widths, devices, currents):
    """Predicted readout in uA at a mirror ratio of 1, for each current of the tlp bench, with the drain
    resistor at the corner's setting and diode B's nominal series resistance."""
    w = {name: value[0] for name, value in widths.items()}
    rd = devices["RD"]
    unit = drain.readouts(corner, w, devices["M4"]["w"], 1.0, rd["nf"], rd["l"], currents)
    return {current: 1e6 * value for current, value in unit.items()}


def predict(drain, devices, trim, factor, currents):
    """Predicted cal_error_a at each corner with M1 scaled by factor, against the predicted nominal curve."""
    widths = widths_of(devices)
    code_ratios = [code_ratio(devices, code) for code in range(tlp.CODES)]
    nominal = trim["nominal_code"]
    unit = curve(drain, "tt", widths, devices, currents)
    nominal_curve = [(current, value * code_ratios[nominal]) for current, value in unit.items()]
    shrunk = dict(widths, M1=(widths["M1"][0] * factor, widths["M1"][1]))
    errors = {}
    for corner in CORNERS:
        try:
            unit = curve(drain, corner, shrunk, devices, currents)
        except TableError:
            errors[corner] = (None, False)       # M1's current falls below the swept range
            continue
        code = tlp.search_code([unit[tlp.HIGH] * ratio for ratio in code_ratios], nominal_curve)
        at_nominal = {current: value * code_ratios[nominal] for current, value in unit.items()}
        at_code = {current: value * code_ratios[code] for current, value in unit.items()}
        result = tlp.calibrate(at_nominal, at_code, FLOOR_UA, nominal_curve, code)
        errors[corner] = (result["cal_error_a"], result["gain"] is not None)
    return errors


def choose(table):
    """The mildest shrink whose predicted error passes the margin at some corner, with the calibration
    defined at every corner; where none does, the one predicted nearest to breaking. Returns it and
    whether it breaks the row in the prediction."""
    defined = [(factor, errors) for factor, errors in table if all(ok for _, ok in errors.values())]
    if not defined:
        return None, False
    for factor, errors in defined:
        if max(error for error, _ in errors.values()) > MARGIN * 0.5:
            return factor, True
    return max(defined, key=lambda item: (max(error for error, _ in item[1].values()), -item[0]))[0], False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin shrink", description="predicted cal_error_a against M1's width")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--sizing", default="design/negative_sensor/sizing.json")
    parser.add_argument("--stimulus", default="design/negative_sensor/benches.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json", help="diode B's series resistance, allpin rs")
    arguments = parser.parse_args(argv)

    try:
        data = size.read_input(arguments.input)
        try:
            sizing_file = json.loads(Path(arguments.sizing).read_text())
            devices, trim = sizing_file["device"], sizing_file["trim"]
        except (OSError, ValueError, KeyError) as error:
            raise ShrinkError(f"{arguments.sizing}: cannot read ({error!r})") from None
        corners = {name: temp for name, _, temp in table_step.corners(arguments.limits)}
        kit = Kit(arguments.tables, [size.NMOS5, size.PMOS5, size.NMOS18], corners)
        sizing = size.Sizing(data, kit, DiodeCurve(Path(arguments.tables) / "diode_b.csv"), corners)
        drain = size.Drain(sizing, HighPo(), size.read_band(arguments.rs), size.corner_settings(arguments.limits))
        currents = benches.read_stimulus(arguments.stimulus)["tlp"]["currents_a"]
        table = [(factor, predict(drain, devices, trim, factor, currents)) for factor in [1.0] + FACTORS]
    except (ShrinkError, size.SizingError, TableError, table_step.TablesError, tlp.TlpError,
            benches.BenchError, PolyError) as error:
        print(f"allpin shrink: {error}", file=sys.stderr)
        return 1

    print("factor  " + "  ".join(f"{corner:>8}" for corner in CORNERS) + "   predicted cal_error_a (A)")
    for factor, errors in table:
        print(f"{factor:6.3f}  " + "  ".join(f"{error:8.3f}" if defined else "   undef"
                                             for error, defined in errors.values()))
    chosen, breaks = choose(table[1:])
    if chosen is None:
        print("allpin shrink: no factor keeps the calibration defined at every corner", file=sys.stderr)
        return 1
    if not breaks:
        print(f"no factor breaks the row in the prediction; {chosen:g} comes nearest")
    print(f"chosen factor = {chosen:g}, M1 = {chosen * devices['M1']['w']:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
