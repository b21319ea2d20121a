import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from allpin import mismatch, size, tlp
from allpin.outputs import write_together

NAMES = ("standby", "droop", "risetime", "swing", "tlp", "stress", "mismatch")
CODES = 8
PLACEHOLDER = re.compile(r"@([A-Z0-9_]+)@")

SCHEMA = {
    "event": {"reset_end_ns": "time", "start_ns": "time", "readout_delay_ns": "time", "line_ohm": "number",
              "trim_v": "number"},
    "tlp": {"currents_a": "list"},
    "droop": {"currents_a": "list"},
    "risetime": {"current_a": "number", "rises_ns": "list"},
    "swing": {"cycles": "count", "frequency_mhz": "number", "edge_ns": "time", "current_a": "number"},
    "standby": {"window_ns": "time"},
    "stress": {"current_a": "number", "after_ns": "time"},
}

# Gate, source and drain of each 5 V device as bench expressions; {n} is the copy's index
GATES = {
    "m1": ("0", "v(pad{n})", "v(xdut{n}.xcore.d)"),
    "mb1": ("v(pad{n})", "0", "v(xdut{n}.xcore.pw)"),
    "mb2": ("0", "v(pad{n})", "v(xdut{n}.xcore.pw)"),
    "mr": ("v(xdut{n}.xcore.rst)", "v(xdut{n}.xcore.pw)", "0"),
    "mrp": ("v(reset{n})", "v(vddio{n})", "v(xdut{n}.xcore.rst)"),
    "mrn": ("v(reset{n})", "0", "v(xdut{n}.xcore.rst)"),
    "mrc": ("0", "v(xdut{n}.xcore.pw)", "v(xdut{n}.xcore.rst)"),
}
STRESS_CASES = {1: "negative event, reset over", 2: "negative event, RESET_N held low", 3: "positive event"}


class BenchError(Exception):
    pass


