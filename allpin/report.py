import argparse
import json
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from allpin import trim
from allpin.spice import run_deck

FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")
DIODE = re.compile(r"(?i)\b(area|perim)=(\S+)")

# Figures of the operating-point runs, and where signoff's bench runs print the others
OWN = ["v_b_5a_v", "i_m1_1a_ua", "i_m1_5a_ua", "vsg_load_5a_v", "x_1a_v", "x_5a_v"]
BENCH_FIGURES = {
    "level_5a_v": ("risetime", "level_200p_v"),
    "readout_5a_ua": ("risetime", "readout_200p_ua"),
    "shift_pct": ("risetime", "shift_pct"),
    "droop_pct": ("droop", "droop_pct"),
}


class ReportError(Exception):
    pass


# PREDICTIONS
def read_predictions(path):
    """corner -> figure -> value, from allpin size's predictions.csv."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0] != "corner,figure,value,unit":
        raise ReportError(f"{path}: no header corner,figure,value,unit")
    found = {}
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split(",")
        try:
            corner, figure, value, _ = fields
            found.setdefault(corner, {})[figure] = float(value)
        except ValueError:
            raise ReportError(f"{path}: row {number}: garbled ({line!r})") from None
    if not found:
        raise ReportError(f"{path}: no predictions")
    return found


def figures_in(text, where):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise ReportError(f"{where}: {name} = {value} is not a number") from None
    return found


# OPERATING POINTS OF THE SCHEMATIC
def with_um_units(netlist):
    """xschem writes a diode's area and perimeter as 1e12 per um2 and 1e6 per um; ngspice takes um2 and um."""
    lines = []
    for line in netlist.splitlines():
        if line[:1].lower() == "x" and "diode" in line.lower():
            line = DIODE.sub(lambda match: f"{match.group(1)}="
                             f"{float(match.group(2)) / (1e12 if match.group(1).lower() == 'area' else 1e6):g}",
                             line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_series_resistance(netlist, series):
    """The pad diodes of the top cell with the series resistance of the project's extraction, series being
    {model: (parameter, expression)} from allpin rs."""
    from allpin.standin import StandinError, with_series_rs
    try:
        text, _ = with_series_rs(netlist, {model: parameter for model, (parameter, _) in series.items()})
    except StandinError as error:
        raise ReportError(str(error)) from None
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt negative_sensor ")]
    if len(heads) != 1:
        raise ReportError(f"{len(heads)} subcircuits negative_sensor in the netlist, expected 1")
    parameters = [f".param {parameter} = {{{expression}}}" for parameter, expression in series.values()]
    return "\n".join(lines[:heads[0] + 1] + parameters + lines[heads[0] + 1:]) + "\n"


def op_deck(netlist, process, temp, vddio, vddio_min, pdk_root):
    name = "sky130_fd_pr__nfet_g5v0d10v5"
    lines = [f"operating points of the schematic, {process} {temp}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}",
             ".include cells.spice",
             f"vddio vddio 0 {vddio}",
             "vsense sense 0 1.0",
             f"vreset reset 0 {vddio}",
             "vtrim0 trim0 0 0", "vtrim1 trim1 0 1.8", "vtrim2 trim2 0 0",
             "ipad pad 0 5",
             "xdut pad vddio 0 sense reset trim0 trim1 trim2 negative_sensor",
             ".control", "set num_threads=1"]
    probe = f"@m.xdut.xcore.xm1.m{name}[id]"
    for current, supply, suffix in ((5, vddio, "5a"), (1, vddio, "1a")):
        lines += [f"alter ipad dc = {current}", f"alter vddio dc = {supply}", "op",
                  f"let x_{suffix}_v = v(xdut.xcore.x)",
                  f'echo "x_{suffix}_v = $&x_{suffix}_v"']
        if suffix == "5a":
            lines += [f"let i_m1_5a_ua = {probe} * 1e6", 'echo "i_m1_5a_ua = $&i_m1_5a_ua"',
                      "let v_b_5a_v = -v(pad)", 'echo "v_b_5a_v = $&v_b_5a_v"',
                      "let vsg_load_5a_v = v(vddio) - v(xdut.xcore.k)", 'echo "vsg_load_5a_v = $&vsg_load_5a_v"']
        if suffix == "1a":
            lines += [f"let i_m1_1a_ua = {probe} * 1e6", 'echo "i_m1_1a_ua = $&i_m1_1a_ua"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_op(job):
    corner, process, temp, vddio, vddio_min, netlist, out, pdk_root = job
    folder = Path(out) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    result = run_deck(folder, "op.sp", op_deck(netlist, process, temp, vddio, vddio_min, pdk_root), pdk_root)
    found = figures_in(result.stdout, folder)
    missing = [name for name in OWN if name not in found]
    if result.returncode != 0 or missing:
        raise ReportError(f"ngspice failed in {folder} ({', '.join(missing) or result.returncode}), see run.log")
    return corner, found


# TABLE
def deviation_pct(predicted, simulated):
    if simulated == 0:
        return None
    return 100.0 * (predicted - simulated) / abs(simulated)


def largest(rows):
    """The row of the largest deviation by magnitude, or None when no row has one."""
    worst = None
    for row in rows:
        if row["deviation"] is None:
            continue
        if worst is None or abs(row["deviation"]) > abs(worst["deviation"]):
            worst = row
    return worst


def table(predictions, simulated):
    """Rows per corner: figure, predicted, simulated, deviation and run."""
    result = {}
    for corner, figures in simulated.items():
        if corner not in predictions:
            raise ReportError(f"no prediction for corner {corner}")
        rows = []
        for figure, (value, run) in figures.items():
            if figure not in predictions[corner]:
                raise ReportError(f"no prediction of {figure} at {corner}")
            predicted = predictions[corner][figure]
            rows.append({"figure": figure, "predicted": predicted, "simulated": value,
                         "deviation": deviation_pct(predicted, value), "run": run})
        result[corner] = rows
    return result


def nominal_scale(sizing_path):
    """The nominal code and its drawn ratio over R0, at which the predictions are made."""
    try:
        sizing = json.loads(Path(sizing_path).read_text())
        code = sizing["trim"]["nominal_code"]
        return code, trim.code_ratio(sizing["device"], code) / float(sizing["trim"]["r0"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{sizing_path}: cannot read the trimmed sizing ({error!r})") from None


def run_figures(folder, bench_corners):
    """Figures of signoff's bench runs, at the corners that each bench's row names."""
    found = {}
    for figure, (bench, name) in BENCH_FIGURES.items():
        for corner in bench_corners[bench]:
            log = Path(folder) / bench / corner / "post.log"
            if not log.is_file():
                raise ReportError(f"{log}: missing, run make signoff first")
            values = figures_in(log.read_text(), log)
            if name not in values:
                raise ReportError(f"{log}: no {name}")
            found.setdefault(corner, {})[figure] = (values[name], f"signoff {bench} {corner}")
    return found


def signoff_notes(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict):
        raise ReportError(f"{path}: no spec check")
    return [f"{item.get('name')}: {item.get('status')}" for item in spec.get("items", [])
            if isinstance(item, dict) and item.get("status") != "pass"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin report", description="predicted figures beside ngspice")
    parser.add_argument("--predictions", default="build/sizing/predictions.csv")
    parser.add_argument("--netlist", default="build/netlist/negative_sensor.spice")
    parser.add_argument("--sizing", default="build/sizing/sizing.json")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--runs", default="build/signoff/negative_sensor/spec", help="signoff's bench run folders")
    parser.add_argument("--signoff", default="build/signoff/negative_sensor/report.json")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json", help="the pad diodes' series resistance, allpin rs")
    parser.add_argument("--out", default="build/report")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        predictions = read_predictions(arguments.predictions)
        code, scale = nominal_scale(arguments.sizing)
        for figures in predictions.values():
            if "readout_5a_ua" in figures:
                figures["readout_5a_ua"] *= scale
        try:
            netlist = Path(arguments.netlist).read_text()
            limits = tomllib.loads(Path(arguments.limits).read_text())
            supply = tomllib.loads(Path(arguments.input).read_text())["supply"]
        except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
            raise ReportError(f"cannot read the inputs ({error})") from None
        # the predictions take diode B's nominal series resistance, as the project's extraction does
        from allpin import extraction
        try:
            series = extraction.read_rs(arguments.rs)
        except extraction.ExtractionError as error:
            raise ReportError(str(error)) from None
        netlist = with_series_resistance(with_um_units(netlist), series)
        corners = [(corner["name"], corner["process"], corner["temp"]) for corner in limits.get("corner", [])]
        jobs = [(name, process, temp, supply["vddio_v"], supply["vddio_min_v"], netlist, arguments.out, pdk_root)
                for name, process, temp in corners]
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            operating = dict(pool.map(run_op, jobs))
        rows_of = {row.get("figure", "").split(".")[0]: row.get("corners") for row in limits.get("spec", [])}
        bench_corners = {bench: rows_of.get(bench) or [name for name, _, _ in corners]
                         for bench, _ in BENCH_FIGURES.values()}
        simulated = {name: {figure: (values[figure], f"schematic op {name}") for figure in OWN}
                     for name, values in operating.items()}
        for corner, figures in run_figures(arguments.runs, bench_corners).items():
            simulated[corner].update(figures)
        rows = table(predictions, simulated)
        notes = signoff_notes(arguments.signoff)
    except ReportError as error:
        print(f"allpin report: {error}", file=sys.stderr)
        return 1

    lines = []
    for corner, corner_rows in rows.items():
        lines.append(f"{corner}")
        lines.append(f"  {'figure':<20} {'predicted':>11} {'ngspice':>11} {'deviation':>10}  run")
        for row in corner_rows:
            deviation = "n/a" if row["deviation"] is None else f"{row['deviation']:+.1f} %"
            lines.append(f"  {row['figure']:<20} {row['predicted']:>11.4g} {row['simulated']:>11.4g} "
                         f"{deviation:>10}  {row['run']}")
        worst = largest(corner_rows)
        if worst:
            lines.append(f"  largest deviation at {corner}: {worst['figure']} {worst['deviation']:+.1f} % "
                         f"({worst['run']})")
    lines.append(f"readout_5a_ua is predicted at R0 and scaled by {scale:.4f} to the drawn ratio at the nominal "
                 f"code {code}, which the benches read at")
    lines.append("signoff's own spec items that did not pass: "
                 + ("; ".join(notes) if notes else "none"))
    text = "\n".join(lines) + "\n"
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "report.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
