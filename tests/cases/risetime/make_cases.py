"""Writes the risetime waveform cases in this folder, in the layout of ngspice's wrdata."""

from pathlib import Path

HERE = Path(__file__).parent
HEADER = "time sense_200p sense_2n sense_20n level_200p level_2n level_20n lag_200p x_200p vgs_200p"

# Readouts at 1130.2, 1132 and 1150 ns. The lag is a triangle that rises to
# 1 V in 0.2 ns and falls back in 1 ns, so it stays above 0.5 V for 0.6 ns.
TIMES = [0, 100e-9, 100.2e-9, 101.2e-9, 1.1e-6, 1.2e-6]
LAG = [0.0, 0.0, 1.0, 0.0, 0.0, 0.0]
X = [2.9, 2.9, 0.4, 0.3, 2.5, 2.6]
VGS = [0.0, 0.0, 0.9, 1.1, 0.1, 0.0]


def write(name, readouts, levels=(1.9, 1.88, 1.85), times=TIMES):
    rows = [(t, *(1e-6 * value for value in readouts), *levels, lag, x, vgs)
            for t, lag, x, vgs in zip(times, LAG, X, VGS)]
    lines = [f" {HEADER}"] + [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# 2 ns moves 12 %, 20 ns moves 5 %
write("larger_at_2n.txt", (100.0, 88.0, 95.0))

# 2 ns moves 5 %, 20 ns moves 12 %
write("larger_at_20n.txt", (100.0, 95.0, 112.0))

# 20 ns moves 10.1 %, just past the limit
write("past_limit.txt", (100.0, 99.0, 89.9))

# waveform that ends before the 20 ns readout
write("short.txt", (100.0, 99.0, 98.0), times=[0, 100e-9, 100.2e-9, 101.2e-9, 1.1e-6, 1.14e-6])

# a field that is not a number
(HERE / "garbled.txt").write_text(f" {HEADER}\n 0 1 1 1 1 1 1 0 1 0\n 1e-7 1 1 x 1 1 1 0 1 0\n 1.2e-6 1 1 1 1 1 1 0 1 0\n")
