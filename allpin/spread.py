import argparse
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from allpin import benches, executor, mismatch, size, tlp, topology
from allpin.spice import FAILURES, run_deck

# DEVICE GROUPS
# MR's gate drive (MRP, MRN, MRC) goes with the well, so that every device of
# the core is in one group and the shares can be summed.
GROUPS = {
    "m1_rd": ("M1", "RD"),
    "stack": ("M2A", "M2B"),
    "hold": ("D1", "M6", "M7"),
    "m3": ("M3",),
    "mirror": ("M4", "M5", "ML0", "ML1", "ML2", "MS0", "MS1", "MS2"),
    "well": ("MB1", "MB2", "MR", "MRP", "MRN", "MRC"),
}
SIGNOFF, TRIM, ALL, NONE = "signoff", "trim", "all", "none"
ROW = "mismatch_spread"
# Largest rms misfit of the groups' summed shifts, as a share of the whole cell's sigma
ADDED_UP = 0.1
KIT = "sky130_fd_pr__"
PORTS = {"MOS": ("d", "g", "s", "b"), "RES": ("r0", "r1", "b")}
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
SEED = re.compile(r"(?m)^\.option seed=(\d+)\b")
CONTROL = re.compile(r"(?s)^\.control\n.*?^\.endc\n", re.M)


class SpreadError(Exception):
    pass


# DEVICES OF THE EXTRACTION
def known_nets():
    """Extracted net names of the ports and of the labelled inner nets, by schematic net."""
    nets = {port: port for port in topology.CORE_PORTS}
    nets.update({f"xcore_{net.lower()}": net for net in topology.PROBED_NETS})
    return nets


def kit_lines(netlist):
    """(index, name, nets, model, parameters) of every kit device line of the netlist, diodes left out."""
    found = []
    lines = netlist.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][:1].lower() != "x":
            continue
        position = next((place for place, word in enumerate(words) if word.startswith(KIT)), None)
        if position is None or "diode" in words[position]:
            continue
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise SpreadError(f"netlist line {index + 1}: a device continued on the next line is not read")
        found.append((index, words[0], words[1:position], words[position], words[position + 1:]))
    if not found:
        raise SpreadError("no kit device found in the netlist")
    return found


def schematic_device(nets, model, models):
    """The core device whose model and terminals the extracted line has. An extracted net without a
    label stands for any inner net of the schematic; fingers of the trim legs may match several legs."""
    names = known_nets()
    given = [names.get(net) for net in nets]
    inner = set().union(*topology.CORE_TERMINALS.values()) - set(names.values())

    def same(extracted, schematic):
        return extracted == schematic if extracted is not None else schematic in inner

    matches = []
    for device, terminals in topology.CORE_TERMINALS.items():
        if KIT + models[device] != model or len(terminals) != len(given):
            continue
        if len(terminals) == 3:
            # a segment's ends are the resistor's own ends or inner nets of the chain
            ends = terminals[:2]
            if same(given[2], terminals[2]) and all(net is None or net in ends for net in given[:2]):
                matches.append(device)
            continue
        drain, gate, source, body = terminals
        if not (same(given[1], gate) and same(given[3], body)):
            continue
        if (same(given[0], drain) and same(given[2], source)) or (same(given[0], source) and same(given[2], drain)):
            matches.append(device)
    return matches


def groups_of(netlist, models):
    """{line index: group} of every kit device of the extraction, refusing a line that no device or
    devices of two groups would explain."""
    group_of = {device: group for group, devices in GROUPS.items() for device in devices}
    found = {}
    for index, name, nets, model, _ in kit_lines(netlist):
        matches = schematic_device(nets, model, models)
        groups = {group_of.get(device) for device in matches}
        if len(groups) != 1 or None in groups:
            raise SpreadError(f"netlist line {index + 1} ({name} {' '.join(nets)} {model}): "
                              f"{'no core device' if not matches else 'devices ' + ', '.join(matches)} "
                              f"of {'no group' if None in groups else ', '.join(sorted(groups))}")
        found[index] = groups.pop()
    return found


