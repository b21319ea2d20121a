# Build of the chosen negative sensor

We build the circuit that the architecture study chose (drain_33k_reset in architecture-study.md) with two changes: the drain resistor RD is the kit's high_po poly in place of xhigh_po, and MR's gate drive holds every gate within its rating during an event with RESET_N low. The trim study and the nominal curve N are taken with the pad diodes' nominal series resistance, as signoff simulates the cell.

## Circuit

| Device | Kit device | D G S B (resistor: ends, body) | Size (W/L um) |
|---|---|---|---|
| M1 | nfet_g5v0d10v5 | D, VSS, PAD, PW | 60/1, 15 fingers (unchanged) |
| RD | res_high_po_0p35, five segments in series | X to D, body VSS | 0.35/8.21 each |
| MR | nfet_g5v0d10v5 | VSS, RST, PW, PW | 0.42/4 |
| MRP | pfet_g5v0d10v5 | RST, RESET_N, VDDIO, VDDIO | 0.42/2 |
| MRN | nfet_g5v0d10v5, in PW | RST, RESET_N, VSS, PW | 4/0.5 |
| MRC | nfet_g5v0d10v5, in PW | RST, VSS, PW, PW | 2/0.5 |

Every other device keeps its size (design/negative_sensor/sizing.json). MR, MRN and MRC sit in the isolated P-well, each inside its own P+ ring, and RD lies over the substrate at the end of the PMOS row (layout.md).

## Drain resistor

ngspice applies the temperature terms of high_po's body, a plain resistor model (tc1 0.514e-3/K, tc2 1.22e-6/K² about 30 C), and drops those of xhigh_po's voltage-dependent body. With high_po every signed-off run carries RD at its own temperature. RD rises with temperature, so its least value is at the low resistor setting, the widest poly (ss) and -40 C, and its greatest at the high setting, ff's narrow poly and 125 C (0.80 and 1.24 times its tt value at 27 C). `allpin.poly` evaluates the kit's subcircuit (one head and the body) from the kit's model and parameter files, within 0.2 % of ngspice at those three points and at tt at -40 and 125 C (tests/test_drain.py).

`allpin size` takes the least total length of 0.35 um poly for which, with RD at the low setting, the corner's poly width and the corner's temperature:

- X at 5 A, the band's top R_s and VDDIO 3.0 V stays at or above 0.2 V (the headroom) at every corner of the specification and at RD's least point (ss, -40 C, the low setting, with diode B's R_s at the same setting, ss_cold_rc_low), and
- M1 is already below its saturation voltage at 1 A, the band's low end R_s and VDDIO 3.6 V at every corner of the specification, so the knee where RD takes over lies below 1 A.

A larger RD raises X and lowers the knee, so the least length that holds both is found by bisection and split into equal segments of at most 10 um. The knee at 3.6 V binds at the hot corners and sets five segments of 8.21 um. The headroom alone would have taken four of 9.43 um, the first length, which the study ran (architecture-study.md). RD's least point then leaves X at 0.293 V by the tool.

| RD (kohm) | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, built netlist in ngspice | 44.46 | 45.66 | 48.24 |
| tt, allpin.poly | 44.46 | 45.66 | 48.24 |

The built netlist's figures are an ngspice deck of the extraction's five RD lines at tt. Over the corners' own settings RD spans 37.8 to 56.7 kohm, and 36.8 kohm at the least point.

The readout's slope from 1 A to 5 A and M1's charge at 1 A within the 10 ns plateau bound RD from above. The tool reports both at RD's greatest (the high setting), and both miss its own targets at some corners: M1 delivers 1.14 to 1.47 times the charge that C needs at tt, ss and tt_cold against a margin of 1.5, and the slope is 1.64 and 1.89 uA/A at ff_hot and ff against 2 uA/A (build/sizing/untrimmed.json, unmet). The rows judge what that costs: rise_time and calibrated_error hold at every corner in signoff's runs below.

The review of this plan (B1) ran X at ss, -40 C and 3.0 V with RD at its least but diode B's top R_s at the high setting (V_B 3.87 V), and found 0.135 V. The kit's corners move the poly and the well sheets together, and at the same low setting the tool gives 0.266 V and the study's run 0.260 V for four segments of 9.43 um. We do not size for the mixed case, a well sheet at its high and poly at its low setting. X stays above VSS there.

## MR's gate drive

The study drove MR's gate RST from an inverter of RESET_N between VDDIO and VSS. With RESET_N low during a negative event, RST sits at VDDIO while PW follows PAD down, so MR's gate-source voltage reached VDDIO plus diode B's drop (7.6 V at the band's top, A3).

