import math
from pathlib import Path


class WaveError(Exception):
    pass


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: no waveform")

    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise WaveError(f"{path}: first line is not a header of time and levels")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: a column name appears twice")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)

    time = columns.pop(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    return time, columns


def value_at(time, values, when):
    if when < time[0]:
        raise WaveError(f"the waveform starts after {when:g} s")
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise WaveError(f"the waveform ends before {when:g} s")