# INPUTS
def read_stimulus(path):
    """The stimulus file, checked key by key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: cannot parse ({error})") from None
    for section in data:
        if section not in SCHEMA:
            raise BenchError(f"{path}: {section}: unknown section")
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise BenchError(f"{path}: {section}: missing section")
        for key in table:
            if key not in keys:
                raise BenchError(f"{path}: {section}.{key}: unknown key")
        for key, kind in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise BenchError(f"{path}: {name}: missing")
            values = table[key] if kind == "list" else [table[key]]
            if kind == "list" and (not isinstance(values, list) or not values):
                raise BenchError(f"{path}: {name}: not a list")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise BenchError(f"{path}: {name}: {value!r} is not a number")
                if value <= 0:
                    raise BenchError(f"{path}: {name}: {value} must be above 0")
                if kind == "count" and not isinstance(value, int):
                    raise BenchError(f"{path}: {name}: {value!r} is not a whole number")
            if kind == "list" and any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise BenchError(f"{path}: {name}: the values must rise")
    return data


def nominal_code(path):
    try:
        code = json.loads(Path(path).read_text())["trim"]["nominal_code"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no trim.nominal_code ({error!r})") from None
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise BenchError(f"{path}: trim.nominal_code: {code!r} is not a code from 0 to {CODES - 1}")
    return code


def curve_target_ua(path):
    """N at the high calibration current, in uA, which the code search aims at."""
    try:
        return tlp.curve_at(tlp.read_curve(path), tlp.HIGH)
    except tlp.TlpError as error:
        raise BenchError(str(error)) from None


# NUMBERS
def seconds(value):
    """A time in s as ngspice reads it, with a unit prefix and no rounding noise."""
    for prefix, scale in (("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if abs(value) >= scale or prefix == "p":
            return f"{round(value / scale, 6):g}{prefix}"


def spoken(value):
    """A time for a comment, such as 200 ps."""
    text = seconds(value)
    return f"{text[:-1]} {text[-1]}s"


def tag(current):
    """A current as a vector name: 1.0 A is 1a and 0.5 A is 0p5a."""
    return f"{current:g}".replace(".", "p") + "a"


def trim_levels(code):
    return {f"TRIM{bit}": "{vtrim}" if code >> bit & 1 else "0" for bit in range(3)}


def fill(template, values, where):
    """Replaces every @NAME@ of the template; a name without a value fails."""
    def one(match):
        name = match.group(1)
        if name not in values:
            raise BenchError(f"{where}: @{name}@ has no value")
        return str(values[name])

    return PLACEHOLDER.sub(one, template)


# TIMING
class Timing:
    """Stimulus times in s, shared by the decks and the post steps."""

    def __init__(self, stimulus, pulse):
        event = stimulus["event"]
        self.reset_end = event["reset_end_ns"] * 1e-9
        self.start = event["start_ns"] * 1e-9
        self.delay = event["readout_delay_ns"] * 1e-9
        self.width = pulse["width_ns"] * 1e-9
        self.rise = pulse["rise_fast_ns"] * 1e-9
        self.hold = pulse["hold_us"] * 1e-6
        if not self.reset_end < self.start:
            raise BenchError(f"the reset ends at {seconds(self.reset_end)}, after the pulse starts")
        swing = stimulus["swing"]
        self.edge = swing["edge_ns"] * 1e-9
        self.period = 1e-6 / swing["frequency_mhz"]
        self.cycles = swing["cycles"]
        self.window = stimulus["standby"]["window_ns"] * 1e-9

    def pulse_end(self, rise=None):
        """End of the falling edge of a pulse whose half-amplitude points are the width apart."""
        return self.start + self.width + (self.rise if rise is None else rise)

    def readout(self, rise=None):
        return self.pulse_end(rise) + self.delay

    def swing_end(self):
        return self.start + (self.cycles - 1) * self.period + self.period / 2 + self.edge

    def swing_high(self):
        return self.period / 2 - self.edge


def stop(last):
    """Simulation end, 10 ns past the last time a bench reads, on a 10 ns grid."""
    return seconds(math.ceil(round((last + 10e-9) / 10e-9, 6)) * 10e-9)


# DECKS
def common(stimulus, sizing_input, code, timing):
    supply = sizing_input["supply"]
    values = {"VDD": f"{supply['vddio_v']:g}", "SENSE_V": f"{supply['sense_v']:g}",
              "TRIM_V": f"{stimulus['event']['trim_v']:g}", "RESET_FALL": seconds(timing.reset_end - 1e-9),
              "RESET_END": seconds(timing.reset_end), "START": seconds(timing.start),
              "WIDTH": seconds(timing.width), "RISE": seconds(timing.rise), "LINE": f"{stimulus['event']['line_ohm']:g}"}
    values.update(trim_levels(code))
    return values


def standby_values(stimulus, values, timing):
    start = timing.readout()
    return values | {
        "WINDOW_FROM": seconds(start), "WINDOW_TO": seconds(start + timing.window),
        "STOP": stop(start + timing.window)}


def droop_values(stimulus, values, timing):
    currents = stimulus["droop"]["currents_a"]
    if len(currents) != 2:
        raise BenchError(f"droop.currents_a: the bench takes two currents, not {len(currents)}")
    low, high = currents
    return values | {"LOW_A": f"{low:g}", "HIGH_A": f"{high:g}", "LOW_TAG": tag(low), "HIGH_TAG": tag(high),
                     "HOLD": spoken(timing.hold), "STOP": stop(timing.start + timing.hold)}


def reset_of(values):
    return f"pwl(0 0 {values['RESET_FALL']} 0 {values['RESET_END']} {{vdd}})"


def copy_lines(index, title, values, reset, ends, rise):
    """One copy of the cell on its own TLP line, supplies and trim pins, pulsed through ends."""
    lines = [f"* {title}", f"vddio{index} vddio{index} 0 {{vdd}}", f"vsense{index} sense{index} 0 {{vsense}}",
             f"vreset{index} reset{index} 0 {reset}"]
    lines += [f"vtrim{bit}{index} trim{bit}{index} 0 {values[f'TRIM{bit}']}" for bit in range(3)]
    return lines + [f"ipad{index} {ends} pulse(0 {{ipeak}} {values['START']} {rise} {rise} {{width - {rise}}} 10u)",
                    f"rline{index} pad{index} 0 {{rline}}",
                    f"xdut{index} pad{index} vddio{index} 0 sense{index} reset{index} trim0{index} trim1{index} "
                    f"trim2{index} negative_sensor", ""]


def risetime_values(stimulus, values, timing):
    rises = [rise * 1e-9 for rise in stimulus["risetime"]["rises_ns"]]
    if len(rises) < 2:
        raise BenchError("risetime.rises_ns: the shift needs two rises or more")
    if not math.isclose(rises[0], timing.rise):
        raise BenchError(f"risetime.rises_ns: the first rise {seconds(rises[0])} is not the fastest of the "
                         f"sizing input, {seconds(timing.rise)}")
    blocks, vectors, columns = [], [], []
    for index, rise in enumerate(rises):
        name = seconds(rise)
        blocks += copy_lines(index, f"{spoken(rise).upper()} RISE", values, reset_of(values), f"pad{index} 0", name)
        vectors += [f"let sense_{name} = -i(vsense{index})"]
        columns += [f"sense_{name}"]
    vectors += [f"let level_{seconds(rise)} = v(vddio{index}) - v(xdut{index}.xcore.c)"
                for index, rise in enumerate(rises)]
    columns += [f"level_{seconds(rise)}" for rise in rises]
    return values | {
        "CURRENT_A": f"{stimulus['risetime']['current_a']:g}",
        "RISES_TEXT": ", ".join(spoken(rise) for rise in rises[:-1]) + f" and {spoken(rises[-1])}",
        "RISE0_TAG": seconds(rises[0]), "RISE0": spoken(rises[0]), "COPIES": "\n".join(blocks), "VECTORS": "\n".join(vectors),
        "COLUMNS": " ".join(columns), "STOP": stop(max(timing.readout(rise) for rise in rises))}


def stress_values(stimulus, values, timing):
    settings = stimulus["stress"]
    blocks, vectors = [], []
    for index, case in STRESS_CASES.items():
        reset = "0" if index == 2 else reset_of(values)
        # the positive event pushes the current into PAD, through diode A to VDDIO
        ends = f"0 pad{index}" if index == 3 else f"pad{index} 0"
        blocks += copy_lines(index, case.upper(), values, reset, ends, values["RISE"])
    for device, (gate, source, drain) in GATES.items():
        terms = []
        for index in STRESS_CASES:
            g, s_, d = (node.format(n=index) for node in (gate, source, drain))
            vectors += [f"let {device}_gs{index} = abs({g} - {s_})", f"let {device}_gd{index} = abs({g} - {d})",
                        f"meas tran {device}_gs{index}_max max {device}_gs{index}",
                        f"meas tran {device}_gd{index}_max max {device}_gd{index}"]
            terms += [f"{device}_gs{index}_max", f"{device}_gd{index}_max"]
        vectors.append(f"let {device}_gate_v = {terms[0]}")
        for term in terms[1:]:
            vectors += [f"if {term} > {device}_gate_v", f"  let {device}_gate_v = {term}", "end"]
        vectors.append(f"print {device}_gate_v")
    watched = seconds(timing.start + timing.width + settings["after_ns"] * 1e-9)
    vectors += [f"meas tran x_least min v(xdut1.xcore.x) from={values['START']} to={watched}",
                "let x_min_v = x_least", "print x_min_v"]
    return values | {"CURRENT_A": f"{settings['current_a']:g}", "COPIES": "\n".join(blocks),
                     "VECTORS": "\n".join(vectors),
                     "STOP": stop(timing.start + timing.width + settings["after_ns"] * 1e-9)}


def swing_values(stimulus, values, timing):
    settings = stimulus["swing"]
    if timing.swing_high() <= 0:
        raise BenchError("swing: the edges leave no flat top at this frequency")
    return values | {
        "CYCLES": settings["cycles"], "FREQUENCY_MHZ": f"{settings['frequency_mhz']:g}",
        "CURRENT_A": f"{settings['current_a']:g}", "EDGE": seconds(timing.edge),
        "SWING_HIGH": seconds(timing.swing_high()), "PERIOD": seconds(timing.period),
        "SWING_END": spoken(timing.swing_end()), "EDGE_TEXT": spoken(timing.edge),
        "STOP": stop(max(timing.swing_end(), timing.pulse_end()) + timing.delay)}


def tlp_values(stimulus, values, timing, code, target_ua=None):
    """The tlp deck. Without a target it runs the nominal code only, for the nominal curve."""
    currents = stimulus["tlp"]["currents_a"]
    for needed in (tlp.LOW, tlp.HIGH):
        if not any(math.isclose(current, needed) for current in currents):
            raise BenchError(f"tlp.currents_a: no {needed:g} A, which the calibration reads")
    if len(currents) < CODES:
        raise BenchError(f"tlp.currents_a: the code search needs {CODES} stations, not {len(currents)}")
    readout = seconds(timing.readout())
    stations = [f"xs{index} reset tlp_station ipeak={{i{index}}} code={{c{index}}}" for index in range(len(currents))]
    stations.append(f"xidle reset tlp_station ipeak=0 code={{c{len(currents)}}}")
    parameters = [f".param i{index}={current:g} c{index}={code}" for index, current in enumerate(currents)]
    parameters.append(f".param c{len(currents)}={code}")

    def readouts(names):
        return [f"let {name} = -i(v.xs{index}.vsense)" for index, name in enumerate(names)] + [
            "let idle = -i(v.xidle.vsense)"]

    def station_codes(choice):
        return [f"alterparam c{index} = {choice}" for index in range(len(currents) + 1)]

    columns = [tlp.column_name(current) for current in currents]
    passes = ["", "* NOMINAL CODE", "run"] + readouts(columns) + [
        f"wrdata {tlp.NOMINAL_FILE} {' '.join(columns)} idle"]
    if target_ua is not None:
        search = [f"code{index}" for index in range(CODES)]
        passes += ["", f"* EVERY CODE AT {tlp.HIGH:g} A"]
        passes += [f"alterparam i{index} = {tlp.HIGH:g}" for index in range(CODES)]
        passes += [f"alterparam i{index} = 0" for index in range(CODES, len(currents))]
        passes += [f"alterparam c{index} = {index}" for index in range(CODES)]
        passes += ["reset", "run"] + readouts(search)
        passes += [f"meas tran r{index} find code{index} at={readout}" for index in range(CODES)]
        passes += ["", "* CODE NEAREST N", "* The lower code wins a tie, as in allpin.tlp.",
                   f"let target = {target_ua:.6g}e-6", "set chosen = 0", "let nearest = abs(r0 - target)"]
        for index in range(1, CODES):
            passes += [f"if abs(r{index} - target) < nearest", f"  let nearest = abs(r{index} - target)",
                       f"  set chosen = {index}", "end"]
        passes += ["let chosen_code = 0 * time + $chosen",
                   f"wrdata {tlp.SEARCH_FILE} {' '.join(search)} idle chosen_code", "",
                   "* THE CHOSEN CODE", f"if $chosen <> {code}"]
        passes += [f"  alterparam i{index} = {current:g}" for index, current in enumerate(currents)]
        passes += ["  " + line for line in station_codes("$chosen")]
        passes += ["  reset", "  run"] + ["  " + line for line in readouts(columns)]
        passes += [f"  wrdata {tlp.CHOSEN_FILE} {' '.join(columns)} idle", "end"]

    return values | {
        "DELAY": spoken(timing.delay), "HIGH_A": f"{tlp.HIGH:g}",
        "CURRENTS_TEXT": f"{currents[0]:g} A to {currents[-1]:g} A",
        "STATIONS": "\n".join(parameters + [""] + stations), "PASSES": "\n".join(passes),
        "STOP": stop(timing.readout())}


def mismatch_values(stimulus, values, timing):
    column = mismatch.COLUMN.removeprefix("sense_")
    return values | {"DELAY": spoken(timing.delay), "CURRENT_A": f"{tlp.LOW:g}", "TAG": column,
                     "FILE": mismatch.SENSE_FILE, "STOP": stop(timing.readout())}


def render(name, template, stimulus, sizing_input, code, target_ua=None, source="sizing.json"):
    timing = Timing(stimulus, sizing_input["pulse"])
    values = common(stimulus, sizing_input, code, timing)
    if name == "tlp":
        filled = tlp_values(stimulus, values, timing, code, target_ua)
    else:
        filled = {"standby": standby_values, "droop": droop_values, "risetime": risetime_values,
                  "swing": swing_values, "stress": stress_values,
                  "mismatch": mismatch_values}[name](stimulus, values, timing)
    filled["GENERATED"] = f"* generated by allpin benches from {template}, {source}; do not edit"
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise BenchError(f"{template}: cannot read ({error.strerror})") from None
    return fill(text, filled, template)


def post_times(stimulus, sizing_input):
    """The times that each bench's post step must be given, in s."""
    timing = Timing(stimulus, sizing_input["pulse"])
    return {"droop": {"--pulse-start": timing.start, "--pulse-end": timing.pulse_end(), "--hold": timing.hold},
            "risetime": {"--pulse-start": timing.start, "--width": timing.width, "--delay": timing.delay},
            "swing": {"--swing-readout": timing.swing_end() + timing.delay, "--pulse-readout": timing.readout()},
            "tlp": {"--readout": timing.readout()}, "mismatch": {"--readout": timing.readout()}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin benches", description="write the bench decks from their templates")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--stimulus", default="design/negative_sensor/benches.toml")
    parser.add_argument("--curve", default="build/calibration/calibration.csv")
    parser.add_argument("--templates", default="benches/templates")
    parser.add_argument("--out", default="build/benches")
    arguments = parser.parse_args(argv)

    try:
        stimulus = read_stimulus(arguments.stimulus)
        sizing_input = size.read_input(arguments.input)
        code = nominal_code(arguments.sizing)
        target = curve_target_ua(arguments.curve)
        texts = {}
        for name in NAMES:
            template = Path(arguments.templates) / f"{name}.sp.in"
            texts[Path(arguments.out) / f"{name}.sp"] = render(
                name, template, stimulus, sizing_input, code, target if name == "tlp" else None,
                source=f"{arguments.sizing}, {arguments.stimulus} and {arguments.curve}"
                if name == "tlp" else f"{arguments.sizing} and {arguments.stimulus}")
        written = write_together(texts)
    except (BenchError, size.SizingError) as error:
        print(f"allpin benches: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
