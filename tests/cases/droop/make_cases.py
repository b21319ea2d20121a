"""Writes the droop waveform cases in this folder, in the layout of ngspice's wrdata."""

from pathlib import Path

HERE = Path(__file__).parent
START, STOP = 230.2e-9, 2.1e-6
TIMES = [0, 100e-9, START, 1e-6, STOP, 2.12e-6]


def ramp(time, change):
    return change * (time - START) / (STOP - START) if time >= START else 0.0


def write(name, rows, header="time level_1a level_5a"):
    lines = [f" {header}"] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# 1 A level falls 5 %, 5 A level holds
write("falling.txt", [(t, 1.0 - ramp(t, 0.05), 2.0) for t in TIMES])

# 1 A level creeps up 3 %, 5 A level falls 2 %
write("rising.txt", [(t, 1.0 + ramp(t, 0.03), 2.0 - ramp(t, 0.04)) for t in TIMES])

# 1 A level falls 2 %, 5 A level falls 6 %, so the second column droops more
write("second_larger.txt", [(t, 1.0 - ramp(t, 0.02), 2.0 - ramp(t, 0.12)) for t in TIMES])

# 5 A level falls 10.1 %, just past the droop limit
write("past_limit.txt", [(t, 1.0, 2.0 - ramp(t, 0.202)) for t in TIMES])

# waveform that ends inside the window
write("short.txt", [(t, 1.0, 2.0) for t in TIMES[:4]])

# a field that is not a number
(HERE / "garbled.txt").write_text(" time level_1a level_5a\n 0 1 2\n 1e-7 1 nan-ish\n 2.2e-6 1 2\n")
