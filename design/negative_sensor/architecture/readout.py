"""Runs the readout study: each candidate's signal, supply, width and binding rows, and its mismatch spread."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import netlists  # noqa: E402
import study  # noqa: E402
from allpin import executor, mismatch, tlp  # noqa: E402
from allpin.spice import FAILURES  # noqa: E402

OPTIONS = "reltol=3e-3 method=gear"  # signoff's own
# A run that voids with signoff's options at the pad diode's edge is run again with these, and the
# tables name it.
FALLBACK = ["reltol=2e-3 method=gear", "reltol=1e-3 method=gear"]
ROWS, CROSSINGS = study.ROWS, study.CROSSINGS
BANDS = ["nominal", "low", "top"]
SIGNOFF = "signoff"  # the extraction's own series resistance, without its temperature terms, as signoff runs it

# BENCHES
# bench: (points, bands)
PLAN = {
    "signal": [(ROWS, ["nominal", SIGNOFF])],
    "curve": [(ROWS, ["low", "top"]), (CROSSINGS, ["nominal"])],
    "risetime": [(ROWS, BANDS), (["ff_hot_3v0", "ff_rc_high", "ss_rc_low", "ff_hot_rc_high"], ["nominal"])],
    "swing": [(ROWS, BANDS)],
    "droop": [(["ff_hot", "ff_hot_3v0"], BANDS)],
    "standby": [(["ff_hot", "ff_hot_3v0", "tt"], ["nominal"])],
}
SCREEN = [("risetime", "tt_hot", "nominal"), ("signal", "tt", "nominal")]
TAIL = [("tail", "tt", "nominal"), ("tail", "tt_hot", "nominal")]
TAIL_TIMES = [5, 10, 20, 30, 50, 100]  # ns after the pulse starts
TAIL_AMPS = [1.0, 5.0]

# STATIONS
# name: amplitude (A), width between half-amplitude points (ns), VDDIO (None for the deck's), shape
AMPS = study.AMPS
STATIONS = {f"s{amps:g}".replace(".", "p"): (amps, 30.0, None, "pulse") for amps in AMPS}
STATIONS.update({
    "w10_1": (1.0, 10.0, None, "pulse"), "w10_3": (3.0, 10.0, None, "pulse"), "w10_5": (5.0, 10.0, None, "pulse"),
    "w100_1": (1.0, 100.0, None, "pulse"), "w100_5": (5.0, 100.0, None, "pulse"),
    "v30_1": (1.0, 30.0, 3.0, "pulse"), "v30_5": (5.0, 30.0, 3.0, "pulse"),
    "v36_1": (1.0, 30.0, 3.6, "pulse"), "v36_5": (5.0, 30.0, 3.6, "pulse"),
    "hmm": (5.0, 30.0, None, "hmm"), "second_1": (1.0, 30.0, None, "second"), "idle": (0.0, 30.0, None, "pulse"),
})
START, RISE, DELAY = study.START, study.RISE, study.DELAY
SECOND_RESET, SECOND_START = study.SECOND_RESET, study.SECOND_START
# HMM-like event: 5 A within 0.7 ns, down to 1.5 A at 2 ns, 1.5 A to 30 ns, 0.2 ns fall
HMM = [(0.0, 0.0), (0.7, 5.0), (2.0, 1.5), (30.0, 1.5), (30.2, 0.0)]
MISMATCH_READ = 1130.2e-9

# AREA
# Core area, um²: signoff's figure of the built core, and for an edit the built core plus MC in a row of
# its own across the core's 54.19 um width, 6.3 um high with its guard ring as M1's row is.
BUILT_AREA = 2592.2
MC_ROW = 54.19 * 6.3
AREAS = {"built": f"{BUILT_AREA:.1f} (signoff)"}
AREAS.update({name: f"{BUILT_AREA + MC_ROW:.0f} at most (estimate)" for name in
              ("probe", "cascode_2u", "cascode_stack3", "cascode_junction", "cascode_wide", "cascode_wide_2u", "cascode_wide_stack8")})


def read_time(name):
    amps, width, _, shape = STATIONS[name]
    start = SECOND_START if shape == "second" else START
    return start + width * 1e-9 + RISE + DELAY


CURVE = [name for name, (_, width, supply, shape) in STATIONS.items()
         if width == 30.0 and supply is None and shape == "pulse" and name != "idle"]


def curve_deck(vdd, code):
    """The 30 ns stations alone, for the calibrated error at the band's ends and the crossings."""
    return signal_deck(vdd, code, CURVE)


