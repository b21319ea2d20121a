# Rise-time and normal-swing benches

Two binding rows are pulse runs: the 5 A readout may move by at most 10 % as the rise time goes from 200 ps to 2 ns and 20 ns, and pad swings of 0 to 3.3 V with 1 ns edges may give no readout above the 0.5 A level. Both benches instantiate the top cell `negative_sensor` several times in one deck, each copy with its own supplies, and hold the trim at code 2 (TRIM1 high). Each deck writes its waveforms with `wrdata`, and a measure in the `allpin` package prints the figures as signoff's `post` step.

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

## Sign-off runs and the stand-in

Both benches void in signoff's own runs at every corner ("Timestep too small" at about 100 ns), the pad-diode model fault of R14 in doc/design_review.rst. The risetime copies void at their 5 A edges. The swing bench voids at the edge of its 0.5 A pulse, because the same run with the 0.5 A source set to zero completes at tt. Both rows are therefore 'tool:' rows of signoff/pending, and `make standin` reruns signoff's run folders with rs_int = 0 on the pad diodes.

## Results

All figures below are from `make standin` after `make signoff` on the extracted top cell, in the run folders build/standin/risetime/CORNER and build/standin/swing/CORNER. The first-pass hand shift is that of core_tran.sp and core_rise20 (first-pass-sizing.md), on a flat schematic-level deck without extraction.

| Corner | 200 ps readout (uA) | shift_2n_pct | shift_20n_pct | shift_pct | First-pass hand shift (%) | well_lag_v | lag_time_ns | x_min_v |
|---|---|---|---|---|---|---|---|---|
| tt | 71.75 | 0.13 | 7.07 | 7.07 | 8.5 | 0.655 | 0.12 | 0.693 |
| ss | 23.41 | 0.96 | 11.80 | 11.80 | 13.4 | 0.684 | 0.16 | 0.986 |
| ff | 150.19 | 0.00 | 4.95 | 4.95 | 5.5 | 0.601 | 0.07 | 0.347 |
| tt_cold | 14.33 | 1.49 | 18.16 | 18.16 | 18.2 | 0.876 | 0.16 | 1.060 |
| tt_hot | 142.14 | 0.00 | 3.39 | 3.39 | 4.2 | 0.458 | 0 | 0.296 |

The rise_time row is met at tt, ff and tt_hot and missed at ss and tt_cold, as case 2 of the second review predicted. The 2 ns rise moves the readout by at most 1.5 %, so the 20 ns rise sets the figure at every corner. The peak well lag is 0.46 to 0.88 V against the plan's 0.3 V, but it stays above 0.5 V for at most 0.16 ns. The extracted readouts lie below the first-pass hand readouts (71.75 against 99.5 uA at tt), and the cause was not investigated.

| Corner | readout_swing_ua | readout_pulse_ua | floor_ua | level_pulse_v | ratio |
|---|---|---|---|---|---|
| tt | 1.70e-5 | 2.287 | 1.99e-5 | 1.064 | 7.4e-6 |
| ss | 1.63e-5 | -1.35e-3 | 1.94e-5 | 0.881 | 10, undefined |
| ff | 1.83e-5 | 25.98 | 2.07e-5 | 1.342 | 7.0e-7 |
| tt_cold | 1.67e-5 | -1.18e-4 | 1.92e-5 | 0.889 | 10, undefined |
| tt_hot | 2.95e-4 | 27.49 | 3.04e-4 | 1.323 | 1.1e-5 |

The swings leave the readout at the leakage floor at every corner. At ss and tt_cold a 0.5 A pulse stores 0.88 V, below M3's threshold (0.99 V at ss and 1.08 V at tt_cold in core_tran.sp), so the 0.5 A level cannot be read there and the row is missed at those two corners. The small negative 0.5 A readouts at ss and tt_cold were not investigated.

## Hand check of shift_pct

M3 converts the stored level to a current. In saturation a drop ΔV of the stored level moves the readout by about 2·ΔV/Vov. design/negative_sensor/hand/m3_vov.sp biases M3 and M4 at the stored levels of the tt stand-in run (1.77047 V at 200 ps and 1.73521 V at 20 ns) and reads M3's threshold from the model (run m3_vov_tt of run.sh).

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

| Corner | idd_ua, larger pad | droop_pct | shift_pct | 200 ps readout (uA) | level_200p_v | well_lag_v | x_min_v |
|---|---|---|---|---|---|---|---|
| tt (reference) | 7.1e-5 | 0.83 | 7.07 | 71.75 | 1.770 | 0.655 | 0.693 |
| ss_cold | 3.6e-5 | 1.82 | 229.8 | 0.043 | 1.059 | 0.879 | 1.256 |
| ff_hot_3v0 | 1.02e-2 | 0.57 | 2.54 | 202.5 | 2.577 | 0.459 | -0.282 |
| ff_rc_high | 6.8e-5 | 0.57 | 4.95 | 150.19 | 2.151 | 0.601 | 0.347 |
| ss_rc_low | 6.5e-5 | 1.76 | 11.80 | 23.41 | 1.435 | 0.684 | 0.986 |

Standby and droop hold at every crossing. Two crossings show faults of the present sizing.

- At ss and -40 C the sensor stops working. A 5 A pulse stores only 1.06 V, which leaves M3 at its threshold, and the 5 A readout falls to 0.043 uA. The shift figure of 230 % is the ratio of two leakage-level readouts. This is case 2 of the second review at its worst crossing, and the mend is the architecture change for the rise-time row. The case is listed under the rise_time row of signoff/pending.
- At ff, 125 C and VDDIO 3.0 V node X falls to -0.28 V at 5 A, which forward biases D1's N-well into the substrate. The plan requires X above VSS at 5 A. The case is listed under the sizing row of signoff/pending.

ff_rc_high and ss_rc_low give the standby and risetime figures of ff and ss to six digits. The cell has no resistor or capacitor of the kit (M6 is a MOS capacitor), and the extracted wiring capacitance does not follow the corner's resistor and capacitor setting, so the crossing of passives against transistors does not reach this cell as drawn.
