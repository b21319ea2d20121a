"""Prints the review's figures from the study's run folders and from build/review_architecture."""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT))

from allpin.tlp import error_a, inverse, two_point  # noqa: E402

STUDY = ROOT / "build/architecture"
REVIEW = ROOT / "build/review_architecture"
AMPS = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0]
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_0-9\-]+)\s*=\s*(\S+)\s*$")


def figures(folder):
    path = folder / "post.log" if (folder / "post.log").is_file() else folder / "run.log"
    found = {}
    for name, value in FIGURE.findall(path.read_text()):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def curve(found):
    return [(amps, found[f"readout_s{amps:g}_ua".replace(".", "p")]) for amps in AMPS]


def mapping(nominal, readouts):
    points = dict(readouts)
    return two_point(points[1.0], points[5.0], nominal, 0.0)


def carried_error(nominal, calibrated_at, used_at):
    """Error in A of the readouts at one point, through the two-point calibration made at another."""
    gain, offset = mapping(nominal, calibrated_at)
    return error_a(dict(used_at), nominal, gain, offset)


def own_error(nominal, readouts):
    return error_a(dict(readouts), nominal, *mapping(nominal, readouts))


def study(candidate, band, point):
    return figures(STUDY / candidate / band / f"pulses_{point}")


def main():
    for candidate in ("drain_25k_reset", "present"):
        nominal = curve(study(candidate, "nominal", "tt"))
        print(f"# {candidate}")
        for calibrated, used in (("ss_cold", "ss_cold_3v0"), ("tt", "tt_cold"), ("tt", "tt_hot")):
            for band in ("nominal", "low", "top"):
                at, then = curve(study(candidate, band, calibrated)), curve(study(candidate, band, used))
                shift = dict(then)[1.0] - dict(at)[1.0]
                print(f"calibrated at {calibrated}, used at {used}, {band}: r(1 A) shift {shift:+.1f} uA, "
                      f"error {carried_error(nominal, at, then):.2f} A")
        for used in ("tt_3v0", "tt_3v6"):
            folder = REVIEW / f"supply_{candidate}_{used}"
            if (folder / "run.log").is_file() and "readout_s5_ua" in figures(folder):
                at, then = curve(figures(REVIEW / f"supply_{candidate}_tt")), curve(figures(folder))
                print(f"calibrated at tt 3.3 V, used at {used}: r(1 A) {dict(at)[1.0]:.1f} -> {dict(then)[1.0]:.1f} uA, "
                      f"r(5 A) {dict(at)[5.0]:.1f} -> {dict(then)[5.0]:.1f} uA, "
                      f"error {carried_error(nominal, at, then):.2f} A")
    nominal = curve(study("drain_25k_reset", "nominal", "tt"))
    print("# drain_25k_reset with R_D's temperature terms")
    for point in ("tt_hot", "tt_cold"):
        for band in ("low", "nominal", "top"):
            folder = REVIEW / f"tc_{point}_{band}"
            if not (folder / "run.log").is_file() or "readout_s5_ua" not in figures(folder):
                print(f"{point} {band}: no figures")
                continue
            found, old = figures(folder), study("drain_25k_reset", band, point)
            print(f"{point} {band}: cal_error_a {own_error(nominal, curve(found)):.3f} A "
                  f"(study {own_error(nominal, curve(old)):.3f}), r(0.5, 1, 1.5, 5 A) "
                  + ", ".join(f"{dict(curve(found))[a]:.1f}" for a in (0.5, 1.0, 1.5, 5.0))
                  + f" uA, X at 5 A {found['x_s5_v']:.3f} V (study {old['x_s5_v']:.3f})")


if __name__ == "__main__":
    main()
