import math
import re
import statistics
from pathlib import Path

from allpin import tlp

LOW, HIGH = tlp.LOW, tlp.HIGH
FIGURE = re.compile(r"^\s*([a-z][a-z_0-9]*)\s*=\s*(\S+)\s*$")

# TARGETS
# name: (bound, sense), as the plan's section on the readout's signal gives them
TARGETS = {
    "signal_mv_per_a": (165.0, "min"),  # stored level from 1 A to 5 A, tt_hot
    "slope_ua_per_a": (10.0, "min"),  # readout from 1 A to 5 A
    "pedestal": (0.10, "max"),  # r(0.5 A) over r(5 A)
    "supply_error_a": (0.25, "max"),  # 1 A and 5 A at VDDIO 3.0 and 3.6 V through the 3.3 V calibration
    "width_error_pct": (10.0, "max"),  # 10 ns and 100 ns against the 30 ns reading
    "supply_screen": (0.25, "max"),  # d(level)/dVDDIO over the signal, A per 0.3 V
}


class SignalError(Exception):
    pass


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SignalError(f"{what} is not a finite number ({value!r})")
    return float(value)


def read_figures(path):
    """The "name = value" lines of a run's log; a value that is not a number, or a name given twice, fails."""
    path = Path(path)
    if not path.is_file():
        raise SignalError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SignalError(f"{path.name}: {name} reads {text!r}") from None
        if name in found:
            raise SignalError(f"{path.name}: {name} is given twice")
        found[name] = finite(value, f"{path.name}: {name}")
    return found


def need(figures, name, where=""):
    if name not in figures:
        raise SignalError(f"{where}: no {name}" if where else f"no {name}")
    return finite(figures[name], name)


# SIGNAL
def signal_mv_per_a(level_1a_v, level_5a_v):
    """Stored-level signal from 1 A to 5 A, mV/A."""
    return 1e3 * (finite(level_5a_v, "the 5 A level") - finite(level_1a_v, "the 1 A level")) / (HIGH - LOW)


def slope_ua_per_a(readout_1a_ua, readout_5a_ua):
    return (finite(readout_5a_ua, "the 5 A readout") - finite(readout_1a_ua, "the 1 A readout")) / (HIGH - LOW)


def pedestal(readout_low_ua, readout_5a_ua):
    """The 0.5 A readout over the 5 A readout."""
    top = finite(readout_5a_ua, "the 5 A readout")
    if top <= 0:
        raise SignalError(f"the 5 A readout is {top:g} uA, so no pedestal can be given")
    return finite(readout_low_ua, "the 0.5 A readout") / top


# CALIBRATED ESTIMATES
def check_curve(curve):
    if len(curve) < 2 or any(later[0] <= earlier[0] or later[1] <= earlier[1]
                             for earlier, later in zip(curve, curve[1:])):
        raise SignalError("the nominal curve does not rise with current")
    for current, readout in curve:
        finite(current, "a current of the nominal curve")
        finite(readout, "a readout of the nominal curve")
    return curve


def mapping(curve, readout_1a_ua, readout_5a_ua):
    """Gain and offset that map a point's 1 A and 5 A readouts onto N, or None where they do not rise."""
    check_curve(curve)
    return tlp.two_point(finite(readout_1a_ua, "the 1 A readout"), finite(readout_5a_ua, "the 5 A readout"), curve, 0.0)


def estimate_a(curve, gain_offset, readout_ua):
    """I = N^-1(a·r + b); the whole range (4 A) where the calibration is undefined."""
    if gain_offset is None:
        return None
    gain, offset = gain_offset
    return tlp.inverse(check_curve(curve), gain * finite(readout_ua, "the readout") + offset)


def untrimmed_a(curve, readout_ua):
    """The reading of a readout with a = 1 and b = 0, as raw_error_a maps it."""
    return tlp.inverse(check_curve(curve), finite(readout_ua, "the readout"))


