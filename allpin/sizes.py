import json
import tomllib
from pathlib import Path

from allpin import topology

KNOWN_MODELS = {
    "nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8", "pfet_01v8",
    "diode_pw2nd_05v5", "diode_pd2nw_05v5",
}
KNOWN_KITS = {"sky130"}

# Smallest drawn W and L of each model, in um
MINIMUM = {
    "nfet_g5v0d10v5": (0.42, 0.5),
    "pfet_g5v0d10v5": (0.42, 0.5),
    "nfet_01v8": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "diode_pw2nd_05v5": (0.45, 0.45),
    "diode_pd2nw_05v5": (0.45, 0.45),
}


MOS_MODELS = {"nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8", "pfet_01v8"}


class SizesError(Exception):
    pass


def load(path):
    """Device sizes from a first-pass TOML or a generated sizing.json."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text) if path.suffix == ".json" else tomllib.loads(text)
    except (ValueError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: cannot parse ({error})") from None

    kit = data.get("kit")
    if kit not in KNOWN_KITS:
        raise SizesError(f"{path}: kit: unknown kit {kit!r}")
    devices = data.get("device")
    if not isinstance(devices, dict):
        raise SizesError(f"{path}: device: missing table")

    needed = list(topology.CORE_TERMINALS) + list(topology.TOP_TERMINALS)
    for name in needed:
        if name not in devices:
            raise SizesError(f"{path}: device.{name}: missing")
    for name, device in devices.items():
        if name not in needed:
            raise SizesError(f"{path}: device.{name}: not a device of the sensor")
        model = device.get("model")
        if model not in KNOWN_MODELS:
            raise SizesError(f"{path}: device.{name}.model: unknown model {model!r}")
        for key, least in zip(("w", "l"), MINIMUM[model]):
            value = device.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise SizesError(f"{path}: device.{name}.{key}: not a number")
            if value < least:
                raise SizesError(f"{path}: device.{name}.{key}: {value} is below the minimum {least}")
        fingers = device.setdefault("nf", 1)
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise SizesError(f"{path}: device.{name}.nf: not a whole number of fingers")
        # A diode's w is that of one finger, a MOS device's the total
        if model in MOS_MODELS and device["w"] / fingers < MINIMUM[model][0]:
            raise SizesError(f"{path}: device.{name}.nf: {fingers} fingers leave each below "
                             f"the minimum width {MINIMUM[model][0]}")
    return devices
