"""Prints the readout study's tables from the run folders that readout.py and stress.py leave."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import readout  # noqa: E402
from allpin import signal, tlp  # noqa: E402
from allpin.signal import SignalError  # noqa: E402

ROWS, CROSSINGS, BANDS = readout.ROWS, readout.CROSSINGS, readout.BANDS
SIGNAL_BAND = readout.SIGNOFF  # the signal, supply, width and untrimmed figures, as signoff would run them
SUPPLY = {"v30_1": (3.0, 1.0), "v30_5": (3.0, 5.0), "v36_1": (3.6, 1.0), "v36_5": (3.6, 5.0)}
WIDTH = {"w10_5": (5.0, "s5"), "w100_5": (5.0, "s5"), "w10_1": (1.0, "s1"), "w100_1": (1.0, "s1")}

# REVIEW
# the sixth review's figures of the signed-off cell, A (low and high end of a range)
REVIEW = {
    "1 A at 3.0 V": (0.50, 0.50),
    "1 A at 3.6 V": (2.4, 3.8),
    "5 A at 3.0 V": (1.9, 3.3),
    "10 ns, 5 A": (0.50, 0.50),
    "100 ns, 1 A": (5.0, 5.0),
    "HMM-like": (1.5, 1.6),
    "untrimmed 1 A": (0.50, 4.68),
    "raw_error_a, tt_cold": (3.68, 3.68),
    "mismatch 3-sigma at 1 A": (1.74, 1.74),
}


def station(amps):
    return f"s{amps:g}".replace(".", "p")


class Candidate:
    def __init__(self, root, name, stress_root=None):
        self.root, self.name = Path(root), name
        self.stress_root = Path(stress_root) if stress_root else None
        self.voids, self.loose = [], []

    def run(self, band, bench, point):
        folder = readout.folder_of(self.root, self.name, band, bench, point)
        if not (folder / "post.log").is_file():
            if (folder / "run.log").is_file():
                if f"{bench} {point} {band}" not in self.voids:
                    self.voids.append(f"{bench} {point} {band}")
                return None
            raise SignalError(f"{folder}: not run")
        options = re.search(r"(?m)^\.option seed=1 (.*)$", (folder / "run.sp").read_text())
        if options is None:
            raise SignalError(f"{folder}: run.sp holds no options line")
        if options.group(1) != readout.OPTIONS and f"{bench} {point} {band} ({options.group(1)})" not in self.loose:
            self.loose.append(f"{bench} {point} {band} ({options.group(1)})")
        return signal.read_figures(folder / "post.log")

    def curve(self, found, where):
        return [(amps, signal.need(found, f"readout_{station(amps)}_ua", where)) for amps in readout.AMPS]

    def nominal(self, band="nominal"):
        """N, the tt curve at code 3: signoff's series resistance for its own band, else the nominal R_s."""
        band = readout.SIGNOFF if band == readout.SIGNOFF else "nominal"
        found = self.run(band, "signal", "tt")
        if found is None:
            raise SignalError(f"{self.name}: the tt signal run voids at {band}, so there is no N")
        return self.curve(found, f"{self.name} tt {band}")

    def point(self, band, point):
        """The signal figures of one point, or None where its run voided."""
        found = self.run(band, "signal", point)
        if found is None:
            return None
        where = f"{self.name} {band} {point}"
        nominal = self.nominal(band)
        readouts = self.curve(found, where)
        points = dict(readouts)
        mapping = signal.mapping(nominal, points[1.0], points[5.0])
        result = {
            "readouts": points,
            "cal_error_a": tlp.UNDEFINED_ERROR_A if mapping is None else tlp.error_a(points, nominal, *mapping),
            "raw_error_a": tlp.error_a(points, nominal, 1.0, 0.0),
            "untrimmed_1a_a": signal.untrimmed_a(nominal, points[1.0]),
            "raw_extended_a": signal.untrimmed_extended_a(nominal, points),
            "signal_mv_per_a": signal.signal_mv_per_a(signal.need(found, "level_s1_v", where),
                                                      signal.need(found, "level_s5_v", where)),
            "slope_ua_per_a": signal.slope_ua_per_a(points[1.0], points[5.0]),
            "pedestal": signal.pedestal(points[0.5], points[5.0]),
            "x_least_v": min(signal.need(found, f"x_{name}_v", where) for name in readout.STATIONS
                             if name != "idle"),
        }
        for name in list(SUPPLY) + list(WIDTH) + ["hmm", "second_1", "w10_3"]:
            result[name] = signal.estimate_a(nominal, mapping, signal.need(found, f"readout_{name}_ua", where))
        result["supply_shift_a"] = {name: signal.shift_a(signal.need(found, f"readout_{name}_ua", where), points[amps],
                                                          signal.local_slope(points, amps))
                                    for name, (_, amps) in SUPPLY.items()}
        result["supply_error_a"] = max(abs(result[name] - amps) if result[name] is not None else tlp.UNDEFINED_ERROR_A
                                       for name, (_, amps) in SUPPLY.items())
        widths = []
        for name, (amps, reference) in WIDTH.items():
            reading = result[name]
            widths.append(100.0 * tlp.UNDEFINED_ERROR_A if reading is None
                          else signal.width_error_pct(reading, amps))
        result["width_error_pct"] = max(widths)
        levels = {name: signal.need(found, f"level_{name}_v", where) for name in SUPPLY}
        result["levels"] = levels
        result["level_1a_v"] = signal.need(found, "level_s1_v", where)
        return result

    def screen(self):
        """shift_pct at tt_hot and the supply screen at tt (A that 0.3 V would read, larger of 1 A and 5 A)."""
        found = self.run("nominal", "risetime", "tt_hot")
        shift = None if found is None else signal.need(found, "shift_pct", f"{self.name} risetime tt_hot")
        tt = self.point("nominal", "tt")
        screens = [signal.supply_screen(tt["levels"][f"v30_{amps}"], tt["levels"][f"v36_{amps}"], 3.0, 3.6,
                                        tt["signal_mv_per_a"]) for amps in (1, 5)]
        return shift, max(screens)

    def cal_error(self, band, point):
        """cal_error_a of one point from its curve run, or from its signal run where no curve run was made;
        None where the run voided."""
        bench = "curve" if (readout.folder_of(self.root, self.name, band, "curve", point) / "run.log").is_file() \
            else "signal"
        found = self.run(band, bench, point)
        if found is None:
            return None
        nominal = self.nominal(band)
        points = dict(self.curve(found, f"{self.name} {band} {point}"))
        mapping = signal.mapping(nominal, points[1.0], points[5.0])
        return tlp.UNDEFINED_ERROR_A if mapping is None else tlp.error_a(points, nominal, *mapping)

    def rows(self, band):
        """Binding rows of one point of the band, worst over the five corners, and over the crossings."""
        row = {}
        errors = [(point, error) for point in ROWS if (error := self.cal_error(band, point)) is not None]
        row["cal_error_a"] = signal.worst(errors) if errors else None
        if band == "nominal":
            crossing = [(point, error) for point in CROSSINGS if (error := self.cal_error(band, point)) is not None]
            row["cal_error_crossings_a"] = signal.worst(crossing) if crossing else None
        for bench, figure, key in (("risetime", "shift_pct", "shift_pct"), ("risetime", "well_lag_v", "well_lag"),
                                   ("swing", "ratio", "swing"), ("droop", "droop_pct", "droop_pct")):
            pairs = []
            for points, bands in readout.PLAN[bench]:
                if band not in bands:
                    continue
                for point in points:
                    found = self.run(band, bench, point)
                    if found is not None:
                        pairs.append((point, signal.need(found, figure, f"{self.name} {band} {bench} {point}")))
            row[key] = signal.worst(pairs) if pairs else None
        return row

    def standby(self):
        pairs = []
        for points, bands in readout.PLAN["standby"]:
            for point in points:
                folder = readout.folder_of(self.root, self.name, "nominal", "standby", point)
                if not (folder / "post.log").is_file():
                    continue
                values = [float(line.split("=")[1]) for line in (folder / "post.log").read_text().splitlines()
                          if line.startswith("idd_ua =")]
                if len(values) != 2:
                    raise SignalError(f"{folder}: {len(values)} figures of idd_ua, expected 2")
                pairs.append((point, max(values)))
        return signal.worst(pairs) if pairs else None

    def mismatch(self):
        """Mean, 3-sigma and clamped count of the untrimmed 1 A estimate's error over the samples through
        the candidate's own N, and the readout's 3-sigma over N's local slope at 1 A."""
        folders = sorted((self.root / self.name / "mismatch").glob("tt_sample_*"))
        if not folders:
            return None
        readouts = []
        for folder in folders:
            found = signal.read_figures(folder / "post.log")
            readouts.append(signal.need(found, "readout_1a_ua", str(folder)))
        nominal = self.nominal(readout.SIGNOFF)
        errors = [signal.untrimmed_a(nominal, value) - 1.0 for value in readouts]
        low, high = nominal[0][1], nominal[-1][1]
        local = (tlp.curve_at(nominal, 1.5) - tlp.curve_at(nominal, 0.5)) / 1.0
        mean = sum(errors) / len(errors)
        width = signal.three_sigma(errors)
        return {"samples": len(errors), "mean_a": mean, "three_sigma_a": width, "upper_a": mean + width,
                "bound_a": abs(mean) + width, "clamped": sum(not low <= value <= high for value in readouts),
                "sigma_ua": signal.three_sigma(readouts) / 3, "local_three_sigma_a": signal.three_sigma(readouts) / local,
                "readouts": readouts}

    def stress(self):
        if not self.stress_root:
            return None
        cases = [json.loads(path.read_text()) for path in sorted((self.stress_root / self.name).glob("*/*/figures.json"))]
        events = [case for case in cases if "devices" in case]
        if not events:
            return None
        def gate(kinds, devices=None):
            pairs = [(f"{name} {case['kind']} {case['point']} {case['vdd']:.1f} V {case['band']}",
                      max(figures["vgs"], figures["vgd"]))
                     for case in events if case["kind"] in kinds
                     for name, figures in case["devices"].items() if devices is None or name in devices]
            return signal.worst(pairs, magnitude=False) if pairs else None
        x = signal.least((f"{case['kind']} {case['point']} {case['vdd']:.1f} V {case['band']}", case["x_min_v"])
                         for case in events)
        return {"negative": gate(("negative", "negative_reset")), "positive": gate(("positive",)),
                "mc": gate(("negative", "negative_reset", "positive"), ("MC",)), "x_least": x, "cases": len(events)}


