import argparse
import bisect
import csv
import json
import os
import re
import sys
from pathlib import Path

from allpin import trim
from allpin.report import ReportError, nominal_scale, read_predictions
from allpin.waves import WaveError, read_columns, value_at

CODES = 8
LOW, HIGH = 1.0, 5.0
UNDEFINED_ERROR_A = 4.0
UNDEFINED_DEVIATION_PCT = 1000.0

# Files that the tlp deck writes, one for each pass
NOMINAL_FILE = "tlp_nominal.txt"
SEARCH_FILE = "tlp_search.txt"
CHOSEN_FILE = "tlp_chosen.txt"
STATION = re.compile(r"^s(\d+)p(\d+)$")


class TlpError(Exception):
    pass


def column_name(current):
    return "s" + f"{current:.1f}".replace(".", "p")


# READOUTS
def columns_at(path, moment):
    """Every column of a wrdata file at the readout time, in uA."""
    try:
        time, columns = read_columns(path)
    except WaveError as error:
        raise TlpError(str(error)) from None
    try:
        return {name: 1e6 * value_at(time, values, moment) for name, values in columns.items()}
    except WaveError as error:
        raise TlpError(f"{path}: {error}") from None


def read_pass(path, moment):
    """SENSE in uA for each peak current of one pass, and the idle station's floor."""
    values = columns_at(path, moment)
    readouts = {}
    for name, value in values.items():
        match = STATION.match(name)
        if match:
            readouts[float(f"{match.group(1)}.{match.group(2)}")] = value
    missing = [column_name(current) for current in (LOW, HIGH) if current not in readouts]
    if "idle" not in values:
        missing.append("idle")
    if missing:
        raise TlpError(f"{path}: no column {', '.join(missing)}")
    return dict(sorted(readouts.items())), abs(values["idle"])


def read_search(path, moment):
    """The 5 A readout in uA at each code, and the code that the deck chose."""
    values = columns_at(path, moment)
    missing = [name for name in [f"code{code}" for code in range(CODES)] + ["chosen_code"] if name not in values]
    if missing:
        raise TlpError(f"{path}: no column {', '.join(missing)}")
    chosen = values["chosen_code"] / 1e6
    if chosen != round(chosen) or not 0 <= chosen < CODES:
        raise TlpError(f"{path}: the chosen code {chosen:g} is not a code")
    return [values[f"code{code}"] for code in range(CODES)], int(round(chosen))


def read_run(folder, moment, curve, nominal):
    """Readouts at the nominal code, at the searched code with its floor, and that code.

    The deck searches the code itself, against the target that allpin benches
    wrote into it. The search is made again here, and a deck whose choice
    differs has a stale target and fails.
    """
    folder = Path(folder)
    search, chosen = read_search(folder / SEARCH_FILE, moment)
    code = search_code(search, curve)
    if code != chosen:
        raise TlpError(f"{folder / SEARCH_FILE}: the deck chose code {chosen}, but code {code} is nearest "
                       f"N({HIGH:g} A) of the curve, so the deck's target is stale (rerun allpin benches)")
    at_nominal, nominal_floor = read_pass(folder / NOMINAL_FILE, moment)
    if code == nominal:
        return at_nominal, at_nominal, nominal_floor, code
    at_code, floor = read_pass(folder / CHOSEN_FILE, moment)
    if set(at_code) != set(at_nominal):
        raise TlpError(f"{folder}: the two passes hold different currents")
    return at_nominal, at_code, floor, code