In the build MRC (gate at VSS, drain RST, source PW) turns on once PAD falls a threshold below VSS, as MB2 does, and pulls RST down against the weak pull-up MRP. RST does not follow PW all the way: once RST falls below VSS, MRN conducts from VSS into RST, so RST settles near -2.2 V while PW is at -4.4 V, and MR stays on at about 2.2 V (review finding B3). With RESET_N high MRN, stronger than MRC, holds RST near VSS, which keeps MRP's gate-drain voltage near VDDIO, while MRC and MRN carry 0.4 to 0.6 mA from VSS into PW (B4). MRN's body is PW, so its drain junction cannot forward bias when RST falls below VSS. At rest and during a normal swing PW sits at VSS, MRC is off and the inverter works as before.

`allpin size` gives MRC six times MRP's current at the onset of the overstress (diode B's drop at the rating less the highest VDDIO, 1.4 V), because RST lags PW on a 200 ps edge: with a clamp of 1.6 times the pull-up (0.42/0.5) the first built cell let MR's gate reach 5.38 V. MRN carries MRC's current at the largest drop (4.40 V, taken at the tables' 3.3 V) with RST within 0.6 V of VSS. MR is the least width at 0.42/4 um, which discharges the well's 12 fC in the 50 ns reset with a margin of 6 to 14.

The gate rating is 5.0 V between gate and source or drain in every case run, for every g5v0d10v5 device, and 5.5 V the device's limit.

## Trim ladder

M4, M5 and the trim legs are fingers of 0.83/1 um: M4 has 3, M5 14, and the legs 1, 2 and 4 (trim-study.md). Every code's mirror ratio is therefore a ratio of finger counts, 14/3 at code 0 to 21/3 at code 7, and the drawn step is one finger in 14 (7.14 % of code 0) with a range of 50.0 %. These are the counts with the finest step that cover the trim study's gains of 0.855 to 1.191 with M4 at its sized width, against a needed step of 5.61 % of code 0. The switches MS0 to MS2 are 0.26 um long and nine times as wide as their legs (7.47, 14.95 and 29.9 um). The hand deck trim_ladder.sp (DC, M4 at 14.1 uA, SENSE at 1.0 V) gives a step of 7.08 to 7.09 % and a range of 49.55 to 49.66 % over the five corners. At tt its switches lose 0.8 % of each leg's current, against 0.9 % and 1.9 % for 0.15 um switches 4.8 and 2.4 times a leg's width.

In signoff's tlp runs (Sign-off below) the drawn step is 7.08 to 7.09 % and the range 49.61 to 49.65 % at 5 A, within 0.009 and 0.055 of a picked step at every corner, and every corner has a code within half a step of N(5 A). tt_cold takes code 0, 3.38 % below N(5 A), where half a step at its gain is 3.45 %.

## Sign-off

`signoff run signoff/negative_sensor.toml` judges the cell on the project's extraction of the built layout (a run on 8 cores on the build of the commit that draws the mirror in equal fingers, SIGNOFF OPEN with half_capacitor the only open item), with diode B's nominal series resistance in every pad-diode line and gear integration at reltol 3e-3 for every run (see "Simulator options" below). Every binding row holds at every corner:

| Row | tt | ss | ff | tt_cold | tt_hot | ff_hot | Limit |
|---|---|---|---|---|---|---|---|
| calibrated_error, cal_error_a (A) | 0.00003 | 0.041 | 0.064 | 0.027 | 0.104 | | 0.5 |
| rise_time, shift_pct (%) | 2.80 | 1.47 | 3.70 | 3.60 | 1.63 | | 10 |
| droop, droop_pct (%) | | | | | | 0.862 | 10 |
| normal_swing, ratio | 6.7e-07 | 6.9e-07 | 6.4e-07 | 5.1e-07 | 5.5e-06 | | 1 |
| standby_current, idd_ua (uA) | 0.0004 | 0.0004 | 0.0004 | 0.0004 | 0.2016 | 0.2015 | 2 |
| trim code chosen | 3 | 3 | 3 | 0 | 5 | | |
| trim_step, trim_step_error (step) | 0.0079 | 0.0082 | 0.0078 | 0.0077 | 0.0086 | | 0.1 (goal) |
| trim_range, trim_range_error (step) | 0.051 | 0.052 | 0.050 | 0.048 | 0.055 | | 0.1 (goal) |
| trim_reach | 0.001 | 0.097 | 0.870 | 0.980 | 0.915 | | 1 (goal) |
| raw_error_a, untrimmed (A) | 0.00002 | 0.709 | 1.411 | 3.958 | 3.350 | | 1 (stretch) |
| predict_dev_pct (%) | 6.58 | 19.95 | 4.57 | 82.63 | 11.70 | | 15 (stretch) |

The core's area is 2875.4 um² (signoff's negative_sensor_core.area_um2) against 3000 um², and DRC, LVS (25 devices in the core, 27 in the top cell) and the extraction pass. The well's lag on the 200 ps edge (risetime bench, well_lag_v) is 0.47 to 0.56 V. N is the tt readout of the same extraction with the same options, so raw_error_a at tt is 0.00002 A. Elsewhere the untrimmed curve misses the stretch row because the pedestal moves with the corner (3.96 A at tt_cold), and the tool's readout prediction misses by up to 82.6 % at tt_cold, where its stored-level model is known to be off at -40 C (plan, "The tool's transient model").

