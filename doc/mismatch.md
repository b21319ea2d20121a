# Mismatch spread of the 1 A estimate

The stretch row mismatch_spread holds the untrimmed 1 A estimate of the built cell over 30 fixed-seed mismatch samples at tt to a 3-sigma of 0.3 A. The built cell misses it by a factor of about six. The spread is set by four device groups of similar weight, led by the output mirror, and the trim at 5 A removes three quarters of it.

## The bench

benches/mismatch.sp is written by `allpin benches` from benches/templates/mismatch.sp.in. It holds one sensor on its own TLP line in Norton form, because every instance of the cell draws its own mismatch and a run must be one sample. The sensor takes one 1 A pulse of 30 ns with 200 ps edges at 100 ns, at the nominal code of sizing.json, and SENSE is read 1 us after the falling edge, at 1130.2 ns, as in the tlp bench.

signoff runs the deck for the row's 30 samples at tt with the kit's mismatch section (tt_mm) and seeds 1 to 30, on the project's extraction. `python3 -m allpin.mismatch` is the post step and prints these figures.

| Figure | Meaning |
|---|---|
| readout_1a_ua | current into SENSE at the readout |
| reading_1a_a | N^-1(readout) through the committed nominal curve, with a = 1 and b = 0 and the readout clamped into N's range, as raw_error_a maps a readout |
| estimate_1a_a | reading_1a_a less the 1 A injected, the figure of the row |

signoff's 3sigma statistic is the mean plus and minus three sigma, each held to the row's max, and a lower value that meets the max only by its sign fails too, unless the bench lists the figure in as_printed, which the mismatch bench does not. The estimate is therefore printed as its error against the injected current, so the row holds where abs(mean) + 3-sigma of that error is within 0.3 A. With the reading itself every sample would sit near 1 A and no cell could meet 0.3 A. At tt the mean error is near zero, because N is taken at tt on the nominal cell, so the judged figure is close to the 3-sigma that the row names.

## Figures of the built cell

`signoff sim signoff/negative_sensor.toml mismatch` (the first step of `make mismatch-study`) on the build of main b7850db with this bench gave:

| Figure | Value |
|---|---|
| readout over 30 samples | 60.32 to 71.76 uA, sigma 2.996 uA |
| mean error of the estimate | -0.020 A |
| 3-sigma of the estimate | 1.770 A |
| signoff's figure, mean + 3-sigma | 1.750 A, against 0.3 A |
| abs(mean) + 3-sigma | 1.790 A |
| readouts below N(0.5 A) and clamped | 6 of 30 |

As a hand check, N rises 3.82 uA/A from 1 A to 1.5 A and 6.75 uA/A from 0.5 A to 1 A (design/negative_sensor/calibration.csv), and the readout's sigma of 3.0 uA over a slope of about 5 uA/A gives 3-sigma near 1.8 A. The clamp at 0.5 A cuts the low tail, so the 3-sigma is somewhat low. A run of 100 samples (`signoff sim ... --samples 100`) gave a readout sigma of 3.02 uA and a figure of 1.95 A.

The 3-sigma of 1.77 A agrees with the 1.74 A that the plan gives in its section "The readout's signal".

## What sets the spread

`make mismatch-study` runs signoff's 30 samples and then `python3 -m allpin.spread`, which reruns the same seeds with mismatch on one device group at a time (build/spread). Every kit device of signoff's netlist is put into a one-device subcircuit, which sets the kit's mismatch_factor to 0 outside the chosen group. ngspice draws a device's numbers in another order once it sits one level deeper, so every device is wrapped alike in every case, and a device then draws the same numbers under the same seed whether its group is chosen or not. The wrapped whole cell is a draw of its own, not signoff's samples.

The groups and their figures (sigma of the readout in uA, 3-sigma of the estimate in A):

| Group | Devices | Sigma (uA) | 3-sigma alone (A) | Share of own variance | Share by covariance |
|---|---|---|---|---|---|
| m1_rd | M1, RD | 0.265 | 0.170 | 0.009 | 0.010 |
| stack | M2A, M2B | 1.213 | 0.727 | 0.178 | 0.196 |
| hold | D1, M6, M7 | 1.207 | 0.719 | 0.176 | 0.263 |
| m3 | M3 | 1.388 | 0.899 | 0.233 | 0.142 |
| mirror | M4, M5, the trim legs and their switches | 1.824 | 1.205 | 0.403 | 0.388 |
| well | MB1, MB2, MR, MRP, MRN, MRC | 0.003 | 0.001 | 0.000 | 0.000 |
| whole cell, wrapped | | 2.417 | 1.612 | | |

