# Readout study: the signal of the negative sensor

We propose to put a wide VSS-gated NMOS MC in M1's drain path and to widen the stacked load: MC (nfet_g5v0d10v5, W/L 160/1 um as four devices of 40/1 um) in the isolated P-well with drain X, gate VSS, source T and body PW, R_D's five high_po segments shortened from 8.21 um to 1.6 um between T and M1's drain, and each stack half at eight fingers of 4/0.5 um instead of four. This is the candidate cascode_wide_stack8 below. MC's source sits about one threshold below VSS, so M1's current is about (V_B - V_GS,MC - V_DS1) / R_D and VDDIO leaves it: a 1 A and a 5 A pulse read within 0.10 A at VDDIO 3.0 and 3.6 V through the 3.3 V calibration, where the built cell reads 0.50 to 3.80 A. The readout's pedestal falls from 80 % to 5 % of the 5 A readout at tt, the mismatch spread of the untrimmed 1 A estimate falls from 1.75 A to 0.21 A (mean + 3-sigma), and every binding row holds at the five corners, the band's ends and the crossings, with X above VSS at R_D's least against diode B's largest drop. The candidate misses the untrimmed_error row (1.16 A at tt_hot), the plan's signal, slope and pedestal targets at some corners, and the width target by far. Nothing is drawn here, and the build follows in its own issue.

```
 VDDIO ──┬── M2A (8 x 4/0.5) ── K ── M2B (8 x 4/0.5) ── X ──◄D1── C ── M6, M7, gate of M3
                                                        │
                                                       MC  160/1, gate VSS, body PW
                                                        │ T
                                                       R_D  5 x 1.6 um high_po
                                                        │ D
                                                       M1  gate VSS, source PAD, body PW
```

## How the candidates were run

Every candidate is an edit of the project's extraction of the built top cell (build/extracted/negative_sensor.spice of main 0fb6ffa), written by `design/negative_sensor/architecture/netlists.py` (the READOUT list), so the pad diodes, the wiring and every device the edit leaves alone are those that signoff signs off. `readout.py` runs one folder a run under build/readout/CANDIDATE/BAND/, one ngspice thread a run, with signoff's options (reltol 3e-3 and gear). A run that voids at a pad diode's edge with those options is run again with reltol 2e-3, then 1e-3, and the tables name it. `stress.py` runs the build's gate-stress cases into build/readout-stress/, and `readout_table.py` prints every table below from the run folders. `make readout-study` runs the whole chain. The tables of this note come from its runs on main 0fb6ffa's build, with the candidates as listed below, and are kept in readout-study-tables.md, which the last step writes.

The signal deck holds one sensor a station, each on its own TLP line in Norton form and read 1 us after its own falling edge at code 3:

| Stations | Stimulus |
|---|---|
| s0p5 to s5 | 30 ns pulses of 0.5 A to 5 A in 0.5 A steps, 200 ps edges |
| w10_1, w10_3, w10_5, w100_1, w100_5 | 10 ns and 100 ns pulses of 1 A, 3 A and 5 A |
| v30_1, v30_5, v36_1, v36_5 | 30 ns pulses of 1 A and 5 A with VDDIO and RESET_N at 3.0 V and 3.6 V |
| hmm | an HMM-like event: 5 A within 0.7 ns, down to 1.5 A at 2 ns, 1.5 A to 30 ns, then a 0.2 ns fall |
| second_1 | a 1 A pulse 1.1 us after a reset that follows a first 5 A event |
| idle | no pulse |

Each station prints its readout, the stored level (VDDIO - V_C) at the readout and X's least voltage. The deck runs at four points of the series resistance R_s of the pad diodes:

- nominal, low and top: the band of rs.json with the temperature terms of the contacts and the well (doc/pad-diode-band.md), as the first study ran it
- signoff: the extraction's own R_s expressions, which signoff evaluates at each corner's resistor setting but without temperature terms

