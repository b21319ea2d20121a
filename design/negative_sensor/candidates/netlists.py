"""Writes each candidate's netlist as an edit of the extracted first-pass top cell."""

import re
import sys
from pathlib import Path

DIFFUSION = 0.29  # source and drain length that the kit's generator draws, um
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
M1_FINGER = re.compile(r"^X\d+ (xcore_x VSS PAD|PAD VSS xcore_x) xcore_pw sky130_fd_pr__nfet_g5v0d10v5 .* l=1$")


def pmos(name, drain, gate, source, body, width, length):
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} {PMOS} ad={area:.4g} pd={perimeter:.4g} "
            f"as={area:.4g} ps={perimeter:.4g} w={width} l={length}")


def replace(lines, pattern, new):
    hits = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    if len(hits) != 1:
        raise SystemExit(f"netlists.py: {len(hits)} lines match {pattern!r}")
    lines[hits[0]:hits[0] + 1] = new
    return lines


# EDITS
def m2_width(width):
    return lambda lines: replace(lines, r"^X\d+ xcore_x xcore_x VDDIO VDDIO ",
                                 [pmos("XM2", "xcore_x", "xcore_x", "VDDIO", "VDDIO", width, 1)])


def stack(width, length, fingers=1):
    finger = width / fingers
    return lambda lines: replace(lines, r"^X\d+ xcore_x xcore_x VDDIO VDDIO ", [
        pmos(f"XM2A{index}", "k", "k", "VDDIO", "VDDIO", finger, length) for index in range(fingers)] + [
        pmos(f"XM2B{index}", "xcore_x", "xcore_x", "k", "k", finger, length) for index in range(fingers)])


def degenerate_m3(width, resistor_length):
    return lambda lines: replace(lines, r"^X\d+ xcore_y xcore_c VDDIO VDDIO ", [
        pmos("XM3", "xcore_y", "xcore_c", "s3", "s3", width, 1),
        f"XR3 VDDIO s3 VSS sky130_fd_pr__res_xhigh_po_0p35 l={resistor_length}"])


def m1_fingers(count):
    def edit(lines):
        fingers = [index for index, line in enumerate(lines) if M1_FINGER.match(line)]
        if len(fingers) != 10:
            raise SystemExit(f"netlists.py: {len(fingers)} fingers of M1, expected 10")
        return [line for index, line in enumerate(lines) if index not in fingers[count:]]
    return edit


CANDIDATES = {
    "first_pass": [],
    "m3_degenerated": [degenerate_m3(8, 7)],
    "m2_w0p6": [m2_width(0.6)],
    "m2_w0p9": [m2_width(0.9)],
    "stack_w4": [stack(4, 0.5)],
    "stack_w6": [stack(6, 0.5)],
    "stack_w8": [stack(8, 0.5)],
    "stack_w10": [stack(10, 0.5)],
    "stack_w12": [stack(12, 0.5)],
    "stack_w16": [stack(16, 0.5)],
    "stack_w16_nf4": [stack(16, 0.5, 4)],
    "stack_w20": [stack(20, 0.5)],
    "stack_w24": [stack(24, 0.5)],
    "stack_w4_m1w20": [stack(4, 0.5), m1_fingers(5)],
    "stack_w8_m1w20": [stack(8, 0.5), m1_fingers(5)],
    "stack_w4_m1w12": [stack(4, 0.5), m1_fingers(3)],
    "stack_w8_m1w32": [stack(8, 0.5), m1_fingers(8)],
}


def write(source, folder, name):
    lines = Path(source).read_text().splitlines()
    for edit in CANDIDATES[name]:
        lines = edit(lines)
    lines = [line + " rs_int=0" if re.search(r"diode_p(d2nw|w2nd)_05v5", line) else line for line in lines]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")

    # Diode B's cathode on a port of its own, for the series-resistance deck
    split = [re.sub(r"^(X\d+ VSS) PAD (sky130_fd_pr__diode_pw2nd_05v5)", r"\1 JB \2", line) for line in lines]
    split = [line + " JB" if line.startswith(".subckt negative_sensor ") else line for line in split]
    (folder / "cells_rs.spice").write_text("\n".join(split) + "\n")


if __name__ == "__main__":
    if sys.argv[1:] == ["--list"]:
        print(" ".join(CANDIDATES))
        sys.exit()
    source, out, *names = sys.argv[1:]
    for name in names or CANDIDATES:
        write(source, Path(out) / name, name)
