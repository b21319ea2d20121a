# Pulse benches

Two binding rows are pulse runs: the 5 A readout may move by at most 10 % as the rise time goes from 200 ps to 2 ns and 20 ns, and pad swings of 0 to 3.3 V with 1 ns edges may give no readout above the 0.5 A level. Both benches instantiate the top cell `negative_sensor` several times in one deck, each copy with its own supplies, and hold the trim at the nominal code of sizing.json. Each deck writes its waveforms with `wrdata`, and a measure in the `allpin` package prints the figures as signoff's `post` step.

Every deck in benches/ is written by `allpin benches` (`make benches`) from its template in benches/templates/ and committed, and signoff's rebuilt check holds the committed decks equal to the built ones. The generator fills in the nominal code of sizing.json, the supply and pulse of sizing.toml, and the stimulus of design/negative_sensor/benches.toml (pulse start, reset, readout delay, pulse lists, swing cycles and the standby window). The post steps in signoff/negative_sensor.toml and signoff/crossings.toml take the same times as arguments, and tests/test_benches.py holds them equal to the generator's.

## risetime

benches/risetime.sp drives three copies with 5 A pulses of 200 ps, 2 ns and 20 ns rise. Every pulse starts at 100 ns and is 30 ns wide between its half-amplitude points, so its flat top is 30 ns less one rise. The TLP line is in Norton form (the pulse current source across 50 ohm), as in the droop bench. Each copy is read 1 us after its own falling edge ends, at 1130.2 ns, 1132 ns and 1150 ns.

`python3 -m allpin.risetime` prints these figures.

| Figure | Meaning |
|---|---|
| readout_200p_ua, readout_2n_ua, readout_20n_ua | current into SENSE at each readout |
| level_200p_v, level_2n_v, level_20n_v | stored level, VDDIO - V(C), at each readout |
| shift_2n_pct, shift_20n_pct | change of the readout against the 200 ps readout |
| shift_pct | the larger of the two, the figure of the rise_time row |
| well_lag_v | largest V(PW) - V(PAD) of the 200 ps copy |
| lag_time_ns | time that this lag stays above 0.5 V |
| x_min_v | least V(X) of the 200 ps copy |

## swing

benches/swing.sp has three copies. The first has PAD driven by a voltage source from 0 to 3.3 V with 1 ns edges, 20 cycles at 25 MHz from 100 ns, and is read 1 us after the last falling edge ends (881 ns). The second takes a 0.5 A pulse of 200 ps rise through the Norton line and is read at 1130.2 ns. The third is reset and left on an idle line, and its readout at 1130.2 ns is the leakage floor.

`python3 -m allpin.swing` prints readout_swing_ua, readout_pulse_ua, floor_ua, level_pulse_v (the stored level after 0.5 A) and ratio, the swing readout over the 0.5 A readout. Where the 0.5 A readout exceeds the floor by no more than the floor itself, the ratio is undefined. The bench then prints ratio = 10, which fails the row, and a line with the reason.

## mismatch

benches/mismatch.sp holds one sensor, since every instance draws its own mismatch, and reads it 1 us after one 1 A pulse at the nominal code. signoff runs it for the 30 samples of the stretch row mismatch_spread. `python3 -m allpin.mismatch` prints readout_1a_ua, reading_1a_a (N^-1 of the readout, clamped into N as raw_error_a maps it) and estimate_1a_a, the reading less 1 A. The bench, its figures and the study of what sets the spread are in mismatch.md.

## Sign-off runs and the stand-in

signoff now runs every pulse bench itself, on the project's extraction of the top cell with the pad diodes' drawn series resistance and with reltol = 2e-3 (pad-diodes.md, R21 and R23 in design_review.rst), and `make standin` reruns those folders only at the band's top and with R_s = 0. The paragraph below and the result tables that name the stand-in record the earlier builds.

Both benches voided in signoff's own runs at every corner ("Timestep too small" at about 100 ns), the pad-diode model fault of R14 in doc/design_review.rst. The risetime copies void at their 5 A edges. The swing bench voids at the edge of its 0.5 A pulse, because the same run with the 0.5 A source set to zero completes at tt. Both rows are therefore 'tool:' rows of signoff/pending, and `make standin` reruns signoff's run folders with the pad diodes' rs_int replaced. Until the diodes were drawn as fingers the stand-in used rs_int = 0, as the kit's ESD wrappers do, and the result tables below that name no R_s were made that way. It now runs each corner at the nominal series resistance of the drawn diodes (pad-diodes.md).