The signal, supply, width and untrimmed figures are given at the signoff point, because the untrimmed_error and mismatch_spread rows are judged there. The binding rows are given at the band's three points. N is each candidate's own curve at tt and code 3 at the same point of R_s, and every corner is mapped onto it at 1 A and 5 A (allpin.tlp's two_point and inverse, through `allpin.signal`). The estimates at 3.0 V and 3.6 V use the corner's own 3.3 V calibration. A reading outside N is clamped into it, so the change of each supply station's readout over the corner's local slope is given too. The untrimmed figures take a = 1 and b = 0 at code 3, as raw_error_a does.

The other benches are the project's own (benches/risetime.sp, swing.sp, droop.sp and standby.sp), run at the points of the first study:

| Bench | Points | Points of R_s |
|---|---|---|
| signal | tt, ss, ff, tt_cold, tt_hot | nominal, low, top, signoff |
| signal | the crossings ss_cold, ss_cold_3v0, ff_hot_3v0, ff_rc_high, ss_rc_low, ss_cold_rc_low, ss_cold_3v0_rc_low, ff_hot_rc_high | nominal |
| risetime | the five corners, and ff_hot_3v0, ff_rc_high, ss_rc_low, ff_hot_rc_high | nominal, low, top at the corners, nominal at the crossings |
| swing | the five corners | nominal, low, top |
| droop | ff_hot, ff_hot_3v0 | nominal, low, top |
| standby | ff_hot, ff_hot_3v0, tt | nominal |
| tail | tt, tt_hot: 100 ns pulses of 1 A and 5 A with a zero-volt source in series with D1 | nominal |

The mismatch figure reruns signoff's own 30 samples of the mismatch bench (build/signoff/negative_sensor.sim.mismatch, seeds 1 to 30, tt_mm) with the candidate's edit of signoff's netlist and the same deck, and maps each 1 A readout through the candidate's own N at the signoff point. Run on the built cell, this reproduces signoff's 30 readouts exactly. A device added by an edit draws its own numbers, so each candidate is its own draw of the same seeds.

`stress.py` runs the build's gate-stress cases on each candidate: negative 5 A events with RESET_N high and held low over the reset, and a positive 5 A event, at tt, ss, ff, tt_cold, tt_hot, ff_hot and ss_cold, at VDDIO 3.0, 3.3 and 3.6 V, at the nominal R_s and the band's top, and the standby case at ff_hot. MC joins the devices whose gate-source and gate-drain voltages it holds to 5.0 V.

Each candidate was screened before its full run by shift_pct at tt_hot and by the supply screen, the stored level's change from VDDIO 3.0 V to 3.6 V at tt, scaled to 0.3 V and read as current through the candidate's signal (held to 0.25 A). The screen's stations are those of the signal deck. By hand, the built cell's I_M1 is (V_X + V_B - V_DS1) / R_D with V_X hanging from VDDIO, so d(level)/dVDDIO is about the stack's incremental resistance over R_D plus that resistance, 5 kohm over 50.7 kohm, 99 mV/V, which reads 0.3 V as 30 mV over 16 mV/A, about 1.9 A. With MC's gate at VSS, I_M1 is (V_B - V_GS,MC - V_DS1) / R_D, and VDDIO reaches it only through MC's drain conductance, so the hand screen is near zero.

## Candidates

| Candidate | Change against the built cell |
|---|---|
| built | none (R_D of five 8.21 um segments, 45.7 kohm at tt) |
| probe | MC 40/1 between X and R_D, R_D's segments at 1.6 um (the sixth review's probe) |
| cascode_2u | probe with R_D's segments at 2.0 um, for X's headroom |
| cascode_stack3 | probe with each stack half at three fingers and R_D at 2.4 um, for more signal (direction 3 of the plan) |
| cascode_junction | probe with D1 as a 2 by 2 um pd2nw junction (rs_int 0), for the width |
| cascode_wide | MC at 160/1 (four 40/1 devices), R_D at 1.6 um, for the untrimmed error over temperature |
| cascode_wide_2u | cascode_wide with R_D at 2.0 um |
| cascode_wide_stack8 | cascode_wide with each stack half at eight fingers, for X's headroom (review finding E1) |

Before these, `readout.py --points` screened the edits of the EXPLORE list of `netlists.py` at five points. Three results steered the list. A stack of two fingers a half raised the signal to 105 to 127 mV/A but put X at -0.43 V at ss, 3.0 V and the band's top. MC at L = 0.5 um raised the pedestal to 21 uA at 0.5 A and the untrimmed error to 1.10 A. Widening MC at L = 1 um lowered the untrimmed error at 125 C (1.16, 1.02, 0.99 and 0.87 A for W of 40, 120, 160 and 240 um), and 240 um would not fit the area row. These screening runs were not kept and are not in the tables.

