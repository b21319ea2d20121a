import argparse
import os
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from allpin.spice import run_deck

# One finger of the layout's width, and the lengths that the sizing may pick.
# The list is fixed here, not in the sizing input, so a change of the design
# never resweeps the tables.
DEVICES = {
    "nfet_g5v0d10v5": {"polarity": 1, "width": 4.0, "lengths": [0.5, 1.0, 2.0, 4.0], "vmax": 3.3},
    "pfet_g5v0d10v5": {"polarity": -1, "width": 4.0, "lengths": [0.5, 1.0, 2.0, 7.0], "vmax": 3.3},
    "nfet_01v8": {"polarity": 1, "width": 3.0, "lengths": [0.15, 0.26, 0.5, 1.0, 2.0], "vmax": 1.8},
    "pfet_01v8": {"polarity": -1, "width": 3.0, "lengths": [0.15, 0.5, 1.0, 2.0], "vmax": 1.8},
}
# D1 is a PMOS with gate, drain and body at X, so its body sits below its
# source C while it conducts. That lowers its drop by about 0.3 V against the
# body-at-source tables, and it gets a sweep of its own in that connection.
DIODE_CONNECTED = "pfet_g5v0d10v5"
DIODE_STEP = 0.01
DIODE_MAX = 1.8
VGS_STEP = 0.025
VDS_STEP = 0.2
QUANTITIES = ("id", "gm", "gds", "vth", "cgg")


class TablesError(Exception):
    pass


# The drain resistor is least at ss, -40 C and the low resistor setting, a crossing of the
# specification's ranges, so the sizing needs ss at -40 C too.
SIZING_CORNERS = [("ss_cold", "ss", -40.0)]


