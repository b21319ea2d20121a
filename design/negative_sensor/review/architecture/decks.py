"""Writes the review decks of drain_25k_reset, one folder a run, from the study's netlist edits."""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[3]
sys.path.insert(0, str(ROOT / "design/negative_sensor/architecture"))
sys.path.insert(0, str(ROOT))

import netlists  # noqa: E402
import study  # noqa: E402

EXTRACTED = (ROOT / "build/extracted/negative_sensor.spice").read_text()
RS = json.loads((ROOT / "build/pad_diodes/rs.json").read_text())["diodes"]

# POINTS
# name: process, VDDIO, temperature, resistor and capacitor setting, corner of rs.json
study.POINTS.update({
    "tt_3v0": ("tt", 3.0, 27, "typical", "tt"),
    "tt_3v6": ("tt", 3.6, 27, "typical", "tt"),
    "ss_cold_3v0_rlow": ("ss", 3.0, -40, "low", "ss_cold"),
    "ss_3v0_rlow": ("ss", 3.0, 27, "low", "ss"),
    "ss_hot_3v0_rlow": ("ss", 3.0, 125, "low", "ss"),
})


def write(name, candidate, point, band, body, rs_b=None, options="reltol=2e-3"):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    corner = study.POINTS[point][4]
    rs_b = RS["diode_b"]["corners"][corner][f"{band}_ohm"] if rs_b is None else rs_b
    rs_a = RS["diode_a"]["corners"][corner][f"{band}_ohm"]
    (folder / "cells.spice").write_text(netlists.write(EXTRACTED, candidate, rs_b, rs_a))
    (folder / "run.sp").write_text(study.header(point, options) + body)


def station(name, vdd, reset, pad):
    """One sensor with its own supply, reset and pad source; trim at code 3."""
    return "\n".join([
        f"vddio_{name} vddio_{name} 0 {vdd}", f"vsense_{name} sense_{name} 0 1",
        f"vreset_{name} reset_{name} 0 {reset}",
        f"vtrim0_{name} trim0_{name} 0 1.8", f"vtrim1_{name} trim1_{name} 0 1.8", f"vtrim2_{name} trim2_{name} 0 0",
        f"ipad_{name} pad_{name} 0 {pad}", f"rline_{name} pad_{name} 0 50",
        f"xdut_{name} pad_{name} vddio_{name} 0 sense_{name} reset_{name} trim0_{name} trim1_{name} trim2_{name} "
        "negative_sensor", ""])


def pulse(start_ns, amps, width_ns=30.0):
    """A TLP pulse of 200 ps edges and the given width between half-amplitude points."""
    return (f"{start_ns:.1f}n 0 {start_ns + 0.2:.1f}n {amps:g} {start_ns + width_ns:.1f}n {amps:g} "
            f"{start_ns + width_ns + 0.2:.1f}n 0")


def pwl(*points):
    return "pwl(0 0 " + " ".join(points) + ")"


def reset_pwl(vdd, *lows):
    """RESET_N low from 0 to 49 ns and in each (start, width) window in ns, high otherwise."""
    points = ["0 0 49n 0", f"50n {vdd}"]
    for start, width in lows:
        points += [f"{start:g}n {vdd}", f"{start + 1:g}n 0", f"{start + width:g}n 0", f"{start + width + 1:g}n {vdd}"]
    return "pwl(" + " ".join(points) + ")"


def measures(names_reads, extra=()):
    lines = [".control", "set num_threads=1", "run"]
    for name, read in names_reads:
        lines += [f"meas tran r_{name} find i(vsense_{name}) at={read:.1f}n",
                  f"let ua_{name} = -1e6 * r_{name}", f'echo "readout_{name}_ua = $&ua_{name}"']
    lines += list(extra) + [".endc", ".end", ""]
    return "\n".join(lines)


# RESISTOR
def resistor():
    """R_D alone at each resistor setting and temperature."""
    for setting in ("typical", "high", "low"):
        for temp in (-40, 27, 125):
            point = {"typical": "tt", "high": "ss", "low": "ff"}[setting]
            folder = HERE / f"rd_{setting}_{temp}"
            folder.mkdir(exist_ok=True)
            (folder / "cells.spice").write_text("* R_D only\n")
            body = "\n".join([
                "vr a 0 1", f"xrd a 0 0 {netlists.POLY} l=3.5", ".op", ".control", "set num_threads=1", "op",
                "let kohm = -1e-3 / i(vr)", f'echo "rd_kohm_{setting}_{temp} = $&kohm"', ".endc", ".end", ""])
            text = study.header(point).replace(".include cells.spice", "").replace(".temp 27", f".temp {temp}")
            (folder / "run.sp").write_text(text + body)


