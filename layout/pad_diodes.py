import argparse
import sys
from pathlib import Path

import klayout.db as db

import place
# place.py has put the project root on the path
from allpin import size as sizing_input, sizes as sizing

TOP = "pad_diodes"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pad diodes of negative_sensor alone, from the sizing input")
    parser.add_argument("input", nargs="?", default=str(place.INPUT))
    parser.add_argument("--devices", default="build/pad_diodes/devices", help="folder of the Magic device GDS")
    parser.add_argument("--out", default="build/pad_diodes/pad_diodes.gds")
    arguments = parser.parse_args(argv)
    try:
        sizes = sizing.pad_diodes(arguments.input)
        pad = sizing_input.read_input(arguments.input)["pad"]
    except (sizing.SizesError, sizing_input.SizingError) as error:
        raise SystemExit(f"pad_diodes.py: {error}") from None

    layout = db.Layout()
    layout.dbu = 0.001
    for name in sizes:
        layout.read(str(Path(arguments.devices) / f"{name}.gds"))
    devices = {name: place.Device(layout, name, entry["model"]) for name, entry in sizes.items()}

    # Same drawing as in negative_sensor, with buses as long as the diodes.
    cell = layout.create_cell(TOP)
    diodes = place.PadDiodes(layout, cell, devices, pad)
    diodes.finish()
    place.write(layout, cell, Path(arguments.out))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    sys.exit(main())
