# Sizing tool

The sizing tool is the `allpin` package. Its steps read files and write files, so Make orders them and CI rebuilds them. The steps are the device tables, diode B's sweep, the sizing, the trim study, the nominal curve and the report.

## Device tables

`allpin tables` sweeps each kit device at each corner of the specification in ngspice and writes build/tables/DEVICE_CORNER.npz. Each deck holds one instance of every length of the device's fixed list, at the width of one layout finger, so that the binned model is the one that the extracted fingers use. The device and length list lives in allpin/tables.py, not in the sizing input, and Make does not resweep the tables when the sizing input changes (design review R11).

| Device | Finger width (um) | Lengths (um) | Sweep (V) |
|---|---|---|---|
| nfet_g5v0d10v5 | 4 | 0.5, 1, 2, 4 | VGS 0 to 3.3 in 25 mV, VDS 0.1 to 3.3 in 0.2 V |
| pfet_g5v0d10v5 | 4 | 0.5, 1, 2, 7 | as above, with VSG and VSD |
| nfet_01v8 | 3 | 0.15, 0.5, 1, 2 | VGS 0 to 1.8 in 25 mV, VDS 0.1 to 1.7 in 0.2 V |
| pfet_01v8 | 3 | 0.15, 0.5, 1, 2 | as above, with VSG and VSD |

Each file holds ID/W, gm/ID, gds/ID, |Vth| and Cgg as arrays over length, VDS and VGS, with the source and body at 0 V.

D1 is a diode-connected PMOS whose body is at its gate and drain (X), so its body sits below its source while it charges C. At 0.4 uA that lowers its drop from 0.90 V to 0.61 V against the same device with its body at the source (W = 2 um, tt, an operating point of both connections). D1 therefore gets a sweep of its own: pfet_g5v0d10v5 in that connection, V(C) from 10 mV to 1.8 V in 10 mV steps, at every length of the list, written to build/tables/pfet_g5v0d10v5_diode_CORNER.npz. At W = 4 um and 0.4 uA the table's drop agrees with an operating point within 5 mV (tests/test_tables.py).

Every run has its own folder under build/tables/ and one thread, and a process pool spreads the 30 runs over the cores, with a progress line for each. The step took 29 s on 8 cores.

The table agrees with a direct operating point. For M1's finger (4/1 um) at tt with VGS = 0.925 V and VDS = 1.9 V, close to its bias at 5 A, the table gives gm/ID = 11.94 /V and an operating point of the same device 11.94 /V (tests/test_tables.py).

## Diode B

`allpin diode` sweeps diode B as the sizing input gives it (45 fingers of 1 um by 45 um, 2025 um² and 4140 um in all) from 0.1 A to 5 A at each corner and writes build/tables/diode_b.csv. The deck gives the area in um² and the perimeter in um, because the 1e12 per um² that Magic and xschem write would make the diode a near short in a plain ngspice deck (R13). At tt the drop is 0.866 V at 1 A and 0.920 V at 5 A, and an operating point of the same diode at 1 A agrees within 5 mV (tests/test_diode.py). The fingers' perimeter is 23 times that of the earlier 45 um square, and the model's sidewall current lowers the drop by 11 mV at 27 C and by 67 mV at 125 C against the square of the same area.

## Sizing

`allpin size` reads the targets in design/negative_sensor/sizing.toml, the tables and diode B's band of series resistance (build/pad_diodes/rs.json), and writes untrimmed.json (every device but the trim legs, M5 at the untrimmed ratio R0, the choices with their reasons, and every unmet target) and predictions.csv (every predicted figure at every corner). Both files say that they were generated and from what. Make writes them to build/sizing/. The trim study then writes sizing.json with the legs, and `make views` copies sizing.json and predictions.csv to design/negative_sensor/, where signoff checks that the committed copies equal the built ones.