# WELL AFTER A LONG IDLE
def well_idle():
    """PW and the 1 A and 5 A readouts 50 ns and 1 ms after the reset, against the study's timing."""
    for candidate in ("drain_25k_reset", "drain_25k"):
        for point in ("tt", "ff_hot"):
            text, reads, extra = "", [], []
            for name, start, amps in (("early_1", 100, 1), ("early_5", 100, 5), ("idle_1", 5e6, 1),
                                      ("idle_5", 5e6, 5), ("none", 0, 0)):
                pad = pwl(pulse(start, amps)) if amps else "0"
                text += station(name, "{vdd}", "pwl(0 0 49n 0 50n {vdd})", pad)
                reads.append((name, start + 30.2 + 1000))
                extra += [f"meas tran pw0_{name} find v(xdut_{name}.xcore_pw) at={max(start - 2, 1):.1f}n",
                          f'echo "pw_before_{name} = $&pw0_{name}"',
                          f"let vlag_{name} = v(xdut_{name}.xcore_pw) - v(pad_{name})",
                          f"meas tran lag_{name} max vlag_{name} from={max(start - 2, 1):.1f}n to={start + 31:.1f}n",
                          f'echo "lag_{name} = $&lag_{name}"']
            extra += [f"meas tran pw_{time} find v(xdut_none.xcore_pw) at={time}" for time in
                      ("100n", "10u", "100u", "1m", "2m", "4.99m")]
            extra += [f'echo "pw_idle_at_{time} = $&pw_{time}"' for time in ("100n", "10u", "100u", "1m", "2m", "4.99m")]
            extra += ["let vlevel_none = v(vddio_none) - v(xdut_none.xcore_c)"]
            for time in ("100n", "10u", "100u", "1m", "4.99m"):
                extra += [f"meas tran level_{time} find vlevel_none at={time}", f'echo "level_idle_at_{time} = $&level_{time}"',
                          f"meas tran x_{time} find v(xdut_none.xcore_x) at={time}", f'echo "x_idle_at_{time} = $&x_{time}"',
                          f"meas tran r_{time} find i(vsense_none) at={time}", f"let ua_{time} = -1e6 * r_{time}",
                          f'echo "readout_idle_at_{time}_ua = $&ua_{time}"']
            body = f".param vdd={study.POINTS[point][1]}\n" + text + ".tran 0.5n 5001.2u 0 5u\n" + measures(reads, extra)
            write(f"well_idle_{candidate}_{point}", candidate, point, "nominal", body)


# SUPPLY
def supply():
    """The 0.5 A to 5 A readouts at VDDIO 3.0, 3.3 and 3.6 V at tt, for the chosen cell and the present one."""
    for candidate in ("drain_25k_reset", "present"):
        for point in ("tt_3v0", "tt", "tt_3v6"):
            write(f"supply_{candidate}_{point}", candidate, point, "nominal", study.pulses_deck(study.POINTS[point][1], 3))


# RESET
def reset_cases():
    """A reset held low through a pulse, short resets after a 5 A event, a reset soon after the event."""
    for point, band in (("tt", "nominal"), ("tt", "top"), ("ss", "top")):
        text, reads, extra = "", [], []
        for name, amps in (("held_1", 1), ("held_5", 5), ("free_5", 5)):
            reset = "0" if name.startswith("held") else "pwl(0 0 49n 0 50n {vdd})"
            text += station(name, "{vdd}", reset, pwl(pulse(100, amps)))
            reads.append((name, 1130.2))
            extra += [f"let vox_{name} = v(xdut_{name}.rst) - v(xdut_{name}.xcore_pw)",
                      f"meas tran ox_{name} max vox_{name} from=90n to=200n",
                      f'echo "mr_vgs_max_{name} = $&ox_{name}"',
                      f"meas tran pwmin_{name} min v(xdut_{name}.xcore_pw) from=90n to=200n",
                      f'echo "pw_min_{name} = $&pwmin_{name}"']
        body = ".param vdd=3.3\n" + text + ".tran 0.5n 1.2u\n" + measures(reads, extra)
        write(f"reset_held_{point}_{band}", "drain_25k_reset", point, band, body)

    # second 1 A event after a 5 A event at 100 ns, by reset width and placement
    cases = {"first": (None, [], 100)}
    for width in (5, 10, 20, 49, 200):
        cases[f"w{width}"] = (100, [(1301, width)], 1301 + width + 50)
    cases["soon"] = (100, [(180, 49)], 280)
    cases["late_event"] = (100, [(1301, 49)], 3000)
    cases["no_first"] = (None, [(1301, 49)], 1400)
    cases["long_wait"] = (None, [], 1400)
    text, reads, extra = "", [], []
    for name, (first, lows, second) in cases.items():
        parts = ([pulse(first, 5)] if first else []) + [pulse(second, 1)]
        text += station(name, "{vdd}", reset_pwl("{vdd}", *lows), pwl(*parts))
        reads.append((name, second + 1030.2))
        extra += [f"meas tran pw_{name} find v(xdut_{name}.xcore_pw) at={second - 1:.1f}n",
                  f'echo "pw_before_{name} = $&pw_{name}"',
                  f"let vlevel_{name} = v(vddio_{name}) - v(xdut_{name}.xcore_c)",
                  f"meas tran c_{name} find vlevel_{name} at={second - 1:.1f}n",
                  f'echo "level_before_{name} = $&c_{name}"',
                  f"meas tran x_{name} find v(xdut_{name}.xcore_x) at={second - 1:.1f}n",
                  f'echo "x_before_{name} = $&x_{name}"']
    body = ".param vdd=3.3\n" + text + ".tran 0.5n 4.1u\n" + measures(reads, extra)
    write("reset_second_tt", "drain_25k_reset", "tt", "nominal", body)