def fmt(value, digits=2):
    return "void" if value is None else f"{value:.{digits}f}"


def pair(found, digits=2):
    return "void" if found is None else f"{found[1]:.{digits}f} ({found[0]})"


def span(values, digits=2):
    values = [value for value in values if value is not None]
    if not values:
        return "void"
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}"


def summary(candidates, areas):
    """One column a candidate: the screen, the binding rows, the signal, the stretch rows, stress and area."""
    columns = []
    for candidate in candidates:
        column = {}
        shift, screen = candidate.screen()
        column["screen: shift_pct at tt_hot (%)"] = fmt(shift, 2)
        column["screen: supply, 0.3 V over the signal at tt (A)"] = fmt(screen, 3)
        points = {point: candidate.point(SIGNAL_BAND, point) for point in ROWS}
        nominal = {point: candidate.point("nominal", point) for point in ROWS}
        for band in BANDS:
            rows = candidate.rows(band)
            column[f"calibrated_error, {band} (A)"] = pair(rows["cal_error_a"], 3)
            if band == "nominal":
                column["calibrated_error, crossings (A)"] = pair(rows["cal_error_crossings_a"], 3)
            column[f"rise_time, {band} (%)"] = pair(rows["shift_pct"], 2)
            column[f"P-well lag on the 200 ps edge, {band} (V)"] = pair(rows["well_lag"], 3)
            column[f"droop, {band} (%)"] = pair(rows["droop_pct"], 2)
            column[f"normal_swing, {band}"] = pair(rows["swing"], 4)
        column["standby (uA)"] = pair(candidate.standby(), 3)
        tt, hot = points["tt"], points["tt_hot"]
        column["r(0.5 A), r(1 A), r(5 A) at tt (uA)"] = ", ".join(f"{tt['readouts'][amps]:.1f}" for amps in (0.5, 1.0, 5.0))
        column["signal at tt_hot (mV/A)"] = fmt(hot["signal_mv_per_a"], 1)
        column["signal over the corners (mV/A)"] = span([points[p]["signal_mv_per_a"] for p in ROWS if points[p]], 1)
        column["slope over the corners (uA/A)"] = span([points[p]["slope_ua_per_a"] for p in ROWS if points[p]], 2)
        column["r(0.5 A) / r(5 A) over the corners"] = span([points[p]["pedestal"] for p in ROWS if points[p]], 3)
        for name, (vdd, amps) in SUPPLY.items():
            column[f"{amps:g} A at {vdd:.1f} V, estimate (A)"] = span([points[p][name] for p in ROWS if points[p]])
        for name, (vdd, amps) in SUPPLY.items():
            column[f"{amps:g} A at {vdd:.1f} V, change over the local slope (A)"] = span(
                [points[p]["supply_shift_a"][name] for p in ROWS if points[p]])
        column["supply error, worst (A)"] = pair(signal.worst([(p, points[p]["supply_error_a"]) for p in ROWS if points[p]]), 2)
        for name, label in (("w10_5", "10 ns, 5 A"), ("w10_3", "10 ns, 3 A"), ("w100_5", "100 ns, 5 A"),
                            ("w10_1", "10 ns, 1 A"), ("w100_1", "100 ns, 1 A"), ("hmm", "HMM-like (5 A peak)"),
                            ("second_1", "1 A after a 5 A event and a reset")):
            column[f"{label}, estimate (A)"] = span([points[p][name] for p in ROWS if points[p]])
        column["width error, worst (%)"] = pair(signal.worst([(p, points[p]["width_error_pct"]) for p in ROWS if points[p]]), 1)
        column["untrimmed 1 A estimate over the corners (A)"] = span([points[p]["untrimmed_1a_a"] for p in ROWS if points[p]])
        column["untrimmed_error (raw_error_a), worst (A)"] = pair(signal.worst([(p, points[p]["raw_error_a"]) for p in ROWS if points[p]]), 2)
        column["untrimmed_error through N extended past its ends, worst (A)"] = pair(
            signal.worst([(p, points[p]["raw_extended_a"]) for p in ROWS if points[p]]), 2)
        column["untrimmed_error with R_s's temperature terms, worst (A)"] = pair(
            signal.worst([(p, nominal[p]["raw_error_a"]) for p in ROWS if nominal[p]]), 2)
        spread = candidate.mismatch()
        column["mismatch: 3-sigma, mean + 3-sigma through N (A)"] = (
            "not run" if spread is None else
            f"{spread['three_sigma_a']:.3f}, {spread['upper_a']:.3f} ({spread['clamped']} of {spread['samples']} clamped)")
        column["mismatch: readout sigma (uA), 3-sigma over N's local slope (A)"] = (
            "not run" if spread is None else f"{spread['sigma_ua']:.2f}, {spread['local_three_sigma_a']:.3f}")
        stress = candidate.stress()
        column["gate stress, negative events, largest (V)"] = "not run" if stress is None else pair(stress["negative"], 2)
        column["gate stress, positive event, largest (V)"] = "not run" if stress is None else pair(stress["positive"], 2)
        column["MC's gate stress, largest (V)"] = ("not run" if stress is None else
                                                  "no MC" if stress["mc"] is None else pair(stress["mc"], 2))
        column["X's least in the stress cases (V)"] = "not run" if stress is None else pair(stress["x_least"], 3)
        column["X's least in the signal runs (V)"] = span([points[p]["x_least_v"] for p in ROWS if points[p]], 3)
        column["core area (um²)"] = areas.get(candidate.name, "not estimated")
        column["voided runs"] = ", ".join(candidate.voids) or "none"
        column["runs with other options"] = ", ".join(candidate.loose) or "none"
        columns.append(column)
    names = list(columns[0])
    lines = ["| Figure | " + " | ".join(candidate.name for candidate in candidates) + " |",
             "|---|" + "---|" * len(candidates)]
    lines += [f"| {name} | " + " | ".join(str(column[name]) for column in columns) + " |" for name in names]
    return "\n".join(lines)


