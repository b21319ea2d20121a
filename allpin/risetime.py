import argparse
import os
import re
import sys
from pathlib import Path

from allpin.waves import WaveError, read_columns, value_at

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
RISE_NAME = re.compile(r"^(\d+(?:\.\d+)?)([fpnum]?)$")


class RisetimeError(WaveError):
    pass


def rise_of(name):
    """Rise time in s from a column suffix such as 200p or 2n."""
    match = RISE_NAME.match(name)
    if not match:
        raise RisetimeError(f"column suffix {name!r} is not a rise time")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def shifts_pct(readouts):
    """Change of each readout against that of the shortest rise, in %, keyed by rise."""
    reference_rise = min(readouts)
    reference = readouts[reference_rise]
    if reference <= 0:
        raise RisetimeError(f"the readout for the shortest rise is {reference:g} A, so no shift can be given")
    return {rise: 100.0 * abs(value - reference) / reference
            for rise, value in readouts.items() if rise != reference_rise}


def time_above(time, values, threshold):
    """Total time the waveform spends above the threshold, crossings interpolated."""
    total = 0.0
    for index in range(1, len(time)):
        start, stop = time[index - 1], time[index]
        first, second = values[index - 1] - threshold, values[index] - threshold
        if first > 0 and second > 0:
            total += stop - start
        elif first > 0 or second > 0:
            above = max(first, second)
            total += (stop - start) * above / (abs(first) + abs(second))
    return total


def measure(time, columns, pulse_start, width, delay, lag_threshold):
    readouts, levels = {}, {}
    for name, values in columns.items():
        kind, _, suffix = name.partition("_")
        if kind not in ("sense", "level"):
            continue
        rise = rise_of(suffix)
        when = pulse_start + width + rise + delay
        (readouts if kind == "sense" else levels)[rise] = (suffix, value_at(time, values, when))
    if len(readouts) < 2:
        raise RisetimeError("fewer than two sense columns")
    if set(levels) != set(readouts):
        raise RisetimeError("the level columns do not match the sense columns")
    lag_names = [name for name in columns if name.startswith("lag_")]
    if len(lag_names) != 1:
        raise RisetimeError("expected one lag column")
    x_names = [name for name in columns if name.startswith("x_")]
    if len(x_names) != 1:
        raise RisetimeError("expected one column of node X")
    vgs_names = [name for name in columns if name.startswith("vgs_")]
    if len(vgs_names) != 1:
        raise RisetimeError("expected one column of M1's gate-source voltage")

    figures = {}
    for rise in sorted(readouts):
        suffix, value = readouts[rise]
        figures[f"readout_{suffix}_ua"] = 1e6 * value
        figures[f"level_{suffix}_v"] = levels[rise][1]
    shifts = shifts_pct({rise: value for rise, (_, value) in readouts.items()})
    for rise in sorted(shifts):
        figures[f"shift_{readouts[rise][0]}_pct"] = shifts[rise]
    figures["shift_pct"] = max(shifts.values())

    lag = columns[lag_names[0]]
    figures["well_lag_v"] = max(lag)
    figures["lag_time_ns"] = 1e9 * time_above(time, lag, lag_threshold)
    figures["x_min_v"] = min(columns[x_names[0]])
    figures["m1_vgs_max_v"] = max(columns[vgs_names[0]])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.risetime", description="readout shift against rise time")
    parser.add_argument("waves", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--pulse-start", type=float, required=True, help="s")
    parser.add_argument("--width", type=float, required=True, help="s between the half-amplitude points")
    parser.add_argument("--delay", type=float, default=1e-6, help="readout, s after the falling edge ends")
    parser.add_argument("--lag-threshold", type=float, default=0.5, help="V")
    arguments = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.waves
    try:
        time, columns = read_columns(path)
        figures = measure(time, columns, arguments.pulse_start, arguments.width,
                          arguments.delay, arguments.lag_threshold)
    except WaveError as error:
        print(f"allpin.risetime: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