# NETLIST WITH MISMATCH ON ONE GROUP
def wrapper_name(model, loud):
    return f"allpin_{'loud' if loud else 'quiet'}_{model.removeprefix(KIT)}"


def grouped_netlist(netlist, groups, loud):
    """The netlist with every kit device in a subcircuit of its own, which sets mismatch_factor to 0
    outside the loud groups. ngspice draws a device's numbers in another order once it sits one level
    deeper, so every device is wrapped alike whatever the case, and a device then draws the same numbers
    under the same seed in every case."""
    lines = netlist.splitlines()
    wrappers = {}
    for index, name, nets, model, parameters in kit_lines(netlist):
        kind = "RES" if "res_" in model else "MOS"
        if len(nets) != len(PORTS[kind]):
            raise SpreadError(f"netlist line {index + 1}: {len(nets)} nets on a {kind} device")
        if any(not parameter.partition("=")[2] for parameter in parameters):
            raise SpreadError(f"netlist line {index + 1}: cannot read its parameters")
        names = {parameter.partition("=")[0] for parameter in parameters}
        # The wrapper's defaults would stand in for a parameter that one line lacks.
        if wrappers.setdefault(model, (kind, names))[1] != names:
            raise SpreadError(f"netlist line {index + 1}: {model} with parameters other than its earlier lines'")
        lines[index] = " ".join([name, *nets, wrapper_name(model, groups[index] in loud), *parameters])
    for model, (kind, names) in sorted(wrappers.items()):
        ports = " ".join(PORTS[kind])
        for sounding in (True, False):
            lines += [f".subckt {wrapper_name(model, sounding)} {ports} " + " ".join(f"{name}=1" for name in sorted(names)),
                      *([] if sounding else [".param mismatch_factor=0"]),
                      f"xkit {ports} {model} " + " ".join(f"{name}={{{name}}}" for name in sorted(names)),
                      ".ends"]
    return "\n".join(lines) + "\n"


# TRIM PASSES
def trim_control(stimulus, sizing_input, readout):
    """A control block that reads the sample at the high and the low calibration current at every code."""
    timing = benches.Timing(stimulus, sizing_input["pulse"])
    level = stimulus["event"]["trim_v"]
    rise, flat = benches.seconds(timing.rise), benches.seconds(timing.width - timing.rise)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for current in (tlp.HIGH, tlp.LOW):
        for code in range(benches.CODES):
            lines += [f"alter vtrim{bit} = {level if code >> bit & 1 else 0:g}" for bit in range(3)]
            lines += [f"alter @ipad[pulse] = [ 0 {current:g} {benches.seconds(timing.start)} {rise} {rise} {flat} 10u ]",
                      "run", "let sense = -i(vsense)", f"wrdata {pass_file(current, code)} sense"]
    return "\n".join(lines + [".endc"]) + "\n"


def pass_file(current, code):
    return f"trim_{benches.tag(current)}_code{code}.txt"


def trim_passes(folder, moment):
    """SENSE in uA at every code, at the high and at the low calibration current."""
    def read(current, code):
        path = Path(folder) / pass_file(current, code)
        try:
            values = tlp.columns_at(path, moment)
        except tlp.TlpError as error:
            raise SpreadError(str(error)) from None
        if "sense" not in values:
            raise SpreadError(f"{path}: no column sense")
        return values["sense"]

    return {current: [read(current, code) for code in range(benches.CODES)] for current in (tlp.HIGH, tlp.LOW)}


# RUNS
def simulate(job):
    """One sample of one case, in its own folder: its 1 A readout in uA, or for the trim case the readouts
    at every code."""
    case, seed, folder, deck, netlist, spiceinit, moment = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "cells.spice").write_text(netlist)
    result = run_deck(folder, "run.sp", deck, None, spiceinit)
    log = result.stdout + result.stderr
    failed = FAILURES.search(log)
    if result.returncode != 0 or failed:
        raise SpreadError(f"ngspice failed in {folder}: {failed.group(0).strip() if failed else result.returncode}")
    if case == TRIM:
        passes = trim_passes(folder, moment)
        return {"case": case, "seed": seed, "high_ua": passes[tlp.HIGH], "low_ua": passes[tlp.LOW]}
    try:
        readout = mismatch.readout_ua(folder, moment)
    except tlp.TlpError as error:
        raise SpreadError(str(error)) from None
    return {"case": case, "seed": seed, "readout_ua": readout}


