# Deliberate test bug: a fault build step (no_guard_ring) that removes M1's P+ ring.
# It deletes the cell guard_M1, M1's body ring in the isolated P-well, and its instances
# from the built GDS of both cells in place. Run it from the project root.

import sys

import klayout.db as db

RING = "guard_M1"
FILES = ["build/gds/negative_sensor_core.gds", "build/gds/negative_sensor.gds"]

missing = []
for path in FILES:
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(RING)
    if cell is None:
        missing.append(path)
        continue
    layout.delete_cell(cell.cell_index())
    layout.write(path)
    print(f"no_guard_ring: deleted {RING} from {path}")

if missing:
    print(f"no_guard_ring: no {RING} in {', '.join(missing)}", file=sys.stderr)
    sys.exit(1)
