import argparse
import json
import math
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from allpin import executor, size, sizes, topology
from allpin.outputs import write_together
from allpin.spice import FAILURES, run_deck

CODES = 8
LEGS = ("ML0", "ML1", "ML2")
SWITCHES = ("MS0", "MS1", "MS2")
SWEEP_CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")
FIGURE = re.compile(r"(?m)^(readout_ua|x_min_v|vov3_v) = (\S+)$")


class TrimError(Exception):
    pass


# WORST CASE AND RANGE
def worst_case(gains):
    """The least and the greatest gain, each as (run, gain)."""
    if not gains:
        raise TrimError("no gains")
    least = greatest = None
    for run, gain in gains.items():
        if least is None or gain < least[1]:
            least = (run, gain)
        if greatest is None or gain > greatest[1]:
            greatest = (run, gain)
    return least, greatest


def trim_range(r0, least, greatest, step_max_pct):
    """Base ratio, unit leg, nominal code and step for three binary legs.

    Code 0 brings the greatest gain to 1 and code 7 the least. A spread that
    needs a step above step_max_pct is refused, never wrapped.
    """
    if not (r0 > 0 and least > 0 and greatest >= least):
        raise TrimError(f"no trim range for R0 = {r0:g} and gains {least:g} to {greatest:g}")
    if greatest == least:
        raise TrimError(f"the gains do not spread ({least:g}), so there is no unit leg to draw")
    base = r0 / greatest
    unit = (r0 / least - r0 / greatest) / (CODES - 1)
    step_pct = 100 * unit / r0
    if step_pct > step_max_pct:
        raise TrimError(f"the gains {least:.4f} to {greatest:.4f} need a step of {step_pct:.2f} %, "
                        f"beyond the {step_max_pct:g} % that 3 bits may take")
    nominal = min(range(CODES), key=lambda code: (abs(base + code * unit - r0), code))
    return {"base_ratio": base, "unit_leg": unit, "nominal_code": nominal, "step_pct": step_pct}


def residual(gain, r0, base, unit):
    """Best code for one gain, and the gain left after it, as a fraction off 1."""
    code = min(range(CODES), key=lambda code: (abs(gain * (base + code * unit) / r0 - 1), code))
    return code, gain * (base + code * unit) / r0 - 1


def read_gains(path):
    """Gains of a committed trim.json or a gains file of the same shape."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise TrimError(f"{path}: cannot parse ({error})") from None
    gains = data.get("gains") if isinstance(data, dict) else None
    if not isinstance(gains, dict) or not gains:
        raise TrimError(f"{path}: gains: missing")
    for run, gain in gains.items():
        if not isinstance(gain, (int, float)) or isinstance(gain, bool) or not math.isfinite(gain) or gain <= 0:
            raise TrimError(f"{path}: gains.{run}: {gain!r} is not a positive number")
    return gains


# UNTRIMMED NETLIST
def junctions(width, fingers):
    """Drain and source junctions by the kit's xschem symbols, as its simulation netlists give them."""
    finger = width / fingers
    drain, source = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drain * finger * 0.29:g} as={source * finger * 0.29:g} "
            f"pd={2 * drain * (finger + 0.29):g} ps={2 * source * (finger + 0.29):g}")