The faults are built again on this cell:

| Fault | Planted as | Verdict |
|---|---|---|
| shrunk_m1 | M1 at 0.3 of its width, 18 um in 5 fingers, the mildest factor that `allpin shrink` predicts at twice the row (1.56 A at tt_hot) | caught: cal_error_a 1.064 A at ff (0.471, 0.216 and 0.336 A at tt, ss and tt_cold; signoff stops the fault's run there); on the cell before the equal fingers a run with 0.4 (24 um, predicted 0.97 A) gave 0.904 A at tt_hot |
| half_capacitor | M6 at 4 by 7 um | not caught: droop_pct 1.50 % against 0.862 % clean and the 10 % row, listed in signoff/pending |
| open_d1 | D1's link to C deleted from the GDS | caught by lvs |
| no_guard_ring | M1's ring deleted from the GDS | caught by the guard-ring check |
| swapped_worst_case | min and max swapped in the trim's worst case | caught by tests/test_trim.py |

The shrink table of `allpin shrink` now takes RD and the nominal R_s at each corner (allpin/shrink.py).

### Gate stress at the nominal case

signoff's stress bench (benches/stress.sp) runs one 5 A event of each kind at each corner of the limits: a negative event after the reset, a negative event with RESET_N held low and a positive event through diode A. Each device's figure is its largest gate-source or gate-drain voltage, and [[goal]] entries hold each to 5.0 V and X's least voltage to 0 V or above:

| Figure (V) | tt | ss | ff | tt_cold | tt_hot | ff_hot |
|---|---|---|---|---|---|---|
| M1 | 4.731 | 4.946 | 4.570 | 4.852 | 4.524 | 4.363 |
| MB1 | 4.733 | 4.948 | 4.572 | 4.855 | 4.525 | 4.363 |
| MB2 | 4.731 | 4.946 | 4.570 | 4.852 | 4.524 | 4.363 |
| MR | 3.979 | 4.053 | 3.911 | 3.989 | 3.929 | 3.850 |
| MRP | 3.400 | 3.445 | 3.375 | 3.396 | 3.396 | 3.373 |
| MRN | 3.400 | 3.445 | 3.375 | 3.396 | 3.396 | 3.373 |
| MRC | 3.469 | 3.481 | 3.445 | 3.483 | 3.434 | 3.419 |
| X's least | 0.966 | 0.855 | 1.068 | 0.794 | 1.226 | 1.326 |

M1, MB1 and MB2 are set by the positive event, whose pad voltage is VDDIO plus diode A's drop, and ss leaves 0.05 V to the rating. signoff runs a bench only for a row, so each figure has a stretch row of the project's own (signoff/negative_sensor.toml), which the goal bounds.

### Where the rating binds

stress.py (below) ran the signed-off cell (`--candidate built`, build/stress/built_final) at tt, ss, ff, tt_cold, tt_hot, ff_hot and ss_cold. The worst over those corners, each device's larger of |VGS| and |VGD| in V, as stress.py writes it (stress.md, with the first corner named on a tie):

| Event | VDDIO | R_s | M1 | MB1 | MB2 | MR | MRP | MRN | MRC | X's least (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| negative | 3.0 V | nominal | 3.07 (ff_hot) | 1.91 (ss) | 1.91 (ss) | 3.21 (ss_cold) | 3.15 (ss) | 3.15 (ss) | 3.21 (ss_cold) | 0.415 (ss_cold) |
| negative | 3.0 V | top | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 3.46 (ss) | 3.87 (tt_hot) | 3.87 (tt_hot) | 4.24 (ss) | 0.262 (ss_cold) |
| negative | 3.3 V | nominal | 3.37 (ff_hot) | 1.91 (ss) | 1.91 (ss) | 3.51 (ss_cold) | 3.45 (ss) | 3.45 (ss) | 3.51 (ss_cold) | 0.688 (ss_cold) |
| negative | 3.3 V | top | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 3.53 (ss) | 4.11 (tt_hot) | 4.11 (tt_hot) | 4.24 (ss) | 0.541 (ss_cold) |
| negative | 3.6 V | nominal | 3.67 (ff_hot) | 1.91 (ss) | 1.91 (ss) | 3.81 (ss_cold) | 3.74 (ss) | 3.74 (ss) | 3.81 (ss_cold) | 0.963 (ss_cold) |
| negative | 3.6 V | top | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 3.81 (ss_cold) | 4.35 (tt_hot) | 4.35 (tt_hot) | 4.24 (ss) | 0.821 (ss_cold) |
| negative_reset | 3.0 V | nominal | 3.09 (ff_hot) | 1.91 (ss) | 1.91 (ss) | 3.81 (ss_cold) | 3.01 (ss_cold) | 3.01 (ss_cold) | 3.21 (ss_cold) | 0.542 (ss_cold) |
| negative_reset | 3.0 V | top | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 4.03 (ss) | 3.01 (ss_cold) | 3.01 (ss_cold) | 4.26 (ss) | 0.356 (ss_cold) |
| negative_reset | 3.3 V | nominal | 3.39 (ff_hot) | 1.91 (ss) | 1.91 (ss) | 4.12 (ss_cold) | 3.31 (ss_cold) | 3.31 (ss_cold) | 3.51 (ss_cold) | 0.838 (ss_cold) |
| negative_reset | 3.3 V | top | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 3.31 (ss_cold) | 3.31 (ss_cold) | 4.26 (ss) | 0.655 (ss_cold) |
| negative_reset | 3.6 V | nominal | 3.69 (ff_hot) | 1.91 (ss) | 1.91 (ss) | 4.42 (ss_cold) | 3.61 (ss_cold) | 3.61 (ss_cold) | 3.81 (ss_cold) | 1.132 (ss_cold) |
| negative_reset | 3.6 V | top | 4.34 (ss) | 4.34 (ss) | 4.34 (ss) | 4.65 (ss) | 3.61 (ss_cold) | 3.61 (ss_cold) | 4.26 (ss) | 0.954 (ss_cold) |
| positive | 3.0 V | nominal | 4.73 (ss_cold) | 4.73 (ss_cold) | 4.73 (ss_cold) | 3.21 (ss_cold) | 3.01 (tt_hot) | 3.01 (tt_hot) | 3.21 (ss_cold) | 2.492 (ss_cold) |
| positive | 3.0 V | top | 5.68 (ss_cold) | 5.69 (ss_cold) | 5.68 (ss_cold) | 3.21 (ss_cold) | 3.02 (tt_hot) | 3.02 (tt_hot) | 3.21 (ss_cold) | 2.492 (ss_cold) |
| positive | 3.3 V | nominal | 5.03 (ss_cold) | 5.03 (ss_cold) | 5.03 (ss_cold) | 3.51 (ss_cold) | 3.31 (tt_hot) | 3.31 (tt_hot) | 3.51 (ss_cold) | 2.791 (ss_cold) |
| positive | 3.3 V | top | 5.98 (ss_cold) | 5.98 (ss_cold) | 5.98 (ss_cold) | 3.51 (ss_cold) | 3.32 (tt_hot) | 3.32 (tt_hot) | 3.51 (ss_cold) | 2.791 (ss_cold) |
| positive | 3.6 V | nominal | 5.33 (ss_cold) | 5.33 (ss_cold) | 5.33 (ss_cold) | 3.81 (ss_cold) | 3.62 (tt_hot) | 3.62 (tt_hot) | 3.81 (ss_cold) | 3.090 (ss_cold) |
| positive | 3.6 V | top | 6.28 (ss_cold) | 6.28 (ss_cold) | 6.28 (ss_cold) | 3.81 (ss_cold) | 3.62 (tt_hot) | 3.62 (tt_hot) | 3.81 (ss_cold) | 3.090 (ss_cold) |

Every negative event holds the rating, with MR at 4.65 V at the most (RESET_N held low, ss, 3.6 V, the band's top), and X stays at 0.262 V or above. The positive event passes it from 3.3 V at the nominal R_s (5.03 V at ss_cold) and reaches 6.28 V at 3.6 V and the top, past the 5.5 V limit. Diode A's straps are not drawn again in this build, so the overstress is listed in signoff/pending and the datasheet row.

### Simulator options

With the drain resistor, signoff's droop run at ff_hot crawled for over 12 minutes at reltol 2e-3 and was stopped, and a copy of its folder finished in 10 s at 3e-3 and with gear at 2e-3, both with droop_pct 0.7520 %. At 3e-3 the shrunk_m1 fault's tlp run at ff then voided at the pulse edge, and finished with gear (cal_error_a 0.4218 A, against 0.4239 A at 2e-3 with either method). Every run now takes gear integration at 3e-3, and the calibration takes signoff's options too. The two methods at 3e-3 on the clean cell, where both finish (build/signoff_trap3e-3 against signoff's run before the calibration took the options):

| Figure | Trapezoidal | Gear |
|---|---|---|
| cal_error_a, tt, ss, ff, tt_cold, tt_hot (A) | 0.0005, 0.038, 0.063, 0.025, 0.100 | 0.0007, 0.039, 0.064, 0.027, 0.104 |
| shift_pct, tt, ss, ff, tt_cold, tt_hot (%) | 2.715, 1.389, 3.604, 3.497, 1.568 | 2.714, 1.385, 3.605, 3.495, 1.569 |
| droop_pct, ff_hot (%) | 0.7514 | 0.7514 |

## Across the band and at the crossings

`make standin` reruns signoff's run folders of the clean cell at the band's low end and top and with the junction alone (R_s = 0), and `make crossings` runs the standby, droop, risetime and tlp benches at the crossings of signoff/crossings.toml through `signoff sim` and reruns them at each crossing's nominal R_s. Both take the temperature terms of the contacts and the well, which signoff's netlist leaves out, and both print every verdict without gating on it (build/standin and build/crossings, on the build with the equal mirror fingers).

| Point | calibrated_error (A) | rise_time (%) | droop at ff_hot (%) | normal_swing |
|---|---|---|---|---|
| Band's low end | 0.160 (tt_hot) | 4.58 (tt_cold) | 0.865 | 5.9e-06 |
| Band's top | 0.099 (tt) | 4.88 (ss) | 0.816 | 4.3e-06 |
| R_s = 0 | 1.87 (tt), misses as expected | 7.29 (ff) | 0.956 | 1.1e-05 |

At the low end the tlp run at tt_hot voided at the pulse edge ("Timestep too small" at a finger's internal node), and a copy of its folder with reltol 2e-3 and gear finished with cal_error_a 0.160 A. The junction alone misses calibrated_error, because without R_s V_B barely moves from 1 A to 5 A (plan, "Pad diodes and their series resistance", step 4).

| Crossing | cal_error_a (A) | shift_pct (%) | droop_pct (%) |
|---|---|---|---|
| tt | 0.001 | 2.82 | 0.61 |
| ss_cold | 0.047 | 3.34 | 0.46 |
| ff_hot_3v0 | 0.129 | 2.56 | 0.89 |
| ff_rc_high | 0.064 | 2.15 | 0.65 |
| ss_rc_low | 0.340 | 3.08 | 0.58 |
| ss_cold_rc_low | 0.454 | 4.70 | 0.44 |
| ss_cold_3v0_rc_low | 0.288 | 4.97 | 0.45 |
| ff_hot_rc_high | 0.037 | 0.98 | 0.92 |

The crossings at RD's least point come closest to the row, because diode B's R_s is low there too and the knee moves towards 1 A, as the study found. The build's review (C2) ran points that no crossing holds, a hot corner with the low setting, and found 0.434 A at tt_hot_rc_low, 0.599 A there at 3.6 V and 1.27 A at ss_hot_rc_low. Those misses stand in signoff/pending.

## Gate stress and headroom of the study's candidate and the first built cell

`design/negative_sensor/architecture/stress.py` drives one 5 A event (30 ns, 200 ps edges, 50 ohm from PAD to ground) into a single sensor and reads, for each 5 V device, the largest |VGS| and |VGD| over the 200 ns run, and X's least voltage. It runs at tt, ss, ff, tt_cold, tt_hot, ff_hot and ss_cold, at VDDIO 3.0, 3.3 and 3.6 V, and at the nominal and top R_s of rs.json, for three events:

- negative: current pulled out of PAD at 100 ns, RESET_N low until 50 ns
- negative_reset: the same with RESET_N held low until 170 ns, past the event
- positive: current pushed into PAD, through diode A to VDDIO, RESET_N low until 50 ns

The edges are given to ngspice as breakpoints 5 ps apart. As M1 turns on, its drain D rises by about 1.4 V for some 40 ps, and ngspice's own step misses most of that peak (M1's VGD at tt, 3.3 V and the top R_s reads 3.96 V without the breakpoints in build/stress/edge_check and 4.37 V with them).

We ran drain_hp_reset on the present cell's extraction as the study had it (build/stress/present_extraction.spice, which writes the same candidate netlists as the study's runs) and the built cell on a copy of its extraction (build/stress/built_extraction.spice, `--candidate built`). The largest of |VGS| and |VGD| over the 126 cases:

