import argparse
import os
import sys
from pathlib import Path

from allpin.waves import WaveError, read_columns, value_at


class DroopError(WaveError):
    pass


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
        time, columns = read_columns(path)
        start = arguments.pulse_end + arguments.settle
        stop = arguments.pulse_start + arguments.hold
        figures = {name: droop_pct(time, level, start, stop) for name, level in columns.items()}
    except WaveError as error:
        print(f"allpin.droop: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        print(f"droop_{name.removeprefix('level_')}_pct = {figure:.6g}")
    print(f"droop_pct = {max(figures.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