def samples(runs):
    """{seed: folder} of signoff's mismatch run folders, each seed read from its own deck."""
    runs = Path(runs)
    folders = sorted(path for path in runs.glob("*") if SAMPLE.match(path.name))
    if not folders:
        raise SpreadError(f"{runs}: no sample folders, run signoff sim first")
    found = {}
    for folder in folders:
        try:
            deck = (folder / "run.sp").read_text()
        except OSError as error:
            raise SpreadError(f"{folder / 'run.sp'}: cannot read ({error.strerror})") from None
        seeds = SEED.findall(deck)
        if len(seeds) != 1:
            raise SpreadError(f"{folder / 'run.sp'}: {len(seeds)} seed options, expected 1")
        found[int(seeds[0])] = folder
    return dict(sorted(found.items()))


def signoff_readout(folder):
    """The readout that signoff's own post step printed for a sample."""
    try:
        text = (Path(folder) / "post.log").read_text()
    except OSError as error:
        raise SpreadError(f"{folder}/post.log: cannot read ({error.strerror})") from None
    found = re.findall(r"(?m)^readout_1a_ua = (\S+)$", text)
    if len(found) != 1:
        raise SpreadError(f"{folder}/post.log: no readout_1a_ua")
    try:
        return float(found[0])
    except ValueError:
        raise SpreadError(f"{folder}/post.log: readout_1a_ua = {found[0]} is not a number") from None


def run_list(seeds, out, stimulus, sizing_input, models):
    """Every case of every seed: the whole cell and each group alone, wrapped alike, once the cell without
    mismatch, and signoff's own sample at every code for the trim."""
    moment = benches.Timing(stimulus, sizing_input["pulse"]).readout()
    first = next(iter(seeds.values()))
    netlist = (first / "cells.spice").read_text()
    groups = groups_of(netlist, models)
    spiceinit = "\n".join(line for line in (first.parents[2] / "spice" / ".spiceinit").read_text().splitlines()
                          if not line.startswith("setcs sourcepath")) + "\n"
    control = trim_control(stimulus, sizing_input, moment)
    jobs = []
    for seed, folder in seeds.items():
        deck = (folder / "run.sp").read_text()
        if (folder / "cells.spice").read_text() != netlist:
            raise SpreadError(f"{folder}: its cells differ from {first}'s")
        cases = [ALL, *GROUPS] + ([NONE] if seed == min(seeds) else [])
        for case in cases:
            loud = set(GROUPS) if case == ALL else set() if case == NONE else {case}
            jobs.append((case, seed, str(Path(out, case, f"sample_{seed}").resolve()), deck,
                         grouped_netlist(netlist, groups, loud), spiceinit, moment))
        trim_deck, count = CONTROL.subn(control, deck)
        if count != 1:
            raise SpreadError(f"{folder / 'run.sp'}: {count} control blocks, expected 1")
        jobs.append((TRIM, seed, str(Path(out, TRIM, f"sample_{seed}").resolve()), trim_deck, netlist, spiceinit,
                     moment))
    return jobs


# FIGURES
def three_sigma(values):
    if len(values) < 2:
        raise SpreadError("a spread needs two samples or more")
    return 3 * statistics.stdev(values)


