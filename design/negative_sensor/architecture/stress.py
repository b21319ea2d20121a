import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import netlists  # noqa: E402
import study  # noqa: E402
from allpin import executor  # noqa: E402
from allpin.spice import FAILURES  # noqa: E402

RATING = 5.0  # gate to source or drain, every g5v0d10v5 device, V
# ss_cold_rc_low holds R_D at its least, and ss_cold_rc_low_rs_ss crosses it with diode B's R_s of ss
POINTS = ["tt", "ss", "ff", "tt_cold", "tt_hot", "ff_hot", "ss_cold", "ss_cold_rc_low", "ss_cold_rc_low_rs_ss"]
SUPPLIES = [3.0, 3.3, 3.6]
BANDS = ["nominal", "top"]

# DEVICES
# name: kind, drain, gate, source, body, as the candidate's nets
DEVICES = {
    "M1": (netlists.NMOS, "xcore_d", "VSS", "PAD", "xcore_pw"),
    "MB1": (netlists.NMOS, "xcore_pw", "PAD", "VSS", "xcore_pw"),
    "MB2": (netlists.NMOS, "xcore_pw", "VSS", "PAD", "xcore_pw"),
    "MR": (netlists.NMOS, "VSS", "rst", "xcore_pw", "xcore_pw"),
    "MRP": (netlists.PMOS, "rst", "RESET_N", "VDDIO", "VDDIO"),
    "MRN": (netlists.NMOS, "rst", "RESET_N", "VSS", "xcore_pw"),
    "MRC": (netlists.NMOS, "rst", "VSS", "xcore_pw", "xcore_pw"),
}
# devices that only some candidates hold
EXTRA = {"MC": (netlists.NMOS, "xcore_x", "VSS", "xcore_t", "xcore_pw")}
BUILT = {"rst": "xcore_rst"}  # the built cell's names where they differ
PORTS = {"PAD": "pad", "VDDIO": "vddio", "RESET_N": "reset", "VSS": "0"}

# EVENTS
# name: direction of the pad current, RESET_N's rising edge (ns)
START, RISE, WIDTH, STOP = 100e-9, 0.2e-9, 30e-9, 200e-9
AMPS = 5.0
EVENTS = {
    "negative": (-1, 50),
    "negative_reset": (-1, 170),
    "positive": (1, 50),
}
# The edges are given as breakpoints 5 ps apart, because M1's drain swings for about 40 ps at the
# leading edge and ngspice's own step there reads its peak up to 0.4 V low.
EDGE_POINTS = 40
TOLERANCE = 0.010  # PW within this of VSS counts as reset, V
RESET_LOW = 49e-9  # RESET_N leaves 0 V here
RESET_STARTS = {"op": None, "high": 0.5, "low": -0.5}  # PW at t = 0, V
STANDBY_LIMIT = 2.0  # uA


class StressError(Exception):
    pass


def nets(candidate):
    return BUILT if candidate in netlists.ON_BUILT else {}


def add_extra(candidate):
    """MC joins the devices where the candidate draws it."""
    if any(edit.__qualname__.startswith("drain_device.") for edit in netlists.CANDIDATES[base(candidate)]):
        DEVICES.update(EXTRA)


def base(candidate):
    """The entry of netlists.CANDIDATES to write; the built cell is the extraction as it is."""
    return "present" if candidate == "built" else candidate


def probe(net, renamed):
    net = renamed.get(net, net)
    return PORTS.get(net, f"xdut.{net}")


def find_devices(cells, renamed):
    """Fails unless every device of DEVICES is in the netlist with its own terminals."""
    lines = [line.split() for line in cells.splitlines() if line[:1] in "XxMm" and len(line.split()) > 5]
    for name, (kind, drain, gate, source, body) in DEVICES.items():
        drain, gate, source, body = (renamed.get(net, net) for net in (drain, gate, source, body))
        if not any(words[5] == kind and words[2] == gate and words[4] == body
                   and {words[1], words[3]} == {drain, source} for words in lines):
            raise StressError(f"no {name} ({drain} {gate} {source} {body}) in the netlist")


