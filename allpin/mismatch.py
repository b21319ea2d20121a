import argparse
import os
import sys
from pathlib import Path

from allpin import tlp

# File and column that the mismatch deck writes
SENSE_FILE = "mismatch_sense.txt"
COLUMN = "sense_1a"


def readout_ua(folder, moment):
    """SENSE in uA at the readout time, from the deck's wrdata file."""
    values = tlp.columns_at(Path(folder) / SENSE_FILE, moment)
    if COLUMN not in values:
        raise tlp.TlpError(f"{Path(folder) / SENSE_FILE}: no column {COLUMN}")
    return values[COLUMN]


def reading_a(curve, readout):
    """The untrimmed reading N^-1(r) with a = 1 and b = 0, as raw_error_a maps a readout, and whether
    the readout lay outside N and was clamped."""
    low, high = curve[0][1], curve[-1][1]
    return tlp.inverse(curve, readout), not low <= readout <= high


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.mismatch", description="the untrimmed 1 A estimate of one sample")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder, $SIGNOFF_DIR when not given")
    parser.add_argument("--readout", type=float, required=True, help="s")
    parser.add_argument("--curve", default="design/negative_sensor/calibration.csv")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder:
            raise tlp.TlpError("no run folder (argument or SIGNOFF_DIR)")
        curve = tlp.read_curve(arguments.curve)
        readout = readout_ua(arguments.folder, arguments.readout)
        reading, clamped = reading_a(curve, readout)
    except tlp.TlpError as error:
        print(f"allpin.mismatch: {error}", file=sys.stderr)
        return 1

    if clamped:
        print(f"the readout {readout:.6g} uA lies outside N ({curve[0][1]:.6g} to {curve[-1][1]:.6g} uA), "
              f"so the reading is clamped to {reading:g} A")
    print(f"readout_1a_ua = {readout:.6g}")
    print(f"reading_1a_a = {reading:.6g}")
    # signoff's 3sigma is the mean plus and minus three sigma, judged against the row's
    # max, so the estimate is printed as its error against the injected current.
    print(f"estimate_1a_a = {reading - tlp.LOW:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