def row_limit(path):
    """The max of the mismatch row in the limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpreadError(f"{path}: cannot read ({error})") from None
    found = [row.get("max") for row in rows if row.get("name") == ROW]
    if len(found) != 1 or not isinstance(found[0], (int, float)) or isinstance(found[0], bool) or found[0] <= 0:
        raise SpreadError(f"{path}: no max of the row {ROW}")
    return float(found[0])


def summary(results, curve, reference, nominal, limit):
    """Spread of the 1 A estimate: signoff's samples untrimmed and each trimmed to its own code, and the
    study's wrapped samples of the whole cell and of each group alone."""
    by_case = {}
    for result in results:
        by_case.setdefault(result["case"], {})[result["seed"]] = result
    seeds = sorted(reference)
    for case in [ALL, *GROUPS, TRIM]:
        if sorted(by_case.get(case, {})) != seeds:
            raise SpreadError(f"case {case} lacks samples")
    if len(by_case.get(NONE, {})) != 1:
        raise SpreadError("no run without mismatch")
    off = next(iter(by_case[NONE].values()))["readout_ua"]

    readouts = {case: [by_case[case][seed]["readout_ua"] for seed in seeds] for case in [ALL, *GROUPS]}
    codes = {}
    readouts[SIGNOFF], readouts[TRIM] = [], []
    for seed in seeds:
        passes = by_case[TRIM][seed]
        untrimmed = passes["low_ua"][nominal]
        if not math.isclose(untrimmed, reference[seed], rel_tol=1e-5):
            raise SpreadError(f"sample {seed}: the study reads {untrimmed:.6g} uA at code {nominal} where signoff "
                              f"printed {reference[seed]:.6g} uA")
        codes[seed] = tlp.search_code(passes["high_ua"], curve)
        readouts[SIGNOFF].append(untrimmed)
        readouts[TRIM].append(passes["low_ua"][codes[seed]])

    low, high = curve[0][1], curve[-1][1]
    table = {}
    for case in [SIGNOFF, TRIM, ALL, *GROUPS]:
        spread = readouts[case]
        errors = [tlp.inverse(curve, readout) - tlp.LOW for readout in spread]
        mean, width = statistics.fmean(errors), three_sigma(errors)
        table[case] = {"mean_error_a": mean, "three_sigma_a": width, "upper_a": mean + width, "bound_a": abs(mean) + width,
                       "sigma_ua": statistics.stdev(spread), "outside": sum(not low <= readout <= high for readout in spread)}
    shifts = {group: [readout - off for readout in readouts[group]] for group in GROUPS}
    whole_shift = [readout - off for readout in readouts[ALL]]
    summed = [sum(shifts[group][index] for group in GROUPS) for index in range(len(seeds))]
    residue = math.sqrt(statistics.fmean((a - b) ** 2 for a, b in zip(summed, whole_shift)))
    if residue > ADDED_UP * table[ALL]["sigma_ua"]:
        raise SpreadError(f"the groups' shifts summed differ from the whole cell's by {residue:.3g} uA rms, more than "
                          f"{ADDED_UP:g} of its sigma ({table[ALL]['sigma_ua']:.3g} uA), so mismatch did not act by group")
    return {"samples": len(seeds), "nominal_code": nominal, "off_ua": off, "cases": table,
            "limit_a": limit, "shares": shares(table, shifts, whole_shift, limit), "residue_ua": residue,
            "codes": codes}


def shares(table, shifts, whole_shift, limit):
    """Each group's share of the whole cell's variance, twice: as its own variance over the sum of the
    groups' variances, which holds for independent groups, and as its covariance with the whole cell over
    the whole cell's variance, which sums to 1 where the shifts add up. The factor is what the group's
    sigma would have to fall by for its own 3-sigma to meet the limit."""
    total = sum(table[group]["sigma_ua"] ** 2 for group in GROUPS)
    whole = statistics.variance(whole_shift)
    return {group: {"variance": table[group]["sigma_ua"] ** 2 / total,
                    "covariance": statistics.covariance(shifts[group], whole_shift) / whole,
                    "factor": min(1.0, limit / table[group]["three_sigma_a"]) if table[group]["three_sigma_a"] else 1.0}
            for group in GROUPS}


def largest(shares):
    """The group of the largest share of the variance."""
    return max(shares, key=lambda group: (shares[group]["variance"], group))