| Device | drain_hp_reset (V) | Built cell (V) | Built cell, MRC 2/0.5 and MRN 4/0.5 (V) |
|---|---|---|---|
| M1, negative events | 4.78 (VGD, negative, tt_hot, 3.6 V, top) | 4.34 (VGS, negative_reset, ss, 3.3 V, top) | 4.34 |
| M1, MB1, MB2, positive event | 6.28 (ss_cold, 3.6 V, top) | 6.28 (ss_cold, 3.6 V, top) | 6.28 |
| MB1, MB2, negative events | 4.34 (VGS, negative_reset, ss, 3.0 V, top) | 4.34 (VGS, negative_reset, ss, 3.3 V, top) | 4.34 |
| MR | 4.55 (VGS, negative_reset, ss, 3.6 V, top) | 5.38 (VGS, negative_reset, tt_hot, 3.6 V, top) | 4.65 (negative_reset, ss, 3.6 V, top) |
| MRP | 4.01 (VGD, negative, tt_hot, 3.6 V, top) | 3.97 (same case) | 4.35 (same case) |
| MRN | 4.01 (VGD, negative, tt_hot, 3.6 V, top) | 3.97 (same case) | 4.35 (same case) |
| MRC | 4.29 (VGS, negative_reset, ss, 3.0 V, top) | 4.32 (VGS, negative_reset, ss, 3.3 V, top) | 4.26 (negative_reset, ss, 3.6 V, top) |
| X's least | 0.233 (negative, ss_cold, 3.0 V, top) | 0.262 (same case) | 0.262 |