def read_waves(path, columns):
    """The columns of an ngspice wrdata file with a single time scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path.name} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise StressError(f"{path.name} holds no waveform")
    names = [name.lower() for name in rows[0]]
    wanted = ["time"] + [column.lower() for column in columns]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise StressError(f"{path.name} lacks {', '.join(missing)}")
    waves = {name: [] for name in wanted}
    for row in rows[1:]:
        if len(row) != len(names):
            raise StressError(f"{path.name}: a row of {len(row)} values under {len(names)} names")
        for name in wanted:
            try:
                value = float(row[names.index(name)])
            except ValueError:
                raise StressError(f"{path.name}: {row[names.index(name)]!r} is not a number") from None
            if not math.isfinite(value):
                raise StressError(f"{path.name}: {name} is not finite")
            waves[name].append(value)
    return waves


def voltage(waves, net, renamed):
    node = probe(net, renamed)
    if node == "0":
        return [0.0] * len(waves["time"])
    return waves[f"v({node})"]


def gate_stress(waves, renamed=None):
    """Each device's largest |VGS| and |VGD| over the run, V."""
    renamed = renamed or {}
    result = {}
    for name, (_, drain, gate, source, _) in DEVICES.items():
        gates, drains, sources = (voltage(waves, net, renamed) for net in (gate, drain, source))
        result[name] = {"vgs": max(abs(g - s) for g, s in zip(gates, sources)),
                        "vgd": max(abs(g - d) for g, d in zip(gates, drains))}
    return result


def worst(cases, key):
    """The greatest figure over the cases and the first case that gave it."""
    if not cases:
        raise StressError("no case to pick from")
    best = None
    for case, value in cases:
        if value is None or not math.isfinite(value):
            raise StressError(f"{case}: no figure for {key}")
        if best is None or value > best[1]:
            best = (case, value)
    return best


def least(cases, key):
    case, value = worst([(case, -value if value is not None else None) for case, value in cases], key)
    return case, -value


def settle_time(times, values, limit=TOLERANCE):
    """The first time from which the values stay within limit of zero to the end; None if never."""
    if len(times) != len(values) or not times:
        raise StressError("no waveform to settle")
    settled = None
    for time, value in zip(times, values):
        if abs(value) <= limit:
            if settled is None:
                settled = time
        else:
            settled = None
    return settled


# DECKS
def probes(renamed):
    names = {net for _, drain, gate, source, _ in DEVICES.values() for net in (drain, gate, source)}
    names |= {"xcore_x", "xcore_pw"}
    nodes = sorted({probe(net, renamed) for net in names} - {"0"})
    return [f"v({node})" for node in nodes]


def ramp(start, length, low, high, points=EDGE_POINTS):
    return [f"{(start + length * step / points) * 1e9:.4f}n {low + (high - low) * step / points:.6g}"
            for step in range(points + 1)]


def station(vdd, reset, pad_source):
    return "\n".join([
        f".param vdd={vdd}",
        "vddio vddio 0 {vdd}",
        "vsense sense 0 1",
        f"vreset reset 0 {reset}",
        "vtrim0 trim0 0 1.8", "vtrim1 trim1 0 1.8", "vtrim2 trim2 0 0",
        pad_source,
        "rline pad 0 50",
        "xdut pad vddio 0 sense reset trim0 trim1 trim2 negative_sensor", ""])


def pulse(direction, amps):
    ends = "pad 0" if direction < 0 else "0 pad"
    points = ["0 0"] + ramp(START, RISE, 0, amps) + ramp(START + WIDTH, RISE, amps, 0)
    return f"ipad {ends} pwl({' '.join(points)})"


def event_deck(vdd, event, renamed):
    direction, release = EVENTS[event]
    reset = "pwl(0 0 " + " ".join(ramp((release - 1) * 1e-9, 1e-9, 0, vdd)) + ")"
    return "\n".join([
        station(vdd, reset, pulse(direction, AMPS)),
        f".tran 0.5n {STOP * 1e9:g}n", "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "run",
        f"wrdata stress_waves.txt {' '.join(probes(renamed))}",
        ".endc", ".end", ""])


def reset_deck(vdd, start, renamed):
    lines = [station(vdd, "pwl(0 0 49n 0 50n {vdd})", "vpad pad 0 0")]
    if RESET_STARTS[start] is not None:
        lines.append(f".ic v({probe('xcore_pw', renamed)})={RESET_STARTS[start]:g}")
    lines += [".tran 0.1n 60n", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "run", f"wrdata reset_waves.txt v({probe('xcore_pw', renamed)})",
              ".endc", ".end", ""]
    return "\n".join(lines)


def standby_deck(vdd):
    return study.signoff_deck("standby", vdd)


# RUNS
def case_name(kind, point, vdd, band):
    return f"{kind}, {point}, {vdd:.1f} V, {band}"


def run_ngspice(folder, deck, error=None):
    """ngspice on one deck in its own folder with the kit's spinit; the log, or the error raised on a void."""
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text((study.PDK / "spinit").read_text())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = FAILURES.search(log)
    if result.returncode != 0 or failed:
        raise (error or StressError)(f"{folder}: voids ({failed.group(0).strip() if failed else result.returncode})")
    return log


def attempt(job):
    """run_case's figures and None, or None and the reason where the case cannot be run."""
    try:
        return run_case(*job), None
    except (StressError, netlists.NetlistError) as error:
        return None, str(error)


