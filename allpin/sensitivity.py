import argparse
import json
import sys
from pathlib import Path

from allpin.spice import FAILURES
from allpin.standin import StandinError, figures_in

BANDS = ("zero", "low", "nominal", "top")
CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
READOUTS = ("0p5", "1p0", "2p0", "3p0", "4p0", "5p0")


class SensitivityError(Exception):
    pass


def voided(folder):
    """The line of ngspice's log that voided a run, or None when it did not void."""
    try:
        found = FAILURES.search((Path(folder) / "run.log").read_text())
    except OSError:
        return None
    return found.group(0).strip() if found and not (Path(folder) / "post.log").exists() else None


def figures(folder):
    """Every figure that a stand-in run's post step printed, each once."""
    log = Path(folder) / "post.log"
    try:
        found = figures_in(log.read_text())
    except OSError as error:
        raise SensitivityError(f"{log}: cannot read ({error.strerror})") from None
    except StandinError as error:
        raise SensitivityError(f"{log}: {error}") from None
    return {name: values[-1] for name, values in found.items()}


def need(table, name, where):
    if name not in table:
        raise SensitivityError(f"{where}: no {name}")
    return table[name]


def tables(root, rs_path):
    """Markdown tables of the tlp, risetime and droop runs at each point of the band."""
    try:
        rs = json.loads(Path(rs_path).read_text())["diodes"]["diode_b"]["corners"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SensitivityError(f"{rs_path}: cannot read diode B's band ({error!r})") from None
    lines = ["| R_s | Corner | R_s (ohm) | " + " | ".join(f"r({name.replace('p', '.')} A) (uA)" for name in READOUTS)
             + " | code | cal_error_a (A) | shift_pct | x_min_v (V) | m1_vgs_max_v (V) | well_lag_v (V) |",
             "|---|---|---|" + "---|" * len(READOUTS) + "---|---|---|---|---|---|"]
    for band in BANDS:
        for corner in CORNERS:
            where = Path(root) / band
            ohm = 0.0 if band == "zero" else rs[corner][f"{band}_ohm"]
            if voided(where / "tlp" / corner):
                cells = ["voids"] * (len(READOUTS) + 2)
            else:
                tlp = figures(where / "tlp" / corner)
                cells = [f"{need(tlp, f'readout_{name}a_ua', where / 'tlp' / corner):.1f}" for name in READOUTS]
                cells += [f"{need(tlp, 'code', where):.0f}", f"{need(tlp, 'cal_error_a', where):.3f}"]
            if voided(where / "risetime" / corner):
                cells += ["voids"] * 4
            else:
                rise = figures(where / "risetime" / corner)
                cells += [f"{need(rise, 'shift_pct', where):.2f}", f"{need(rise, 'x_min_v', where):.3f}",
                          f"{need(rise, 'm1_vgs_max_v', where):.3f}", f"{need(rise, 'well_lag_v', where):.3f}"]
            lines.append(f"| {band} | {corner} | {ohm:.3f} | " + " | ".join(cells) + " |")
    lines += ["", "| R_s | R_s at ff_hot (ohm) | droop_pct |", "|---|---|---|"]
    for band in BANDS:
        droop = figures(Path(root) / band / "droop" / "ff_hot")
        ohm = 0.0 if band == "zero" else rs["ff_hot"][f"{band}_ohm"]
        lines.append(f"| {band} | {ohm:.3f} | {need(droop, 'droop_pct', Path(root) / band):.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.sensitivity",
                                     description="tables of the stand-in runs across diode B's series resistance")
    parser.add_argument("root", nargs="?", default="build/sensitivity")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json")
    arguments = parser.parse_args(argv)
    try:
        text = tables(arguments.root, arguments.rs)
    except SensitivityError as error:
        print(f"allpin.sensitivity: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