def corners(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TablesError(f"{limits}: {error}") from None
    found = [(corner["name"], corner["process"], corner["temp"]) for corner in data.get("corner", [])]
    if not found:
        raise TablesError(f"{limits}: corner: none")
    return found


def deck(model, process, temp, pdk_root):
    device = DEVICES[model]
    sign, vmax = device["polarity"], device["vmax"]
    name = f"sky130_fd_pr__{model}"
    lines = [f"table {model} {process} {temp}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}",
             "vg g 0 0",
             "vd d 0 0"]
    saved, columns = ["v(g)", "v(d)"], []
    for index, length in enumerate(device["lengths"]):
        lines.append(f"vd{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 0 {name} w={device['width']} l={length}")
        saved.append(f"i(vd{index})")
        for quantity in QUANTITIES[1:]:
            saved.append(f"@m.x{index}.m{name}[{quantity}]")
    lines.append(".save " + " ".join(saved))

    # A PMOS is swept with its gate and drain below its source, so one deck serves both
    lines += [".control", "set num_threads=1",
              f"dc vg 0 {sign * vmax} {sign * VGS_STEP} vd {sign * VDS_STEP / 2} {sign * vmax} {sign * VDS_STEP}",
              "let vgs = v(g)", "let vds = v(d)"]
    for index in range(len(device["lengths"])):
        lines.append(f"let id{index} = i(vd{index})")
        columns.append(f"id{index}")
        for quantity in QUANTITIES[1:]:
            lines.append(f"let {quantity}{index} = @m.x{index}.m{name}[{quantity}]")
            columns.append(f"{quantity}{index}")
    lines += ["set wr_singlescale", "set wr_vecnames", "wrdata table.txt vgs vds " + " ".join(columns),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(path, model):
    """The wrdata file of one deck as arrays [length, vds, vgs]."""
    device = DEVICES[model]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TablesError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise TablesError(f"{path}: no table")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise TablesError(f"{path}: not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise TablesError(f"{path}: garbled table")
    column = {name: rows[:, index] for index, name in enumerate(names)}

    sign = device["polarity"]
    vgs = np.unique(np.round(sign * column["vgs"], 6))
    vds = np.unique(np.round(sign * column["vds"], 6))
    if len(vgs) * len(vds) != len(rows):
        raise TablesError(f"{path}: {len(rows)} rows, expected {len(vgs)} x {len(vds)}")
    shape = (len(vds), len(vgs))
    count = len(device["lengths"])
    current = np.array([sign * column[f"id{index}"].reshape(shape) for index in range(count)])
    tables = {
        "model": model, "width": device["width"], "lengths": np.array(device["lengths"]),
        "vgs": vgs, "vds": vds,
        "id_w": current / device["width"],
        "gm_id": np.array([column[f"gm{index}"].reshape(shape) for index in range(count)]) / current,
        "gds_id": np.array([column[f"gds{index}"].reshape(shape) for index in range(count)]) / current,
        "vth": np.array([np.abs(column[f"vth{index}"].reshape(shape)) for index in range(count)]),
        "cgg": np.array([np.abs(column[f"cgg{index}"].reshape(shape)) for index in range(count)]),
    }
    if np.any(current <= 0):
        raise TablesError(f"{path}: a drain current is not positive")
    return tables


def diode_deck(process, temp, pdk_root):
    device = DEVICES[DIODE_CONNECTED]
    name = f"sky130_fd_pr__{DIODE_CONNECTED}"
    lines = [f"table {DIODE_CONNECTED} diode-connected with its body at the drain, {process} {temp}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}",
             "vc c 0 0"]
    columns = []
    for index, length in enumerate(device["lengths"]):
        lines.append(f"vm{index} c c{index} 0")
        lines.append(f"x{index} 0 0 c{index} 0 {name} w={device['width']} l={length}")
        columns.append(f"i(vm{index})")
    lines += [".control", "set num_threads=1", f"dc vc {DIODE_STEP} {DIODE_MAX} {DIODE_STEP}",
              "set wr_singlescale", "set wr_vecnames", "wrdata diode.txt v(c) " + " ".join(columns),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_diode(path):
    """The diode-connected sweep as ID/W over [length, VSD]."""
    device = DEVICES[DIODE_CONNECTED]
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TablesError(f"{path}: cannot read ({error.strerror})") from None
    count = len(device["lengths"])
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise TablesError(f"{path}: not a number") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != count + 2 or not np.all(np.isfinite(rows)):
        raise TablesError(f"{path}: garbled table")
    current = rows[:, 2:].T
    if np.any(current <= 0) or np.any(np.diff(current, axis=1) <= 0):
        raise TablesError(f"{path}: the current does not rise with the voltage")
    return {"model": DIODE_CONNECTED, "width": device["width"], "lengths": np.array(device["lengths"]),
            "vsd": rows[:, 1], "id_w": current / device["width"]}


def sweep(job):
    model, corner, process, temp, out, pdk_root = job
    if model == "diode":
        folder = Path(out) / f"{DIODE_CONNECTED}_diode_{corner}"
        result = run_deck(folder, "diode.sp", diode_deck(process, temp, pdk_root), pdk_root)
        if result.returncode != 0 or not (folder / "diode.txt").is_file():
            raise TablesError(f"ngspice failed in {folder}, see run.log")
        np.savez(Path(out) / f"{DIODE_CONNECTED}_diode_{corner}.npz", corner=corner,
                 **parse_diode(folder / "diode.txt"))
        return f"{DIODE_CONNECTED}_diode_{corner}"
    folder = Path(out) / f"{model}_{corner}"
    result = run_deck(folder, "table.sp", deck(model, process, temp, pdk_root), pdk_root)
    if result.returncode != 0 or not (folder / "table.txt").is_file():
        raise TablesError(f"ngspice failed in {folder}, see run.log")
    tables = parse(folder / "table.txt", model)
    np.savez(Path(out) / f"{model}_{corner}.npz", corner=corner, **tables)
    return f"{model}_{corner}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin tables", description="gm/ID tables of the kit devices")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        jobs = [(model, name, process, temp, arguments.out, pdk_root)
                for model in list(DEVICES) + ["diode"]
                for name, process, temp in corners(arguments.limits) + SIZING_CORNERS]
    except TablesError as error:
        print(f"allpin tables: {error}", file=sys.stderr)
        return 1

    start, failed = time.monotonic(), False
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(sweep, job) for job in jobs]
        for done, future in enumerate(as_completed(futures), start=1):
            try:
                name = future.result()
                print(f"[{done}/{len(jobs)}] {name} ({time.monotonic() - start:.0f} s)", flush=True)
            except TablesError as error:
                print(f"allpin tables: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
