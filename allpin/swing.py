import argparse
import os
import sys
from pathlib import Path

from allpin.waves import WaveError, read_columns, value_at

# Printed in place of the ratio where the 0.5 A readout is at the leakage
# floor, so that the row fails instead of taking a ratio of two leakages.
UNDEFINED_RATIO = 10.0


class SwingError(WaveError):
    pass


def ratio(swing, pulse, floor):
    """Swing readout over pulse readout, and the reason where it is undefined."""
    floor = abs(floor)
    if pulse - floor <= floor:
        return UNDEFINED_RATIO, (f"the 0.5 A readout of {pulse:.4g} A lies within the leakage floor "
                                 f"of {floor:.4g} A, so the ratio is undefined and {UNDEFINED_RATIO:g} is printed")
    return swing / pulse, None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.swing", description="normal-swing readout against a 0.5 A pulse")
    parser.add_argument("waves", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--swing-readout", type=float, required=True, help="s")
    parser.add_argument("--pulse-readout", type=float, required=True, help="s")
    arguments = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.waves
    try:
        time, columns = read_columns(path)
        for name in ("sense_swing", "sense_pulse", "sense_floor", "level_pulse"):
            if name not in columns:
                raise SwingError(f"{path}: no column {name}")
        swing = value_at(time, columns["sense_swing"], arguments.swing_readout)
        pulse = value_at(time, columns["sense_pulse"], arguments.pulse_readout)
        floor = value_at(time, columns["sense_floor"], arguments.pulse_readout)
        level = value_at(time, columns["level_pulse"], arguments.pulse_readout)
    except WaveError as error:
        print(f"allpin.swing: {error}", file=sys.stderr)
        return 1

    figure, reason = ratio(swing, pulse, floor)
    print(f"readout_swing_ua = {1e6 * swing:.6g}")
    print(f"readout_pulse_ua = {1e6 * pulse:.6g}")
    print(f"floor_ua = {1e6 * floor:.6g}")
    print(f"level_pulse_v = {level:.6g}")
    if reason:
        print(reason)
    print(f"ratio = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
