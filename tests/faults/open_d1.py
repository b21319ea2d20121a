# Deliberate test bug: a fault build step (open_d1) that opens the D1-to-C wire.
# It deletes the cell d1_c_link, the only path from D1's source to node C,
# from the built GDS of both cells in place. Run it from the project root.

import sys

import klayout.db as db

LINK = "d1_c_link"
FILES = ["build/gds/negative_sensor_core.gds", "build/gds/negative_sensor.gds"]

missing = []
for path in FILES:
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(LINK)
    if cell is None:
        missing.append(path)
        continue
    layout.delete_cell(cell.cell_index())
    layout.write(path)
    print(f"open_d1: deleted {LINK} from {path}")

if missing:
    print(f"open_d1: no {LINK} in {', '.join(missing)}", file=sys.stderr)
    sys.exit(1)