After the devices of the first pass it sizes the drain resistor RD, the kit's high_po, for X's headroom and the knee at RD's least, and the gate drive of the well's reset switch MR, and it predicts V_B, X, M1's current and the readouts at 0.5, 1 and 5 A with RD at each corner's setting and diode B's nominal R_s at that corner (negative-sensor-build.md). The first pass's own figures of X at VDDIO 3.0 V without RD are no longer written, since they describe another circuit.

The input holds no device size. It holds the pad's diodes (they belong to the I/O cell), the supply, the event, the targets, two capacitances that the tables do not hold, a length for each device, and the choices that the tool picks from.

| Target | Value | Used for |
|---|---|---|
| x_min_v | 0.5 V | X at 5 A at every corner and at VDDIO 3.0 V |
| shift_max_pct | 7.5 % | predicted rise-time shift at every corner |
| m3_overdrive_min_v | 0.5 V | M3 at 5 A at every corner |
| m3_current_ua | 15 uA | M3's width, at 5 A at tt |
| readout_ua | 100 uA | R0, the untrimmed mirror ratio |
| mirror_gm_id | 8 /V | M4's width, at tt |
| charge_margin | 1.5 | M1's width: its 5 A current over the current that charges C within the plateau |
| cap_parasitic_ratio, cap_margin | 10, 1.3 | M6: the lower bound is 10 times the rest of node C, and M6 is 1.3 times that |
| droop_max_pct | 2 % | D1's leakage, predicted droop at ff_hot |
| well_lag_max_v | 0.3 V | MB2, on a 4.5 V/ns fall of PAD at ss and tt_cold |

The tool codes the steps of stacked-load.md, with these choices:

- For each load width of the list and each D1 width of the list, it iterates M1, M3 and M6 unrounded until they settle (at most 20 passes, a fault otherwise), then draws them. M3 carries its target current at tt. M6 meets the larger of its two lower bounds times the margin. M1 carries the charging current of C at its slowest corner times the margin.
- X comes from a bisection of VDDIO - 2·VSG(I1(X)) = X, with M1's current from the NMOS table at VGS = V_B and VDS = X + V_B and the load's VSG from the PMOS table.
- The stored level is 2·VSG - V_D1 at the end of the charge, with V_D1 from D1's own sweep at the current C·n·Vt/T, less the coupling of X's recovery into C through the wiring and half of D1's gate (the kick). The kick is about 90 mV at tt.
- The shift is the change of the table's M3 current when the level drops by n·Vt·ln(T(200 ps)/T(20 ns)), with T from stacked-load.md.
- D1 is the candidate with the least drop at the charging current whose predicted droop at ff_hot stays within target. The load is the widest of the list that meets every target. Where none does, the one that misses the fewest is taken and the misses are printed as unmet.
- MB2 is sized for the P-well's charge at the fall of PAD and stopped at mb2_max_fingers, and MB1 for the charge at a normal swing with its gate at VDDIO/2.
- D2 is reported as needed where M3 is below threshold at 1 A at any corner.
- M5 is drawn at R0 times M4 and has no legs. The trim study adds them.

The run of `allpin size` on the committed input chose:

| Choice | Result |
|---|---|
| load | 4 fingers of 4/0.5 um in each half; with 1 to 3 fingers X at 5 A and VDDIO 3.0 V falls below 0.5 V (0.45 V at tt_cold with 3) |
| D1 | 4/0.5 um, 0.769 V at the charging current, 18.2 pA on C at ff_hot |
| M1 | 60/1 um, 15 fingers |
| M6 | 8/7 um, 150.3 fF, between 116.7 fF and 235.2 fF |
| M3, M4, R0 | 1.5/1 um, 2.5/1 um, R0 = 5.80 |
| MB1, MB2 | 3/0.5 um, 20/0.5 um (the model asks for 156 um) |
| D2 | not needed, M3's overdrive at 1 A is 0.50 V or more |
| unmet | the P-well lag at ss and tt_cold |

The load list stops at 4 fingers, because the candidate study found that wider stacks raise the shift at ss and -40 C, a corner the tables do not hold. With this sizing the crossing of ss and -40 C gave a shift of 3.7 % (`make crossings`).