## Results

The first two tables below are from `make standin` after `make signoff` on the extracted top cell with the stacked load (stacked-load.md) at commit 3bce1f3, before `allpin size` re-sized the cell, at trim code 2, in the run folders build/standin/risetime/CORNER and build/standin/swing/CORNER. The first-pass columns are the same runs on the build of commit b13edd0, before the load was stacked. The predicted shift is printed by `design/negative_sensor/candidates/shift_model.sh --built` from the same runs' stored levels.

| Corner | 200 ps readout (uA) | shift_2n_pct | shift_20n_pct | shift_pct | Predicted shift (%) | First-pass shift_pct | well_lag_v | lag_time_ns | x_min_v |
|---|---|---|---|---|---|---|---|---|---|
| tt | 42.77 | 0.33 | 0.40 | 0.40 | 1.4 | 7.07 | 0.654 | 0.12 | 0.989 |
| ss | 30.92 | 0.78 | 1.11 | 1.11 | 1.0 | 11.80 | 0.683 | 0.17 | 0.972 |
| ff | 57.53 | 0.16 | 0.60 | 0.60 | 1.5 | 4.95 | 0.600 | 0.07 | 0.990 |
| tt_cold | 40.57 | 0.91 | 2.41 | 2.41 | 1.5 | 18.16 | 0.876 | 0.16 | 0.880 |
| tt_hot | 43.87 | 0.13 | 1.19 | 1.19 | 0.9 | 3.39 | 0.457 | 0 | 1.173 |

The rise_time row is met at every corner it names. The model of stacked-load.md predicts the shift within 1.0 point at the five corners. The peak well lag is 0.46 to 0.88 V against the plan's 0.3 V, but it stays above 0.5 V for at most 0.17 ns.

| Corner | readout_swing_ua | readout_pulse_ua | floor_ua | level_pulse_v | ratio | First-pass ratio |
|---|---|---|---|---|---|---|
| tt | 1.75e-5 | 19.00 | 1.99e-5 | 1.328 | 9.2e-7 | 7.4e-6 |
| ss | 1.68e-5 | 11.92 | 1.94e-5 | 1.297 | 1.4e-6 | 10, undefined |
| ff | 1.86e-5 | 28.68 | 2.06e-5 | 1.367 | 6.5e-7 | 7.0e-7 |
| tt_cold | 1.73e-5 | 18.77 | 1.92e-5 | 1.401 | 9.2e-7 | 10, undefined |
| tt_hot | 2.91e-4 | 19.26 | 2.99e-4 | 1.221 | 1.5e-5 | 1.1e-5 |

The swings leave the readout at the leakage floor at every corner, and the 0.5 A readout lies nearly six orders of magnitude above it. In the first pass a 0.5 A pulse stored only 0.88 V at ss and tt_cold, below M3's threshold, and the bench printed its failing value there.

The same benches on the tool's sizing with the trim legs, at the nominal code 3 (`make standin` on the build of this change):

| Corner | 200 ps readout (uA) | shift_2n_pct | shift_20n_pct | shift_pct | well_lag_v | x_min_v | readout_pulse_ua | swing ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 83.60 | 0.17 | 1.66 | 1.66 | 0.661 | 0.890 | 40.19 | 7.3e-7 |
| ss | 61.52 | 0.53 | 1.16 | 1.16 | 0.683 | 0.886 | 28.92 | 9.8e-7 |
| ff | 111.46 | 0.07 | 1.41 | 1.41 | 0.612 | 0.871 | 57.05 | 5.4e-7 |
| tt_cold | 77.39 | 0.66 | 0.11 | 0.66 | 0.876 | 0.804 | 40.33 | 6.5e-7 |
| tt_hot | 88.10 | 0.07 | 1.86 | 1.86 | 0.453 | 1.045 | 41.30 | 5.1e-6 |

Before this change the same benches read at code 2, and shift_pct was 1.67, 1.16, 1.42, 0.66 and 1.87 % and the swing ratio at most 5.5e-6 (`.ci/run` on a clean clone of commit bb1a142). Both figures are ratios, so the code moves them little.

