import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from allpin.pad_diode import PadDiodeError, resistance_at
from allpin.spice import FAILURES

# The kit's pad-diode models carry a per-area series resistance that comes out
# near 3e-13 ohm with the area in um2, and ngspice then voids pulse runs. The
# stand-in replaces it by the drawn diode's own series resistance, or by 0 as
# the kit's own ESD diode wrappers do.
PAD_DIODES = ("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")

# A pending reason that holds this phrase lists the row as measured and missed.
UNMET = "unmet in the stand-in"
# A fault's pending reason that holds this phrase lists it as planted and not caught.
NOT_CAUGHT = "not caught in the stand-in"

FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class StandinError(Exception):
    pass


def pad_diode_lines(netlist):
    """(line index, words, model, nets, parameters) of every pad-diode instance."""
    lines = netlist.splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        lowered = [word.lower() for word in words]
        if not words or words[0][:1].lower() != "x" or not any(word in PAD_DIODES for word in lowered):
            continue
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise StandinError(f"netlist line {index + 1}: a pad diode continued on the next line is not read")
        position = next(place for place, word in enumerate(lowered) if word in PAD_DIODES)
        nets = tuple(words[1:position])
        if len(nets) != 2:
            raise StandinError(f"netlist line {index + 1}: a pad diode with {len(nets)} nets")
        parameters = {}
        for word in words[position + 1:]:
            name, equals, value = word.partition("=")
            if not equals or not value:
                raise StandinError(f"netlist line {index + 1}: cannot read {word!r}")
            parameters[name.lower()] = value
        found.append((index, words[:position + 1], lowered[position], nets, parameters))
    if not found:
        raise StandinError("no pad diode found in the netlist")
    return lines, found


def with_series_rs(netlist, resistance):
    """Gives every pad diode the series resistance resistance[model] through rs_int.

    The value is in ohm, or the name of a netlist parameter that holds it. The
    kit divides rs_int by each line's area, and Magic extracts every finger as
    its own line, so rs_int is the resistance times the area summed over all
    lines of the same model between the same two nets. A line with m or a mult
    other than 1 is refused, because its share of the area would be wrong.
    """
    lines, found = pad_diode_lines(netlist)
    totals = {}
    for index, _, model, nets, parameters in found:
        if "m" in parameters or float_of(parameters.get("mult", "1"), index) != 1:
            raise StandinError(f"netlist line {index + 1}: a pad diode with m or mult is not allowed")
        if "area" not in parameters:
            raise StandinError(f"netlist line {index + 1}: a pad diode without area")
        if model not in resistance:
            raise StandinError(f"no series resistance for {model}")
        totals[model, nets] = totals.get((model, nets), 0.0) + float_of(parameters["area"], index)
    for index, head, model, nets, parameters in found:
        kept = [f"{name}={value}" for name, value in parameters.items() if name != "rs_int"]
        value, area = resistance[model], totals[model, nets]
        rs_int = f"{{{value}*{area:.6g}}}" if isinstance(value, str) else f"{value * area:.6g}"
        lines[index] = " ".join(head + kept + [f"rs_int={rs_int}"])
    return "\n".join(lines) + "\n", len(found)


def with_zero_rs(netlist):
    return with_series_rs(netlist, dict.fromkeys(PAD_DIODES, 0.0))


def float_of(text, index):
    try:
        return float(text)
    except ValueError:
        raise StandinError(f"netlist line {index + 1}: {text!r} is not a number") from None


def entry(path, table, name):
    """The [[table]] entry of a TOML file whose name is given."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"{path}: {error}") from None
    for item in data.get(table, []):
        if item.get("name") == name:
            return item
    raise StandinError(f"{path}: no {table} {name}")


def figures_in(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            raise StandinError(f"{name} = {value} is not a number") from None
    return found


def verdict(values, row):
    """Worst (corner, value) pair against the row, and whether it holds.

    A pair's margin is its least distance inside the row's bounds, max - value
    and value - min, and is negative outside them. The worst pair has the least
    margin, the first of them on a tie, and holds when that margin is not negative.
    """
    if not values:
        raise StandinError(f"no value of {row['figure']}")

    def margin(value):
        margins = [row["max"] - value] if "max" in row else []
        if "min" in row:
            margins.append(value - row["min"])
        return min(margins, default=float("inf"))

    worst, least = values[0], margin(values[0][1])
    for corner, value in values[1:]:
        if margin(value) < least:
            worst, least = (corner, value), margin(value)
    return worst, least >= 0


def pending_rows(pending):
    """Every row of the pending list as key: reason."""
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise StandinError(f"{pending}: cannot read ({error.strerror})") from None
    rows = {}
    for line in text.splitlines():
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 2:
            raise StandinError(f"{pending}: row {fields[0]} has no reason")
        rows[fields[0]] = fields[1]
    return rows


def tool_rows(pending, name):
    """Rows NAME:spec:ROW of the pending list whose reason starts with 'tool:', with their reasons."""
    rows = {}
    for key, reason in pending_rows(pending).items():
        parts = key.split(":")
        if len(parts) == 3 and parts[:2] == [name, "spec"] and reason.startswith("tool:"):
            rows[parts[2]] = reason
    return rows


def fault_reason(pending, name, fault):
    """The 'tool:' reason of the pending row NAME:faults:FAULT."""
    key = f"{name}:faults:{fault}"
    reason = pending_rows(pending).get(key)
    if reason is None:
        raise StandinError(f"{pending}: no row {key}")
    if not reason.startswith("tool:"):
        raise StandinError(f"{pending}: row {key} has no 'tool:' reason")
    return reason


def stretch_rows(limits, benches):
    """Stretch rows of the limits file whose figure comes from one of the benches."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"{limits}: {error}") from None
    return [row for row in data.get("spec", []) if row.get("stretch") and row["figure"].split(".")[0] in benches]