Every case is listed in stress.md of each run folder (build/stress/drain_hp_reset, build/stress/built, build/stress/sizes/full/built_c2_n4).

With the sizes of well_reset_clamped the gate drive holds every case, with 0.45 V to spare on MR. The built cell draws MRP at 0.42/2, MRN at 3/0.5 and MRC at 0.42/0.5, and there MR's gate-source voltage reaches 5.38 V. The peak sits on the event's leading edge. PW follows PAD within the 200 ps edge, while RST, which the extraction loads with about 5 fF to VSS, 3 fF to RESET_N and 1.2 fF to VDDIO, lags behind the narrow clamp. The same sizes on the candidate read only 4.62 V in the negative_reset cases at 3.6 V and the top R_s (build/stress/sizes/x_built_sizes), so the layout's own wiring on RST is what takes the built cell past the rating. In the built netlist with MRC widened to 2/0.5 MR stays at 4.65 V. A wider clamp pulls RST below VSS with RESET_N high, so MRN must grow with it: MRP's and MRN's gate-drain voltage is 4.60 V with MRN at 3/0.5 and 4.35 V with MRN at 4/0.5 (build/stress/sizes, explore_built2.py). We therefore propose MRC at 2/0.5 and MRN at 4/0.5 with MRP kept at 0.42/2. These runs edit the sizes in the built netlist and keep its extracted wiring, so the cell must be run again once it is redrawn. The candidate drain_hp_reset_clamp2 holds the same sizes for the study (MR 4.36 V, MRP and MRN 4.34 V, MRC 4.25 V, build/stress/drain_hp_reset_clamp2).

