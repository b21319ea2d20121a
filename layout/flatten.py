import sys
from pathlib import Path

import klayout.db as db

BOUNDARY = (235, 4)          # every device's own boundary, which Magic reads as a redefined cell boundary


def main(argv):
    if len(argv) != 2:
        print("usage: flatten.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    if not source.is_file():
        print(f"flatten.py: {source}: no such file", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        print(f"flatten.py: {source}: cannot read ({str(error).splitlines()[0]})", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"flatten.py: {source}: {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    tops[0].flatten(-1, True)
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is not None:
        layout.clear_layer(boundary)
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