def signal_deck(vdd, code, names=None):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f".param vdd={vdd}", ""]
    stations = {name: STATIONS[name] for name in (names or STATIONS)}
    for name, (amps, width, supply, shape) in stations.items():
        start = SECOND_START if shape == "second" else START
        flat = width * 1e-9 - RISE
        rail = "{vdd}" if supply is None else f"{supply:g}"
        reset = (f"pwl(0 0 49n 0 50n {rail} {SECOND_RESET * 1e9:g}n {rail} {SECOND_RESET * 1e9 + 1:g}n 0 "
                 f"{SECOND_RESET * 1e9 + 49:g}n 0 {SECOND_RESET * 1e9 + 50:g}n {rail})" if shape == "second"
                 else f"pwl(0 0 49n 0 50n {rail})")
        lines += [f"vddio_{name} vddio_{name} 0 {rail}", f"vsense_{name} sense_{name} 0 1",
                  f"vreset_{name} reset_{name} 0 {reset}"]
        lines += [f"vtrim{bit}_{name} trim{bit}_{name} 0 {1.8 * bits[bit]:g}" for bit in range(3)]
        if shape == "second":
            lines.append(f"ipad_{name} pad_{name} 0 pwl(0 0 {START * 1e9:g}n 0 {(START + RISE) * 1e9:g}n 5 "
                         f"{(START + RISE + 29.8e-9) * 1e9:g}n 5 {(START + 2 * RISE + 29.8e-9) * 1e9:g}n 0 "
                         f"{start * 1e9:g}n 0 {(start + RISE) * 1e9:g}n {amps:g} "
                         f"{(start + RISE + flat) * 1e9:g}n {amps:g} {(start + 2 * RISE + flat) * 1e9:g}n 0)")
        elif shape == "hmm":
            points = " ".join(f"{START * 1e9 + at:g}n {value:g}" for at, value in HMM)
            lines.append(f"ipad_{name} pad_{name} 0 pwl(0 0 {points})")
        else:
            lines.append(f"ipad_{name} pad_{name} 0 pulse(0 {amps:g} {start * 1e9:g}n 200p 200p {flat * 1e9:g}n 10u)")
        lines += [f"rline_{name} pad_{name} 0 50",
                  f"xdut_{name} pad_{name} vddio_{name} 0 sense_{name} reset_{name} trim0_{name} trim1_{name} "
                  f"trim2_{name} negative_sensor", ""]
    end = SECOND_START + 1.1e-6 if any(shape == "second" for *_, shape in stations.values()) else START + 1.2e-6
    lines += [f".tran 0.5n {end * 1e9:g}n", "", ".control", "set num_threads=1", "run"]
    for name in stations:
        start = SECOND_START if STATIONS[name][3] == "second" else START
        read = read_time(name)
        lines += [f"let level_{name} = v(vddio_{name}) - v(xdut_{name}.xcore_c)",
                  f"meas tran r_{name} find i(vsense_{name}) at={read * 1e9:g}n",
                  f"meas tran l_{name} find level_{name} at={read * 1e9:g}n",
                  f"meas tran x_{name} min v(xdut_{name}.xcore_x) from={start * 1e9:g}n to={read * 1e9:g}n",
                  f"let ua_{name} = -1e6 * r_{name}",
                  f'echo "readout_{name}_ua = $&ua_{name}"',
                  f'echo "level_{name}_v = $&l_{name}"',
                  f'echo "x_{name}_v = $&x_{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tail_deck(vdd, code):
    """100 ns pulses of 1 A and 5 A with D1's current, the level, X and D1's drop read along the plateau."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f".param vdd={vdd}", ""]
    for amps in TAIL_AMPS:
        name = f"t{amps:g}"
        lines += [f"vddio_{name} vddio_{name} 0 {{vdd}}", f"vsense_{name} sense_{name} 0 1",
                  f"vreset_{name} reset_{name} 0 pwl(0 0 49n 0 50n {{vdd}})"]
        lines += [f"vtrim{bit}_{name} trim{bit}_{name} 0 {1.8 * bits[bit]:g}" for bit in range(3)]
        lines += [f"ipad_{name} pad_{name} 0 pulse(0 {amps:g} {START * 1e9:g}n 200p 200p 99.8n 10u)",
                  f"rline_{name} pad_{name} 0 50",
                  f"xdut_{name} pad_{name} vddio_{name} 0 sense_{name} reset_{name} trim0_{name} trim1_{name} "
                  f"trim2_{name} negative_sensor", ""]
    lines += [f".tran 0.1n {START * 1e9 + max(TAIL_TIMES) + 1:g}n", "", ".control", "set num_threads=1", "run"]
    for amps in TAIL_AMPS:
        name = f"t{amps:g}"
        lines += [f"let id1_{name} = 1e6 * i(v.xdut_{name}.vd1)",
                  f"let level_{name} = v(vddio_{name}) - v(xdut_{name}.xcore_c)",
                  f"let drop_{name} = v(xdut_{name}.xcore_c) - v(xdut_{name}.xcore_x)"]
        for moment in TAIL_TIMES:
            at = f"{START * 1e9 + moment:g}n"
            for kind, vector in (("id1", f"id1_{name}"), ("level", f"level_{name}"), ("x", f"v(xdut_{name}.xcore_x)"),
                                 ("drop", f"drop_{name}")):
                label = f"{kind}_{name}_{moment}"
                lines += [f"meas tran m_{label} find {vector} at={at}", f'echo "{label} = $&m_{label}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def folder_of(out, candidate, band, bench, point):
    return out / candidate / band / f"{bench}_{point}"


def run_one(out, extracted, rs, candidate, band, point, bench, code, options):
    process, vdd, temp, res, corner = study.POINTS[point]
    folder = folder_of(out, candidate, band, bench, point)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("post.log", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    if band == SIGNOFF:
        (folder / "cells.spice").write_text(netlists.edited(extracted, candidate))
    else:
        resistance = {name: diode["corners"][corner][f"{band}_ohm"] for name, diode in rs["diodes"].items()}
        (folder / "cells.spice").write_text(
            netlists.write(extracted, candidate, resistance["diode_b"], resistance["diode_a"], temp, res))
    if bench == "tail":
        (folder / "cells.spice").write_text(netlists.d1_ammeter((folder / "cells.spice").read_text()))
    body = {"signal": signal_deck, "curve": curve_deck, "tail": tail_deck}.get(bench, lambda vdd, code: study.signoff_deck(bench, vdd))(vdd, code)
    (folder / ".spiceinit").write_text((study.PDK / "spinit").read_text())
    for attempt in [options] + [fallback for fallback in FALLBACK if fallback != options]:
        (folder / "run.sp").write_text(study.header(point, attempt) + body)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        failed = FAILURES.search(log)
        if result.returncode == 0 and not failed:
            break
    else:
        return f"{candidate} {band} {bench} {point}: voids ({failed.group(0).strip() if failed else result.returncode})"
    if bench in study.POST:
        post = subprocess.run(study.POST[bench].split(), cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        if post.returncode != 0:
            return f"{candidate} {band} {bench} {point}: post failed ({post.stderr.strip()[-200:]})"
        text = post.stdout
    else:
        text = "\n".join(f"{name} = {value}" for name, value in study.FIGURE.findall(log)) + "\n"
    (folder / "post.log").write_text(text)
    return f"{candidate} {band} {bench} {point}: done"


# MISMATCH
def mismatch_one(out, source, candidate):
    """signoff's own mismatch sample rerun with the candidate's edit of its netlist; the 1 A readout."""
    folder = out / candidate / "mismatch" / source.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(netlists.edited((source / "cells.spice").read_text(), candidate))
    spiceinit = source.parents[3] / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        return f"{candidate} mismatch {source.name}: signoff's {spiceinit} is missing"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = FAILURES.search(log)
    if result.returncode != 0 or failed:
        return f"{candidate} mismatch {source.name}: voids"
    try:
        readout = mismatch.readout_ua(folder, MISMATCH_READ)
    except tlp.TlpError as error:
        return f"{candidate} mismatch {source.name}: {error}"
    (folder / "post.log").write_text(f"readout_1a_ua = {readout:.6g}\n")
    return f"{candidate} mismatch {source.name}: done"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build/readout"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/negative_sensor.spice"))
    parser.add_argument("--rs", default=str(ROOT / "build/pad_diodes/rs.json"))
    parser.add_argument("--mismatch-runs", default=str(ROOT / "build/signoff/negative_sensor.sim.mismatch/spec/mismatch"),
                        help="signoff's run folders of the mismatch bench")
    parser.add_argument("--screen", action="store_true", help="the screening runs only")
    parser.add_argument("--tail", action="store_true", help="D1's current along a 100 ns plateau only")
    parser.add_argument("--points", help="comma-separated points, nominal band, in place of the plan")
    parser.add_argument("--benches", default="signal", help="benches run at --points")
    parser.add_argument("--band", default="nominal", help="the band's point of the runs at --points")
    parser.add_argument("--parts", default="benches,mismatch")
    parser.add_argument("--code", type=int, default=3)
    parser.add_argument("--options", default=OPTIONS)
    parser.add_argument("--keep", action="store_true", help="skip runs that already left their figures")
    executor.add_arguments(parser)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    extracted = Path(arguments.extracted).read_text()
    rs = json.loads(Path(arguments.rs).read_text())
    names = arguments.candidates or list(netlists.READOUT)
    unknown = [name for name in names if name not in netlists.ON_BUILT]
    if unknown:
        parser.error(f"no candidate {', '.join(unknown)}")
    parts = arguments.parts.split(",")

    runs = []
    for candidate in names:
        if "benches" in parts:
            if arguments.screen:
                plan = SCREEN
            elif arguments.tail:
                plan = TAIL
            elif arguments.points:
                plan = [(bench, point, arguments.band) for bench in arguments.benches.split(",")
                        for point in arguments.points.split(",")]
            else:
                plan = [(bench, point, band) for bench, groups in PLAN.items() for points, bands in groups
                        for band in bands for point in points]
            runs += [("bench", candidate, band, point, bench) for bench, point, band in plan
                     if not (arguments.keep and (folder_of(out, candidate, band, bench, point) / "post.log").is_file())]
        if "mismatch" in parts and not (arguments.screen or arguments.tail or arguments.points):
            sources = sorted(Path(arguments.mismatch_runs).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
            if not sources:
                parser.error(f"no mismatch sample under {arguments.mismatch_runs}")
            runs += [("mismatch", candidate, source) for source in sources
                     if not (arguments.keep and (out / candidate / "mismatch" / source.name / "post.log").is_file())]
    runs.sort(key=lambda run: not (run[0] == "bench" and run[4] in ("signal", "curve")))
    jobs = [(out, extracted, rs, run, arguments.code, arguments.options) for run in runs]
    messages = executor.from_arguments(arguments).run(run_job, jobs, lambda index, message: print(message, flush=True))
    return 0 if all(message.endswith("done") for message in messages) else 1


def run_job(job):
    out, extracted, rs, run, code, options = job
    if run[0] == "mismatch":
        return mismatch_one(out, run[2], run[1])
    return run_one(out, extracted, rs, *run[1:], code, options)


if __name__ == "__main__":
    sys.exit(main())
