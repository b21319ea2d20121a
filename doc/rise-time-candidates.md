# Rise-time candidates

The first pass moved the 5 A readout by 11.8 % at ss and 18.2 % at tt_cold between a 200 ps and a 20 ns rise, against the 10 % of the rise_time row (benches.md). We measured changes to the circuit with the project's own benches and chose the stacked load of stacked-load.md.

## How the candidates were run

Every candidate is an edit of the extracted first-pass top cell, so each carries the first pass's wiring capacitance. `design/negative_sensor/candidates/netlists.py` takes the netlist of signoff's tt standby run, applies the candidate's edits and writes it under build/candidates/. `run.sh` in the same folder then runs, for each candidate, one ngspice run a folder:

- benches/risetime.sp at tt, ss, ff, tt_cold and tt_hot, at the crossing of ss and -40 C, and at ff, 125 C and VDDIO 3.0 V
- the same deck at 1, 2, 3 and 4 A, for the 1 A readout and the calibration estimate
- benches/swing.sp at the five corners, benches/droop.sp and benches/standby.sp at ff_hot
- rs_tolerance.sp at ff, a DC sweep of a resistor between diode B's junction and PAD at 5 A, which gives the largest resistance that keeps X above VSS

The pad diodes carry rs_int = 0 (R14 in design_review.rst) and the trim is at code 2. The largest series resistance was checked once against the small-signal estimate of stacked-load.md (step 7 of its sizing equations): for the chosen stack at ff, rs_check.sp gives X = 0.989 V at 5 A, gm1 = 0.78 mS and gm2 = 0.49 mS, so the estimate is 62 mohm against 57 mohm from a DC sweep in the same deck, and 57 mohm from rs_tolerance.sp on the extracted candidate. The figures below were printed by `table.py build/candidates $(python3 netlists.py --list)` after `run.sh`, on the build of commit b13edd0, whose extracted netlist is the first pass. The calibration estimate maps r(1 A) and r(5 A) of each corner onto the tt curve with a gain and an offset and reads 2, 3 and 4 A back through that curve, which is what the tlp bench will do without its trim search. It is an estimate from five points a curve and no mismatch.

## Candidates

| Candidate | Change |
|---|---|
| first_pass | none |
| m3_degenerated | M3 at 8/1 um with a 40 kohm source resistor (20 squares of xhigh_po, 0.35 um wide), so the readout is nearer linear in the stored level |
| m2_w0p6, m2_w0p9 | M2 at 0.6/1 and 0.9/1 um, two codes of switched M2 segments beside the first pass's 1.2/1 um |
| stack_wN | M2 replaced by two diode-connected PMOS of N/0.5 um in series, each in its own well at its source |
| stack_w16_nf4 | stack_w16 with each device drawn as 4 fingers of 4 um, as the layout draws it |
| stack_wN_m1wM | a stack together with M1 at M/1 um (fingers of 4 um removed or kept) |

## Figures

| Candidate | shift_pct tt, ss, ff, tt_cold, tt_hot | ss and -40 C | droop_pct ff_hot | standby ff_hot (nA) | swing.ratio | least 1 A readout (uA) | Rs max (mohm) | X at 5 A, ff (V) | X at 5 A, ff, 125 C, 3.0 V (V) | calibrated error estimate (A) |
|---|---|---|---|---|---|---|---|---|---|---|
| first_pass | 7.1, 11.8, 4.9, 18.2, 3.4 | 156.4 | 0.56 | 10.2 | 10 | none | 5.4 | 0.35 | -0.28 | 4 |
| m3_degenerated | 4.9, 8.5, 3.4, 13.5, 2.4 | 168.0 | 0.56 | 10.3 | 10 | none | 5.4 | 0.35 | -0.28 | 4 |
| m2_w0p6 | 3.7, 5.4, 2.8, 7.8, 1.8 | 11.6 | 0.44 | 10.2 | 3.1e-05 | 6.9 | 0 | -0.49 | -0.74 | 0.32 |
| m2_w0p9 | 5.4, 7.8, 4.1, 12.0, 3.0 | 45.0 | 0.50 | 10.2 | 10 | 0.5 | 0 | 0.02 | -0.59 | 0.51 |
| stack_w4 | 2.3, 1.1, 2.4, 0.9, 2.0 | 2.2 | 1.06 | 10.3 | 5.5e-06 | 41.3 | 8.8 | 0.32 | 0.05 | 0.06 |
| stack_w6 | 2.1, 0.7, 2.1, 0.6, 2.0 | 3.5 | 1.20 | 10.3 | 7.2e-06 | 32.8 | 19.9 | 0.58 | 0.37 | 0.04 |
| stack_w8 | 1.6, 0.5, 1.7, 0.7, 1.8 | 4.6 | 1.29 | 10.3 | 8.6e-06 | 28.2 | 28.9 | 0.72 | 0.55 | 0.03 |
| stack_w10 | 1.2, 0.6, 1.3, 1.2, 1.6 | 5.4 | 1.36 | 10.3 | 9.9e-06 | 25.2 | 36.8 | 0.81 | 0.66 | 0.02 |
| stack_w12 | 0.7, 0.7, 0.9, 1.8, 1.3 | 6.0 | 1.41 | 10.3 | 1.1e-05 | 23.0 | 44.1 | 0.87 | 0.74 | 0.02 |
| stack_w16 | 0.3, 1.4, 0.3, 2.7, 0.9 | 7.2 | 1.50 | 10.3 | 1.3e-05 | 19.7 | 57.3 | 0.96 | 0.86 | 0.01 |
| stack_w16_nf4 | 0.5, 0.9, 0.6, 2.3, 1.2 | 7.3 | 1.56 | 10.4 | 1.5e-05 | 16.7 | 57.0 | 0.99 | 0.89 | 0.02 |
| stack_w20 | 0.6, 2.0, 0.3, 3.4, 0.6 | 8.1 | 1.58 | 10.4 | 1.6e-05 | 17.3 | 69.3 | 1.03 | 0.94 | 0.02 |
| stack_w24 | 1.1, 2.5, 0.8, 4.0, 0.3 | 8.9 | 1.65 | 10.4 | 1.8e-05 | 15.4 | 80.2 | 1.07 | 1.00 | 0.01 |
| stack_w4_m1w20 | 0.9, 4.0, 0.6, 4.5, 0.7 | 14.7 | 1.36 | 9.6 | 1.1e-05 | 17.9 | 28.5 | 0.73 | 0.56 | 0.05 |
| stack_w8_m1w20 | 2.3, 5.9, 0.8, 6.5, 0.3 | 17.1 | 1.61 | 9.7 | 1.6e-05 | 12.7 | 57.6 | 0.98 | 0.87 | 0.06 |
| stack_w4_m1w12 | 6.1, 13.2, 2.2, 13.3, 1.5 | 59.3 | 1.64 | 9.4 | 9.2e-05 | 3.6 | 48.4 | 0.94 | 0.82 | 0.05 |
| stack_w8_m1w32 | 0.6, 1.4, 1.0, 2.2, 1.2 | 7.2 | 1.39 | 10.0 | 1e-05 | 23.0 | 37.0 | 0.82 | 0.67 | 0.02 |

