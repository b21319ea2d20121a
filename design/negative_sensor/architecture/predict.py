"""Predicts V_B, X and M1's current at 5 A from the device tables, with diode B's R_s as an input."""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from allpin.devices import DiodeCurve, Kit, TableError  # noqa: E402
from allpin.size import highest_balanced  # noqa: E402

NMOS5, PMOS5 = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
CORNERS = {"tt": 27, "ss": 27, "ff": 27, "tt_cold": -40, "tt_hot": 125}
BISECTIONS = 40
FLOOR = 1e-9  # A


def drain_current(nmos, v_b, x, m1, drain_ohm):
    """M1's current with a resistor between its drain and X, by bisection on the drain's height above PAD."""
    if drain_ohm == 0:
        return nmos.current(m1[1], m1[0], x + v_b, v_b)
    low, high = 0.1, max(x + v_b, 0.1)
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if nmos.current(m1[1], m1[0], middle, v_b) > (x + v_b - middle) / drain_ohm:
            high = middle
        else:
            low = middle
    return (x + v_b - low) / drain_ohm


def operating_point(nmos, pmos, v_b, vddio, m1, load, drain_ohm=0.0):
    """X and M1's current where M1 (gate at VSS, source at PAD) meets the two-PMOS stack, by bisection on X.

    m1 and load are (width, length) in um. M1's drain may fall to 0.1 V above PAD, the table's least VDS,
    and the point is then returned as clamped.
    """
    def balance(x):
        current = drain_current(nmos, v_b, x, m1, drain_ohm)
        # below the table's least current the stack drops less than any tabled VSG, so X lies higher
        if current < FLOOR:
            return vddio - x, current
        return vddio - 2 * pmos.vgs_for(current, load[1], load[0]) - x, current

    low, high = 0.1 - v_b, vddio
    if balance(low)[0] < 0:
        return low, balance(low)[1], True
    low = highest_balanced(balance, low, high)
    return low, balance(low)[1], False


def predictions(tables, rs_path, m1, load, drain_ohm=0.0, amps=5.0, vddio=3.3):
    kit = Kit(tables, [NMOS5, PMOS5], CORNERS)
    diode = DiodeCurve(Path(tables) / "diode_b.csv")
    band = json.loads(Path(rs_path).read_text())["diodes"]["diode_b"]["corners"]
    rows = []
    for corner in CORNERS:
        for point in ("low", "nominal", "top"):
            ohm = band[corner][f"{point}_ohm"]
            v_b = diode.drop(corner, amps) + ohm * amps
            x, current, clamped = operating_point(kit(NMOS5, corner), kit(PMOS5, corner), v_b, vddio, m1, load,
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
