import argparse
import sys

from allpin import schematic, sizes


def command_schematic(arguments):
    devices = sizes.load(arguments.sizes)
    written = schematic.write_schematics(devices, arguments.out, arguments.sizes)
    for path in written:
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin", description="Sizing and trim of the ESD peak-level sensor")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("schematic", help="write xschem schematics and symbols from device sizes")
    step.add_argument("--sizes", default="design/negative_sensor/first_pass.toml")
    step.add_argument("--out", default="build/xschem")
    step.set_defaults(run=command_schematic)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (sizes.SizesError, schematic.SchematicError) as error:
        print(f"allpin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