A swing ratio of 10 is the bench's failing value where the 0.5 A readout lies at the leakage floor (about 20 pA). "none" for the 1 A readout means that the 1 A run at tt_cold read no current above zero, and the calibration estimate is then 4 A, the whole range. The 1 A readouts of every other candidate lie at least four orders of magnitude above the floor.

## Area

`area.sh` draws each device that a candidate adds or removes with the kit's generator and its guard ring, as layout/devices.tcl does, and prints its footprint. Routing is not counted.

| Candidate | Devices added and removed | Area added (um²) |
|---|---|---|
| m3_degenerated | M3 at 8/1 (32.2) and the resistor (24.1) for M3 at 2/1 (16.5) | +39.8 |
| switched M2 segments | two segments of 0.42/1 (10.9 each) and their switches of 0.42/0.5 (9.4 each), two more ports | +40.6 |
| stack_w4 | two of 4/0.5 (20.4 each) for M2 (13.7) | +27.1 |
| stack_w8 | two of 8/0.5 in 2 fingers (25.6 each) | +37.5 |
| stack_w16_nf4 | two of 16/0.5 in 4 fingers (36.1 each) | +58.5 |
| stack_w24 | two of 24/0.5 in 6 fingers (46.5 each) | +79.3 |
| stack_wN_m1w20 | as stack_wN, less five fingers of M1 (9.1 each) | stack_wN - 45.5 |

The built core grew from 1767 um² to 2322 um² with stack_w16_nf4, because the longer PMOS row also widens the routing channels (signoff run, check lvs, figure negative_sensor_core.area_um2). The limit is 3000 um².

## Choice

- m3_degenerated still misses tt_cold (13.5 %) and stops working at ss and -40 C, as the first pass does.
- Switched M2 segments meet the row only with a code chosen at every corner: the narrowest M2 that keeps X above VSS gives 5.4 % at tt (0.9 um), 5.4 % at ss and 7.8 % at tt_cold (0.6 um), 4.1 % at ff (0.9 um) and 3.4 % at tt_hot (1.2 um). A part trimmed at 27 C keeps its code at -40 C, and tt's code read at tt_cold gives 12.0 %. They leave no room for a series resistance in diode B (X is near VSS at 5 A by construction), and they need two ports more.
- Every stacked load meets the row at all five corners, holds X at 5 A between 0.32 and 1.07 V at ff and keeps the calibration estimate within 0.06 A. The width buys series-resistance margin, from 8.8 mohm at 4 um to 80 mohm at 24 um, while the shift at the crossing of ss and -40 C grows from 2.2 % to 8.9 %.
- Making M1 narrower also buys margin, but with M1 at 20 um or less the crossing of ss and -40 C misses (14.7 % to 59.3 %). With M1 at 32 um and an 8 um stack (37 mohm, 7.2 %) it does no better than stack_w10.

Among the candidates that meet the row we prefer the one that tolerates the largest series resistance of diode B, as long as the crossing of ss and -40 C keeps a quarter of the limit in hand (7.5 %), because the new layout and mismatch will move it. That is the stack of two 16/0.5 um devices, drawn as 4 fingers of 4 um (stack_w16_nf4, 57 mohm and 7.3 %). The review of the change showed that X is lowest at -40 C and VDDIO 3.0 V, not at ff, and there the built cell tolerates 33 mohm (S1 in design_review.rst). The table above takes every candidate at ff, so the ranking stands, but the figure that counts is the lower one. stack_w8_m1w20 tolerates as much but misses the crossing. Every candidate is far from the 0.1 to 1 ohm that a diode carrying 5 A has in silicon, so the datasheet must state the range of series resistance over which the calibration holds.

## Not measured

- A bias that lets D1 settle at a set current during the event was not measured again. A pull-up on C mirrored from M2, probed at review in the first-pass core_tran deck, moved the readout by 49 % at tt to 98 % at tt_cold, because the pull-up keeps charging C through a slow falling edge.
- A well-bias scheme that shortens the P-well's lag was not measured. Every stacked load meets the row with the lag unchanged (0.88 V peak at tt_cold, at most 0.21 ns above 0.5 V), so the lag stays listed under case 1 of design_review.rst.