def corners(candidate):
    """The signal figures of one candidate at each of the five corners, nominal R_s."""
    head = ["Corner", "r(0.5, 1, 5 A) (uA)", "signal (mV/A)", "slope (uA/A)", "r(0.5)/r(5)", "cal_error (A)",
            "untrimmed 1 A (A)", "1 A at 3.0, 3.6 V (A)", "5 A at 3.0, 3.6 V (A)", "10 ns 5 A, 100 ns 1 A (A)",
            "HMM-like (A)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for point in ROWS:
        figures = candidate.point(SIGNAL_BAND, point)
        if figures is None:
            lines.append(f"| {point} | void |" + " |" * (len(head) - 2))
            continue
        readouts = figures["readouts"]
        lines.append("| " + " | ".join([
            point, ", ".join(f"{readouts[amps]:.1f}" for amps in (0.5, 1.0, 5.0)),
            f"{figures['signal_mv_per_a']:.1f}", f"{figures['slope_ua_per_a']:.2f}", f"{figures['pedestal']:.3f}",
            f"{figures['cal_error_a']:.3f}", f"{figures['untrimmed_1a_a']:.2f}",
            f"{fmt(figures['v30_1'])}, {fmt(figures['v36_1'])}", f"{fmt(figures['v30_5'])}, {fmt(figures['v36_5'])}",
            f"{fmt(figures['w10_5'])}, {fmt(figures['w100_1'])}", fmt(figures["hmm"])]) + " |")
    return "\n".join(lines)


BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


def tail(candidate, point):
    """What moves the level along a 100 ns plateau: X's and the level's change from 30 to 100 ns, and D1's
    effective emission coefficient from its drop and current, from 10 to 30 ns and from 30 to 100 ns."""
    found = candidate.run("nominal", "tail", point)
    if found is None:
        return None
    thermal = BOLTZMANN_OVER_Q * (readout.study.POINTS[point][2] + 273.15)
    rows = []
    for amps in readout.TAIL_AMPS:
        def get(kind, moment):
            return signal.need(found, f"{kind}_t{amps:g}_{moment}", f"{candidate.name} tail {point}")
        emission = []
        for early, late in ((10, 30), (30, 100)):
            currents = get("id1", early), get("id1", late)
            if min(currents) <= 0 or currents[0] <= currents[1]:
                raise SignalError(f"{candidate.name} tail {point}: D1's current does not fall from {early} to {late} ns")
            emission.append((get("drop", early) - get("drop", late)) / (thermal * math.log(currents[0] / currents[1])))
        rows.append({"amps": amps, "x": [get("x", moment) for moment in readout.TAIL_TIMES],
                     "level": [get("level", moment) for moment in readout.TAIL_TIMES],
                     "id1": [get("id1", moment) for moment in readout.TAIL_TIMES], "n": emission})
    return rows


def tail_table(candidate):
    head = ["Point", "Pulse", "X at " + ", ".join(f"{moment}" for moment in readout.TAIL_TIMES) + " ns (V)",
            "Level (V)", "D1's current (uA)", "n, 10 to 30 ns", "n, 30 to 100 ns"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for point in ("tt", "tt_hot"):
        rows = tail(candidate, point)
        if rows is None:
            continue
        for row in rows:
            lines.append("| " + " | ".join([
                point, f"{row['amps']:g} A", ", ".join(f"{value:.3f}" for value in row["x"]),
                ", ".join(f"{value:.3f}" for value in row["level"]), ", ".join(f"{value:.3g}" for value in row["id1"]),
                f"{row['n'][0]:.2f}", f"{row['n'][1]:.2f}"]) + " |")
    return "\n".join(lines)


def review_check(candidate):
    """The present cell's figures beside the review's, with the largest distance from the review's range."""
    points = {point: candidate.point(SIGNAL_BAND, point) for point in ROWS}
    ours = {
        "1 A at 3.0 V": [points[p]["v30_1"] for p in ROWS],
        "1 A at 3.6 V": [points[p]["v36_1"] for p in ROWS],
        "5 A at 3.0 V": [points[p]["v30_5"] for p in ROWS],
        "10 ns, 5 A": [points[p]["w10_5"] for p in ROWS],
        "100 ns, 1 A": [points[p]["w100_1"] for p in ROWS],
        "HMM-like": [points[p]["hmm"] for p in ROWS],
        "untrimmed 1 A": [points[p]["untrimmed_1a_a"] for p in ROWS],
        "raw_error_a, tt_cold": [points["tt_cold"]["raw_error_a"]],
    }
    spread = candidate.mismatch()
    if spread is None:
        raise SignalError(f"{candidate.name}: the mismatch samples were not run")
    ours["mismatch 3-sigma at 1 A"] = [spread["three_sigma_a"]]
    lines = ["| Figure | Review (A) | This study (A) | Distance (A) |", "|---|---|---|---|"]
    distances = {}
    for name, (low, high) in REVIEW.items():
        values = ours[name]
        distance = max(abs(min(values) - low), abs(max(values) - high))
        distances[name] = distance
        review = f"{low:.2f}" if low == high else f"{low:.2f} to {high:.2f}"
        lines.append(f"| {name} | {review} | {span(values)} | {distance:.3f} |")
    return "\n".join(lines), distances


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build/readout"))
    parser.add_argument("--stress", default=str(ROOT / "build/readout-stress"))
    arguments = parser.parse_args(argv)
    import netlists
    names = arguments.candidates or list(netlists.READOUT)
    candidates = [Candidate(arguments.out, name, arguments.stress) for name in names]
    try:
        print("# Readout study tables\n")
        print("Generated by design/negative_sensor/architecture/readout_table.py from the run folders of "
              "`make readout-study`; do not edit.\n")
        print("## Summary\n")
        print(summary(candidates, readout.AREAS))
        for candidate in candidates:
            print(f"\n## {candidate.name} at the five corners\n")
            print(corners(candidate))
        for candidate in candidates:
            if (readout.folder_of(candidate.root, candidate.name, "nominal", "tail", "tt") / "run.log").is_file():
                print(f"\n## {candidate.name}: the level along a 100 ns plateau\n")
                print(tail_table(candidate))
        if "built" in names:
            table, distances = review_check(candidates[names.index("built")])
            print("\n## The present cell against the review\n")
            print(table)
            worst = max(distances.values())
            print(f"\nLargest distance from the review's figures: {worst:.3f} A")
    except SignalError as error:
        print(f"readout_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