def report(figures, source):
    cases, parts = figures["cases"], figures["shares"]
    names = {SIGNOFF: f"signoff's samples at code {figures['nominal_code']}", TRIM: "the same, each at its own code",
             ALL: "whole cell, wrapped"}
    lines = [f"<!-- generated by python3 -m allpin.spread from {source}; do not edit -->", "",
             f"1 A estimate over {figures['samples']} mismatch samples at tt", "",
             "| Case | Mean error (A) | 3-sigma (A) | Mean + 3-sigma (A) | abs(mean) + 3-sigma (A) | "
             "Sigma of the readout (uA) | Readouts outside N |", "|---|---|---|---|---|---|---|"]
    for case in [SIGNOFF, TRIM, ALL]:
        row = cases[case]
        lines.append(f"| {names[case]} | {row['mean_error_a']:+.3f} | {row['three_sigma_a']:.3f} | "
                     f"{row['upper_a']:.3f} | {row['bound_a']:.3f} | {row['sigma_ua']:.3f} | {row['outside']} |")
    lines += ["", "| Group | Sigma of the readout (uA) | 3-sigma alone (A) | Share, own variance | "
              f"Share, covariance | Sigma factor for {figures['limit_a']:g} A alone |", "|---|---|---|---|---|---|"]
    for group in GROUPS:
        row, part = cases[group], parts[group]
        lines.append(f"| {group} | {row['sigma_ua']:.3f} | {row['three_sigma_a']:.3f} | {part['variance']:.3f} | "
                     f"{part['covariance']:+.3f} | {part['factor']:.3f} |")
    big = largest(parts)
    rest = math.sqrt(sum(cases[group]["three_sigma_a"] ** 2 for group in GROUPS if group != big))
    codes = sorted(figures["codes"].values())
    lines += ["", f"The readout without mismatch is {figures['off_ua']:.4f} uA. The groups' shifts summed sample "
              f"by sample differ from the wrapped whole cell's by {figures['residue_ua']:.3f} uA rms.", "",
              f"The largest share is {big}'s. The other groups' 3-sigma, summed in quadrature, is {rest:.3f} A.", "",
              f"The trimmed samples took codes {codes[0]} to {codes[-1]}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin.spread", description="what sets the mismatch spread of the 1 A estimate")
    parser.add_argument("--runs", default="build/signoff/negative_sensor.sim.mismatch/spec/mismatch",
                        help="signoff's run folders of the mismatch bench")
    parser.add_argument("--curve", default="design/negative_sensor/calibration.csv")
    parser.add_argument("--sizing", default="design/negative_sensor/sizing.json")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--stimulus", default="design/negative_sensor/benches.toml")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--out", default="build/spread")
    executor.add_arguments(parser)
    arguments = parser.parse_args(argv)

    try:
        curve = tlp.read_curve(arguments.curve)
        try:
            sizing = json.loads(Path(arguments.sizing).read_text())
            models = {name: device["model"] for name, device in sizing["device"].items()}
            nominal = sizing["trim"]["nominal_code"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise SpreadError(f"{arguments.sizing}: cannot read the devices ({error!r})") from None
        stimulus = benches.read_stimulus(arguments.stimulus)
        sizing_input = size.read_input(arguments.input)
        limit = row_limit(arguments.limits)
        seeds = samples(arguments.runs)
        reference = {seed: signoff_readout(folder) for seed, folder in seeds.items()}
        jobs = run_list(seeds, arguments.out, stimulus, sizing_input, models)
        pool = executor.from_arguments(arguments)
        print(f"{len(jobs)} runs on the {pool}", flush=True)
        results = pool.run(simulate, jobs)
        (Path(arguments.out) / "results.json").write_text(json.dumps(results, indent=1) + "\n")
        figures = summary(results, curve, reference, nominal, limit)
    except (SpreadError, tlp.TlpError, benches.BenchError, size.SizingError, executor.ExecutorError, OSError) as error:
        print(f"allpin.spread: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    (out / "spread.json").write_text(json.dumps(figures, indent=2) + "\n")
    text = report(figures, arguments.runs)
    (out / "spread.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