def local_slope(readouts, current):
    """Slope of a point's own curve at a current, uA/A: between its neighbours, or one-sided at an end."""
    currents = sorted(readouts)
    if current not in readouts or len(currents) < 2:
        raise SignalError(f"the curve holds no {current:g} A or too few points")
    index = currents.index(current)
    low, high = currents[max(index - 1, 0)], currents[min(index + 1, len(currents) - 1)]
    slope = (finite(readouts[high], "a readout") - finite(readouts[low], "a readout")) / (high - low)
    if slope <= 0:
        raise SignalError(f"the curve does not rise at {current:g} A")
    return slope


def shift_a(readout_ua, reference_ua, slope_ua_per_a):
    """A readout's change against the reference, over the local slope, A."""
    return (finite(readout_ua, "the readout") - finite(reference_ua, "the reference")) / finite(slope_ua_per_a, "the slope")


def extended_inverse(curve, readout_ua):
    """N^-1 without the clamp: past either end of N the reading follows N's own end segment."""
    curve = check_curve(curve)
    readout = finite(readout_ua, "the readout")
    (first_i, first_r), (second_i, second_r) = curve[0], curve[1]
    (before_i, before_r), (last_i, last_r) = curve[-2], curve[-1]
    if readout < first_r:
        return first_i + (readout - first_r) * (second_i - first_i) / (second_r - first_r)
    if readout > last_r:
        return last_i + (readout - last_r) * (last_i - before_i) / (last_r - before_r)
    return tlp.inverse(curve, readout)


def untrimmed_extended_a(curve, readouts):
    """raw_error_a's largest |I - I_injected| over 1 A to 5 A, read through N extended past its ends."""
    errors = [abs(extended_inverse(curve, readout) - current) for current, readout in readouts.items()
              if LOW <= current <= HIGH]
    if not errors:
        raise SignalError("no readout from 1 A to 5 A")
    return max(errors)


def width_error_pct(reading_a, reference_a):
    """A reading's distance from the 30 ns reading of the same current, in % of that reading."""
    reference = finite(reference_a, "the 30 ns reading")
    if reference <= 0:
        raise SignalError("the 30 ns reading is not positive")
    return 100 * abs(finite(reading_a, "the reading") - reference) / reference


def supply_screen(level_low_v, level_high_v, supply_low_v, supply_high_v, signal):
    """d(level)/dVDDIO times 0.3 V over the signal, in A: the error that 0.3 V of supply would read."""
    span = finite(supply_high_v, "the high supply") - finite(supply_low_v, "the low supply")
    if span <= 0:
        raise SignalError("the supplies do not rise")
    if finite(signal, "the signal") <= 0:
        raise SignalError(f"the signal is {signal:g} mV/A, so no supply screen can be given")
    per_volt = 1e3 * (finite(level_high_v, "the level") - finite(level_low_v, "the level")) / span
    return abs(per_volt) * 0.3 / signal


def meets(name, value):
    bound, sense = TARGETS[name]
    value = finite(value, name)
    return value >= bound if sense == "min" else value <= bound


# WORST AND SPREAD
def worst(cases, magnitude=True):
    """The case whose figure lies farthest from zero (or is greatest), and its figure; the first on a tie."""
    cases = list(cases)
    if not cases:
        raise SignalError("no case to pick from")
    best = None
    for case, value in cases:
        if value is None:
            raise SignalError(f"{case}: no figure")
        value = finite(value, str(case))
        key = abs(value) if magnitude else value
        if best is None or key > best[2]:
            best = (case, value, key)
    return best[0], best[1]


def least(cases):
    case, value = worst(((case, -finite(value, str(case))) for case, value in cases), magnitude=False)
    return case, -value


def three_sigma(values):
    values = [finite(value, "a sample") for value in values]
    if len(values) < 2:
        raise SignalError(f"{len(values)} samples give no sigma")
    return 3 * statistics.stdev(values)
