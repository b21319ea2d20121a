"""Runs the architecture study: each candidate at each point of diode B's band, at the rows' corners and the crossings."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import netlists  # noqa: E402
from allpin import executor  # noqa: E402
from allpin.spice import FAILURES  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# CORNERS
# name: process, VDDIO, temperature, resistor and capacitor setting, corner of rs.json
POINTS = {
    "tt": ("tt", 3.3, 27, "typical", "tt"),
    "ss": ("ss", 3.3, 27, "high", "ss"),
    "ff": ("ff", 3.3, 27, "low", "ff"),
    "tt_cold": ("tt", 3.3, -40, "typical", "tt_cold"),
    "tt_hot": ("tt", 3.3, 125, "typical", "tt_hot"),
    "ff_hot": ("ff", 3.3, 125, "low", "ff_hot"),
    "ss_cold": ("ss", 3.3, -40, "high", "ss_cold"),
    "ss_cold_3v0": ("ss", 3.0, -40, "high", "ss_cold"),
    "ff_hot_3v0": ("ff", 3.0, 125, "low", "ff_hot_3v0"),
    "ff_rc_high": ("ff", 3.3, 27, "high", "ff_rc_high"),
    "ss_rc_low": ("ss", 3.3, 27, "low", "ss_rc_low"),
    # the smallest R_D against the largest V_B (review finding A2), R_s of the nearest corners
    "ss_hot_3v0_rc_low": ("ss", 3.0, 125, "low", "tt_hot"),
    "ss_cold_3v0_rc_low": ("ss", 3.0, -40, "low", "ss_cold_3v0_rc_low"),
    # high_po's least (low setting, -40 C) and its greatest (high setting, 125 C, ff's narrow poly)
    "ss_cold_rc_low": ("ss", 3.3, -40, "low", "ss_cold_rc_low"),
    "ff_hot_rc_high": ("ff", 3.3, 125, "high", "ff_hot_rc_high"),
    # high_po's least against diode B's R_s of ss at 27 C and the high setting (readout review E1)
    "ss_cold_rc_low_rs_ss": ("ss", 3.3, -40, "low", "ss"),
}
ROWS = ["tt", "ss", "ff", "tt_cold", "tt_hot"]
CROSSINGS = ["ss_cold", "ss_cold_3v0", "ff_hot_3v0", "ff_rc_high", "ss_rc_low", "ss_cold_rc_low",
             "ss_cold_3v0_rc_low", "ff_hot_rc_high"]
BANDS = ["nominal", "low", "top"]

# BENCHES
# bench: points it runs at
PLAN = {
    "pulses": ROWS + CROSSINGS,
    # The risetime runs at -40 C on the ss models crawl (doc/architecture-study.md), so the
    # crossings run it at the warm points only, and X at -40 C comes from the pulse stations.
    "risetime": ROWS + ["ff_hot_3v0", "ff_rc_high", "ss_rc_low", "ff_hot_rc_high"],
    "swing": ROWS,
    "droop": ["ff_hot", "ff_hot_3v0"],
    "standby": ["ff_hot", "ff_hot_3v0", "tt"],
}
POST = {
    "risetime": "python3 -m allpin.risetime risetime_waves.txt --pulse-start 100e-9 --width 30e-9 --delay 1e-6",
    "swing": "python3 -m allpin.swing swing_waves.txt --swing-readout 1881e-9 --pulse-readout 1130.2e-9",
    "droop": "python3 -m allpin.droop droop_levels.txt --pulse-start 100e-9 --pulse-end 130.2e-9 --hold 2e-6",
}

# PULSE STATIONS
# name: amplitude (A), width between half-amplitude points (ns), second event
AMPS = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0]
STATIONS = {f"s{amps:g}".replace(".", "p"): (amps, 30.0, False) for amps in AMPS}
STATIONS.update({"w10_1": (1.0, 10.0, False), "w10_5": (5.0, 10.0, False),
                 "w100_1": (1.0, 100.0, False), "w100_5": (5.0, 100.0, False),
                 "second_1": (1.0, 30.0, True), "idle": (0.0, 30.0, False)})
START, RISE, DELAY = 100e-9, 0.2e-9, 1e-6
SECOND_RESET, SECOND_START = 1300e-9, 1400e-9


def header(point, options="reltol=2e-3"):
    process, vdd, temp, res, corner = POINTS[point]
    fet = {"typical": "nom"}.get(res, res)
    rescap = f"res_{res}__cap_{res}"
    return "\n".join([
        f"* architecture study at {point}, {process}, {vdd} V, {temp} C, res and cap {res}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {PDK}/continuous/parameters_fet_{process}.spice",
        f".include {PDK}/continuous/parameters_res_{fet}.spice",
        f".include {PDK}/continuous/parameters_cap_{fet}.spice",
        *[f".include {PDK}/continuous/models_{kind}.spice"
          for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
        f".include {PDK}/corners/{process}.spice",
        f".include {PDK}/corners/{process}/specialized_cells.spice",
        f".include {PDK}/rescap/{rescap}.spice",
        f".include {PDK}/rescap/{rescap}__lin.spice",
        f".option seed=1 {options}",
        f".temp {temp}",
        ".include cells.spice", ""])


def pulses_deck(vdd, code):
    """Stations of one pulse each, read 1 us after their own falling edge, and one second event."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f".param vdd={vdd}", ""]
    for name, (amps, width, second) in STATIONS.items():
        start = SECOND_START if second else START
        flat = width * 1e-9 - RISE
        reset = (f"pwl(0 0 49n 0 50n {{vdd}} {SECOND_RESET * 1e9:g}n {{vdd}} {SECOND_RESET * 1e9 + 1:g}n 0 "
                 f"{SECOND_RESET * 1e9 + 49:g}n 0 {SECOND_RESET * 1e9 + 50:g}n {{vdd}})" if second
                 else "pwl(0 0 49n 0 50n {vdd})")
        lines += [f"vddio_{name} vddio_{name} 0 {{vdd}}", f"vsense_{name} sense_{name} 0 1",
                  f"vreset_{name} reset_{name} 0 {reset}"]
        lines += [f"vtrim{bit}_{name} trim{bit}_{name} 0 {1.8 * bits[bit]:g}" for bit in range(3)]
        if second:
            lines.append(f"ipad_{name} pad_{name} 0 pwl(0 0 {START * 1e9:g}n 0 {(START + RISE) * 1e9:g}n 5 "
                         f"{(START + RISE + 29.8e-9) * 1e9:g}n 5 {(START + 2 * RISE + 29.8e-9) * 1e9:g}n 0 "
                         f"{start * 1e9:g}n 0 {(start + RISE) * 1e9:g}n {amps:g} "
                         f"{(start + RISE + flat) * 1e9:g}n {amps:g} {(start + 2 * RISE + flat) * 1e9:g}n 0)")
        else:
            lines.append(f"ipad_{name} pad_{name} 0 pulse(0 {amps:g} {start * 1e9:g}n 200p 200p {flat * 1e9:g}n 10u)")
        lines += [f"rline_{name} pad_{name} 0 50",
                  f"xdut_{name} pad_{name} vddio_{name} 0 sense_{name} reset_{name} trim0_{name} trim1_{name} "
                  f"trim2_{name} negative_sensor", ""]
    lines += [f".tran 0.5n {SECOND_START * 1e6 + 1.1:g}u", "", ".control", "set num_threads=1", "run"]
    for name, (amps, width, second) in STATIONS.items():
        start = SECOND_START if second else START
        read = start + width * 1e-9 + RISE + DELAY
        lines += [f"meas tran r_{name} find i(vsense_{name}) at={read * 1e9:g}n",
                  f"meas tran x_{name} min v(xdut_{name}.xcore_x) from={start * 1e9:g}n to={read * 1e9:g}n",
                  f"meas tran b_{name} min v(pad_{name}) from={start * 1e9:g}n to={read * 1e9:g}n",
                  f"meas tran pw_{name} max v(xdut_{name}.xcore_pw) from={(start - 5e-9) * 1e9:g}n "
                  f"to={(start - 1e-9) * 1e9:g}n"]
        for kind in ("x", "b", "pw"):
            lines.append(f'echo "{kind}_{name}_v = $&{kind}_{name}"')
        lines.append(f"let ua_{name} = -1e6 * r_{name}")
        lines.append(f'echo "readout_{name}_ua = $&ua_{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def signoff_deck(bench, vdd):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = re.sub(r"(?m)^\.param vdd=3\.3$", f".param vdd={vdd}", text).replace("xcore.", "xcore_")
    return "\n".join(text.splitlines()[1:]) + "\n"


FIGURE = re.compile(r"(?m)^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")


def run_one(out, extracted, rs, candidate, band, point, bench, code, options="reltol=2e-3"):
    process, vdd, temp, res, corner = POINTS[point]
    folder = out / candidate / band / f"{bench}_{point}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("post.log", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    resistance = {name: diode["corners"][corner][f"{band}_ohm"] for name, diode in rs["diodes"].items()}
    (folder / "cells.spice").write_text(
        netlists.write(extracted, candidate, resistance["diode_b"], resistance["diode_a"], temp, res))
    body = pulses_deck(vdd, code) if bench == "pulses" else signoff_deck(bench, vdd)
    (folder / "run.sp").write_text(header(point, options) + body)
    (folder / ".spiceinit").write_text((PDK / "spinit").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = FAILURES.search(log)
    if result.returncode != 0 or failed:
        return f"{candidate} {band} {bench} {point}: voids ({failed.group(0).strip() if failed else result.returncode})"
    if bench in POST:
        post = subprocess.run(POST[bench].split(), cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        if post.returncode != 0:
            return f"{candidate} {band} {bench} {point}: post failed ({post.stderr.strip()[-200:]})"
        text = post.stdout
    else:
        text = "\n".join(f"{name} = {value}" for name, value in FIGURE.findall(log)) + "\n"
    (folder / "post.log").write_text(text)
    return f"{candidate} {band} {bench} {point}: done"


def run_inputs(parser, arguments):
    """Points, extracted netlist, series resistances and output folder of a run list on a candidate or on
    the built cell ("built"), refusing an unknown candidate or point."""
    if arguments.candidate != "built" and arguments.candidate not in netlists.CANDIDATES:
        parser.error(f"no candidate {arguments.candidate}")
    points = arguments.points.split(",")
    unknown = [point for point in points if point not in POINTS]
    if unknown:
        parser.error(f"no point {', '.join(unknown)}")
    return (points, Path(arguments.extracted).read_text(), json.loads(Path(arguments.rs).read_text()),
            Path(arguments.out))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build/architecture"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/negative_sensor.spice"))
    parser.add_argument("--rs", default=str(ROOT / "build/pad_diodes/rs.json"))
    parser.add_argument("--bands", default=",".join(BANDS))
    parser.add_argument("--benches", default=",".join(PLAN))
    parser.add_argument("--points", help="comma-separated points in place of each bench's own")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--options", default="reltol=2e-3",
                        help="ngspice options, as signoff's runs by default; others are listed in the tables")
    parser.add_argument("--keep", action="store_true", help="skip runs that already left their figures")
    executor.add_arguments(parser)
    arguments = parser.parse_args(argv)
    unknown = [point for point in (arguments.points or "").split(",") if point and point not in POINTS]
    if unknown:
        parser.error(f"no point {', '.join(unknown)}")
    extracted = Path(arguments.extracted).read_text()
    rs = json.loads(Path(arguments.rs).read_text())
    names = arguments.candidates or netlists.STUDY
    runs = []
    for candidate in names:
        if candidate not in netlists.CANDIDATES:
            parser.error(f"no candidate {candidate}")
        for band in arguments.bands.split(","):
            for bench in arguments.benches.split(","):
                points = arguments.points.split(",") if arguments.points else PLAN[bench]
                # points named on the command line run even where the bench's plan leaves them out
                runs += [(candidate, band, point, bench) for point in points
                         if not (arguments.keep and (Path(arguments.out) / candidate / band / f"{bench}_{point}"
                                                      / "post.log").is_file())]
    # the long pulse runs first, so the pool does not end on them
    runs.sort(key=lambda run: run[3] != "pulses")
    jobs = [(Path(arguments.out), extracted, rs, *run, arguments.code, arguments.options) for run in runs]
    messages = executor.from_arguments(arguments).run(run_job, jobs, lambda index, message: print(message, flush=True))
    return 0 if all(message.endswith("done") for message in messages) else 1


def run_job(job):
    return run_one(*job)


if __name__ == "__main__":
    sys.exit(main())