def untrimmed_netlist(devices, wiring_ff, series):
    """The core with M5 at R0 and no legs, and the pad's diodes, as one subcircuit.

    The cell has no layout, so the MOS junctions follow the kit's symbols and
    the X to C wiring is the sizing input's estimate. Without them the gains
    at tt_cold and ss missed the extracted cell's by 0.56 and 0.11. The pad
    diodes carry their series resistance as the project's extraction does,
    series being {model: (parameter, expression)} from allpin rs.
    """
    # standin reaches trim again through pad_diode and tlp
    from allpin.standin import StandinError, with_series_rs

    lines = [".subckt negative_sensor_untrimmed PAD VDDIO VSS SENSE RESET_N"]
    lines += [f".param {parameter} = {{{expression}}}" for parameter, expression in series.values()]
    diodes = []
    terminals = dict(topology.CORE_TERMINALS, **topology.TOP_TERMINALS)
    for name, nets in terminals.items():
        if name in LEGS + SWITCHES:
            continue
        device = devices[name]
        model = f"sky130_fd_pr__{device['model']}"
        fingers = device.get("nf", 1)
        if name in topology.TOP_TERMINALS:
            area, perimeter = fingers * device["w"] * device["l"], fingers * 2 * (device["w"] + device["l"])
            # um2 and um
            diodes.append(f"X{name} {' '.join(nets)} {model} area={area:g} perim={perimeter:g}")
        elif device["model"] in topology.RESISTOR_MODELS:
            lines += [f"X{segment} {' '.join(segment_nets)} {model} l={device['l']:g}"
                      for segment, segment_nets in topology.segment_nets(name, nets, fingers)]
        else:
            lines.append(f"X{name} {' '.join(nets)} {model} L={device['l']:g} W={device['w']:g} "
                         f"nf={fingers} {junctions(device['w'], fingers)}")
    try:
        diode_lines, _ = with_series_rs("\n".join(diodes), {model: parameter for model, (parameter, _) in series.items()})
    except StandinError as error:
        raise TrimError(str(error)) from None
    lines += diode_lines.splitlines()
    lines.append(f"CXC X C {wiring_ff:g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def deck(run, seed, process, temp, vddio, pdk_root):
    lines = [f"trim study run {run}"]
    library = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    if seed is None:
        lines += [f".lib {library} {process}"]
    else:
        lines += [f".options seed={seed}", f".lib {library} mc", ".param MC_MM_SWITCH=1"]
    lines += [f".temp {temp}",
              ".include untrimmed.spice",
              f"vddio vddio 0 {vddio}",
              "vsense sense 0 1.0",
              f"vreset reset 0 pwl(0 0 49n 0 50n {vddio})",
              "ipad pad 0 pulse(0 5 100n 200p 200p 29.8n 10u)",
              "rline pad 0 50",
              "xdut pad vddio 0 sense reset negative_sensor_untrimmed",
              ".tran 0.1n 400n",
              ".control", "set num_threads=1", "run",
              "let sense_ua = -i(vsense) * 1e6",
              "meas tran readout_ua find sense_ua at=380n",
              "meas tran x_min_v min v(xdut.x) from=100n to=131n",
              "let overdrive = v(vddio) - v(xdut.c) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_g5v0d10v5[vth])",
              "meas tran vov3_v find overdrive at=380n",
              'echo "readout_ua = $&readout_ua"', 'echo "x_min_v = $&x_min_v"', 'echo "vov3_v = $&vov3_v"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(job):
    run, seed, process, temp, vddio, netlist, out, pdk_root = job
    folder = Path(out) / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "untrimmed.spice").write_text(netlist)
    result = run_deck(folder, "trim.sp", deck(run, seed, process, temp, vddio, pdk_root), pdk_root)
    found = dict(FIGURE.findall(result.stdout))
    if result.returncode != 0 or FAILURES.search(result.stdout + result.stderr) or len(found) != 3:
        raise TrimError(f"ngspice failed in {folder}, see run.log")
    try:
        values = {name: float(value) for name, value in found.items()}
    except ValueError:
        raise TrimError(f"{folder}: a figure is not a number ({found})") from None
    if not values["readout_ua"] > 0:
        raise TrimError(f"{folder}: the 5 A readout is {values['readout_ua']:g} uA")
    return run, values


def run_list(corners, settings, vddio, netlist, out, pdk_root):
    """The sweep corners, then the Monte Carlo runs with their fixed seeds."""
    jobs = [(name, None, corners[name]["process"], corners[name]["temp"], vddio, netlist, str(out), pdk_root)
            for name in SWEEP_CORNERS]
    jobs += [(f"mc{index:02d}", settings["seed"] + index, None, 27, vddio, netlist, str(out), pdk_root)
             for index in range(settings["runs"])]
    return jobs


# DRAWN LADDER
# M4, M5 and the legs are fingers of one width and length, so every code's
# ratio is a ratio of finger counts at every corner. Narrower leg fingers beside
# M5's carried less current per um, and less again when cold.
FINGER_MIN, FINGER_MAX = sizes.MINIMUM[size.NMOS18][0], size.FINGER[size.NMOS18]


def ladder(m4_width, r0, least, greatest, step_max_pct):
    """Finger counts of M4, M5 and the unit leg, M4 keeping its width.

    Code 0 brings the greatest gain to at most 1 and code 7 the least to at
    least 1. Of the counts that do, the finest step wins, then the fewest
    fingers.
    """
    if not (m4_width >= FINGER_MIN and r0 > 0 and 0 < least <= greatest):
        raise TrimError(f"no ladder for M4 at {m4_width:g} um, R0 = {r0:g} and gains {least:g} to {greatest:g}")
    best = None
    for fingers in range(1, int(m4_width / FINGER_MIN) + 1):
        finger = round(m4_width / fingers, 2)
        if not FINGER_MIN <= finger <= FINGER_MAX:
            continue
        base = math.floor(fingers * r0 / greatest + 1e-9)
        unit = max(1, math.ceil((fingers * r0 / least - base) / (CODES - 1) - 1e-9))
        step_pct = 100 * unit / (fingers * r0)
        if base < 1 or step_pct > step_max_pct:
            continue
        if best is None or (step_pct, fingers) < (best["step_pct"], best["mirror_fingers"]):
            best = {"mirror_fingers": fingers, "finger_um": finger, "base_fingers": base, "unit_fingers": unit,
                    "step_pct": step_pct}
    if best is None:
        raise TrimError(f"M4 at {m4_width:g} um gives no ladder of equal fingers for the gains {least:.4f} to "
                        f"{greatest:.4f} within a step of {step_max_pct:g} %")
    fingers = best["mirror_fingers"]
    best["base_ratio"] = best["base_fingers"] / fingers
    best["unit_leg"] = best["unit_fingers"] / fingers
    best["nominal_code"] = min(range(CODES), key=lambda code: (abs(best["base_ratio"] + code * best["unit_leg"] - r0),
                                                                code))
    return best


# TRIMMED SIZING
def code_ratio(devices, code):
    """The drawn mirror ratio of a trim code: M5 and the legs that the code switches in, over M4."""
    width = devices["M5"]["w"] + sum(devices[leg]["w"] for bit, leg in enumerate(LEGS) if code >> bit & 1)
    return width / devices["M4"]["w"]


def with_legs(untrimmed, drawn, switch_ratio, switch_length):
    """The sizing with M4, M5 and three binary legs in the ladder's fingers, and each leg's switch
    switch_ratio times its width."""
    devices = {name: dict(device) for name, device in untrimmed["device"].items()}
    finger, length = drawn["finger_um"], devices["M4"]["l"]

    def mirror(name, count):
        return {"model": size.NMOS18, "role": size.ROLES[name], "w": round(count * finger, 4), "l": length,
                "nf": count}

    devices["M4"] = mirror("M4", drawn["mirror_fingers"])
    devices["M5"] = mirror("M5", drawn["base_fingers"])
    for bit, (leg, switch) in enumerate(zip(LEGS, SWITCHES)):
        count = 2 ** bit * drawn["unit_fingers"]
        devices[leg] = mirror(leg, count)
        width, fingers = size.mirror_leg(max(FINGER_MIN, switch_ratio * count * finger))
        devices[switch] = {"model": size.NMOS18, "role": size.ROLES[switch], "w": width, "l": switch_length,
                           "nf": fingers}
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin trim", description="trim range and step from a Monte Carlo")
    parser.add_argument("--untrimmed", default="build/sizing/untrimmed.json")
    parser.add_argument("--input", default="design/negative_sensor/sizing.toml")
    parser.add_argument("--limits", default="signoff/negative_sensor.limits.toml")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json", help="the pad diodes' series resistance, allpin rs")
    parser.add_argument("--out", default="build/trim")
    parser.add_argument("--sizing-out", default="build/sizing/sizing.json")
    executor.add_arguments(parser)
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        data = size.read_input(arguments.input)
        try:
            untrimmed = json.loads(Path(arguments.untrimmed).read_text())
            r0 = float(untrimmed["trim"]["r0"])
            devices = untrimmed["device"]
            limits = tomllib.loads(Path(arguments.limits).read_text())
        except (OSError, ValueError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
            raise TrimError(f"cannot read the inputs ({error!r})") from None
        corners = {corner["name"]: corner for corner in limits.get("corner", [])}
        missing = [name for name in SWEEP_CORNERS if name not in corners]
        if missing:
            raise TrimError(f"{arguments.limits}: corners missing: {', '.join(missing)}")
        vddio = data["supply"]["vddio_v"]
        from allpin import extraction
        try:
            series = extraction.read_rs(arguments.rs)
        except extraction.ExtractionError as error:
            raise TrimError(str(error)) from None
        netlist = untrimmed_netlist(devices, data["estimate"]["wiring_c_ff"], series)
        settings = data["trim"]
        jobs = run_list(corners, settings, vddio, netlist, Path(arguments.out).resolve(), pdk_root)
        start, finished = time.monotonic(), []

        def done(index, result):
            finished.append(index)
            print(f"[{len(finished)}/{len(jobs)}] {result[0]} {result[1]['readout_ua']:.3f} uA "
                  f"({time.monotonic() - start:.0f} s)", flush=True)

        figures = dict(executor.from_arguments(arguments).run(simulate, jobs, done))
        readouts = {run: values["readout_ua"] for run, values in figures.items()}

        typical = readouts["tt"]
        gains = {run: round(readouts[run] / typical, 6) for run, _, *_ in jobs}
        least, greatest = worst_case(gains)
        needed = trim_range(r0, least[1], greatest[1], settings["step_max_pct"])
        chosen = ladder(devices["M4"]["w"], r0, least[1], greatest[1], settings["step_max_pct"])
    except (TrimError, size.SizingError, executor.ExecutorError) as error:
        print(f"allpin trim: {error}", file=sys.stderr)
        return 1

    base, unit = chosen["base_ratio"], chosen["unit_leg"]
    trimmed = with_legs(untrimmed, chosen, settings["switch_ratio"], data["length"]["switch"])
    stamp = f"generated by allpin trim from {arguments.untrimmed} and {arguments.input}; do not edit"
    left = {run: residual(gain, r0, base, unit) for run, gain in gains.items()}
    result = {
        "generated": stamp, "r0": r0, "typical_readout_ua": round(typical, 4),
        "readouts_ua": {run: round(readouts[run], 4) for run in gains},
        "x_min_v": {run: round(figures[run]["x_min_v"], 4) for run in SWEEP_CORNERS},
        "vov3_v": {run: round(figures[run]["vov3_v"], 4) for run in SWEEP_CORNERS},
        "gains": gains, "least": list(least), "greatest": list(greatest),
        "needed": {"base_ratio": round(needed["base_ratio"], 6), "unit_leg": round(needed["unit_leg"], 6),
                   "step_pct": round(needed["step_pct"], 4)},
        "m4_um": devices["M4"]["w"], "finger_um": chosen["finger_um"],
        "fingers": {"M4": chosen["mirror_fingers"], "M5": chosen["base_fingers"], "unit": chosen["unit_fingers"]},
        "base_ratio": round(base, 6), "unit_leg": round(unit, 6), "nominal_code": chosen["nominal_code"],
        "step_pct": round(chosen["step_pct"], 4), "switch_ratio": settings["switch_ratio"],
        "legs_um": {name: {"w": trimmed[name]["w"], "nf": trimmed[name]["nf"]}
                    for name in ("M4", "M5") + LEGS + SWITCHES},
        "codes": {run: code for run, (code, _) in left.items()},
        "residual_pct": {run: round(100 * value, 4) for run, (_, value) in left.items()},
        "seeds": {f"mc{index:02d}": data["trim"]["seed"] + index for index in range(data["trim"]["runs"])},
    }
    sizing = dict(untrimmed, generated=f"generated by allpin trim from {arguments.untrimmed} with its legs; "
                                        f"do not edit", device=trimmed)
    sizing["trim"] = {"r0": r0, "base_ratio": result["base_ratio"], "unit_leg": result["unit_leg"],
                      "nominal_code": result["nominal_code"], "step_pct": result["step_pct"]}

    written = write_results(arguments.out, arguments.sizing_out, result, sizing, stamp)
    print(f"gains {least[1]:.4f} ({least[0]}) to {greatest[1]:.4f} ({greatest[0]}), M4, M5 and unit leg in "
          f"{chosen['mirror_fingers']}, {chosen['base_fingers']} and {chosen['unit_fingers']} fingers of "
          f"{chosen['finger_um']:g} um, base ratio {base:.4f}, unit leg {unit:.4f}, nominal code "
          f"{chosen['nominal_code']}, step {chosen['step_pct']:.2f} %")
    for path in written:
        print(f"wrote {path}")
    return 0


def write_results(out, sizing_out, result, sizing, stamp):
    """Writes trim.json, trim-study.md and the trimmed sizing together, or none of them."""
    out = Path(out)
    return write_together({out / "trim.json": json.dumps(result, indent=2) + "\n",
                           out / "trim-study.md": report(result, stamp),
                           Path(sizing_out): json.dumps(sizing, indent=2) + "\n"})


def report(result, stamp):
    corners = [run for run in result["gains"] if not run.startswith("mc")]
    runs = [run for run in result["gains"] if run.startswith("mc")]
    worst = max(runs, key=lambda run: abs(result["residual_pct"][run]))
    lines = [
        "# Trim study of the negative level sensor", "",
        f"<!-- {stamp} -->", "",
        f"The untrimmed netlist has M5 at R0 = {result['r0']:g} and no legs. Each run reads SENSE 250 ns after "
        f"a 5 A pulse of 200 ps edges and 30 ns width, and its gain is that readout over the readout at tt "
        f"({result['typical_readout_ua']:g} uA). The Monte Carlo runs use the kit's process and mismatch "
        f"variation at 27 C, each with its own fixed seed ({runs[0]} has seed {result['seeds'][runs[0]]}).", "",
        f"The gains span {result['least'][1]:.4f} ({result['least'][0]}) to {result['greatest'][1]:.4f} "
        f"({result['greatest'][0]}), which need a base ratio of at most {result['needed']['base_ratio']:.4f} and a "
        f"unit leg of at least {result['needed']['unit_leg']:.4f}, a step of {result['needed']['step_pct']:.2f} % "
        f"of R0.", "",
        f"M4, M5 and the legs are drawn as fingers of {result['finger_um']:g} um, so each code's ratio is a ratio of "
        f"finger counts. M4 keeps its width in {result['fingers']['M4']} fingers, M5 has "
        f"{result['fingers']['M5']} and the unit leg {result['fingers']['unit']}. These are the counts with the "
        f"finest step whose code 0 brings the greatest gain to at most 1 and whose code 7 brings the least to at "
        f"least 1. The base ratio is {result['base_ratio']:.4f} and the unit leg {result['unit_leg']:.4f}, a step "
        f"of {result['step_pct']:.2f} % of R0 and {100 * result['unit_leg'] / result['base_ratio']:.2f} % of code "
        f"0, and a range of {700 * result['unit_leg'] / result['base_ratio']:.2f} % of code 0. The nominal code is "
        f"{result['nominal_code']}. Each leg's switch is {result['switch_ratio']:g} times as wide as the leg, so "
        f"that its on-resistance takes little from the leg's current.", "",
        "| Run | Gain | Code | Gain left after trim (%) | X at 5 A (V) | M3 overdrive at 5 A (V) |",
        "|---|---|---|---|---|---|"]
    for run in corners:
        lines.append(f"| {run} | {result['gains'][run]:.4f} | {result['codes'][run]} | "
                     f"{result['residual_pct'][run]:+.2f} | {result['x_min_v'][run]:.3f} | "
                     f"{result['vov3_v'][run]:.3f} |")
    mc_gains = [result["gains"][run] for run in runs]
    lines += [f"| {len(runs)} Monte Carlo runs | {min(mc_gains):.4f} to {max(mc_gains):.4f} | "
              f"{min(result['codes'][run] for run in runs)} to {max(result['codes'][run] for run in runs)} | "
              f"at most {abs(result['residual_pct'][worst]):.2f} ({worst}) | | |", "",
              "X at 5 A is its least value during the pulse, and M3's overdrive is the stored level less M3's "
              "threshold from the model at readout.", "",
              f"Half a step is {result['step_pct'] / 2:.2f} % of R0. Next to a gain g the codes lie g times the "
              f"step apart, so a run of gain g is left at most g times half a step.", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