def read_curve(path):
    """The nominal curve N as sorted (current, readout) pairs; it must rise with the current."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TlpError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0] != "current_a,readout_ua":
        raise TlpError(f"{path}: no header current_a,readout_ua")
    points = []
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        try:
            current, readout = (float(field) for field in row)
        except ValueError:
            raise TlpError(f"{path}: row {number}: garbled ({','.join(row)})") from None
        points.append((current, readout))
    points.sort()
    if len(points) < 2:
        raise TlpError(f"{path}: fewer than two points")
    if any(later[1] <= earlier[1] for earlier, later in zip(points, points[1:])):
        raise TlpError(f"{path}: the readout does not rise with the current")
    return points


# CALIBRATION
def curve_at(curve, current):
    currents = [point[0] for point in curve]
    if not currents[0] <= current <= currents[-1]:
        raise TlpError(f"the nominal curve holds no {current:g} A")
    index = min(bisect.bisect_left(currents, current), len(curve) - 1)
    if currents[index] == current:
        return curve[index][1]
    (low_i, low_r), (high_i, high_r) = curve[index - 1], curve[index]
    return low_r + (current - low_i) / (high_i - low_i) * (high_r - low_r)


def inverse(curve, readout):
    """N^-1 by monotone interpolation, with the readout clamped into N's range."""
    readouts = [point[1] for point in curve]
    readout = min(max(readout, readouts[0]), readouts[-1])
    index = min(bisect.bisect_left(readouts, readout), len(curve) - 1)
    if index == 0 or readouts[index] == readout:
        return curve[index][0]
    (low_i, low_r), (high_i, high_r) = curve[index - 1], curve[index]
    return low_i + (readout - low_r) / (high_r - low_r) * (high_i - low_i)


def search_code(search, curve):
    """The code whose 5 A readout is nearest N(5 A); the lower code on a tie."""
    target = curve_at(curve, HIGH)
    return min(range(CODES), key=lambda code: (abs(search[code] - target), code))


def two_point(r_low, r_high, curve, floor):
    """Gain a and offset b that map r(1 A) and r(5 A) onto N, or None where r(5 A) - r(1 A) is within the floor."""
    if r_high - r_low <= floor:
        return None
    gain = (curve_at(curve, HIGH) - curve_at(curve, LOW)) / (r_high - r_low)
    return gain, curve_at(curve, LOW) - gain * r_low


def error_a(readouts, curve, gain, offset):
    """Largest |I - I_injected| over 1 A to 5 A, with I = N^-1(a·r + b)."""
    worst = 0.0
    for current, readout in readouts.items():
        if LOW <= current <= HIGH:
            estimate = inverse(curve, gain * readout + offset)
            worst = max(worst, abs(estimate - current))
    return worst


def calibrate(at_nominal, at_code, floor, curve, code):
    """cal_error_a at the searched code with two-point calibration, raw_error_a at the nominal code."""
    mapping = two_point(at_code[LOW], at_code[HIGH], curve, floor)
    calibrated = UNDEFINED_ERROR_A if mapping is None else error_a(at_code, curve, *mapping)
    raw = error_a(at_nominal, curve, 1.0, 0.0)
    return {"code": code, "gain": None if mapping is None else mapping[0],
            "offset_ua": None if mapping is None else mapping[1], "cal_error_a": calibrated, "raw_error_a": raw}


# TRIM LADDER
def ladder(search, base, unit):
    """The drawn step and range of the 5 A readouts over code 0, and how far each lies from the trim's
    picks (unit over base, and seven of it), in picked steps."""
    if not (base > 0 and unit > 0):
        raise TlpError(f"the trim's picks are not positive (base {base:g}, unit {unit:g})")
    if not search[0] > 0:
        raise TlpError(f"the 5 A readout at code 0 is {search[0]:g} uA")
    pick = unit / base
    step = search[1] / search[0] - 1
    span = search[CODES - 1] / search[0] - 1
    return {"trim_step_pct": 100 * step, "trim_range_pct": 100 * span,
            "trim_step_error": abs(step - pick) / pick, "trim_range_error": abs(span - (CODES - 1) * pick) / pick}


def reach(search, curve, base, unit, nominal):
    """The searched code's 5 A readout against N(5 A), over half a picked step at this corner's gain.

    The gain is the nominal code's readout over N(5 A), and next to it the codes lie gain times
    unit / (base + nominal · unit) of N apart, so a ladder that reaches N leaves at most 1.
    """
    target = curve_at(curve, HIGH)
    code = search_code(search, curve)
    left = search[code] / target - 1
    half = search[nominal] / target * unit / (2 * (base + nominal * unit))
    if not half > 0:
        raise TlpError(f"the 5 A readout at the nominal code {nominal} is {search[nominal]:g} uA")
    return {"trim_left_pct": 100 * left, "trim_half_step_pct": 100 * half, "trim_reach": abs(left) / half}