The positive event takes M1, MB1 and MB2 past the rating in every version. PAD rises to VDDIO plus diode A's drop, and M1's gate, MB2's gate and MB1's source sit at VSS, so each sees the whole pad voltage. The peak of PAD in the positive event of drain_hp_reset:

| VDDIO (V) | Nominal R_s (V) | Top R_s (V) |
|---|---|---|
| 3.0 | 4.73 | 5.68 |
| 3.3 | 5.03 | 5.98 |
| 3.6 | 5.33 | 6.28 |

The highest is at ss_cold and the least at ff_hot (4.09 V at 3.0 V and nominal, 5.53 V at 3.6 V and top). These devices and their connections are those of the present cell, and no size of the gate drive acts on them.

An ordinary reset (RESET_N low from 0 to 50 ns, PAD at 0 V) brings PW to VSS in time. Starting from the operating point with RESET_N low, as the benches do, PW is at VSS from the start. Starting from PW forced to +0.5 V or -0.5 V, beyond its long-idle level below, PW is within 10 mV of VSS from:

| PW at 0 ns | tt, drain_hp_reset | ss_cold, drain_hp_reset | tt, built | ss_cold, built |
|---|---|---|---|---|
| +0.5 V | 29.5 ns | 25.6 ns | 32.9 ns | 28.3 ns |
| -0.5 V | 26.5 ns | 22.9 ns | 29.9 ns | 25.6 ns |

