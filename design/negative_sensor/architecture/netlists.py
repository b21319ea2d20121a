"""Candidate circuits as edits of the project's extracted top cell."""

import re

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
POLY = "sky130_fd_pr__res_xhigh_po_0p35"
HIGH_PO = "sky130_fd_pr__res_high_po_0p35"
DIFFUSION = 0.29  # source and drain length of the kit's generator, um


LENGTH_WORD = re.compile(r"\s+l=\S+")


class NetlistError(Exception):
    pass


def device(name, kind, drain, gate, source, body, width, length):
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return (f"{name} {drain} {gate} {source} {body} {kind} ad={area:.4g} pd={perimeter:.4g} "
            f"as={area:.4g} ps={perimeter:.4g} w={width:g} l={length:g}")


def fields(line):
    words = line.split()
    return words, {word.split("=")[0]: word.split("=")[1] for word in words if "=" in word}


def m1_fingers(lines):
    """Indexes of M1's fingers: the 5 V NMOS at l=1 between X and PAD with its gate at VSS."""
    found = []
    for index, line in enumerate(lines):
        words, parameters = fields(line)
        if len(words) > 5 and words[5] == NMOS and parameters.get("l") == "1" \
                and words[2] == "VSS" and {words[1], words[3]} == {"xcore_x", "PAD"} and words[4] == "xcore_pw":
            found.append(index)
    if not found:
        raise NetlistError("no finger of M1 found")
    return found


def stack_lines(lines):
    """Indexes of the stacked load's PMOS lines and the name of its middle net K."""
    lower = []
    for index, line in enumerate(lines):
        words, _ = fields(line)
        if len(words) > 5 and words[5] == PMOS and words[2] == "xcore_x" and words[4] not in ("xcore_x", "VDDIO"):
            lower.append(index)
    middles = {lines[index].split()[4] for index in lower}
    if len(middles) != 1:
        raise NetlistError(f"the stack's middle net is not one net ({sorted(middles)})")
    middle = middles.pop()
    upper = [index for index, line in enumerate(lines)
             if len(line.split()) > 5 and line.split()[5] == PMOS and line.split()[2] == middle]
    if not lower or not upper:
        raise NetlistError("the stacked load is not found")
    return lower, upper, middle