The core area of every edit is an estimate, the built core (signoff's 2592.2 um²) plus MC in a row of its own across the core, 54.19 by 6.3 um with its guard ring as M1's row has. That gives at most about 2934 um². MC 160/1 as forty 4 um fingers at M1's pitch is 53 um long, so it just fits the core's width. The estimate leaves out the deep N-well and rings that MC's row adds to the isolated P-well (E9). The eight-finger stack adds 10.9 um to the PMOS row, which stays inside the core's width.

## The present cell against the review

The built cell's row reproduces the sixth review's figures (signoff's R_s, code 3, the corner's own calibration):

| Figure | Review (A) | This study (A) |
|---|---|---|
| 1 A at VDDIO 3.0 V | 0.50 | 0.50 at every corner |
| 1 A at 3.6 V | 2.4 to 3.8 | 2.44 to 3.80 |
| 5 A at 3.0 V | 1.9 to 3.3 | 1.90 to 3.26 |
| 10 ns, 5 A and 100 ns, 1 A | 0.50 and 5.0 | 0.50 and 5.00 |
| HMM-like event | 1.5 to 1.6 | 1.50 to 1.62 |
| untrimmed 1 A over the corners | 0.50 to 4.68 | 0.50 to 4.68 |
| raw_error_a at tt_cold | 3.68 | 3.68 |
| mismatch 3-sigma at 1 A | 1.74 | 1.77 |

The largest distance is 0.040 A, within the 0.05 A asked of the study. The 30 mismatch readouts of the built cell equal signoff's own to the last printed digit. The readouts at tt are 63.3, 66.7 and 79.0 uA at 0.5, 1 and 5 A, as the review gives them.

## Results

The table holds the headline figures, worst over the five corners unless named. readout-study-tables.md holds every figure of every candidate at every point. Signal, supply, width, untrimmed and mismatch figures are at signoff's R_s, and the binding rows at the band's three points.

| Figure | Limit or target | built | probe | cascode_2u | cascode_stack3 | cascode_junction | cascode_wide | cascode_wide_2u | cascode_wide_stack8 |
|---|---|---|---|---|---|---|---|---|---|
| screen: shift_pct at tt_hot (%) | 10 | 1.16 | 5.79 | 5.72 | 5.64 | 3.91 | 4.62 | 4.55 | 4.61 |
| screen: supply (A per 0.3 V) | 0.25 | 1.94 | 0.007 | 0.007 | 0.007 | 0.007 | 0.019 | 0.020 | 0.020 |
| calibrated_error, corners at low, nominal, top (A) | 0.5 | 0.155 | 0.308 | 0.328 | 0.357 | 0.265 | 0.343 | 0.346 | 0.296 |
| calibrated_error, crossings (A) | 0.5 | 0.434 | 0.243 | 0.214 | 0.172 | 0.395 | 0.125 | 0.120 | 0.155 |
| rise_time (%) | 10 | 4.92 | 7.97 | 8.05 | 7.79 | 4.73 | 7.33 | 7.38 | 7.90 |
| droop (%) | 10 | 0.78 | 1.44 | 1.51 | 1.50 | 1.68 | 1.42 | 1.51 | 1.66 |
| normal_swing | 1.0 | 0.0000 | 0.0001 | 0.0001 | 0.0035 | 0.0001 | 0.0001 | 0.0001 | 0.0001 |
| standby (uA) | 2 | 0.202 | 0.201 | 0.201 | 0.201 | 0.201 | 0.203 | 0.203 | 0.203 |
| X's least, stress cases (V) | above 0 (0.2 sizing margin) | 0.129 | -0.209 | -0.132 | -0.227 | -0.209 | -0.232 | -0.152 | 0.107 |
| gate stress, negative events (V) | 5.0 | 4.67 | 4.59 | 4.59 | 4.59 | 4.59 | 4.52 | 4.52 | 4.52 |
| P-well lag, 200 ps edge (V) | 0.3 (plan) | 0.727 | 0.790 | 0.790 | 0.790 | 0.790 | 0.888 | 0.888 | 0.889 |
| r(0.5, 1, 5 A) at tt (uA) | | 63.3, 66.7, 79.0 | 4.9, 17.3, 63.2 | 3.0, 14.3, 57.6 | 2.3, 14.3, 63.5 | 6.8, 22.6, 69.3 | 4.8, 16.1, 66.0 | 2.8, 12.0, 59.5 | 2.1, 9.1, 42.6 |
| signal at tt_hot (mV/A) | 165 | 19.1 | 88.6 | 86.8 | 94.6 | 95.3 | 89.0 | 88.7 | 72.2 |
| slope, least (uA/A) | 10 | 2.42 | 8.97 | 8.45 | 9.58 | 8.60 | 9.68 | 9.29 | 6.47 |
| r(0.5 A) / r(5 A), greatest | 0.10 | 0.847 | 0.165 | 0.135 | 0.111 | 0.170 | 0.153 | 0.114 | 0.119 |
| supply error, 1 A and 5 A at 3.0 and 3.6 V (A) | 0.25 | 3.10 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 | 0.10 |
| 10 ns, 5 A, estimate (A) | 4.5 to 5.5 | 0.50 | 1.52 to 2.83 | 1.35 to 2.65 | 1.24 to 2.54 | 2.67 to 3.54 | 0.85 to 2.32 | 0.69 to 2.06 | 0.78 to 2.16 |
| 100 ns, 1 A, estimate (A) | 0.9 to 1.1 | 5.00 | 1.96 to 2.41 | 2.03 to 2.55 | 2.10 to 2.61 | 1.63 to 2.02 | 2.25 to 2.83 | 2.39 to 3.06 | 2.31 to 3.04 |
| HMM-like event, estimate (A) | | 1.50 to 1.62 | 1.53 to 1.64 | 1.52 to 1.65 | 1.53 to 1.65 | 1.50 to 1.66 | 1.54 to 1.60 | 1.55 to 1.59 | 1.50 to 1.61 |
| untrimmed_error, raw_error_a (A) | 1.0 | 3.68 | 1.16 | 1.17 | 1.08 | 1.80 | 0.99 | 0.98 | 1.16 |
| untrimmed_error, N extended past its ends (A) | 1.0 | 4.56 | 1.37 | 1.41 | 1.28 | 1.99 | 1.18 | 1.18 | 1.52 |
| mismatch_spread, mean + 3-sigma (A) | 0.3 | 1.748 | 0.215 | 0.203 | 0.164 | 0.247 | 0.200 | 0.186 | 0.205 |
| core area (um²) | 3000 | 2592.2 | 2934 at most | 2934 at most | 2934 at most | 2934 at most | 2934 at most | 2934 at most | 2934 at most |

- No run voided. Three runs of the built cell (ss at the band's low end and ss_rc_low) finished only with reltol 2e-3, as in the build.
- A positive 5 A event puts 6.38 V on MB1's gate at 3.6 V and the band's top in every candidate, as in the built cell. MC's own gate sees at most 3.44 V (cascode_wide_stack8).
- A 1 A pulse 1.1 us after a reset that follows a 5 A event reads 1.13 to 1.30 A with the wide MC, against 1.06 to 1.07 A for the built cell, because T, D and PW are still below VSS (E10).

## What moves the level after X has settled

The tail bench reads D1's current through a zero-volt source, the level and X along a 100 ns plateau. In every candidate at 5 A, X settles within 10 ns (probe at tt: 1.062 V at 10 ns, 1.041 V at 100 ns), while the level still rises 260 mV (1.406 V to 1.667 V). D1 carries C's whole discharge, and its current falls from 3.4 uA at 10 ns to 0.095 uA at 100 ns. From D1's drop and current, its effective emission coefficient is 3.3 from 10 to 30 ns and 1.8 from 30 to 100 ns at 27 C, and 1.8 and 1.6 at 125 C. The built cell shows the same (3.0 and 1.8), so the level's tail is the diode-connected PMOS D1 itself, whose body at X moves its threshold as C approaches X. At 1 A a second effect comes first. X itself takes 20 to 30 ns to fall, because M1's current of about 15 uA charges X and C (probe: 1.945 V at 10 ns and 1.321 V at 30 ns). The wide MC adds its drain junction to X and slows that further (cascode_wide: 2.315 V at 10 ns).

A pd2nw junction as D1 (cascode_junction) holds the coefficient at 1.36 over the whole plateau and moves the 10 ns, 5 A reading from 1.52 to 2.83 A up to 2.67 to 3.54 A, but its drop follows temperature unlike the stack's thresholds, and its untrimmed error rises to 1.80 A. Even with n of 1.36 and no slew, the tail from 30 to 100 ns is about 42 mV at 27 C, which at about 80 mV/A reads as 0.5 A on a 1 A pulse, five times the target. The width target therefore needs a signal of about 400 mV/A at 1 A or a storage with gain, and is out of reach in the specification's topology at the signal any candidate reached.

## The stretch rows and their attempts

untrimmed_error (raw_error_a at most 1.0 A, nominal code, N at tt, signoff's R_s):

| Attempt | Figure (A) | X's least at the criterion (V) |
|---|---|---|
| built cell | 3.68 (tt_cold) | 0.129 |
| 1, probe (MC 40/1, R_D 5 x 1.6 um) | 1.16 (tt_hot) | -0.209 |
| 2, cascode_stack3 (MC 40/1, R_D 5 x 2.4 um, stack of three fingers) | 1.08 (tt_hot) | -0.227 |
| 3, cascode_wide (MC 160/1, R_D 5 x 1.6 um) | 0.99 (tt_cold), 1.18 through N extended | -0.232 |
| chosen, cascode_wide_stack8 | 1.16 (tt_hot), 1.52 through N extended | 0.107 |

cascode_2u gave 1.17 A, cascode_junction 1.80 A and cascode_wide_2u 0.98 A (1.18 A extended, X at -0.152 V). The attempts that come near the row do so only through N's clamp at 5 A (E4) and with X below VSS. The error follows the readout's drift over temperature against its slope. M1's current falls at 125 C as diode B's junction drop falls, a wider MC follows that drop more closely in weak inversion, and a narrower stack raises the slope, but both cost X's headroom at R_D's least, and the headroom-safe sizing gives 1.16 A. The row therefore stays out of reach for this topology at a core within 3000 um².

mismatch_spread (mean + 3-sigma of the untrimmed 1 A estimate over signoff's 30 samples at most 0.3 A):

| Attempt | mean + 3-sigma (A) | 3-sigma (A) | readout sigma (uA) |
|---|---|---|---|
| built cell | 1.748 | 1.768 | 3.00 |
| 1, probe | 0.215 | 0.230 | 1.58 |
| 2, cascode_stack3 | 0.164 | 0.173 | 1.27 |
| 3, cascode_wide | 0.200 | 0.218 | 1.52 |
| chosen, cascode_wide_stack8 | 0.205 | 0.213 | 0.97 |

Every cascode meets the row in the study, because the slope at 1 A rises about fourfold and the output mirror's share falls with the readout. The row stays in signoff/pending until the chosen cell is drawn and signoff's own mismatch run holds it.

## The plan's targets

| Target | cascode_wide_stack8 |
|---|---|
| shift_pct at tt_hot first | 4.61 %, met |
| stored-level signal, 165 mV/A at tt_hot | 72.2 mV/A, missed |
| slope, 10 uA/A from 1 A to 5 A | 6.47 to 10.51 uA/A, met at tt_cold only |
| 0.5 A under 10 % of 5 A | 2.0 to 11.9 %, missed at ff |
| supply, 0.25 A at 3.0 and 3.6 V | 0.10 A, met |
| width, 10 % | 10 ns, 5 A reads 0.78 to 2.16 A, missed |
| untrimmed_error, 1 A | 1.16 A, missed |
| mismatch_spread, 0.3 A | 0.205 A, met |

## The choice

cascode_wide_stack8 is the only attempt that keeps X above VSS at the plan's criterion (ss, -40 C, R_D at the low setting, VDDIO 3.0 V, diode B at ss's band top), and it holds every binding row at the five corners, the band's ends and the crossings, with the gates of the negative events within 5.0 V. Against the built cell it gains the supply target, the pedestal at four corners and mismatch_spread, and it gives a readout that grows roughly with the peak current, which the next release's quantizer needs. It loses signal against the narrower stacks, and its X margin is 0.107 V against the built cell's 0.129 V, both short of the sizing's 0.2 V. The build must still take up the P-well lag (0.889 V, against 0.727 V for the built cell, E2), MC's place in the well and the area (E9), and the read after a second event (E10).

The change went to a fresh design review with cascode_wide (MC 160/1, R_D 5 x 1.6 um, the present stack), which raised E1 to E11 (design_review.rst). E1 showed X at -0.236 V at the crossed criterion, which the study's stress cases had not run. They now do, and the choice takes the review's fix of a wider stack.

## What was not run

- The choice is an edit of the extraction. Nothing was drawn, so area, MC's junctions as drawn and the well are estimates or the one-line device of the edit (MC as four 40 um lines, with their junctions as one 40 um finger each).
- The crossings ran the calibrated error at the nominal R_s only, and the risetime bench did not run at -40 C on ss at the crossings, as in the first study.
- idle.py (a 1 A event long after the reset) was not run on the candidates.
- The screening runs of the EXPLORE list were not kept.