Droop is predicted from the leakage on C alone (0.015 % at ff_hot), as the plan asks. The stand-in measures 1.69 %, because X's recovery after the pulse keeps coupling into C during the window, and the model takes the kick only once.

A missing, garbled or out-of-range input stops the tool with one line that names the file and the key, and nothing is written (tests/test_size.py). The two outputs are written to temporary files and renamed together.

## Predictions beside ngspice

`make report` (`allpin report`) runs operating points of the schematic netlist at every corner (5 A and 1 A at VDDIO 3.3 V), with the pad diodes' rs_int taken from the same expression as the project's extraction, reads signoff's risetime and droop runs on the extracted cell, and prints each figure beside its prediction with the deviation in percent. It also lists the spec items of signoff's report.json that did not pass. CI prints the report.

Largest deviation at each corner, from `make report` after signoff's run of the built cell with the equal mirror fingers (negative-sensor-build.md):

| Corner | Figure | Predicted | ngspice | Deviation | Run |
|---|---|---|---|---|---|
| tt | readout_5a_ua | 84.63 uA | 79.78 uA | +6.1 % | signoff risetime tt |
| ss | shift_pct | 2.76 % | 1.47 % | +87.4 % | signoff risetime ss |
| ff | shift_pct | 2.80 % | 3.70 % | -24.4 % | signoff risetime ff |
| tt_cold | readout_5a_ua | 162.8 uA | 93.5 uA | +74.2 % | signoff risetime tt_cold |
| tt_hot | shift_pct | 2.61 % | 1.63 % | +60.4 % | signoff risetime tt_hot |
| ff_hot | droop_pct | 0.015 % | 0.862 % | -98.2 % | signoff droop ff_hot |

The readout is predicted at R0, and the report scales it to the drawn ratio at the nominal code 3, at which the benches read. The DC figures agree closely: X at 5 A within 1.1 % and M1's current, now set by RD, within 4.9 % (ss) at every corner. The operating points take the kit library's section of each process, whose resistor setting is the typical one, so V_B at ss and ff differs from the prediction by the R_s of the corner's own setting (+17 % at ss, -15 % at ff), while it agrees to 0.1 % at tt, tt_cold and tt_hot. The stored level and the readout at -40 C are the model's known weakness (+74 % at tt_cold), and droop is predicted from the leakage on C alone, while X's recovery coupling into C sets it.

## Trim study

`allpin trim` (`make trim`) reads untrimmed.json and runs the untrimmed cell at the five sweep corners and in 40 Monte Carlo runs of the kit's process and mismatch variation (the mc library with MC_MM_SWITCH = 1, at 27 C). Each Monte Carlo run has its own fixed seed (`.options seed`), from sizing.toml's seed upwards, and one folder and one thread, and the runs go to allpin.executor, a process pool on the local cores or a Dask cluster given by `--scheduler` (README). A run reads SENSE 250 ns after a 5 A pulse of 200 ps edges, and its gain is that readout over the one at tt. The pad diodes carry rs_int as the same expression of the corner's contact parameters that the project's extraction carries (allpin extract's read_rs), so the trim sees diode B's nominal R_s.

The untrimmed cell has no layout. Its netlist therefore carries the MOS junctions that the kit's xschem symbols give in a simulation netlist, and the X to C wiring estimate of sizing.toml (7.3 fF). Without them the gain at tt_cold was 1.50 against 0.94 for the extracted cell, mostly because D1's source junction was missing (S2 in design_review.rst). With them the gains of ss, ff, tt_cold and tt_hot lie within 0.04 of the extracted cell's (stand-in risetime runs at code 2 before the trim, divided by tt's).