# EDITS
def drain_resistor(squares):
    """A p- poly resistor of the given squares (0.35 um wide) between M1's drain and X, over the substrate."""
    def edit(lines):
        for index in m1_fingers(lines):
            words = lines[index].split()
            words[1:4] = ["xcore_d" if word == "xcore_x" else word for word in words[1:4]]
            lines[index] = " ".join(words)
        # at most 10 squares to a segment, so each stays a drawable length
        segments = max(1, -(-squares // 10))
        nodes = ["xcore_x"] + [f"rd_{index}" for index in range(1, segments)] + ["xcore_d"]
        for index in range(segments):
            share = squares / segments
            lines.append(f"XRD{index} {nodes[index]} {nodes[index + 1]} VSS {POLY} l={0.35 * share:.4g}")
        return lines
    return edit


def drain_high_po(segments, length):
    """The kit's high_po resistor (0.35 um wide) between M1's drain and X as equal segments in series."""
    def edit(lines):
        for index in m1_fingers(lines):
            words = lines[index].split()
            words[1:4] = ["xcore_d" if word == "xcore_x" else word for word in words[1:4]]
            lines[index] = " ".join(words)
        nodes = ["xcore_x"] + [f"rd_{index}" for index in range(1, segments)] + ["xcore_d"]
        lines += [f"XRD{index} {nodes[index]} {nodes[index + 1]} VSS {HIGH_PO} l={length:g}"
                  for index in range(segments)]
        return lines
    return edit


def m1_kept(count):
    def edit(lines):
        fingers = m1_fingers(lines)
        if count > len(fingers):
            raise NetlistError(f"M1 has {len(fingers)} fingers, fewer than {count}")
        return [line for index, line in enumerate(lines) if index not in fingers[count:]]
    return edit


def stack_width(fingers, width=4.0, length=0.5):
    """The stack redrawn as the given number of fingers a half."""
    def edit(lines):
        lower, upper, middle = stack_lines(lines)
        kept = [line for index, line in enumerate(lines) if index not in lower + upper]
        kept += [device(f"XM2A{index}", PMOS, middle, middle, "VDDIO", "VDDIO", width, length) for index in range(fingers)]
        kept += [device(f"XM2B{index}", PMOS, "xcore_x", "xcore_x", middle, middle, width, length)
                 for index in range(fingers)]
        return kept
    return edit


def bypass(width=4.0, length=0.5):
    """A diode-connected NMOS in the isolated well from VSS to M1's drain, which takes over M1's current
    once the drain falls one threshold below VSS, so the drain resistor limits what X carries."""
    def edit(lines):
        if not any(" xcore_d " in f" {line} " for line in lines):
            raise NetlistError("the bypass needs the drain resistor's node xcore_d")
        return lines + [device("XMBY", NMOS, "VSS", "VSS", "xcore_d", "xcore_pw", width, length)]
    return edit


def capacitor(width, length):
    """M6 redrawn at the given size."""
    def edit(lines):
        hits = [index for index, line in enumerate(lines)
                if line.split()[1:5] == ["VDDIO", "xcore_c", "VDDIO", "VDDIO"] and PMOS in line]
        if len(hits) != 1:
            raise NetlistError(f"{len(hits)} lines of M6 found")
        lines[hits[0]] = device("XM6", PMOS, "VDDIO", "xcore_c", "VDDIO", "VDDIO", width, length)
        return lines
    return edit


def well_reset(length=4.0):
    """An NMOS from PW to VSS in the isolated well, on only while RESET_N is low, driven by a 5 V inverter."""
    def edit(lines):
        return lines + [
            device("XRI0", PMOS, "rst", "RESET_N", "VDDIO", "VDDIO", 0.42, 1),
            device("XRI1", NMOS, "rst", "RESET_N", "VSS", "VSS", 0.42, 1),
            device("XMR", NMOS, "VSS", "rst", "xcore_pw", "xcore_pw", 0.42, length)]
    return edit


def well_reset_clamped(reset_length=4.0, pull_down=(4.0, 0.5), clamp=(1.0, 0.5), pull_up=(0.42, 4.0)):
    """MR as in well_reset, with its gate drive held within the oxide's rating during an event.

    The inverter's NMOS (MRN) and a clamp NMOS (MRC, gate at VSS, from RST to PW) sit in the isolated
    well. While PAD is below VSS the clamp pulls RST towards PW against the weak pull-up MRP, so MR's
    gate never sees VDDIO plus diode B's drop, and MRN, far stronger than the clamp, holds RST near VSS
    while RESET_N is high.
    """
    def edit(lines):
        return lines + [
            device("XMRP", PMOS, "rst", "RESET_N", "VDDIO", "VDDIO", *pull_up),
            device("XMRN", NMOS, "rst", "RESET_N", "VSS", "xcore_pw", *pull_down),
            device("XMRC", NMOS, "rst", "VSS", "xcore_pw", "xcore_pw", *clamp),
            device("XMR", NMOS, "VSS", "rst", "xcore_pw", "xcore_pw", 0.42, reset_length)]
    return edit


# EDITS OF THE BUILT CELL
def high_po_lines(lines):
    """Indexes of R_D's high_po segments."""
    found = [index for index, line in enumerate(lines)
             if len(line.split()) > 4 and line.split()[4] == HIGH_PO]
    if not found:
        raise NetlistError("no segment of R_D found")
    return found


def drain_device(width, length, fingers=1):
    """MC, a 5 V NMOS in the isolated P-well with its gate at VSS, between X and the top of R_D (xcore_t).

    MC's source sits about one threshold below VSS, so R_D carries V_B less MC's V_GS and VDDIO leaves
    M1's current.
    """
    def edit(lines):
        tops = [index for index in high_po_lines(lines) if "xcore_x" in lines[index].split()[1:3]]
        if len(tops) != 1:
            raise NetlistError(f"{len(tops)} segments of R_D touch X")
        words = lines[tops[0]].split()
        words[1:3] = ["xcore_t" if word == "xcore_x" else word for word in words[1:3]]
        lines[tops[0]] = " ".join(words)
        return lines + [device(f"XMC{index}", NMOS, "xcore_x", "VSS", "xcore_t", "xcore_pw", width / fingers, length)
                        for index in range(fingers)]
    return edit


def drain_segments(length):
    """Every segment of R_D at the given length, um."""
    def edit(lines):
        for index in high_po_lines(lines):
            head = LENGTH_WORD.sub("", lines[index])
            lines[index] = f"{head} l={length:g}"
        return lines
    return edit


def junction_d1(width, length):
    """D1 as the kit's pd2nw junction (anode C, cathode X) of the given outline, um, in place of the PMOS.

    rs_int is 0, as in the kit's own wrappers, because its per-area reading voids the transient.
    """
    def edit(lines):
        hits = [index for index, line in enumerate(lines)
                if len(line.split()) > 5 and line.split()[5] == PMOS
                and line.split()[1:5] == ["xcore_x", "xcore_x", "xcore_c", "xcore_x"]]
        if len(hits) != 1:
            raise NetlistError(f"{len(hits)} lines of D1 found")
        lines[hits[0]] = (f"XD1 xcore_c xcore_x sky130_fd_pr__diode_pd2nw_05v5 "
                          f"area={width * length:g} perim={2 * (width + length):g} rs_int=0")
        return lines
    return edit



def d1_ammeter(text):
    """A zero-volt source VD1 between C and D1, so a deck can read D1's current (from C into D1)."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if (len(line.split()) > 5 and line.split()[5] == PMOS
                and line.split()[1:5] == ["xcore_x", "xcore_x", "xcore_c", "xcore_x"])
            or line.startswith("XD1 xcore_c xcore_x ")]
    if len(hits) != 1:
        raise NetlistError(f"{len(hits)} lines of D1 found")
    words = lines[hits[0]].split()
    position = 3 if words[0] != "XD1" else 1
    words[position] = "xcore_cd"
    lines[hits[0]] = " ".join(words)
    lines.insert(hits[0] + 1, "VD1 xcore_c xcore_cd 0")
    return "\n".join(lines) + "\n"

CANDIDATES = {
    "present": [],
    "drain_25k": [drain_resistor(10)],
    "narrow_m1": [m1_kept(1), stack_width(16)],
    "narrow_m1_limit": [m1_kept(1), drain_resistor(2), stack_width(16), bypass(4)],
    "narrow_m1_reset": [m1_kept(1), stack_width(16), capacitor(4, 7), well_reset()],
    "drain_25k_reset": [drain_resistor(10), well_reset()],
    "drain_33k_reset": [drain_resistor(13), well_reset()],
    # high_po, as allpin size gives it (4 segments of 9.43 um, 41.4 kohm at tt and 27 C)
    "drain_hp_reset": [drain_high_po(4, 9.43), well_reset_clamped()],
    # the same with the headroom held at high_po's least point too (ss, -40 C, low setting)
    # the built cell's MRP with a wider clamp and pull-down, which hold MR's gate in the built layout
    "drain_hp_reset_clamp2": [drain_high_po(4, 9.43),
                              well_reset_clamped(pull_down=(4.0, 0.5), clamp=(2.0, 0.5), pull_up=(0.42, 2.0))],
}
STUDY = list(CANDIDATES)

# READOUT STUDY
# Edits of the built cell (doc/readout-study.md); "built" is the extraction as it is.
READOUT = {
    "built": [],
    "probe": [drain_device(40, 1), drain_segments(1.6)],
    "cascode_2u": [drain_device(40, 1), drain_segments(2.0)],
    "cascode_stack3": [drain_device(40, 1), drain_segments(2.4), stack_width(3)],
    "cascode_junction": [drain_device(40, 1), drain_segments(1.6), junction_d1(2, 2)],
    "cascode_wide": [drain_device(160, 1, 4), drain_segments(1.6)],
    "cascode_wide_2u": [drain_device(160, 1, 4), drain_segments(2.0)],
    "cascode_wide_stack8": [drain_device(160, 1, 4), drain_segments(1.6), stack_width(8)],
}
# EXPLORATION
# first screen of the directions around the probe, at five points only
EXPLORE = {
    "x_rd2": [drain_device(40, 1), drain_segments(2.0)],
    "x_rd1p2": [drain_device(40, 1), drain_segments(1.2)],
    "x_c4": [drain_device(40, 1), drain_segments(1.6), capacitor(4, 7)],
    "x_c2": [drain_device(40, 1), drain_segments(1.6), capacitor(2, 7)],
    "x_j": [drain_device(40, 1), drain_segments(1.6), junction_d1(2, 2)],
    "x_st2": [drain_device(40, 1), drain_segments(1.6), stack_width(2)],
    "x_mc10": [drain_device(10, 1), drain_segments(1.6)],
    "x_c4_j": [drain_device(40, 1), drain_segments(1.6), capacitor(4, 7), junction_d1(2, 2)],
    "x_st3_rd2": [drain_device(40, 1), drain_segments(2.0), stack_width(3)],
    "x_st3_rd2p4": [drain_device(40, 1), drain_segments(2.4), stack_width(3)],
    "x_st2_rd3p2": [drain_device(40, 1), drain_segments(3.2), stack_width(2)],
    "x_mc20_rd2": [drain_device(20, 1), drain_segments(2.0)],
    "cascode_20": [drain_device(20, 1), drain_segments(2.0)],
    "x_mc120": [drain_device(120, 1, 3), drain_segments(1.6)],
    "x_mc160_rd2": [drain_device(160, 1, 4), drain_segments(2.0)],
    "x_mc160": [drain_device(160, 1, 4), drain_segments(1.6)],
    "x_mc240": [drain_device(240, 1, 6), drain_segments(1.6)],
    "x_mc120_l05": [drain_device(120, 0.5, 3), drain_segments(1.6)],
    "x_mc80_l05": [drain_device(80, 0.5, 2), drain_segments(1.6)],
    "x_mc160_st3_rd2": [drain_device(160, 1, 4), drain_segments(2.0), stack_width(3)],
    "x_mc160_st6": [drain_device(160, 1, 4), drain_segments(1.6), stack_width(6)],
    "x_mc160_st8": [drain_device(160, 1, 4), drain_segments(1.6), stack_width(8)],
}
CANDIDATES.update(EXPLORE)
ON_BUILT = {**READOUT, **EXPLORE}
CANDIDATES.update(READOUT)

# SWEEP
# Run at five points only (doc/architecture-study.md), to choose the candidates above.
for _m1 in (15, 8, 4, 2):
    for _rd in (0, 2, 5, 10):
        for _st in (4, 8):
            CANDIDATES[f"sweep_m1f{_m1}_rd{_rd}_st{_st}"] = (
                [m1_kept(_m1)] + ([drain_resistor(_rd)] if _rd else []) + [stack_width(_st)])
for _m1, _st in ((2, 16), (1, 8), (1, 16)):
    CANDIDATES[f"sweep_m1f{_m1}_rd0_st{_st}"] = [m1_kept(_m1), stack_width(_st)]
for _m1, _rd, _st in ((2, 5, 8), (2, 10, 8), (2, 5, 16), (2, 10, 16), (1, 5, 8), (4, 10, 16), (2, 20, 16),
                      (1, 1, 16), (1, 2, 16), (2, 1, 16), (2, 2, 16)):
    CANDIDATES[f"bypass_m1f{_m1}_rd{_rd}_st{_st}"] = [m1_kept(_m1), drain_resistor(_rd), stack_width(_st), bypass(4)]
for _m1, _st, _width, _length in ((1, 16, 4, 3.5), (2, 16, 4, 3.5), (1, 16, 4, 7), (2, 8, 4, 3.5)):
    CANDIDATES[f"cap_m1f{_m1}_st{_st}_c{_width:g}x{_length:g}"] = [m1_kept(_m1), stack_width(_st),
                                                                  capacitor(_width, _length)]


# The kit's xhigh_po body is a voltage-dependent resistor, whose tc1 and tc2 ngspice does not apply,
# so the body's temperature terms (its .model resbody, about 25 C) go into the drawn length instead.
SHEET = {"typical": 2000.0, "high": 2300.0, "low": 1700.0}  # sw_sky130_fd_pr__res_xhigh_po_rs
LENGTH_OFFSET = 0.0592  # l - leff of the kit's model, um


def body_factor(temperature, resistor):
    tc1 = -1.47e-3 - 5e-7 * SHEET[resistor]
    return 1 + tc1 * (temperature - 25) + 2.7e-6 * (temperature - 25) ** 2


def with_temperature(lines, temperature, resistor):
    scaled = []
    for line in lines:
        if line.startswith("XRD") and POLY in line:
            head, length = line.rsplit(" l=", 1)
            body = (float(length) - LENGTH_OFFSET) * body_factor(temperature, resistor)
            line = f"{head} l={LENGTH_OFFSET + body:.5g}"
        scaled.append(line)
    return scaled


def split(extracted, name):
    """The candidate's edit of the extraction's one subcircuit: its lines up to .ends, and the rest."""
    lines = extracted.splitlines()
    end = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(end) != 1:
        raise NetlistError(f"{len(end)} .ends lines, expected 1")
    body, tail = lines[:end[0]], lines[end[0]:]
    for edit in CANDIDATES[name]:
        body = edit(body)
    return body, tail


def edited(extracted, name):
    """The candidate's edit with the extraction's own series resistance expressions."""
    body, tail = split(extracted, name)
    return "\n".join(body + tail) + "\n"


def write(extracted, name, rs_b, rs_a, temperature=None, resistor="typical"):
    """The candidate's netlist with diode B and diode A at the given series resistance in ohm, and its
    own poly resistors at the given temperature (their drawn length where none is given)."""
    body, tail = split(extracted, name)
    if temperature is not None:
        body = with_temperature(body, temperature, resistor)
    text = "\n".join(body + tail) + "\n"
    text, count = re.subn(r"(?m)^\.param rs_db = \{.*\}$", f".param rs_db = {rs_b:.6g}", text)
    text, count_a = re.subn(r"(?m)^\.param rs_da = \{.*\}$", f".param rs_da = {rs_a:.6g}", text)
    if (count, count_a) != (1, 1):
        raise NetlistError("the extraction holds no single rs_db and rs_da parameter")
    return text