The end of the reset then kicks PW to -0.070 V in drain_hp_reset and to -0.098 to -0.101 V in the built cell, as RST falls.

Standby current at ff_hot and VDDIO 3.3 V is 0.202 uA with PAD at 0 V and 0.00017 uA with PAD at 3.3 V (built cell 0.202 and 0.00034 uA), well below 2 uA.

## The well after a long idle

`design/negative_sensor/architecture/idle.py` reads a 1 A event (30 ns, 200 ps edges) 1 us after its falling edge at code 3 and the nominal R_s, once from the operating point with RESET_N high from the start, which is the sensor's state after a long idle, and once as the tlp bench runs it, with RESET_N low until 50 ns and the event at 100 ns. A 1.5 A event after a reset gives the local slope, which turns the difference into amperes. A fourth run repeats the long idle with C held at VDDIO for the operating point, as a reset leaves it, to separate C's part from the well's. For drain_hp_reset (build/idle/drain_hp_reset):

| Point | r(1 A), long idle (uA) | r(1 A), after a reset (uA) | r(1.5 A), after a reset (uA) | PW before, idle and reset (V) | C before, idle and reset (V) | Difference (A) | Difference with C at VDDIO (A) |
|---|---|---|---|---|---|---|---|
| tt | 67.67 | 66.85 | 68.84 | +0.177, -0.070 | 2.623, 3.319 | +0.205 | +0.019 |
| ss | 64.05 | 63.07 | 65.42 | +0.213, -0.072 | 2.562, 3.319 | +0.207 | +0.014 |
| ff | 72.99 | 72.38 | 74.05 | +0.112, -0.068 | 2.699, 3.320 | +0.183 | +0.020 |
| tt_cold | 79.83 | 78.51 | 80.57 | +0.430, -0.068 | 2.420, 3.317 | +0.322 | +0.022 |
| tt_hot | 59.10 | 58.54 | 60.71 | +0.006, -0.071 | 2.743, 3.321 | +0.129 | +0.008 |
| ff_hot | 61.98 | 61.47 | 63.43 | +0.003, -0.068 | 2.799, 3.321 | +0.131 | +0.011 |
| ss_cold | 73.77 | 72.32 | 74.74 | +0.434, -0.070 | 2.361, 3.316 | +0.300 | +0.015 |

