# CELL PORTS
CORE_PORTS = ["PAD", "VDDIO", "VSS", "SENSE", "RESET_N", "TRIM0", "TRIM1", "TRIM2"]
TOP_PORTS = list(CORE_PORTS)

# Nets probed by the benches, labelled in the top cell.
PROBED_NETS = ["C", "X", "PW", "Y", "D", "RST"]

# CORE DEVICES
# MOS terminals are drain, gate, source, body. M2A and M2B are the stacked
# load of M1, each with its body at its own source. D1 is a diode-connected PMOS
# with its well at X. A well at C would forward bias D1's drain junction once X
# recovers above C after the event, and C would leak back towards VDDIO.
#
# RD is the drain resistor, segments of the kit's high_po in series from X to M1's
# drain D over the substrate. MR ties PW to VSS while RESET_N is low. MRP and MRN
# drive its gate RST, and MRC, gate at VSS, pulls RST towards PW while PAD is
# below VSS, so MR's gate never sees VDDIO plus diode B's drop. MRN sits in PW, so
# its drain junction cannot forward bias when RST falls below VSS.
CORE_TERMINALS = {
    "M1": ("D", "VSS", "PAD", "PW"),
    "RD": ("X", "D", "VSS"),
    "MB1": ("PW", "PAD", "VSS", "PW"),
    "MB2": ("PW", "VSS", "PAD", "PW"),
    "MR": ("VSS", "RST", "PW", "PW"),
    "MRP": ("RST", "RESET_N", "VDDIO", "VDDIO"),
    "MRN": ("RST", "RESET_N", "VSS", "PW"),
    "MRC": ("RST", "VSS", "PW", "PW"),
    "M2A": ("K", "K", "VDDIO", "VDDIO"),
    "M2B": ("X", "X", "K", "K"),
    "D1": ("X", "X", "C", "X"),
    "M6": ("VDDIO", "C", "VDDIO", "VDDIO"),
    "M7": ("C", "RESET_N", "VDDIO", "VDDIO"),
    "M3": ("Y", "C", "VDDIO", "VDDIO"),
    "M4": ("Y", "Y", "VSS", "VSS"),
    "M5": ("SENSE", "Y", "VSS", "VSS"),
    "ML0": ("SENSE", "Y", "T0", "VSS"),
    "ML1": ("SENSE", "Y", "T1", "VSS"),
    "ML2": ("SENSE", "Y", "T2", "VSS"),
    "MS0": ("T0", "TRIM0", "VSS", "VSS"),
    "MS1": ("T1", "TRIM1", "VSS", "VSS"),
    "MS2": ("T2", "TRIM2", "VSS", "VSS"),
}

# TOP-CELL DEVICES
# Diode terminals are anode, cathode.
TOP_TERMINALS = {
    "DB": ("VSS", "PAD"),
    "DA": ("PAD", "VDDIO"),
}

# Devices whose terminals can see the pad voltage. They are drawn without the
# generator's guard ring and get the rings of the placement script.
PAD_FACING = ["M1", "MB1", "MB2", "MR", "MRN", "MRC", "DA", "DB"]

# Resistors: terminals are the two ends and the body, and nf counts equal segments
# in series, each its own device.
RESISTOR_MODELS = {"res_high_po_0p35", "res_high_po_0p69"}


def segment_nets(name, terminals, segments):
    """The nets of each segment of a resistor drawn as segments in series."""
    first, last, body = terminals
    inner = [f"{name}_{index}" for index in range(1, segments)]
    ends = [first] + inner + [last]
    return [(f"{name}{index}", (ends[index], ends[index + 1], body)) for index in range(segments)]
