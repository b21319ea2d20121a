"""Prints the architecture study's tables from the run folders that study.py leaves under build/architecture/."""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))
sys.path.insert(0, str(HERE))

from allpin.tlp import error_a, inverse, two_point  # noqa: E402
from study import AMPS, BANDS, CROSSINGS, PLAN, ROWS  # noqa: E402

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
UNDEFINED_A = 4.0


class TableError(Exception):
    pass


def figures(folder):
    """Figures of one run folder; None where ngspice voided it (a run.log without post.log)."""
    log, post = folder / "run.log", folder / "post.log"
    if not post.is_file():
        if log.is_file():
            return None
        raise TableError(f"{folder}: not run")
    found = {}
    for line in post.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
        except ValueError:
            raise TableError(f"{post}: {line.strip()} is not a number") from None
    return found


def need(found, name, where, pick=None):
    """The figure's value; a figure printed more than once needs a pick (the standby bench prints two)."""
    if name not in found:
        raise TableError(f"{where}: no {name}")
    values = found[name]
    if len(values) > 1 and pick is None:
        raise TableError(f"{where}: {name} printed {len(values)} times")
    return pick(values) if pick else values[0]


def station(amps):
    return f"s{amps:g}".replace(".", "p")


def curve(found, where):
    return [(amps, need(found, f"readout_{station(amps)}_ua", where)) for amps in AMPS]


def calibrated(nominal, readouts):
    """Two-point calibration of a curve at 1 A and 5 A onto the nominal curve: (gain, offset, error in A)."""
    if any(later[1] <= earlier[1] for earlier, later in zip(nominal, nominal[1:])):
        return None, None, UNDEFINED_A
    points = dict(readouts)
    mapping = two_point(points[1.0], points[5.0], nominal, 0.0)
    if mapping is None:
        return None, None, UNDEFINED_A
    return mapping[0], mapping[1], error_a(points, nominal, *mapping)


def estimate(nominal, gain, offset, readout):
    return UNDEFINED_A if gain is None else inverse(nominal, gain * readout + offset)


def line_deviation_pct(volts, readouts):
    """Largest distance of the readouts from their least-squares line in V_B, in % of the readout span."""
    count = len(volts)
    mean_v, mean_r = sum(volts) / count, sum(readouts) / count
    spread = sum((volt - mean_v) ** 2 for volt in volts)
    if spread == 0 or max(readouts) == min(readouts):
        raise TableError("no spread in V_B or in the readout")
    slope = sum((volt - mean_v) * (readout - mean_r) for volt, readout in zip(volts, readouts)) / spread
    worst = max(abs(readout - (mean_r + slope * (volt - mean_v))) for volt, readout in zip(volts, readouts))
    return 100 * worst / (max(readouts) - min(readouts))


def worst(pairs, pick=max):
    """The (point, value) pair with the largest (or least) value; the first on a tie."""
    if not pairs:
        raise TableError("nothing to pick from")
    best = pairs[0]
    for pair in pairs[1:]:
        if pick(pair[1], best[1]) != best[1]:
            best = pair
    return best