# POWER-UP
def power_up():
    """VDDIO ramps from 0 in 10 us and 100 ns, with RESET_N low until 20 us, or high with VDDIO, then a 1 A pulse."""
    for candidate in ("drain_25k_reset", "present"):
        text, reads, extra = "", [], []
        for ramp in (10000, 100):
            vdd = f"pwl(0 0 {ramp}n {{vdd}})"
            for name, reset in ((f"low_{ramp}", f"pwl(0 0 20000n 0 20001n {{vdd}})"),
                                (f"high_{ramp}", f"pwl(0 0 {ramp}n {{vdd}})")):
                text += station(name, vdd, reset, pwl(pulse(25000, 1)) if name.startswith("low") else "0")
                extra += [f"meas tran idle_{name} find i(vsense_{name}) at=24000n",
                          f"let ua0_{name} = -1e6 * idle_{name}", f'echo "readout_{name}_before_pulse_ua = $&ua0_{name}"',
                          f"meas tran pwp_{name} find v(xdut_{name}.xcore_pw) at=24000n",
                          f'echo "pw_{name}_at_24us = $&pwp_{name}"',
                          f"meas tran pwmax_{name} max v(xdut_{name}.xcore_pw) from=0 to=24000n",
                          f'echo "pw_max_{name} = $&pwmax_{name}"',
                          f"meas tran idd_{name} min i(vddio_{name}) from=0 to=24000n",
                          f'echo "vddio_current_min_{name} = $&idd_{name}"']
                reads.append((name, 26030.2))
        body = ".param vdd=3.3\n" + text + ".tran 1n 26.1u 0 20n\n" + measures(reads, extra)
        write(f"power_up_{candidate}", candidate, "tt", "nominal", body)


# HEADROOM
def headroom():
    """X at the band's top with R_D at its low setting, which the kit's corners never pair with a high R_s."""
    top = {"ss_cold_3v0_rlow": RS["diode_b"]["corners"]["ss_cold"]["top_ohm"],
           "ss_3v0_rlow": RS["diode_b"]["corners"]["ss"]["top_ohm"],
           "ss_hot_3v0_rlow": RS["diode_b"]["corners"]["tt_hot"]["top_ohm"]}
    for point, ohm in top.items():
        # reltol 2e-3 voids at the 5 A edge at 27 C and 125 C (Timestep too small in a pad diode)
        options = "reltol=2e-3" if point == "ss_cold_3v0_rlow" else "reltol=3e-3"
        write(f"headroom_{point}", "drain_25k_reset", point, "top", study.pulses_deck(study.POINTS[point][1], 3), ohm,
              options)


# RESISTOR TEMPERATURE
def body_factor(temp, sheet=2000.0):
    """The kit's own tc1 and tc2 of the xhigh_po body at the given temperature, against 25 C."""
    tc1 = -1.47e-3 - 5e-7 * sheet
    return 1 + tc1 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2


