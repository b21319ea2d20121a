import argparse
import csv
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from allpin import size
from allpin.pad_diode import PadDiodeError, resistance_at
from allpin.spice import run_deck
from allpin.tables import SIZING_CORNERS, TablesError, corners

CURRENTS = [0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0]
POINT = re.compile(r"^v_(\d+) = (\S+)$", re.MULTILINE)


class DiodeError(Exception):
    pass


def geometry(input_path):
    """Area in um2 and perimeter in um of the whole of diode B, as the sizing input gives it."""
    try:
        diode_b = size.diode_geometry(size.read_input(input_path), "diode_b")
    except size.SizingError as error:
        raise DiodeError(str(error)) from None
    return diode_b["area_um2"], diode_b["perimeter_um"]


def deck(area, perimeter, process, temp, pdk_root, resistance=None):
    # ngspice takes the area in um2 and the perimeter in um here, unlike the
    # 1e12 per um2 that Magic and xschem write. Without a resistance the kit's
    # own rs_int stays, which a DC sweep takes without harm.
    series = "" if resistance is None else f" rs_int={resistance * area:g}"
    lines = [f"diode B, {area:g} um2",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}",
             "ipad PAD 0 0",
             f"xdb 0 PAD sky130_fd_pr__diode_pw2nd_05v5 area={area:g} perim={perimeter:g}{series}",
             ".control", "set num_threads=1"]
    for index, current in enumerate(CURRENTS):
        lines += [f"alter ipad dc = {current}", "op", f"let v_{index} = -v(PAD)", f'echo "v_{index} = $&v_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(job):
    corner, process, temp, area, perimeter, out, pdk_root, *band = job
    point, resistance = band if band else (None, None)
    folder = Path(out) / (f"diode_b_{corner}" if point is None else f"diode_b_{corner}_{point}")
    result = run_deck(folder, "diode.sp", deck(area, perimeter, process, temp, pdk_root, resistance), pdk_root)
    points = {int(index): value for index, value in POINT.findall(result.stdout)}
    if result.returncode != 0 or sorted(points) != list(range(len(CURRENTS))):
        raise DiodeError(f"ngspice failed in {folder}, see run.log")
    try:
        voltages = [float(points[index]) for index in range(len(CURRENTS))]
    except ValueError:
        raise DiodeError(f"{folder}: a voltage is not a number") from None
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise DiodeError(f"{folder}: the drop does not rise with the current")
    return (corner, voltages) if point is None else (corner, point, voltages)


def band_sweeps(area, perimeter, rs_path, limits, out, pdk_root, jobs):
    """Diode B at the low end, the nominal and the top of its band at every corner, as drop per current."""
    model = "sky130_fd_pr__diode_pw2nd_05v5"
    runs = []
    try:
        for name, process, temp in corners(limits):
            for point in ("low", "nominal", "top"):
                runs.append((name, process, temp, area, perimeter, out, pdk_root, point,
                             resistance_at(rs_path, name, point)[model]))
    except PadDiodeError as error:
        raise DiodeError(str(error)) from None
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        return [(corner, point, resistance, voltages) for (corner, point, voltages), (*_, resistance)
                in zip(pool.map(sweep, runs), runs)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin diode", description="diode B's drop against pad current")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--rs", help="allpin rs's series resistances: sweep the band's ends and nominal instead")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)

    if arguments.rs:
        return main_band(arguments)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        area, perimeter = geometry(arguments.input)
        jobs = [(name, process, temp, area, perimeter, arguments.out, pdk_root)
                for name, process, temp in corners(arguments.limits) + SIZING_CORNERS]
        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(sweep, jobs))
    except (DiodeError, TablesError) as error:
        print(f"allpin diode: {error}", file=sys.stderr)
        return 1

    path = Path(arguments.out) / "diode_b.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "current_a", "drop_v"])
        for corner, voltages in results:
            for current, voltage in zip(CURRENTS, voltages):
                writer.writerow([corner, current, f"{voltage:.6f}"])
    print(f"wrote {path} (diode B of {area:g} um2 and {perimeter:g} um)")
    return 0


def main_band(arguments):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        area, perimeter = geometry(arguments.input)
        results = band_sweeps(area, perimeter, arguments.rs, arguments.limits, arguments.out, pdk_root, arguments.jobs)
    except (DiodeError, TablesError) as error:
        print(f"allpin diode: {error}", file=sys.stderr)
        return 1

    path = Path(arguments.out) / "diode_b_band.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "point", "rs_ohm", "current_a", "drop_v"])
        for corner, point, resistance, voltages in results:
            for current, voltage in zip(CURRENTS, voltages):
                writer.writerow([corner, point, f"{resistance:.6g}", current, f"{voltage:.6f}"])
    for corner, point, resistance, voltages in results:
        print(f"{corner} {point}: R_s {resistance:.4f} ohm, V_B(1 A) = {voltages[CURRENTS.index(1.0)]:.3f} V, "
              f"V_B(5 A) = {voltages[-1]:.3f} V")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