def read_picks(path):
    """Base ratio, unit leg and nominal code of the trim section of a sizing.json."""
    try:
        picks = json.loads(Path(path).read_text())["trim"]
        values = float(picks["base_ratio"]), float(picks["unit_leg"]), picks["nominal_code"]
    except OSError as error:
        raise TlpError(f"{path}: cannot read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError) as error:
        raise TlpError(f"{path}: no trim picks ({error!r})") from None
    if not isinstance(values[2], int) or isinstance(values[2], bool) or not 0 <= values[2] < CODES:
        raise TlpError(f"{path}: the nominal code {values[2]!r} is not a code")
    return values


# PREDICTIONS
def predicted_readouts(predictions_path, sizing_path, corner):
    """The sizing tool's 1 A and 5 A readouts at the nominal code's drawn ratio, in uA, or None at a
    corner that the tool does not predict (the crossings)."""
    try:
        _, scale = nominal_scale(sizing_path)
        figures = read_predictions(predictions_path).get(corner)
    except ReportError as error:
        raise TlpError(str(error)) from None
    if figures is None:
        return None
    if "readout_1a_ua" not in figures or "readout_5a_ua" not in figures:
        raise TlpError(f"{predictions_path}: no 1 A and 5 A readouts at {corner}")
    return figures["readout_1a_ua"] * scale, figures["readout_5a_ua"] * scale


def deviation_pct(predicted, simulated):
    """Largest |predicted - simulated| over simulated, in %, of pairs in any order.

    A simulated readout at or below zero gives no ratio, and the deviation is
    then UNDEFINED_DEVIATION_PCT, never inf or nan.
    """
    if len(predicted) != len(simulated) or not simulated:
        raise TlpError("the predicted and simulated readouts do not pair up")
    worst = 0.0
    for guess, value in zip(predicted, simulated):
        if value <= 0:
            return UNDEFINED_DEVIATION_PCT
        worst = max(worst, 100 * abs(guess - value) / value)
    return min(worst, UNDEFINED_DEVIATION_PCT)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.tlp", description="two-point calibration of the tlp readouts")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder, $SIGNOFF_DIR when not given")
    parser.add_argument("--readout", type=float, required=True, help="s, the same for every station")
    parser.add_argument("--curve", default="design/negative_sensor/calibration.csv")
    parser.add_argument("--sizing", default="design/negative_sensor/sizing.json")
    parser.add_argument("--predictions", default="design/negative_sensor/predictions.csv")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise TlpError("no run folder (argument or SIGNOFF_DIR)")
        if not arguments.corner:
            raise TlpError("no corner (--corner or SIGNOFF_CORNER)")
        curve = read_curve(arguments.curve)
        base, unit, nominal = read_picks(arguments.sizing)
        at_nominal, at_code, floor, code = read_run(arguments.folder, arguments.readout, curve, nominal)
        result = calibrate(at_nominal, at_code, floor, curve, code)
        search, _ = read_search(Path(arguments.folder) / SEARCH_FILE, arguments.readout)
        trim_figures = ladder(search, base, unit) | reach(search, curve, base, unit, nominal)
        predicted = predicted_readouts(arguments.predictions, arguments.sizing, arguments.corner)
        deviation = None if predicted is None else deviation_pct(predicted, (at_nominal[LOW], at_nominal[HIGH]))
    except (TlpError, OSError, ValueError, KeyError) as error:
        print(f"allpin.tlp: {error}", file=sys.stderr)
        return 1

    if result["gain"] is None:
        print(f"r(5 A) - r(1 A) lies within the leakage floor at code {result['code']}, "
              f"so the calibration is undefined and the error is the whole range")
    print(f"code = {result['code']}")
    if result["gain"] is not None:
        print(f"gain = {result['gain']:.6g}")
        print(f"offset_ua = {result['offset_ua']:.6g}")
    print(f"cal_error_a = {result['cal_error_a']:.6g}")
    print(f"raw_error_a = {result['raw_error_a']:.6g}")
    if deviation is None:
        print(f"the sizing tool predicts no readouts at {arguments.corner}, so no predict_dev_pct is printed")
    else:
        print(f"predict_dev_pct = {deviation:.6g}")
    for current, readout in at_code.items():
        print(f"readout_{column_name(current)[1:]}a_ua = {readout:.6g}")
    for code, readout in enumerate(search):
        print(f"code{code}_5a_ua = {readout:.6g}")
    for name, value in trim_figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
