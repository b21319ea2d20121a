"""Cuts one sample of signoff's mismatch run into this folder: the SENSE rows around the readout time,
the post step's figures and the nominal curve that the post step read."""

import shutil
import sys
from pathlib import Path

HERE = Path(__file__).parent
FROM, TO = 1.125e-6, 1.135e-6


def main(folder, curve):
    folder = Path(folder)
    lines = (folder / "mismatch_sense.txt").read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if line.strip() and FROM <= float(line.split()[0]) <= TO]
    (HERE / "sample_sense.txt").write_text("\n".join(kept) + "\n")
    shutil.copy(folder / "post.log", HERE / "sample_post.txt")
    shutil.copy(curve, HERE / "nominal.csv")


if __name__ == "__main__":
    main(*sys.argv[1:])
