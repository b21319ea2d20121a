import argparse
import json
import re
import sys
from pathlib import Path

from allpin import topology
from allpin.pad_diode import MODELS
from allpin.standin import StandinError, pad_diode_lines, with_series_rs

TOP = "negative_sensor"
CORE_INSTANCE = "xcore"
# Magic writes a diode's area in 1e12 per um2 and its perimeter in 1e6 per um
AREA_UNIT = 1e12
PERIMETER_UNIT = 1e6
PARAMETERS = {"diode_b": "rs_db", "diode_a": "rs_da"}
KIT_DEVICE = "sky130_fd_pr__"


class ExtractionError(Exception):
    pass


def read_rs(path):
    """{model: (parameter, expression)} of the pad diodes from allpin rs."""
    try:
        result = json.loads(Path(path).read_text())
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise ExtractionError(f"{path}: cannot parse ({error})") from None
    found = {}
    for name, parameter in PARAMETERS.items():
        try:
            diode = result["diodes"][name]
            found[diode["model"]] = (parameter, diode["netlist_expression"])
        except (KeyError, TypeError):
            raise ExtractionError(f"{path}: no netlist expression of {name}") from None
        if diode["model"] != MODELS[name]:
            raise ExtractionError(f"{path}: {name} is {diode['model']}, not {MODELS[name]}")
        if "temper" in diode["netlist_expression"].lower():
            raise ExtractionError(f"{path}: the expression of {name} names temper, which ngspice leaves "
                                  f"unevaluated in a subcircuit")
    return found


def node_name(name, ports):
    """A labelled inner net of the core gets the schematic's flat name, as the benches probe it."""
    if name in ports or not re.fullmatch(r"[A-Za-z]\w*", name):
        return name
    if name.upper() not in topology.PROBED_NETS:
        raise ExtractionError(f"net {name} is labelled in the top cell, but is no port and no probed net")
    return f"{CORE_INSTANCE}_{name.lower()}"


def nodes_of(words):
    """How many words after the element name are nodes."""
    kind = words[0][:1].lower()
    if kind == "c":
        return 2
    if kind == "x":
        for position, word in enumerate(words[1:], start=1):
            if word.lower().startswith(KIT_DEVICE):
                return position - 1
    return None


def write_netlist(text, rs, source):
    """The project's extraction of the top cell, with the pad diodes' series resistance in rs_int."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(header) != 1 or lines[header[0]].split()[1] != TOP:
        raise ExtractionError(f"expected one subcircuit {TOP} in Magic's netlist")
    ports = lines[header[0]].split()[2:]
    if ports != topology.TOP_PORTS:
        raise ExtractionError(f"ports {' '.join(ports)}, not {' '.join(topology.TOP_PORTS)}")

    body = []
    for number, line in enumerate(lines[header[0] + 1:], start=header[0] + 2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if line.startswith("+"):
            raise ExtractionError(f"line {number}: a continued line is not read")
        count = nodes_of(words)
        if count is None:
            raise ExtractionError(f"line {number}: cannot read {line.strip()!r}")
        words[1:1 + count] = [node_name(word, ports) for word in words[1:1 + count]]
        body.append(words)
    else:
        raise ExtractionError(f"no .ends after the subcircuit {TOP}")

    # Pad diodes in um2 and um
    for words in body:
        if not any(word.lower() in rs for word in words):
            continue
        for position, word in enumerate(words):
            key, equals, value = word.partition("=")
            unit = {"area": AREA_UNIT, "perim": PERIMETER_UNIT}.get(key.lower())
            if equals and unit:
                try:
                    words[position] = f"{key}={float(value) / unit:.6g}"
                except ValueError:
                    raise ExtractionError(f"{' '.join(words[:2])}: {word!r} is not a number") from None

    netlist = "\n".join(" ".join(words) for words in body) + "\n"
    try:
        _, found = pad_diode_lines(netlist)
        models = {model for _, _, model, _, _ in found}
        if models != set(rs):
            raise ExtractionError(f"pad diodes of {', '.join(sorted(models))}, expected both of "
                                  f"{', '.join(sorted(rs))}")
        netlist, count = with_series_rs(netlist, {model: parameter for model, (parameter, _) in rs.items()})
    except StandinError as error:
        raise ExtractionError(str(error)) from None

    title = (f"* {TOP}, extracted by Magic (layout/extract.tcl) from {source}, with the pad diodes' series "
             f"resistance written by allpin extract; do not edit")
    parameters = [f".param {parameter} = {{{expression}}}" for parameter, expression in rs.values()]
    text = "\n".join([title, f".subckt {TOP} {' '.join(ports)}", *parameters]) + "\n" + netlist + f".ends {TOP}\n"
    return text, count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allpin extract",
                                     description="the top cell's netlist that signoff simulates, from Magic's "
                                                 "extraction and the pad diodes' series resistance")
    parser.add_argument("--magic", default="build/extracted/negative_sensor.magic.spice")
    parser.add_argument("--rs", default="build/pad_diodes/rs.json")
    parser.add_argument("--source", default="build/gds/negative_sensor.gds", help="the GDS named in the title")
    parser.add_argument("--out", default="build/extracted/negative_sensor.spice")
    arguments = parser.parse_args(argv)

    try:
        try:
            text = Path(arguments.magic).read_text()
        except OSError as error:
            raise ExtractionError(f"{arguments.magic}: cannot read ({error.strerror})") from None
        netlist, count = write_netlist(text, read_rs(arguments.rs), arguments.source)
    except ExtractionError as error:
        print(f"allpin extract: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist)
    print(f"wrote {out} ({count} pad-diode lines with rs_int)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