def run_case(out, extracted, rs, candidate, kind, point, vdd, band, options):
    process, _, temp, res, corner = study.POINTS[point]
    add_extra(candidate)
    renamed = nets(candidate)
    folder = out / candidate / kind / f"{point}_{vdd:.1f}_{band}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("figures.json", "run.log", "stress_waves.txt", "reset_waves.txt"):
        (folder / stale).unlink(missing_ok=True)
    resistance = {name: diode["corners"][corner][f"{band}_ohm"] for name, diode in rs["diodes"].items()}
    cells = netlists.write(extracted, base(candidate), resistance["diode_b"], resistance["diode_a"], temp, res)
    find_devices(cells, renamed)
    (folder / "cells.spice").write_text(cells)
    if kind in EVENTS:
        body = event_deck(vdd, kind, renamed)
    elif kind.startswith("reset_"):
        body = reset_deck(vdd, kind.split("_", 1)[1], renamed)
    else:
        body = standby_deck(vdd)
    title = f"* {kind} at {point}, {process}, VDDIO {vdd} V, {temp} C, res {res}, R_s {band}, {candidate}"
    log = run_ngspice(folder, title + "\n" + study.header(point, options).split("\n", 1)[1] + body)
    figures = figures_of(folder, kind, log, renamed)
    figures.update(folder=str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder),
                   kind=kind, point=point, vdd=vdd, band=band)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def figures_of(folder, kind, log, renamed):
    if kind in EVENTS:
        waves = read_waves(folder / "stress_waves.txt", probes(renamed))
        if waves["time"][-1] < STOP * (1 - 1e-6):
            raise StressError(f"{folder}: the run ends at {waves['time'][-1]:.4g} s")
        return {"devices": gate_stress(waves, renamed), "x_min_v": min(voltage(waves, "xcore_x", renamed))}
    if kind.startswith("reset_"):
        column = f"v({probe('xcore_pw', renamed)})"
        waves = read_waves(folder / "reset_waves.txt", [column])
        return reset_figures(waves["time"], waves[column])
    return standby_figures(log)


def reset_figures(times, values):
    """PW at the end of the reset, when it came within TOLERANCE of VSS to stay, and where the reset's end left it."""
    if len(times) != len(values) or not times or times[-1] < RESET_LOW:
        raise StressError("the run ends before the reset does")
    during = [(time, value) for time, value in zip(times, values) if time <= RESET_LOW]
    settled = settle_time([time for time, _ in during], [value for _, value in during])
    return {"pw_start_v": values[0], "pw_reset_end_v": during[-1][1], "settle_s": settled,
            "pw_after_v": values[-1], "passes": settled is not None}


def standby_figures(log):
    values = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "idd_ua" and words[1] == "=":
            try:
                values.append(float(words[2]))
            except ValueError:
                raise StressError(f"idd_ua reads {words[2]!r}") from None
    if len(values) != 2 or not all(math.isfinite(value) for value in values):
        raise StressError(f"{len(values)} figures of idd_ua, expected 2")
    return {"idd_pad0_ua": values[0], "idd_pad3_ua": values[1],
            "passes": max(values) < STANDBY_LIMIT}


