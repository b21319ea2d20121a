import argparse
import math
import os
import sys
from pathlib import Path


class DroopError(Exception):
    pass


def read_levels(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DroopError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise DroopError(f"{path}: no waveform")

    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise DroopError(f"{path}: first line is not a header of time and levels")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DroopError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DroopError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DroopError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns.pop(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DroopError(f"{path}: time does not increase")
    return time, columns


def value_at(time, level, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return level[index - 1] + share * (level[index] - level[index - 1])
    raise DroopError(f"the waveform ends before {when:g} s")


def droop_pct(time, level, start, stop):
    """Largest change of the level in either direction over [start, stop], in % of the level at start."""
    if not time[0] <= start < stop:
        raise DroopError(f"the window {start:g} s to {stop:g} s is not inside the waveform")
    if time[-1] < stop:
        raise DroopError(f"the waveform ends at {time[-1]:g} s, before {stop:g} s")
    first = value_at(time, level, start)
    if first <= 0:
        raise DroopError(f"the stored level at {start:g} s is {first:g} V, so no droop can be given")
    inside = [value for moment, value in zip(time, level) if start <= moment <= stop]
    inside.append(value_at(time, level, stop))
    change = max(abs(value - first) for value in inside)
    return 100.0 * change / first


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.droop", description="droop of the stored level")
    parser.add_argument("levels", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--pulse-start", type=float, required=True, help="s")
    parser.add_argument("--pulse-end", type=float, required=True, help="end of the falling edge, s")
    parser.add_argument("--settle", type=float, default=100e-9, help="s after the pulse end")
    parser.add_argument("--hold", type=float, default=2e-6, help="s after the pulse start")
    arguments = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.levels
    try:
        time, columns = read_levels(path)
        start = arguments.pulse_end + arguments.settle
        stop = arguments.pulse_start + arguments.hold
        figures = {name: droop_pct(time, level, start, stop) for name, level in columns.items()}
    except DroopError as error:
        print(f"allpin.droop: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        print(f"droop_{name.removeprefix('level_')}_pct = {figure:.6g}")
    print(f"droop_pct = {max(figures.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
