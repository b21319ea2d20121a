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

import netlists  # noqa: E402
import stress  # noqa: E402
import study  # noqa: E402
from allpin import executor  # noqa: E402

POINTS = ["tt", "ss", "ff", "tt_cold", "tt_hot", "ff_hot", "ss_cold"]
BAND = "nominal"
START, RISE, WIDTH, DELAY = 100e-9, 0.2e-9, 30e-9, 1e-6
READ = START + WIDTH + RISE + DELAY  # 1 us after the falling edge, as the tlp bench reads
BEFORE = START - 1e-9

# CASES
# name: peak current (A), reset low to 50 ns, C held at VDDIO for the operating point
CASES = {
    "idle_1": (1.0, False, False),
    "idle_1_c_held": (1.0, False, True),
    "reset_1": (1.0, True, False),
    "reset_1p5": (1.5, True, False),
}
FIGURES = ["readout_ua", "pw_before_v", "c_before_v"]


class IdleError(Exception):
    pass


def deck(vdd, amps, reset, held, renamed):
    well = renamed.get("xcore_pw", "xcore_pw")
    flat = (WIDTH - RISE) * 1e9
    source = "pwl(0 0 49n 0 50n {vdd})" if reset else "{vdd}"
    return "\n".join([
        stress.station(vdd, source, f"ipad pad 0 pulse(0 {amps:g} {START * 1e9:g}n 200p 200p {flat:g}n 10u)"),
        *([f".ic v(xdut.xcore_c)={vdd:g}"] if held else []),
        f".tran 0.5n {(READ + 20e-9) * 1e9:g}n", "",
        ".control", "set num_threads=1", "run",
        f"meas tran sense find i(vsense) at={READ * 1e9:g}n",
        f"meas tran well find v(xdut.{well}) at={BEFORE * 1e9:g}n",
        f"meas tran held find v(xdut.xcore_c) at={BEFORE * 1e9:g}n",
        "let readout = -1e6 * sense",
        'echo "readout_ua = $&readout"',
        'echo "pw_before_v = $&well"',
        'echo "c_before_v = $&held"',
        ".endc", ".end", ""])


def read_figures(log):
    """Every figure of FIGURES, each printed exactly once as a number."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise IdleError(f"{len(found)} lines of {name}, expected 1")
        try:
            value = float(found[0])
        except ValueError:
            raise IdleError(f"{name} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise IdleError(f"{name} is not finite")
        figures[name] = value
    return figures


def difference_amps(idle_ua, reset_ua, reset_high_ua, step=CASES["reset_1p5"][0] - CASES["reset_1"][0]):
    """The long-idle readout's offset from the reset one, in A on the reset curve's slope from 1 A to 1.5 A."""
    slope = (reset_high_ua - reset_ua) / step
    if not slope > 0:
        raise IdleError(f"the reset readout does not rise from 1 A to 1.5 A ({reset_ua:.4g}, {reset_high_ua:.4g} uA)")
    return (idle_ua - reset_ua) / slope, slope


def attempt(job):
    """run_case's figures and None, or None and the reason where the case cannot be run."""
    try:
        return run_case(*job), None
    except (IdleError, stress.StressError, netlists.NetlistError) as error:
        return None, str(error)


def run_case(out, extracted, rs, candidate, case, point, options):
    process, vdd, temp, res, corner = study.POINTS[point]
    amps, reset, held = CASES[case]
    renamed = stress.nets(candidate)
    folder = out / candidate / case / point
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("figures.json", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    resistance = {name: diode["corners"][corner][f"{BAND}_ohm"] for name, diode in rs["diodes"].items()}
    cells = netlists.write(extracted, stress.base(candidate), resistance["diode_b"], resistance["diode_a"], temp, res)
    stress.find_devices(cells, renamed)
    (folder / "cells.spice").write_text(cells)
    title = f"* {case} at {point}, {process}, VDDIO {vdd} V, {temp} C, res {res}, R_s {BAND}, code 3, {candidate}"
    log = stress.run_ngspice(folder, title + "\n" + study.header(point, options).split("\n", 1)[1]
                             + deck(vdd, amps, reset, held, renamed), IdleError)
    figures = read_figures(log)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def table(results):
    """The markdown table of every point, and the points whose reset curve gives no slope."""
    lines = ["| Point | Long idle: r(1 A) (uA), PW, C before (V) | After a reset: r(1 A) (uA), PW, C before (V) "
             "| r(1.5 A) after a reset (uA) | Slope (uA/A) | Difference (A) | Long idle, C held: r(1 A) (uA), "
             "difference (A) |",
             "|---|---|---|---|---|---|---|"]
    failures = []
    for point, cases in results.items():
        idle, held, reset, high = (cases[name] for name in CASES)
        try:
            amps, slope = difference_amps(idle["readout_ua"], reset["readout_ua"], high["readout_ua"])
            held_amps, _ = difference_amps(held["readout_ua"], reset["readout_ua"], high["readout_ua"])
            tail = f"{slope:.2f} | {amps:+.3f} | {held['readout_ua']:.2f}, {held_amps:+.3f}"
        except IdleError as error:
            failures.append(f"{point}: {error}")
            tail = f"none | none | {held['readout_ua']:.2f}, none"
        lines.append(f"| {point} | {idle['readout_ua']:.2f}, {idle['pw_before_v']:+.3f}, {idle['c_before_v']:.3f} "
                     f"| {reset['readout_ua']:.2f}, {reset['pw_before_v']:+.3f}, {reset['c_before_v']:.3f} "
                     f"| {high['readout_ua']:.2f} | {tail} |")
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="A 1 A event after a long idle against one after a reset.")
    parser.add_argument("--out", default=str(ROOT / "build/idle"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/negative_sensor.spice"))
    parser.add_argument("--candidate", default="drain_hp_reset")
    parser.add_argument("--rs", default=str(ROOT / "build/pad_diodes/rs.json"))
    parser.add_argument("--points", default=",".join(POINTS))
    parser.add_argument("--options", default="reltol=2e-3")
    executor.add_arguments(parser)
    parser.set_defaults(jobs=2)
    arguments = parser.parse_args(argv)
    points, extracted, rs, out = study.run_inputs(parser, arguments)

    results, failures = {point: {} for point in points}, []
    runs = [(case, point) for point in points for case in CASES]
    jobs = [(out, extracted, rs, arguments.candidate, case, point, arguments.options) for case, point in runs]
    for (case, point), (figures, error) in zip(runs, executor.from_arguments(arguments).run(attempt, jobs)):
        if error is None:
            results[point][case] = figures
        else:
            failures.append(f"{case} at {point}: {error}")
            print(failures[-1], flush=True)

    complete = {point: cases for point, cases in results.items() if len(cases) == len(CASES)}
    report = [f"# A 1 A event after a long idle, {arguments.candidate}", "", f"ngspice options: {arguments.options}", ""]
    text, unsloped = table(complete)
    failures += unsloped
    report += [text, ""]
    print(text)
    if failures:
        report += ["## Runs that failed", ""] + [f"- {failure}" for failure in failures] + [""]
    (out / arguments.candidate).mkdir(parents=True, exist_ok=True)
    (out / arguments.candidate / "idle.md").write_text("\n".join(report))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
