import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

# The kit's pad-diode models carry a per-area series resistance that comes out
# near 3e-13 ohm with the area in um2, and ngspice then voids pulse runs. The
# kit's own ESD diode wrappers pass rs_int = 0, so the stand-in does the same.
PAD_DIODES = ("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")

FAILURES = re.compile(r"(?im)^.*(timestep too small|error[: ]|simulation interrupted|no simulations run).*$")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")


class StandinError(Exception):
    pass


def with_zero_rs(netlist):
    lines, changed = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][:1].lower() == "x" and any(word.lower() in PAD_DIODES for word in words):
            if not any(word.lower().startswith("rs_int=") for word in words):
                line += " rs_int=0"
            changed += 1
        lines.append(line)
    if not changed:
        raise StandinError("no pad diode found in the netlist")
    return "\n".join(lines) + "\n", changed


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
    """Worst value against the row, and whether it holds."""
    if not values:
        raise StandinError(f"no value of {row['figure']}")
    worst = values[0]
    for value in values:
        if "max" in row and value > worst:
            worst = value
        if "min" in row and "max" not in row and value < worst:
            worst = value
    held = ("max" not in row or worst <= row["max"]) and ("min" not in row or worst >= row["min"])
    return worst, held


def run_one(source, folder, post):
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise StandinError(f"{source / name}: missing, run signoff first")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    netlist, count = with_zero_rs((source / "cells.spice").read_text())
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
        result = subprocess.run(shlex.split(post), capture_output=True, text=True, env=environment)
        if result.returncode != 0:
            raise StandinError(f"post failed in {folder}: {result.stderr.strip()}")
        text = result.stdout
    return figures_in(text), count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.standin",
                                     description="rerun a sign-off bench run with rs_int = 0 on the pad diodes")
    parser.add_argument("--config", default="signoff/negative_sensor.toml")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--runs", default="build/signoff/negative_sensor/spec", help="signoff's bench run folders")
    parser.add_argument("--out", default="build/standin")
    parser.add_argument("row")
    arguments = parser.parse_args(argv)

    try:
        row = entry(arguments.limits, "spec", arguments.row)
        bench_name, figure = row["figure"].split(".", 1)
        bench = entry(arguments.config, "bench", bench_name)
        corners = row.get("corners")
        if not corners:
            raise StandinError(f"row {arguments.row} names no corners")
        values = []
        for corner in corners:
            source = Path(arguments.runs) / bench_name / corner
            found, count = run_one(source, Path(arguments.out) / bench_name / corner, bench.get("post"))
            corner_values = found.get(figure.lower(), [])
            if not corner_values:
                raise StandinError(f"{bench_name} at {corner} printed no {figure}")
            for value in corner_values:
                print(f"{bench_name} {corner}: {figure} = {value:.6g} ({count} pad diodes with rs_int = 0)")
            values += corner_values
        worst, held = verdict(values, row)
    except StandinError as error:
        print(f"allpin.standin: {error}", file=sys.stderr)
        return 1

    bounds = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
    print(f"stand-in {arguments.row}: {figure} = {worst:.6g} {row.get('unit', '')} ({bounds}), "
          f"{'met' if held else 'UNMET'}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