## Hand check of shift_pct

M3 converts the stored level to a current. In saturation a drop ΔV of the stored level moves the readout by about 2·ΔV/Vov. design/negative_sensor/hand/m3_vov.sp biases M3 and M4 at the stored levels of the first pass's tt stand-in run (1.77047 V at 200 ps and 1.73521 V at 20 ns) and reads M3's threshold from the model (run m3_vov_tt of run.sh). The check was made on the first pass, whose shift is large enough to separate the cases below.

| Figure | Value |
|---|---|
| ΔV, 200 ps against 20 ns | 35.3 mV |
| M3's threshold | 0.942 V |
| M3's overdrive at 200 ps | 0.829 V |
| 2·ΔV/Vov | 8.5 % |
| square law, 1 - ((Vov - ΔV)/Vov)² | 8.3 % |
| M3 and M4 alone at the two levels | 7.3 % |
| shift_pct of the stand-in at tt | 7.07 % |

The linear estimate lies 20 % above the simulated shift, and M3 with its mirror alone lies within 4 %. A factor of 2 in either direction would be 3.5 % or 14 %, and swapped edges would give the 2 ns shift of 0.13 %, so this check catches both.

## Corner crossings

`make crossings` runs the standby, droop and risetime benches once at the corners of signoff/crossings.toml, which CI does not run. The pulse benches void in signoff sim as they do in signoff run, and the stand-in measures them from build/signoff/crossings.sim.BENCH/spec into build/crossings/.

| Corner | Process | Temperature (C) | VDDIO (V) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | -40 | 3.3 | high |
| ff_hot_3v0 | ff | 125 | 3.0 | low |
| ff_rc_high | ff | 27 | 3.3 | high |
| ss_rc_low | ss | 27 | 3.3 | low |

The figures with the stacked load, at commit 3bce1f3 before `allpin size` re-sized the cell, at trim code 2:

| Corner | idd_ua, larger pad | droop_pct | shift_pct | 200 ps readout (uA) | level_200p_v | well_lag_v | x_min_v |
|---|---|---|---|---|---|---|---|
| tt (reference) | 7.3e-5 | 1.13 | 0.40 | 42.77 | 1.553 | 0.654 | 0.989 |
| ss_cold | 3.7e-5 | 0.93 | 7.45 | 26.09 | 1.526 | 0.879 | 0.860 |
| ff_hot_3v0 | 1.03e-2 | 1.46 | 1.24 | 52.73 | 1.519 | 0.458 | 0.886 |
| ff_rc_high | 6.9e-5 | 1.05 | 0.60 | 57.53 | 1.600 | 0.600 | 0.990 |
| ss_rc_low | 6.7e-5 | 1.22 | 1.11 | 30.92 | 1.512 | 0.683 | 0.972 |

Every row holds at every crossing. The first pass failed two of them, which is why the load was stacked (rise-time-candidates.md):

- At ss and -40 C a 5 A pulse stored only 1.06 V, M3 sat at its threshold and the 5 A readout fell to 0.043 uA (shift 230 %).
- At ff, 125 C and VDDIO 3.0 V node X fell to -0.28 V at 5 A, which forward biased D1's N-well into the substrate.

With the stacked load the crossing of ss and -40 C shifts the readout by 7.45 %, the largest shift measured anywhere, and X at 5 A stays at 0.89 V at ff, 125 C and 3.0 V.

ff_rc_high and ss_rc_low give the standby and risetime figures of ff and ss to six digits. The cell has no resistor or capacitor of the kit (M6 is a MOS capacitor), and the extracted wiring capacitance does not follow the corner's resistor and capacitor setting, so the crossing of passives against transistors does not reach this cell as drawn.

The same crossings on the tool's sizing with the trim legs, every bench at the nominal code 3 and the tlp bench read 1 us after each pulse (`make crossings` on the build of this change, build/crossings/BENCH/CORNER, standby from signoff sim):