def run_one(source, folder, post, corner, resistance):
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise StandinError(f"{source / name}: missing, run signoff first")
    folder.mkdir(parents=True, exist_ok=True)
    # A reused folder must not keep the figures of an earlier run that this one voids
    (folder / "post.log").unlink(missing_ok=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    netlist, count = with_series_rs((source / "cells.spice").read_text(), resistance)
    (folder / "cells.spice").write_text(netlist)

    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = simulation.stdout + simulation.stderr
    (folder / "run.log").write_text(log)
    failures = FAILURES.findall(log)
    if simulation.returncode != 0 or failures:
        first = FAILURES.search(log)
        raise StandinError(f"ngspice failed in {folder}: {first.group(0).strip() if first else simulation.returncode}")

    text = log
    if post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()))
        if corner:
            environment["SIGNOFF_CORNER"] = corner
        result = subprocess.run(shlex.split(post), capture_output=True, text=True, env=environment)
        if result.returncode != 0:
            raise StandinError(f"post failed in {folder}: {result.stderr.strip()}")
        text = result.stdout
        (folder / "post.log").write_text(text)
    notes = [line.strip() for line in text.splitlines() if post and line.strip() and "=" not in line]
    return figures_in(text), count, notes


def corners_of(row, limits):
    if row.get("corners"):
        return list(row["corners"])
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StandinError(f"{limits}: {error}") from None
    names = [corner["name"] for corner in data.get("corner", [])]
    if not names:
        raise StandinError(f"{limits}: no corners")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.standin",
                                     description="rerun sign-off bench runs with the drawn series resistance on the "
                                                 "pad diodes")
    parser.add_argument("--config", default="signoff/negative_sensor.toml")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--runs", default="build/signoff/negative_sensor/spec", help="signoff's bench run folders")
    parser.add_argument("--out", default="build/standin")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json", help="allpin rs's series resistances")
    parser.add_argument("--band", default="nominal", choices=("zero", "low", "nominal", "top"),
                        help="the point of the band that every corner runs at")
    parser.add_argument("--study", action="store_true",
                        help="print every verdict without holding it to the pending list, for runs outside CI")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--corners", help="comma-separated corners in place of the row's, for runs outside sign-off")
    parser.add_argument("--fault", help="the runs are of this planted fault, which must miss a row unless its "
                                        "pending row says it is not caught")
    parser.add_argument("rows", nargs="*", help="default: every row of the pending list whose reason starts with 'tool:'")
    arguments = parser.parse_args(argv)

    # ROWS AND RUNS
    try:
        name = Path(arguments.config).stem
        reasons = tool_rows(arguments.pending, name)
        fault = fault_reason(arguments.pending, name, arguments.fault) if arguments.fault else None
        if fault and not arguments.rows:
            raise StandinError("a fault run needs the rows it aims at")
        names = arguments.rows or list(reasons)
        if not names:
            print(f"allpin.standin: no row of {arguments.pending} starts with 'tool:'")
            return 0
        rows, jobs = {}, []
        for row_name in names:
            row = entry(arguments.limits, "spec", row_name)
            bench_name, figure = row["figure"].split(".", 1)
            bench = entry(arguments.config, "bench", bench_name)
            rows[row_name] = (row, bench_name, figure.lower())
            corners = arguments.corners.split(",") if arguments.corners else corners_of(row, arguments.limits)
            for corner in corners:
                jobs.append((row_name, bench_name, corner, bench.get("post")))
    except StandinError as error:
        print(f"allpin.standin: {error}", file=sys.stderr)
        return 1

    # One ngspice run a worker, each in its own folder. Rows that share a
    # bench share its runs, so no two workers write the same folder.
    runs = {(bench_name, corner): post for _, bench_name, corner, post in jobs}

    try:
        resistance = {corner: resistance_at(arguments.rs, corner, arguments.band) for _, corner in runs}
    except PadDiodeError as error:
        print(f"allpin.standin: {error}", file=sys.stderr)
        return 1

    def one(run):
        bench_name, corner = run
        source = Path(arguments.runs) / bench_name / corner
        return run_one(source, Path(arguments.out) / bench_name / corner, runs[run], corner, resistance[corner])

    failed = False
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, len(runs)))) as pool:
        futures = {run: pool.submit(one, run) for run in runs}
        for (bench_name, corner), future in futures.items():
            try:
                results[bench_name, corner] = future.result()
            except StandinError as error:
                print(f"allpin.standin: {error}", file=sys.stderr)
                failed = True
                continue
            for note in results[bench_name, corner][2]:
                print(f"{bench_name} {corner}: {note}")

    values = {row_name: [] for row_name in rows}
    for row_name, bench_name, corner, _ in jobs:
        if (bench_name, corner) not in results:
            continue
        found, count, _ = results[bench_name, corner]
        figure = rows[row_name][2]
        if not found.get(figure):
            print(f"allpin.standin: {bench_name} at {corner} printed no {figure}", file=sys.stderr)
            failed = True
            continue
        ohms = ", ".join(f"{model.split('__')[-1]} {value:.4g} ohm" for model, value in resistance[corner].items())
        for value in found[figure]:
            print(f"{bench_name} {corner}: {figure} = {value:.6g} ({count} pad-diode lines at R_s {ohms})")
            values[row_name].append((corner, value))
    if failed:
        return 1

    # VERDICTS
    caught = False
    for row_name, (row, _, figure) in rows.items():
        (corner, worst), held = verdict(values[row_name], row)
        bounds = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
        unit = f" {row['unit']}" if row.get("unit") not in (None, "", "1") else ""
        print(f"stand-in {row_name}: {figure} = {worst:.6g}{unit} at {corner} ({bounds}), "
              f"{'met' if held else 'UNMET'}")
        caught = caught or not held
        if fault or arguments.study:
            continue
        listed_unmet = UNMET in reasons.get(row_name, "")
        if held and listed_unmet:
            print(f"allpin.standin: {row_name} is met, but its pending reason says '{UNMET}'", file=sys.stderr)
            failed = True
        if not held and not listed_unmet:
            print(f"allpin.standin: {row_name} is unmet, and its pending reason does not say '{UNMET}'",
                  file=sys.stderr)
            failed = True

    if fault:
        listed = NOT_CAUGHT in fault
        print(f"stand-in fault {arguments.fault}: {'caught' if caught else 'not caught'}")
        if caught and listed:
            print(f"allpin.standin: {arguments.fault} is caught, but its pending reason says '{NOT_CAUGHT}'",
                  file=sys.stderr)
            failed = True
        if not caught and not listed:
            print(f"allpin.standin: {arguments.fault} is not caught, and its pending reason does not say "
                  f"'{NOT_CAUGHT}'", file=sys.stderr)
            failed = True

    # Stretch rows of the same benches are printed and gate nothing
    try:
        listed = pending_rows(arguments.pending)
        stretch = stretch_rows(arguments.limits, {bench_name for bench_name, _ in results})
    except StandinError as error:
        print(f"allpin.standin: {error}", file=sys.stderr)
        return 1
    for row in stretch:
        bench_name, figure = row["figure"].split(".", 1)
        figure = figure.lower()
        found = []
        for corner in corners_of(row, arguments.limits):
            if (bench_name, corner) not in results:
                continue
            if not results[bench_name, corner][0].get(figure):
                print(f"allpin.standin: {bench_name} at {corner} printed no {figure}", file=sys.stderr)
                failed = True
                continue
            found += [(corner, value) for value in results[bench_name, corner][0][figure]]
        if found:
            (corner, worst), held = verdict(found, row)
            bounds = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
            print(f"stand-in {row['name']} (stretch, gates nothing): {figure} = {worst:.6g} at {corner} "
                  f"({bounds}), {'met' if held else 'UNMET'}")
            # An unmet stretch figure must still stand on the pending list, as stretch:ROW
            listed_unmet = UNMET in listed.get(f"stretch:{row['name']}", "")
            if not fault and not arguments.study and held == listed_unmet:
                print(f"allpin.standin: stretch row {row['name']} is {'met' if held else 'unmet'}, but "
                      f"{arguments.pending} {'lists' if held else 'does not list'} it as '{UNMET}'",
                      file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
