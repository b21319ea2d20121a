"""Prints the candidate table from the run folders that run.sh leaves under build/candidates/."""

import re
import sys
from bisect import bisect_left
from pathlib import Path

ROW_CORNERS = ["tt", "ss", "ff", "tt_cold", "tt_hot"]
AMPS = [1, 2, 3, 4, 5]
UNDEFINED_A = 4.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    """Figures of one run folder, or an empty dict where the run left none."""
    found = {}
    log = folder / "post.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    raise SystemExit(f"table.py: {log}: {line.strip()} is not a number") from None
    return found


def inverse(curve, value):
    """Current at which the rising curve (readouts at AMPS) takes the value, clamped to its ends."""
    value = min(max(value, curve[0]), curve[-1])
    index = max(1, min(bisect_left(curve, value), len(curve) - 1))
    low, high = curve[index - 1], curve[index]
    share = 0.0 if high == low else (value - low) / (high - low)
    return AMPS[index - 1] + share * (AMPS[index] - AMPS[index - 1])


def calibrated_error(nominal, readouts):
    """Largest error in A after mapping r(1 A) and r(5 A) onto the nominal curve, as the tlp bench will."""
    if any(value is None for value in readouts + nominal):
        return UNDEFINED_A
    if any(later <= earlier for earlier, later in zip(nominal, nominal[1:])):
        return UNDEFINED_A
    span = readouts[-1] - readouts[0]
    if span <= 0:
        return UNDEFINED_A
    gain = (nominal[-1] - nominal[0]) / span
    offset = nominal[0] - gain * readouts[0]
    return max(abs(inverse(nominal, gain * value + offset) - amps) for value, amps in zip(readouts, AMPS))


def worst(values, pick=max):
    defined = [value for value in values if value is not None]
    return pick(defined) if len(defined) == len(values) else None


def candidate_row(folder):
    def one(bench, corner, name, pick=max):
        values = figures(folder / f"{bench}_{corner}").get(name)
        return pick(values) if values else None

    shifts = [one("risetime", corner, "shift_pct") for corner in ROW_CORNERS]
    curves = {corner: [one("risetime" if amps == 5 else f"risetime_{amps}a", corner, "readout_200p_ua")
                       for amps in AMPS] for corner in ROW_CORNERS}
    errors = [calibrated_error(curves["tt"], curves[corner]) for corner in ROW_CORNERS]
    return {
        "shift": shifts,
        "worst_shift": worst(shifts),
        "ss_cold": one("risetime", "ss_cold", "shift_pct"),
        "droop": one("droop", "ff_hot", "droop_pct"),
        "standby_na": (lambda value: None if value is None else 1e3 * value)(one("standby", "ff_hot", "idd_ua")),
        "swing": worst([one("swing", corner, "ratio") for corner in ROW_CORNERS]),
        "readout_1a": worst([curves[corner][0] for corner in ROW_CORNERS], min),
        "rs_mohm": (lambda value: None if value is None else 1e3 * value)(one("rs_tolerance", "ff", "rs_max_ohm")),
        "x_ff": one("risetime", "ff", "x_min_v", min),
        "x_ff_hot_3v0": one("risetime", "ff_hot_3v0", "x_min_v", min),
        "cal_error": worst(errors),
    }


def text(value, digits=2):
    if value is None:
        return "none"
    return f"{value:.{digits}g}" if abs(value) < 0.01 or abs(value) >= 1000 else f"{value:.{digits}f}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else Path("build/candidates")
    names = argv[1:] or sorted(path.name for path in root.iterdir() if (path / "cells.spice").is_file())
    print("| Candidate | shift_pct tt, ss, ff, tt_cold, tt_hot | ss and -40 C | droop_pct ff_hot | standby ff_hot (nA) "
          "| swing.ratio | least 1 A readout (uA) | Rs max (mohm) | X at 5 A, ff (V) | X at 5 A, ff, 125 C, 3.0 V (V) "
          "| calibrated error estimate (A) |")
    print("|---" * 11 + "|")
    for name in names:
        row = candidate_row(root / name)
        shifts = ", ".join(text(value, 1) for value in row["shift"])
        print(f"| {name} | {shifts} | {text(row['ss_cold'], 1)} | {text(row['droop'])} | {text(row['standby_na'], 1)} "
              f"| {text(row['swing'])} | {text(row['readout_1a'], 1)} | {text(row['rs_mohm'], 1)} "
              f"| {text(row['x_ff'])} | {text(row['x_ff_hot_3v0'])} | {text(row['cal_error'])} |")


if __name__ == "__main__":
    main()