The worst-case function takes the least and the greatest gain over all runs and corners. The spread needs a base ratio of at most R0/g_max and a unit leg of at least (R0/g_min - R0/g_max)/7, so that code 0 brings the greatest gain to 1 and code 7 the least. A spread that needs a step above step_max_pct (12.5 %) is refused with a message, and a spread of one run has no unit leg and is refused as well. The study writes build/trim/trim.json (every readout and gain, the least and greatest, the base ratio, unit leg, nominal code, step, the drawn legs, each run's code and the gain left after it, the seeds) and build/trim/trim-study.md, copied to doc/trim-study.md. Both are rebuilt in CI and compared with the committed copies by signoff.

M4, M5 and the legs are drawn as fingers of one width and length, because legs of narrower fingers than M5's carried less current per um, and less again at -40 C, and a switch in a leg's source took more of it. The study keeps M4's width and tries it in 1 to 5 fingers (as many as the kit's 0.42 um allows). For each count it takes M5 as the most fingers that keep code 0 at or below the needed base ratio, and the unit leg as the fewest that bring code 7 to the least gain, and it picks the count with the finest step, then the fewest fingers. The base ratio and the unit leg that trim.json and sizing.json hold are these drawn ratios, next to the needed ones. The nominal code is the one whose ratio is nearest R0, and the step is the unit leg over R0. Each switch is switch_ratio (9) times its leg's width at 0.26 um, the shortest length at which the generator puts every gate contact on top. tests/test_trim.py compares the committed schematic with trim.json, and signoff's tlp bench measures the drawn step, range and reach at every corner (benches.md).

The study's result is in trim-study.md. With the present sizing the gains span 0.855 (mc17) to 1.191 (tt_cold), which need a step of 4.71 % of R0. M4 is 3 fingers of 0.83 um, M5 14 and the unit leg 1, a drawn step of 5.75 % of R0, and the nominal code is 3. The Monte Carlo runs span 0.855 to 1.086 and need codes 2 to 6. The study took 30 s on 8 cores (45 runs, `make trim` of this change).

The fault swapped_worst_case (tests/faults/swapped_worst_case.patch) swaps min and max in the worst-case function, and signoff's fault check runs tests/test_trim.py on the patched copy, which must print "worst_case returned the wrong least gain".

## Nominal curve

`allpin calibrate` (`make calibrate`) runs the tlp bench (benches.md) at tt on the project's extraction of the top cell, whose pad diodes carry the nominal R_s, with the ngspice options of signoff's configuration, and writes the readouts at the nominal code from 0.5 A to 5 A to build/calibration/calibration.csv. That is N, the firmware table, committed as design/negative_sensor/calibration.csv and held equal to the built one by signoff. It refuses a netlist whose pad diodes carry no series resistance. A fault build keeps the committed N and trim.

## M1's width against the calibrated error

`allpin shrink` predicts cal_error_a at each corner for M1 scaled by factors from 0.9 down to 0.01, with the model of the sizing (readouts from 0.5 A to 5 A at each code, the predicted N at tt, and the tlp bench's code search and two-point calibration). It takes the mildest factor whose predicted error is above twice the 0.5 A limit at some corner, with the calibration defined at every corner. With the present sizing no factor does. The largest predicted error is 0.48 A (tt_hot) at 0.025, and at 0.015 the calibration is undefined at tt_cold. The shrunk_m1 fault therefore plants 0.025 (M1 at 1.5 um), and tests/test_shrink.py checks that the patch holds the tool's choice. The stand-in on the fault's runs catches it with cal_error_a of 4 A at every corner, where r(5 A) - r(1 A) lies within the leakage floor, so the prediction is far off there.

## Listed misses

These test cases fail and are kept as strict expected failures, so CI stays green while they miss and fails once they pass.

| Test | Miss |
|---|---|
| tests/test_tables.py, test_d1_drop_scaled_to_2um_against_an_operating_point | D1's sweep is at 4 um. Scaled to 2 um its drop at 0.4 uA is 0.630 V against 0.608 V in an operating point of a 2 um device (tt), 22 mV high. The committed D1 is 4 um, where the table and the operating point agree within 5 mV. |
