"""Writes the swing waveform cases in this folder, in the layout of ngspice's wrdata."""

from pathlib import Path

HERE = Path(__file__).parent
HEADER = "time sense_swing sense_pulse sense_floor level_pulse"
TIMES = [0, 1.0e-6, 2.0e-6]


def write(name, swing, pulse, floor, level=1.2):
    lines = [f" {HEADER}"] + [f" {t:.9e} {swing:.9e} {pulse:.9e} {floor:.9e} {level:.9e}" for t in TIMES]
    (HERE / name).write_text("\n".join(lines) + "\n")


# swings leave the leakage floor, the 0.5 A pulse reads 2 uA
write("idle.txt", 2e-11, 2e-6, 2e-11)

# the swing reads 1.01 times the 0.5 A readout, just past the limit
write("past_limit.txt", 1.01e-6, 1e-6, 2e-11)

# the 0.5 A readout is 1.5 times the floor, so the ratio is undefined
write("at_floor.txt", 2e-11, 3e-11, 2e-11)

# the 0.5 A readout is 2.05 times the floor, just above it
write("above_floor.txt", 2e-11, 4.1e-11, 2e-11)

# no floor column
(HERE / "no_floor.txt").write_text(" time sense_swing sense_pulse level_pulse\n 0 1 1 1\n 1e-6 1 1 1\n 2e-6 1 1 1\n")

# a field that is not a number
(HERE / "garbled.txt").write_text(f" {HEADER}\n 0 1 1 1 1\n 1e-6 1 one 1 1\n 2e-6 1 1 1 1\n")