class Candidate:
    def __init__(self, root, name):
        self.root, self.name = Path(root), name
        self.loose = set()  # runs that finished only with other options than signoff's

    def run(self, band, bench, point):
        folder = self.root / self.name / band / f"{bench}_{point}"
        found = figures(folder)
        deck = folder / "run.sp"
        if found is not None and deck.is_file():
            options = re.search(r"(?m)^\.option seed=1 (.*)$", deck.read_text())
            if options and options.group(1) != "reltol=2e-3":
                self.loose.add(f"{band} {bench} {point} ({options.group(1)})")
        return found

    def nominal(self):
        found = self.run("nominal", "pulses", "tt")
        if found is None:
            raise TableError(f"{self.name}: the tt pulses run at the nominal R_s voids, so there is no N")
        return curve(found, self.root / self.name / "nominal/pulses_tt")

    def band(self, band):
        """Figures of one point of the band, worst over the points each figure is judged at."""
        nominal = self.nominal()
        row = {"voids": []}
        errors, crossing_errors, widths, seconds, xs, gates, deviations = [], [], [], [], [], [], []
        for point in ROWS + CROSSINGS:
            found = self.run(band, "pulses", point)
            if found is None:
                row["voids"].append(f"pulses {point}")
                continue
            where = self.root / self.name / band / f"pulses_{point}"
            readouts = curve(found, where)
            gain, offset, error = calibrated(nominal, readouts)
            (errors if point in ROWS else crossing_errors).append((point, error))
            xs.append((point, need(found, "x_s5_v", where)))
            gates.append((point, -need(found, "b_s5_v", where)))
            if point in ROWS:
                volts = [-need(found, f"b_{station(amps)}_v", where) for amps in AMPS]
                deviations.append((point, line_deviation_pct(volts, [value for _, value in readouts])))
                for name, amps in (("w10_1", 1.0), ("w10_5", 5.0), ("w100_1", 1.0), ("w100_5", 5.0)):
                    guess = estimate(nominal, gain, offset, need(found, f"readout_{name}_ua", where))
                    widths.append((f"{name} {point}", guess - amps))
                second = estimate(nominal, gain, offset, need(found, "readout_second_1_ua", where))
                seconds.append((point, second - 1.0))
            if point == "tt":
                row["tt"] = dict(readouts)
        for bench, figure, key, pick in (("risetime", "shift_pct", "shift", max),
                                         ("risetime", "x_min_v", "x_rise", min),
                                         ("risetime", "well_lag_v", "lag", max),
                                         ("swing", "ratio", "swing", max),
                                         ("droop", "droop_pct", "droop", max),
                                         ("standby", "idd_ua", "standby", max)):
            pairs = []
            for point in PLAN[bench]:
                found = self.run(band, bench, point)
                if found is None:
                    if f"{bench} {point}" not in row["voids"]:
                        row["voids"].append(f"{bench} {point}")
                    continue
                if bench == "risetime" and key == "shift" and point not in ROWS:
                    continue
                pairs.append((point, need(found, figure, self.root / self.name / band / f"{bench}_{point}",
                                          max if bench == "standby" else None)))
            row[key] = worst(pairs, pick) if pairs else None
        row["cal"] = worst(errors) if errors else None
        row["cal_crossings"] = worst(crossing_errors) if crossing_errors else None
        row["x"] = worst(xs, min) if xs else None
        row["vgs"] = worst(gates) if gates else None
        row["line"] = worst(deviations) if deviations else None
        row["width"] = worst([(name, abs(value)) for name, value in widths]) if widths else None
        row["widths_tt"] = {name.split()[0]: value for name, value in widths if name.endswith(" tt")}
        row["second"] = worst([(point, abs(value)) for point, value in seconds]) if seconds else None
        return row


def cell(pair, digits=2):
    if pair is None:
        return "voids"
    point, value = pair
    return f"{value:.{digits}f} ({point})"