| Corner | idd_ua, larger pad | droop_pct | shift_pct | 200 ps readout (uA) | well_lag_v | x_min_v | tlp code | cal_error_a (A) |
|---|---|---|---|---|---|---|---|---|
| tt (reference) | 1.1e-4 | 1.12 | 1.66 | 83.60 | 0.661 | 0.890 | 5 | 0.003 |
| ss_cold | 5.0e-5 | 0.91 | 4.68 | 52.79 | 0.878 | 0.795 | 7 | 0.230 |
| ff_hot_3v0 | 1.08e-2 | 1.41 | 1.87 | 106.59 | 0.450 | 0.739 | 1 | 0.020 |
| ff_rc_high | 1.1e-4 | 1.04 | 1.41 | 111.46 | 0.612 | 0.871 | 1 | 0.023 |
| ss_rc_low | 9.6e-5 | 1.20 | 1.16 | 61.52 | 0.683 | 0.886 | 7 | 0.042 |

Every row holds at every crossing. At ss and -40 C the search ends at code 7, the end of the trim range, and the 5 A readout there is 65.1 uA against N(5 A) = 94.3 uA, so the two-point gain carries the rest.

## tlp

benches/tlp.sp is the bench of the calibrated_error row, the stretch rows untrimmed_error and prediction_error, and the project's rows of the trim ladder (trim_step, trim_range and trim_reach). It has eleven stations, each a TLP line in Norton form on its own copy of the top cell with its own VDDIO, SENSE and trim sources, so each station holds its own code. Every station takes one pulse of 200 ps edges and 30 ns width from 100 ns, and the eleventh stays idle and gives the leakage floor. Every readout is taken 1 us after the end of its own pulse (1130.2 ns), at the code it is judged at, so the deck runs up to three passes, with `alterparam` and `reset` between them:

1. Every station at the nominal code, with 0.5 A to 5 A in 0.5 A steps. These readouts give raw_error_a and, at tt on the schematic, the nominal curve N (`allpin calibrate` runs this pass alone).
2. Stations 0 to 7 at 5 A, each at its own code 0 to 7. The deck picks the code whose readout is nearest N(5 A), the lower code on a tie, from the target that `allpin benches` wrote into it.
3. Every station at the chosen code, with 0.5 A to 5 A. This pass is left out when the chosen code is the nominal one, because pass 1 then holds the same readouts.

Each pass writes its own file (tlp_nominal.txt, tlp_search.txt, tlp_chosen.txt). `python3 -m allpin.tlp` reads them, the committed nominal curve N (design/negative_sensor/calibration.csv) and the sizing, repeats the code search, and fails when its choice differs from the deck's, since the deck's target is then stale. It prints:

| Figure | Meaning |
|---|---|
| code | the code whose 5 A readout is nearest N(5 A) |
| gain, offset_ua | a and b that map r(1 A) and r(5 A) at that code onto N(1 A) and N(5 A) |
| cal_error_a | largest \|N⁻¹(a·r + b) - I\| from 1 A to 5 A, with a·r + b clamped into N's range; 4 A where r(5 A) - r(1 A) lies within the floor |
| raw_error_a | the same at the nominal code with a = 1 and b = 0 |
| predict_dev_pct | largest deviation of the sizing tool's 1 A and 5 A readouts, scaled to the nominal code's ratio, from the readouts at that code; 1000 where a readout is not positive |
| readout_0p5a_ua to readout_5p0a_ua | readouts at the searched code |
| code0_5a_ua to code7_5a_ua | the 5 A readout of pass 2 at each code |
| trim_step_pct, trim_range_pct | the drawn step, code 1 over code 0, and range, code 7 over code 0, at 5 A |
| trim_step_error, trim_range_error | how far the drawn step and range lie from the trim's picks (unit_leg / base_ratio and seven of it, sizing.json), in picked steps |
| trim_left_pct | the searched code's 5 A readout against N(5 A) |
| trim_half_step_pct | half a picked step at the corner's gain: g · unit_leg / (2 · (base_ratio + n · unit_leg)), with g the nominal code n's 5 A readout over N(5 A) |
| trim_reach | \|trim_left_pct\| over trim_half_step_pct; at most 1 wherever the ladder reaches N(5 A) |

On those earlier builds the tlp runs voided in signoff as the other pulse benches did, so calibrated_error was a 'tool:' row, and `make standin` measured it and printed the two stretch rows beside it without gating on them.

The earlier bench held one pass and stepped the shared trim pins through codes 0 to 7 after the pulses, reading code k at 390 + 100·k ns, 260 to 960 ns after its pulse. The table compares it with the present bench, both from `make standin` after `make signoff` on the extracted top cell (run folders build/standin/tlp/CORNER). The earlier figures are from `.ci/run` on a clean clone of commit bb1a142, the present ones from the build of this change, with N simulated again at 1 us.