def tc_check():
    """A plain resistor and a voltage-dependent one on the same model at 125 C."""
    folder = HERE / "rd_tc_check"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text("* none\n")
    (folder / "run.sp").write_text("\n".join([
        "* xhigh_po body model with and without a voltage-dependent value, at 125 C",
        ".model resbody r tc1=-2.47e-3 tc2=2.7e-6 tnom=25",
        "va a 0 1", "r1 a 0 resbody r=25k", "vb b 0 1", "r2 b 0 resbody r={25k*(1+0*abs(v(b)))}", ".temp 125",
        ".control", "set num_threads=1", "op", "let plain = -1e-3 / i(va)", "let behavioral = -1e-3 / i(vb)",
        'echo "plain_kohm = $&plain"', 'echo "behavioral_kohm = $&behavioral"', ".endc", ".end", ""]))


def tc_pulses():
    """drain_25k_reset at tt_hot and tt_cold with R_D's length set so its body carries the kit's temperature terms."""
    for point in ("tt_hot", "tt_cold"):
        temp = study.POINTS[point][2]
        length = 0.0592 + body_factor(temp) * (3.5 - 0.0592)
        for band in ("low", "nominal", "top"):
            name = f"tc_{point}_{band}"
            write(name, "drain_25k_reset", point, band, study.pulses_deck(3.3, 3))
            cells = HERE / name / "cells.spice"
            text = cells.read_text()
            assert text.count(" l=3.5\n") == 1
            cells.write_text(text.replace(f"{netlists.POLY} l=3.5\n", f"{netlists.POLY} l={length:.4f}\n"))


def tc_headroom():
    """X at the band's top at 3.0 V with R_D at its low setting and its temperature terms."""
    for point, ohm in (("ss_hot_3v0_rlow", RS["diode_b"]["corners"]["tt_hot"]["top_ohm"]),
                       ("ss_cold_3v0_rlow", RS["diode_b"]["corners"]["ss_cold"]["top_ohm"])):
        temp = study.POINTS[point][2]
        length = 0.0592 + body_factor(temp, 1700.0) * (3.5 - 0.0592)
        for options, suffix in (("reltol=2e-3", ""), ("reltol=3e-3", "_reltol3e-3")):
            name = f"tc_headroom_{point}{suffix}"
            write(name, "drain_25k_reset", point, "top", study.pulses_deck(3.0, 3), ohm, options)
            cells = HERE / name / "cells.spice"
            cells.write_text(cells.read_text().replace(f"{netlists.POLY} l=3.5\n", f"{netlists.POLY} l={length:.4f}\n"))


def idle_op():
    """The DC state of an idle cell with RESET_N high, the state that a long idle after a reset tends to."""
    for candidate in ("drain_25k_reset", "drain_25k"):
        body = "\n".join([".param vdd=3.3", station("none", "{vdd}", "{vdd}", "0"), ".control", "set num_threads=1", "op",
                          'echo "x_op = $&v(xdut_none.xcore_x)"', 'echo "pw_op = $&v(xdut_none.xcore_pw)"',
                          "let level = v(vddio_none) - v(xdut_none.xcore_c)", 'echo "level_op = $&level"',
                          "let ua = -1e6 * i(vsense_none)", 'echo "readout_op_ua = $&ua"', ".endc", ".end", ""])
        write(f"idle_op_{candidate}_tt", candidate, "tt", "nominal", body)


def long_idle_event():
    """1 A and 5 A events from the long-idle state (RESET_N high from the start) against events 50 ns after a reset."""
    for candidate in ("drain_25k_reset", "present"):
        text, reads = "", []
        for name, reset, amps in (("reset_1", "pwl(0 0 49n 0 50n {vdd})", 1), ("reset_5", "pwl(0 0 49n 0 50n {vdd})", 5),
                                  ("idle_1", "{vdd}", 1), ("idle_5", "{vdd}", 5)):
            text += station(name, "{vdd}", reset, pwl(pulse(100, amps)))
            reads.append((name, 1130.2))
        body = ".param vdd=3.3\n" + text + ".tran 0.5n 2.5u\n" + measures(reads)
        write(f"long_idle_{candidate}_tt", candidate, "tt", "nominal", body)


def step_check():
    """The study's tt pulse deck at the nominal R_s with the time step held to 1 ns and to 0.2 ns."""
    for step in ("1n", "0.2n"):
        body = study.pulses_deck(3.3, 3).replace(".tran 0.5n 2.5u\n", f".tran 0.1n 2.5u 0 {step}\n")
        assert f"0 {step}" in body
        write(f"step_tt_{step.replace('.', 'p')}", "drain_25k_reset", "tt", "nominal", body)


if __name__ == "__main__":
    for make in (resistor, well_idle, supply, reset_cases, power_up, headroom, tc_check, tc_pulses, tc_headroom,
                 step_check, idle_op, long_idle_event):
        make()
