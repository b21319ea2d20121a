import csv
import math
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


def length_index(path, lengths, length):
    for index, held in enumerate(lengths):
        if math.isclose(held, length, rel_tol=1e-9):
            return index
    raise TableError(f"{path}: no length {length:g} (held: {', '.join(f'{held:g}' for held in lengths)})")


class Device:
    """One kit device at one corner, looked up in its gm/ID table.

    Voltages are magnitudes (VSG and VSD for a PMOS) with the body at the
    source, and widths and currents are in um and A.
    """

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path) as data:
                self.lengths = [float(length) for length in data["lengths"]]
                self.vgs = data["vgs"].astype(float)
                self.vds = data["vds"].astype(float)
                self.data = {name: data[name].astype(float) for name in ("id_w", "gm_id", "gds_id", "vth", "cgg")}
                self.width = float(data["width"])
            # ID/W is interpolated in its logarithm, because it spans decades below threshold
            self.data["log_id_w"] = np.log(np.clip(self.data["id_w"], 1e-30, None))
        except (OSError, KeyError, ValueError) as error:
            raise TableError(f"{self.path}: cannot read ({error})") from None

    def index(self, length):
        return length_index(self.path, self.lengths, length)

    def lookup(self, name, length, vds, vgs):
        """Bilinear interpolation over VDS and VGS, clamped to the grid; takes numbers or arrays."""
        table = self.data[name][self.index(length)]
        vds = np.clip(np.asarray(vds, dtype=float), self.vds[0], self.vds[-1])
        vgs = np.clip(np.asarray(vgs, dtype=float), self.vgs[0], self.vgs[-1])
        row = np.clip(np.searchsorted(self.vds, vds, side="right") - 1, 0, len(self.vds) - 2)
        column = np.clip(np.searchsorted(self.vgs, vgs, side="right") - 1, 0, len(self.vgs) - 2)
        across = (vds - self.vds[row]) / (self.vds[row + 1] - self.vds[row])
        up = (vgs - self.vgs[column]) / (self.vgs[column + 1] - self.vgs[column])
        low = table[row, column] * (1 - up) + table[row, column + 1] * up
        high = table[row + 1, column] * (1 - up) + table[row + 1, column + 1] * up
        value = low * (1 - across) + high * across
        return float(value) if value.ndim == 0 else value

    def current(self, length, width, vds, vgs):
        return width * np.exp(self.lookup("log_id_w", length, vds, vgs))

    def vgs_for(self, current, length, width, vds=None):
        """VGS that carries the current, at a fixed VDS or diode-connected (vds None)."""
        if not current > 0:
            raise TableError(f"{self.path}: no VGS for a current of {current:g} A")
        logs = self.lookup("log_id_w", length, self.vgs if vds is None else vds, self.vgs) + math.log(width)
        target = math.log(current)
        if target < logs[0] or target > logs[-1]:
            raise TableError(f"{self.path}: {current:g} A at L = {length:g} um and W = {width:g} um "
                             f"lies outside the swept VGS")
        index = int(np.argmax(logs >= target))
        if index == 0:
            return float(self.vgs[0])
        low, high = logs[index - 1], logs[index]
        share = (target - low) / (high - low) if high > low else 0.0
        return float(self.vgs[index - 1] + share * (self.vgs[index] - self.vgs[index - 1]))


class DiodeConnected:
    """The diode-connected PMOS with its body at the drain, as D1 is drawn."""

    def __init__(self, path):
        self.path = Path(path)
        try:
            with np.load(self.path) as data:
                self.lengths = [float(length) for length in data["lengths"]]
                self.vsd = data["vsd"].astype(float)
                self.log_id_w = np.log(data["id_w"].astype(float))
        except (OSError, KeyError, ValueError) as error:
            raise TableError(f"{self.path}: cannot read ({error})") from None

    def index(self, length):
        return length_index(self.path, self.lengths, length)

    def drop(self, current, length, width):
        """VSD at a current, and n·Vt from the local slope of the logarithm of the current."""
        logs = self.log_id_w[self.index(length)] + math.log(width)
        target = math.log(current)
        if not logs[0] <= target <= logs[-1]:
            raise TableError(f"{self.path}: {current:g} A at W = {width:g} um lies outside the sweep")
        voltage = float(np.interp(target, logs, self.vsd))
        slope = float(np.interp(voltage, self.vsd, np.gradient(logs, self.vsd)))
        return voltage, 1.0 / slope


class Kit:
    """Every table of the tool, by model and corner."""

    def __init__(self, folder, models, corners):
        self.folder = Path(folder)
        self.devices = {}
        for model in models:
            for corner in corners:
                path = self.folder / f"{model}_{corner}.npz"
                if not path.is_file():
                    raise TableError(f"{path}: missing, run allpin tables first")
                self.devices[model, corner] = Device(path)
        self.diodes = {}
        for corner in corners:
            path = self.folder / f"pfet_g5v0d10v5_diode_{corner}.npz"
            if not path.is_file():
                raise TableError(f"{path}: missing, run allpin tables first")
            self.diodes[corner] = DiodeConnected(path)

    def __call__(self, model, corner):
        return self.devices[model, corner]


class DiodeCurve:
    """Diode B's drop against pad current, from allpin diode's table."""

    def __init__(self, path):
        self.path = Path(path)
        self.points = {}
        try:
            with self.path.open(newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise TableError(f"{self.path}: cannot read ({error.strerror})") from None
        for number, row in enumerate(rows, start=2):
            try:
                self.points.setdefault(row["corner"], []).append((float(row["current_a"]), float(row["drop_v"])))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{self.path}: line {number}: garbled") from None
        if not self.points:
            raise TableError(f"{self.path}: no points")

    def drop(self, corner, current):
        if corner not in self.points:
            raise TableError(f"{self.path}: no corner {corner}")
        points = sorted(self.points[corner])
        currents = [point[0] for point in points]
        if not currents[0] <= current <= currents[-1]:
            raise TableError(f"{self.path}: {current:g} A lies outside {currents[0]:g} to {currents[-1]:g} A")
        # The drop is close to linear in the logarithm of the current
        return float(np.interp(math.log(current), np.log(currents), [point[1] for point in points]))
