import argparse
import sys
from pathlib import Path

from allpin import benches, calibrate, diode, extraction, pad_diode, report, schematic, shrink, size, sizes, tables, trim


def command_schematic(arguments):
    devices = sizes.load(arguments.sizes)
    written = schematic.write_schematics(devices, arguments.out, arguments.sizes)
    for path in written:
        print(f"wrote {path}")


def command_devices(arguments):
    devices = sizes.load(arguments.sizes)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(sizes.device_list(devices, arguments.sizes))
    print(f"wrote {out}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    steps = {"tables": tables.main, "diode": diode.main, "size": size.main, "report": report.main, "trim": trim.main,
             "calibrate": calibrate.main, "shrink": shrink.main, "benches": benches.main, "rs": pad_diode.main,
             "extract": extraction.main}
    if argv[:1] and argv[0] in steps:
        return steps[argv[0]](argv[1:])

    parser = argparse.ArgumentParser(prog="allpin", description="Sizing and trim of the ESD peak-level sensor")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("schematic", help="write xschem schematics and symbols from device sizes")
    step.add_argument("--sizes", default="build/sizing/sizing.json")
    step.add_argument("--out", default="build/xschem")
    step.set_defaults(run=command_schematic)

    commands.add_parser("tables", help="sweep the gm/ID tables of the kit devices in ngspice", add_help=False)
    commands.add_parser("diode", help="sweep diode B's drop against pad current in ngspice", add_help=False)
    commands.add_parser("size", help="size the devices from the targets and the tables", add_help=False)
    commands.add_parser("report", help="print the predicted figures beside ngspice", add_help=False)
    commands.add_parser("trim", help="choose the trim range and step from a Monte Carlo", add_help=False)
    commands.add_parser("calibrate", help="simulate the nominal curve N at tt", add_help=False)
    commands.add_parser("shrink", help="predict cal_error_a against M1's width", add_help=False)
    commands.add_parser("benches", help="write the bench decks from their templates", add_help=False)
    commands.add_parser("rs", help="series resistance of the drawn pad diodes, its band and nominal", add_help=False)
    commands.add_parser("extract", help="the top cell's netlist for signoff, with the pad diodes' series resistance",
                        add_help=False)

    step = commands.add_parser("devices", help="write the device list of the Magic layout script")
    step.add_argument("--sizes", default="build/sizing/sizing.json")
    step.add_argument("--out", default="build/devices/sizes.tcl")
    step.set_defaults(run=command_devices)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizes.SizesError, schematic.SchematicError) as error:
        print(f"allpin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