| Corner | code, earlier | code | cal_error_a, earlier (A) | cal_error_a (A) | raw_error_a, earlier (A) | raw_error_a (A) | predict_dev_pct |
|---|---|---|---|---|---|---|---|
| tt | 5 | 5 | 0.0034 | 0.0035 | 1.73 | 1.80 | 24.7 |
| ss | 7 | 7 | 0.0417 | 0.0417 | 3.84 | 3.87 | 46.5 |
| ff | 0 | 1 | 0.0226 | 0.0229 | 2.35 | 2.25 | 9.3 |
| tt_cold | 7 | 7 | 0.0386 | 0.0382 | 2.51 | 2.57 | 133.3 |
| tt_hot | 4 | 4 | 0.0083 | 0.0081 | 1.04 | 1.12 | 2.9 |

The calibrated error is at most 0.042 A, against the 0.5 A of the row and of Paper III across corners. Reading 1 us after the pulse lowers N by 0.19 to 0.33 % (design/negative_sensor/calibration.csv before and after) and moves the raw error by up to 0.1 A, and at ff the readout nearest N(5 A) is now at code 1. The untrimmed error (at most 3.87 A) and the prediction error (at most 133 %) miss their stretch rows. N is simulated on the schematic's simulation netlist, which has no wiring, so the extracted cell reads below it at tt and the search picks code 5 there, not the nominal code 3. Every corner therefore runs all three passes, and one tlp run takes 35.6 s against 12.6 s for the earlier bench (tt, one thread, both runs side by side on this machine).

The shrunk_m1 fault (M1 at 1.4 um) reads -3.2 to 10.7 nA at 1 A and 5 A, 1 us after the pulse. At tt, ss and ff r(5 A) - r(1 A) lies within the leakage floor of about 37 pA, so the calibration is undefined and cal_error_a is 4 A, and it is 0.18 A at tt_cold and 1.24 A at tt_hot (build/standin/faults/shrunk_m1/tlp/CORNER). The earlier bench gave 0.11, 1.20, 1.00, 0.21 and 0.28 A at tt, ss, ff, tt_cold and tt_hot.

## With the fingered pad diodes

Diode B and diode A are now drawn as 45 fingers of 1 um by 45 um (layout.md). The schematic carries their whole perimeter, 4140 um against 180 um for the earlier square, and the sizing moved with the diode's lower drop (M1 60 um, R0 = 5.80, a step of 8.92 %). The extracted cell holds 90 diodes, and the stand-in sets rs_int = 0 on each. The figures below are from `make standin` after `signoff run` on that build (build/standin/BENCH/CORNER) and from `make crossings` on the same build (build/crossings/BENCH/CORNER):

| Corner | tlp code | cal_error_a (A) | raw_error_a (A) | shift_pct | droop_pct | swing ratio | well_lag_v | x_min_v |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.006 | 1.74 | 1.79 | | 7.6e-7 | 0.663 | 0.909 |
| ss | 7 | 0.055 | 3.83 | 1.09 | | 9.9e-7 | 0.686 | 0.907 |
| ff | 1 | 0.023 | 2.26 | 1.53 | | 5.6e-7 | 0.616 | 0.887 |
| tt_cold | 5 | 0.050 | 1.63 | 0.58 | | 6.0e-7 | 0.877 | 0.800 |
| tt_hot | 7 | 0.005 | 3.88 | 1.69 | | 1.0e-5 | 0.433 | 1.230 |
| ff_hot | | | | | 1.69 | | | |
| ss_cold (crossing) | 7 | 0.325 | | 3.75 | 0.89 | | 0.878 | 0.774 |
| ff_hot_3v0 (crossing) | 6 | 0.008 | | 1.89 | 1.70 | | 0.427 | 0.943 |

Every row holds at every corner and crossing. The calibrated error at ss and -40 C rose from 0.230 A to 0.325 A, the nearest any corner comes to the 0.5 A limit. The shrunk_m1 fault (M1 at 1.5 um) gives cal_error_a = 4 A at all five corners, where r(5 A) - r(1 A) lies within the leakage floor.