A part that waits armed for a long time reads a 1 A event 0.13 to 0.32 A high against its calibration after a reset, which takes much of the 0.5 A of calibrated_error. The well is not the main cause. With RESET_N high, C rests between 2.36 and 2.80 V instead of at VDDIO, and C follows the peak over tens of ns (architecture-study.md), so the lower start leaves C lower after the event. Held at VDDIO, C removes all but 0.008 to 0.022 A, which is the part of PW's long-idle level (up to +0.43 V at -40 C). The first built cell (MRC 0.42/0.5, MRN 3/0.5) gives +0.114 to +0.285 A, and +0.017 to +0.042 A with C held (build/idle/built). The signed-off cell gives +0.115 (tt_hot) to +0.286 A (tt_cold), and +0.018 to +0.043 A with C held (build/idle/built_final). Added to signoff's calibrated error at each corner this stays within the row's 0.5 A (0.31 A at tt_cold, 0.22 A at tt_hot), but no change of the cell removes it without a hold on C, which would act against the stored level, so the figure is listed for the datasheet: a part that waits armed for a long time reads up to 0.29 A high, and firmware that resets before arming removes C's part.

These long-idle levels are the operating point, and the runs do not show how long C and PW take to reach them. At 27 C and below they also depend on ngspice's gmin, because the extraction has no junction between PW and the deep N-well and only the small junction leakages of the devices in the well and on C act against it. With gmin at 1e-15 S PW rests at 0.000 V at tt and +0.090 V at tt_cold, C at 2.655 V and 2.650 V, and the difference is +0.201 A and +0.249 A (build/idle/gmin_1e-15). C's part holds with either gmin.