def tables(root, names, bands=BANDS):
    lines = ["| Candidate | R_s | r(0.5 A), r(1 A), r(5 A) at tt (uA) | Straight-line deviation in V_B (%) "
             "| cal_error_a, rows (A) | cal_error_a, crossings (A) | 10 ns, 100 ns at 1 A and 5 A, tt (A) "
             "| Worst width error (A) | Second event at 1 A, error (A) |",
             "|---|---|---|---|---|---|---|---|---|"]
    stresses = ["| Candidate | R_s | shift_pct | droop_pct | swing.ratio | standby (uA) | X at 5 A, pulses (V) "
                "| X, risetime (V) | M1 VGS (V) | Well lag (V) | Voided runs | Runs with other options |",
                "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in names:
        candidate = Candidate(root, name)
        for band in bands:
            row = candidate.band(band)
            tt = row.get("tt")
            readouts = ", ".join(f"{tt[amps]:.1f}" for amps in (0.5, 1.0, 5.0)) if tt else "voids"
            width = row["widths_tt"]
            widths = ", ".join(f"{value + amps:.2f}" for key, amps in (("w10_1", 1), ("w100_1", 1), ("w10_5", 5),
                                                                      ("w100_5", 5))
                               for value in [width.get(key)] if value is not None) or "voids"
            lines.append(f"| {name} | {band} | {readouts} | {cell(row['line'], 1)} | {cell(row['cal'])} "
                         f"| {cell(row['cal_crossings'])} | {widths} | {cell(row['width'])} | {cell(row['second'])} |")
            stresses.append(f"| {name} | {band} | {cell(row['shift'])} | {cell(row['droop'])} "
                            f"| {cell(row['swing'], 7) if row['swing'] and row['swing'][1] < 0.01 else cell(row['swing'])} "
                            f"| {cell(row['standby'], 3)} | {cell(row['x'])} | {cell(row['x_rise'])} "
                            f"| {cell(row['vgs'])} | {cell(row['lag'])} | {', '.join(row['voids']) or 'none'} "
                            f"| {', '.join(sorted(run.split(' ', 1)[1] for run in candidate.loose if run.startswith(band))) or 'none'} |")
    return "\n".join(lines) + "\n\n" + "\n".join(stresses) + "\n"


def bounding_table(root, name):
    """R18's bound: the 200 ps edge at the band's top against the 2 ns and 20 ns edges at its low end."""
    candidate = Candidate(root, name)
    lines = ["| Corner | r(5 A), 200 ps, top (uA) | r(5 A), 2 ns, low (uA) | r(5 A), 20 ns, low (uA) "
             "| Bounding shift (%) | shift_pct, nominal (%) |", "|---|---|---|---|---|---|"]
    for point in ROWS:
        top, low, nominal = (candidate.run(band, "risetime", point) for band in ("top", "low", "nominal"))
        if None in (top, low, nominal):
            lines.append(f"| {point} | voids | | | | |")
            continue
        fast = need(top, "readout_200p_ua", f"{name} top risetime {point}")
        slow = [need(low, f"readout_{edge}_ua", f"{name} low risetime {point}") for edge in ("2n", "20n")]
        bound = max(abs(value - fast) for value in slow) / fast * 100
        lines.append(f"| {point} | {fast:.1f} | {slow[0]:.1f} | {slow[1]:.1f} | {bound:.1f} "
                     f"| {need(nominal, 'shift_pct', name):.2f} |")
    return "\n".join(lines) + "\n"


def detail_table(root, name, bands=BANDS):
    """Each point of one candidate: readouts, cal_error_a, X and V_B at 5 A, and the second event."""
    candidate = Candidate(root, name)
    nominal = candidate.nominal()
    lines = ["| R_s | Point | r(1 A), r(5 A) (uA) | r(1 A) after a 5 A event and a reset (uA) | cal_error_a (A) "
             "| Second event at 1 A, error (A) | X at 5 A (V) | V_B at 5 A (V) |", "|---|---|---|---|---|---|---|---|"]
    for band in bands:
        for point in ROWS + CROSSINGS:
            found = candidate.run(band, "pulses", point)
            if found is None:
                lines.append(f"| {band} | {point} | voids | | | | | |")
                continue
            where = Path(root) / name / band / f"pulses_{point}"
            readouts = dict(curve(found, where))
            gain, offset, error = calibrated(nominal, list(readouts.items()))
            second = need(found, "readout_second_1_ua", where)
            lines.append(f"| {band} | {point} | {readouts[1.0]:.1f}, {readouts[5.0]:.1f} | {second:.1f} "
                         f"| {error:.3f} | {estimate(nominal, gain, offset, second) - 1.0:+.3f} "
                         f"| {need(found, 'x_s5_v', where):.3f} | {-need(found, 'b_s5_v', where):.3f} |")
    return "\n".join(lines) + "\n"


SWEEP_POINTS = [("nominal", "ss_cold_3v0"), ("top", "ss_cold_3v0"), ("low", "ff"), ("top", "tt_hot")]


def sweep_table(root, names):
    """cal_error_a and X at 5 A of each swept candidate at the five points that the sweep ran."""
    heads = " | ".join(f"{point} at the {band} R_s" for band, point in SWEEP_POINTS)
    lines = [f"| Candidate | r(0.5 A), r(5 A) at tt (uA) | 10 ns, 5 A at tt (A) | {heads} |",
             "|---|---|---|" + "---|" * len(SWEEP_POINTS)]
    for name in names:
        candidate = Candidate(root, name)
        nominal = candidate.nominal()
        tt = candidate.run("nominal", "pulses", "tt")
        gain, offset, _ = calibrated(nominal, nominal)
        short = estimate(nominal, gain, offset, need(tt, "readout_w10_5_ua", name))
        cells = []
        for band, point in SWEEP_POINTS:
            found = candidate.run(band, "pulses", point)
            if found is None:
                cells.append("voids")
                continue
            where = Path(root) / name / band / f"pulses_{point}"
            cells.append(f"{calibrated(nominal, curve(found, where))[2]:.2f}, {need(found, 'x_s5_v', where):.2f}")
        lines.append(f"| {name} | {nominal[0][1]:.1f}, {nominal[-1][1]:.1f} | {short:.2f} | {' | '.join(cells)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--root", default=str(HERE.parents[2] / "build/architecture"))
    parser.add_argument("--bands", default=",".join(BANDS))
    parser.add_argument("--sweep", action="store_true", help="the five-point table of the sweep's candidates")
    parser.add_argument("--detail", action="store_true", help="every point of each candidate, and R18's bound")
    arguments = parser.parse_args(argv)
    try:
        if arguments.detail:
            for name in arguments.candidates:
                print(f"{name}\n\n{detail_table(arguments.root, name)}\n{bounding_table(arguments.root, name)}")
        elif arguments.sweep:
            print(sweep_table(arguments.root, arguments.candidates), end="")
        else:
            print(tables(arguments.root, arguments.candidates, arguments.bands.split(",")), end="")
    except TableError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