MR's gate drive (MRP, MRN and MRC) is placed with the well, so that every device of the core is in one group. The pad diodes carry no mismatch in the kit's models. The first share is the group's variance over the sum of the groups' variances, which holds for independent groups. The second is the group's covariance with the whole cell over the whole cell's variance, which sums to 1 where the groups' shifts add up. With 30 samples the two differ by up to 0.09 (m3).

The study checks itself in three ways.

- The groups' shifts from the readout without mismatch (66.666 uA), summed sample by sample, differ from the wrapped whole cell's by 0.028 uA rms, against a sigma of 2.42 uA, so the contributions add linearly. The study stops where this misfit exceeds a tenth of the sigma, as it would if the wrappers left the mismatch on.
- The trim runs use signoff's own netlist and seeds, and their 1 A pass at the nominal code reproduces signoff's readout of every sample within 1e-5. The study stops otherwise.
- The wrapped cell's readout sigma is below signoff's in both sets that were run: 2.42 against 3.00 uA over the 30 samples, and 2.63 against 3.02 uA over 100 samples (seeds 1 to 100, the study's wrapped case run on the folders of `signoff sim ... --samples 100`). The 100 seeds hold the 30, so this is one comparison, and its cause is not known. A deck with a single nfet_01v8, run outside the project, drew the same numbers wrapped and unwrapped. The shares are therefore given against the wrapped cell, and the row's figure is signoff's.

## What a later attempt must aim at

The mirror has the largest share. Its own 3-sigma of 1.21 A would need a sigma 4.0 times smaller (factor 0.249) to meet 0.3 A, about 16 times its area by Pelgrom's law. The other four groups together still give 1.37 A in quadrature, so no single group can meet the row. Scaling every sigma alike needs a factor of 0.164 (0.3 A over the groups' 1.83 A in quadrature), about 37 times the area of every group.

The other way is the signal. At the readout's present sigma of 3.0 uA the row needs about 30 uA/A of slope near 1 A, eight times the 3.82 uA/A of N from 1 A to 1.5 A. The probe of a VSS-referenced drain path in the plan's section "The readout's signal" reached 11.3 uA/A with a readout sigma of 1.62 uA and about 0.27 A, and the second architecture study starts from there.

## The trim against the spread

The same 30 samples of signoff, each trimmed to the code whose 5 A readout is nearest N(5 A) as the tlp bench searches it (the lower code on a tie), and then read at 1 A at that code, give:

| Case | Mean error (A) | 3-sigma (A) | Mean + 3-sigma (A) | abs(mean) + 3-sigma (A) | Readouts outside N |
|---|---|---|---|---|---|
| untrimmed, code 3 | -0.020 | 1.770 | 1.750 | 1.790 | 6 |
| each at its own code | -0.024 | 0.416 | 0.392 | 0.440 | 0 |

The samples took codes 1 to 5. The trim at 5 A is a gain correction, and it removes most of the spread at 1 A because the mismatch of the mirror, M3 and the stack acts on the readout mostly as a gain. What remains, a 3-sigma of 0.42 A, is still past the row. Each sample's trim is run in one ngspice session, with the trim pins and the pulse amplitude changed by `alter` between the 16 passes (5 A and 1 A at every code), so the sample keeps its mismatch.

## Runs on more than one machine

The trim study, the nominal curve, the mismatch study and the architecture study scripts (study.py, stress.py and idle.py) hand their run lists to `allpin.executor`. Its default is a process pool on the local cores (`--jobs`). Given a Dask scheduler (`--scheduler tcp://HOST:8786`, or ALLPIN_SCHEDULER), the same list goes to a dask.distributed cluster, one task a run (README).

tests/test_executor.py runs the trim study's first three runs (tt, mc00 and mc01) on a local Dask cluster of two worker processes and on the process pool, and finds the figures equal.

In one session on this 8-core machine, `allpin trim` (45 runs) was timed three times with a process pool of 8 and three times against a `dask scheduler` with 8 single-thread workers on the same machine. Every trim.json was the same as the committed one. The times are those printed by the shell around each command, and they are not kept in the repository.

| Executor | Times (s) | Mean (s) |
|---|---|---|
| process pool of 8 | 26.3, 31.1, 33.0 | 30.1 |
| Dask, 8 workers | 30.7, 30.0, 34.9 | 31.9 |

Dask took 1.06 times the process pool's time on the same run list.
