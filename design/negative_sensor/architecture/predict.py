"""Predicts V_B, X and M1's current at 5 A from the device tables, with diode B's R_s as an input."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from allpin.devices import DiodeCurve, Kit, TableError  # noqa: E402
from allpin.drain import operating_point  # noqa: E402

NMOS5, PMOS5 = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
CORNERS = {"tt": 27, "ss": 27, "ff": 27, "tt_cold": -40, "tt_hot": 125}


def predictions(tables, rs_path, m1, load, drain_ohm=0.0, amps=5.0, vddio=3.3):
    kit = Kit(tables, [NMOS5, PMOS5], CORNERS)
    diode = DiodeCurve(Path(tables) / "diode_b.csv")
    band = json.loads(Path(rs_path).read_text())["diodes"]["diode_b"]["corners"]
    rows = []
    for corner in CORNERS:
        for point in ("low", "nominal", "top"):
            ohm = band[corner][f"{point}_ohm"]
            v_b = diode.drop(corner, amps) + ohm * amps
            x, current, _, clamped = operating_point(kit(NMOS5, corner), kit(PMOS5, corner), v_b, vddio, m1, load,
                                                        drain_ohm)
            rows.append((corner, point, ohm, v_b, x, current, clamped))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(ROOT / "build/tables"))
    parser.add_argument("--rs", default=str(ROOT / "build/pad_diodes/rs.json"))
    parser.add_argument("--m1", default="60,1", help="M1's width and length, um")
    parser.add_argument("--load", default="16,0.5", help="each stack half's width and length, um")
    # 10 squares of xhigh_po at 0.35 um read 25.6 kohm at tt and 27 C (tests/test_architecture.py)
    parser.add_argument("--runs", help="a candidate's run folders under build/architecture, printed beside")
    parser.add_argument("--drain-ohm", type=float, default=25.6e3, help="resistor between M1's drain and X")
    arguments = parser.parse_args(argv)
    m1 = tuple(float(value) for value in arguments.m1.split(","))
    load = tuple(float(value) for value in arguments.load.split(","))
    try:
        rows = predictions(arguments.tables, arguments.rs, m1, load, arguments.drain_ohm)
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"predict.py: {error}", file=sys.stderr)
        return 1
    beside = " V_B, run (V) | X, run (V) |" if arguments.runs else ""
    print(f"| Corner | R_s | R_s (ohm) | V_B(5 A) (V) | X at 5 A (V) | M1 current (uA) |{beside}")
    print("|---|---|---|---|---|---|" + ("---|---|" if arguments.runs else ""))
    for corner, point, ohm, v_b, x, current, clamped in rows:
        mark = " (M1 at its table's least VDS)" if clamped else ""
        measured = ""
        if arguments.runs:
            post = ROOT / "build/architecture" / arguments.runs / point / f"pulses_{corner}" / "post.log"
            try:
                found = dict(line.split(" = ") for line in post.read_text().splitlines() if " = " in line)
                measured = f" {-float(found['b_s5_v']):.3f} | {float(found['x_s5_v']):.3f} |"
            except (OSError, KeyError, ValueError) as error:
                print(f"predict.py: {post}: {error!r}", file=sys.stderr)
                return 1
        print(f"| {corner} | {point} | {ohm:.3f} | {v_b:.3f} | {x:.3f}{mark} | {1e6 * current:.1f} |{measured}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