# TABLES
def stress_table(results):
    head = ["Case", "X least (V)"] + [f"{name} VGS, VGD" for name in DEVICES]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for case, figures in results:
        cells = [case, f"{figures['x_min_v']:.3f}"]
        for name in DEVICES:
            device = figures["devices"][name]
            cells.append(f"{device['vgs']:.2f}, {device['vgd']:.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary(results):
    rows = []
    for name in DEVICES:
        for key in ("vgs", "vgd"):
            case, value = worst([(case, figures["devices"][name][key]) for case, figures in results], f"{name} {key}")
            rows.append((name, key.upper(), value, case))
    x_case, x_value = least([(case, figures["x_min_v"]) for case, figures in results], "x_min_v")
    return rows, (x_case, x_value)


def grouped_table(results):
    """Worst of VGS and VGD of each device and X's least voltage over the corners, for each event,
    supply and point of the band."""
    groups = {}
    for case, figures in results:
        kind, point, vdd, band = [part.strip() for part in case.split(",")]
        groups.setdefault((kind, vdd, band), []).append((point, figures))
    head = ["Event", "VDDIO", "R_s"] + list(DEVICES) + ["X's least (V)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for (kind, vdd, band), members in sorted(groups.items()):
        cells = [kind, vdd, band]
        for name in DEVICES:
            point, value = worst([(point, max(figures["devices"][name]["vgs"], figures["devices"][name]["vgd"]))
                                  for point, figures in members], name)
            cells.append(f"{value:.2f} ({point})")
        point, value = least([(point, figures["x_min_v"]) for point, figures in members], "x_min_v")
        cells.append(f"{value:.3f} ({point})")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def past_rating(rows):
    return [f"{name} {key} {value:.2f} V ({case})" for name, key, value, case in rows if value > RATING]


def summary_table(rows, x_least):
    lines = ["| Device | Figure | Worst (V) | Case | Within 5.0 V |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {key} | {value:.2f} | {case} | {'yes' if value <= RATING else 'no'} |"
              for name, key, value, case in rows]
    lines += ["", f"X's least voltage is {x_least[1]:.3f} V ({x_least[0]})."]
    return "\n".join(lines)


def describe(figures):
    if "idd_pad0_ua" in figures:
        return f"{figures['idd_pad0_ua']:.3g} uA with PAD at 0 V, {figures['idd_pad3_ua']:.3g} uA at VDDIO"
    settled = "never" if figures["settle_s"] is None else f"from {figures['settle_s'] * 1e9:.1f} ns"
    return (f"PW {figures['pw_start_v']:.3f} V at 0 ns, within {TOLERANCE * 1e3:g} mV {settled}, "
            f"{figures['pw_reset_end_v']:.4f} V at {RESET_LOW * 1e9:g} ns, {figures['pw_after_v']:.3f} V after the reset")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate stress of the sensor's 5 V devices during an event.")
    parser.add_argument("--out", default=str(ROOT / "build/stress"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extracted/negative_sensor.spice"))
    parser.add_argument("--candidate", default="drain_hp_reset")
    parser.add_argument("--rs", default=str(ROOT / "build/pad_diodes/rs.json"))
    parser.add_argument("--points", default=",".join(POINTS))
    parser.add_argument("--supplies", default=",".join(f"{vdd:g}" for vdd in SUPPLIES))
    parser.add_argument("--bands", default=",".join(BANDS))
    parser.add_argument("--events", default=",".join(EVENTS))
    parser.add_argument("--checks", default="reset,standby", help="reset, standby or none")
    parser.add_argument("--options", default="reltol=2e-3")
    executor.add_arguments(parser)
    parser.set_defaults(jobs=2)
    arguments = parser.parse_args(argv)
    points, extracted, rs, out = study.run_inputs(parser, arguments)
    add_extra(arguments.candidate)

    runs = [(kind, point, float(vdd), band) for kind in arguments.events.split(",") if kind
            for point in points for vdd in arguments.supplies.split(",") for band in arguments.bands.split(",")]
    checks = arguments.checks.split(",")
    if "reset" in checks:
        runs += [(f"reset_{start}", point, 3.3, "nominal") for start in RESET_STARTS for point in ("tt", "ss_cold")]
    if "standby" in checks:
        runs += [("standby", "ff_hot", 3.3, "nominal")]

    results, failures = [], []
    jobs = [(out, extracted, rs, arguments.candidate, *run, arguments.options) for run in runs]
    for run, (figures, error) in zip(runs, executor.from_arguments(arguments).run(attempt, jobs)):
        if error is None:
            results.append((case_name(*run), figures))
        else:
            failures.append(f"{case_name(*run)}: {error}")
            print(failures[-1], flush=True)

    events = [(case, figures) for case, figures in results if figures["kind"] in EVENTS]
    report = [f"# Gate stress of {arguments.candidate}", "", f"ngspice options: {arguments.options}", ""]
    if events:
        rows, x_least = summary(events)
        report += ["## Worst per device", "", summary_table(rows, x_least), "",
                   "## Worst per event, supply and R_s, over the corners", "", grouped_table(events), "",
                   "## Every case", "", stress_table(events), ""]
        print(stress_table(events), summary_table(rows, x_least), sep="\n\n")
        failed_rating = past_rating(rows)
    else:
        failed_rating = []
    checked = [(case, figures) for case, figures in results if figures["kind"] not in EVENTS]
    if checked:
        report += ["## Reset and standby", "", "| Case | Figures | Passes |", "|---|---|---|"]
        for case, figures in checked:
            report.append(f"| {case} | {describe(figures)} | {'yes' if figures['passes'] else 'no'} |")
            print(f"{case}: {describe(figures)}, {'passes' if figures['passes'] else 'fails'}")
        report.append("")
    if failures:
        report += ["## Runs that failed", ""] + [f"- {failure}" for failure in failures] + [""]
    (out / arguments.candidate).mkdir(parents=True, exist_ok=True)
    (out / arguments.candidate / "stress.md").write_text("\n".join(report))
    for failure in failed_rating:
        print(f"past the rating: {failure}")
    passed = not failures and not failed_rating and all(figures["passes"] for _, figures in checked)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
