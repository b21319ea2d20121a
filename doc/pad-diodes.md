# Series resistance of the pad diodes

Diodes A and B are drawn as 45 junction stripes of 1 um by 45 um each (layout.md), 2025 um2 and 4140 um of junction edge per diode. At 5 A the edge carries 1.21 mA/um, against the 10 mA/um that sizing.toml allows (pad.edge_ma_per_um, our own figure, because the kit gives no failure current for its diodes). The edge is therefore set by the series resistance below and not by the edge current. The junction area is that of the earlier 45 um square, so the kit junction's drop at a given current moves only through the longer perimeter (10.8 mV lower at 27 C and 67.2 mV lower at 125 C in build/tables/diode_b.csv of `allpin diode`, before and after), and that moved the tool's sizing (M1 60 um in 15 fingers, R0 = 5.80).

The kit's junction models carry no series resistance that ngspice can use (R14 in design_review.rst), so `allpin rs` estimates it from the layout and the kit's own figures, and the project's extraction of the top cell, on which signoff judges every pulse row, carries it in each pad-diode line.

## Estimate

R_s has two parts.

- The well part is the lateral path through the P-well (diode B) or the N-well (diode A) at low injection. Each stripe of width w injects evenly and drains through the gap g to the tap stripes on both long sides, so one stripe of length l gives sheet·(g + w/6)/(2·l), and the diode that over its 45 stripes. g is the generator's diff_spacing of 0.28 um. The sheet is sw_pw_rs (3816 ohm/sq, 4850 at res high, 2800 at res low) with the temperature terms of the kit's isolated P-well resistor (tref 30 C, 3.531e-3/K and 7.238e-6/K2, 1.40 times at 125 C), or for diode A the N-well sheet rnw of the corner's resistor file (1700 ohm/sq, 2022 at res high and 1378 at res low) with the kit's N-well coefficients. The continuous sw_rnw is not used, because it carries a Monte Carlo term that the netlist's expression must not hold. Conductivity modulation lowers this path at 5 A and the stripes' ends are left out, so it is an upper bound.
- The metal part is every contact and via on the diode's two nets taken in parallel, each valued as the kit's own contact models value it (mrcn, mrcp, mrcl1, mrcvia to mrcvia4): a licon by the diffusion it lands on, rcn on N+ (182 ohm, 103.6 at res low and 296.1 at res high) and rcp on P+ (600 ohm, 411 and 789), mcon at rcl1 (9.3 ohm), via at rcvia (4.5 ohm), via2 and via3 at 3.41 ohm and via4 at rcvia4 (0.38 ohm), from the resistor file that the corner includes (rescap/res_*__cap_*.spice), with the models' temperature coefficients about 30 C (+8.2 % for rcp at 125 C). layout/diode_metal.py counts each net's licons by the implant under them, from the GDS. The plates and strips are fed over their whole area by the via stacks, so their lateral share is left out. The buses are the I/O cell's rails and are not counted. The metal part is a lower bound on the whole.

The band runs from the metal part (low end) to the metal part plus the well part (top), at every corner of the limits and of the crossings. The kit's rs_int read per um2 is a third estimate: 981 ohm·um2 over 2025 um2 gives 0.484 ohm for diode B and 600 ohm·um2 gives 0.296 ohm for diode A, near their band's top at tt (0.534 and 0.262 ohm), which is the order of magnitude the low-injection path gives. The figures below are from `make rs` on the build of this change.

| Corner | Diode B low end (ohm) | Diode B nominal (ohm) | Diode B top (ohm) | Diode A low end (ohm) | Diode A nominal (ohm) | Diode A top (ohm) |
|---|---|---|---|---|---|---|
| tt | 0.117 | 0.143 | 0.534 | 0.075 | 0.087 | 0.262 |
| ss | 0.166 | 0.199 | 0.696 | 0.117 | 0.131 | 0.339 |
| ff | 0.076 | 0.095 | 0.381 | 0.045 | 0.054 | 0.196 |
| tt_cold | 0.113 | 0.134 | 0.445 | 0.072 | 0.083 | 0.247 |
| tt_hot | 0.127 | 0.164 | 0.716 | 0.080 | 0.094 | 0.307 |
| ff_hot | 0.082 | 0.109 | 0.514 | 0.048 | 0.059 | 0.232 |

The P+ contacts set most of the metal part: diode B's 6388 P+ tap contacts alone are 600/6388 = 94 mohm at tt, and diode A's 17820 P+ junction contacts 34 mohm. With every licon at the N+ figure, as the band was first built, diode B's metal part was 0.056 ohm at tt.

The metal part was compared with a hand sum of the same cut counts at the contact resistances of Magic's technology file (185 ohm for ndc, 585 for pdc, 9.3, 4.5, 3.41, 3.41 and 0.38 ohm), a second source. Summed term by term, diode B gives 0.1152 ohm against 0.1171 ohm from the kit at 30 C, 1.6 % apart (tests/test_pad_diode.py, test_metal_part_against_a_hand_sum_at_magics_figures, which holds them within 5 % and a swap of rcn and rcp outside it).

The full table with both parts is doc/pad-diode-band.md, which `allpin rs` writes (`make rs`) and signoff holds equal to the build.

The well formula was compared with a resistor mesh of one finger in ngspice, the sheet cut into 0.04 um by 0.5 um cells with the stripe injecting evenly and the tap ring all around grounded (tests/test_pad_diode.py, test_well_part_against_a_resistor_mesh). At the tt sheet of 3776 ohm/sq the mesh gives 18.47 ohm for one finger against 18.74 ohm from the formula, 1.4 % lower because the mesh also drains through the stripe's ends. The test holds the mesh within 10 % below the formula, which catches a factor of 2 in either term.

## Drawing criteria

A readout exactly linear in V_B, calibrated at 1 A and 5 A onto a nominal curve N taken at a nominal R_s, is left with a shape-only error where the corner's R_s differs from the nominal (R19). `allpin rs` computes it from diode B's sweep at each corner of the rows, with V_B = V_junction + I·R_s, at both ends of each corner's band, and takes the point of the band that makes the larger of those errors least over the five corners. With the nominal at each corner placed the same share of the way up its band, that point is 6.25 % up the band, 0.143 ohm at tt, where the larger error is 0.052 A (ss, top).

| Corner | Shape-only error, low end (A) | Shape-only error, top (A) | V_B(5 A) at the top (V) |
|---|---|---|---|
| tt | 0.013 | 0.047 | 3.59 |
| ss | 0.008 | 0.052 | 4.40 |
| ff | 0.051 | 0.040 | 2.83 |
| tt_cold | 0.001 | 0.048 | 3.19 |
| tt_hot | 0.029 | 0.047 | 4.38 |

- V_B(5 A) at the band's top stays within M1's 5.0 V gate rating at every corner, 4.38 V at 125 C (tt_hot) and 4.40 V at ss, where the resistor corner is high.
- The low end is 76 mohm at ff and 82 mohm at ff_hot, well above the 50 mohm below which the shape-only error alone grows past 0.16 A. The kit's low resistor corner (rcp 411 ohm against 600) sets it.
- The kit's junction alone (R_s = 0) leaves a shape-only error of 0.719 A against N at the nominal, at every corner, because the junction's drop is an affine function of ln I whose slope the calibration absorbs. The R_s = 0 runs are therefore expected to miss calibrated_error.

`allpin diode --rs` sweeps diode B at the low end, the nominal and the top of every corner (build/pad_diodes/diode_b_band.csv), and tests/test_pad_diode.py checks that 5 A through 0.3 ohm adds 1.5 V to the junction's drop within 1 mV, and that one 2025 um2 diode and 20 lines of 101.25 um2 give the same drop within 1 mV.

## Sign-off on the project's extraction

The top cell is signed off on the project's own extraction (signoff's `extracted` setting). `make extraction` flattens build/gds/negative_sensor.gds (layout/flatten.py), extracts it in Magic (layout/extract.tcl) and runs `allpin extract`, which converts the pad diodes' area and perimeter to um2 and um, names the probed nets as the schematic does (xcore_c, xcore_x, xcore_pw, xcore_y), and writes every pad-diode line with rs_int as an expression of the corner's own parameters:

    .param rs_db = {rcn/17820+rcl1/11250+rcvia/18900+rcvia2/1125+rcvia3/1125+rcvia4/1508+rcp/6388+...+sw_pw_rs*6.893e-06}
    X3 VSS PAD sky130_fd_pr__diode_pw2nd_05v5 perim=92 area=45 rs_int={rs_db*2025}

rs_int on every line is R_s times the diode's whole area, summed over all its lines between the same two nets, because Magic extracts each stripe as its own diode. A line with m or a mult other than 1 is refused. The same function of allpin/pad_diode.py (series_terms) gives this expression, the band and the stand-in's R_s, so the three cannot disagree.

ngspice leaves a subcircuit parameter that names temper unevaluated, so the expression holds the bare parameters, which are the figures at the models' 30 C. The signed-off runs therefore leave out the temperature terms: diode B is 0.144 ohm in the netlist against 0.164 ohm at 125 C and 0.134 ohm at -40 C with them (rs.json, netlist_ohm beside nominal_ohm). The P+ contacts alone rise 8.2 % at 125 C, and the well part 40 %. The stand-in and the crossings run with the terms.

One finger of diode B taken from the built netlist, carrying its share of 5 A (0.111 A), adds 0.7183 V over the same finger with rs_int = 0 at tt, 1.0002 V at res high and 0.4748 V at res low, 0.36 % above 5 A times the band's nominal at tt, ss and ff (0.7158, 0.9965 and 0.4731 V), which is the 27 C temperature term (tests/test_extraction.py, test_one_finger_adds_the_nominal_series_resistance).

### Pulse runs in ngspice

In the first picoseconds of the 5 A edge ngspice's Newton solve at a pad diode's internal node fails to converge at some corners, and the step then collapses ("Timestep too small" at about 100.006 ns) or crawls. With the kit's default options the ff tlp run voided and the ss risetime run was still running after 12 minutes. The trials below were run on copies of signoff's run folders with the kit's spinit (ngbehavior=hsa, as signoff runs them), tlp and risetime at the five corners:

| Options | Runs that void or crawl |
|---|---|
| default (reltol 1e-3) | tlp ff, risetime ss (crawls) |
| reltol 1e-4 | all ten |
| method=gear | tlp tt, tlp tt_cold |
| method=gear, chgtol 1e-15 | tlp ff, tt_cold, tt_hot, risetime ss, tt_cold |
| chgtol 1e-15 | tlp ss, tlp ff (signoff run) |
| abstol 1e-10, chgtol 1e-16 | risetime tt_cold |
| cshunt 1e-17 | tlp ff, risetime ss (crawls) |
| reltol 2e-3 | none |
| reltol 3e-3 | none |

Without the kit's spinit, gear integration, backward Euler (gear with maxord 1), itl4 = 100, a 0.1 ns step limit, chgtol 1e-16 and 1e-17, and xmu 0.2 each voided some corner as well. With chgtol 1e-15 and the same options the ff tlp run voided on one extraction and finished when only the order of its capacitor lines was changed, so which run voids is a property of the solve, not of the circuit.

signoff's configuration therefore sets reltol = 2e-3. It completed all 22 runs (standby, droop, swing, risetime and tlp) on two orderings of the extraction, and where the default also finishes the figures agree within 0.003 A of cal_error_a (tt 0.3787 against 0.3765 A, ss 0.5609 against 0.5630 A), 0.0013 % of shift_pct, 1e-5 % of droop_pct and 0.1 % of the swing ratio.

## Sensitivity of the present sensor

`make sensitivity` (outside CI) reran the tlp, risetime and droop runs of signoff's last run of this build at R_s = 0 and at the band's low end, nominal and top of every corner, with the temperature terms, in build/sensitivity/BAND/BENCH/CORNER, and `python3 -m allpin.sensitivity` printed the tables below. The readouts are at the code that the tlp search chose, cal_error_a keeps N, and x_min_v, m1_vgs_max_v (the largest -V(PAD)) and well_lag_v come from the 200 ps copy of the risetime bench.

| R_s | Corner | R_s (ohm) | r(0.5 A) (uA) | r(1.0 A) (uA) | r(2.0 A) (uA) | r(3.0 A) (uA) | r(4.0 A) (uA) | r(5.0 A) (uA) | code | cal_error_a (A) | shift_pct | x_min_v (V) | m1_vgs_max_v (V) | well_lag_v (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| zero | tt | 0.000 | 47.1 | 60.2 | 75.5 | 85.5 | 93.1 | 99.2 | 5 | 0.006 | 1.71 | 0.909 | 0.920 | 0.666 |
| zero | ss | 0.000 | 39.1 | 49.1 | 61.4 | 69.7 | 76.2 | 81.6 | 7 | 0.056 | 1.09 | 0.907 | 0.920 | 0.688 |
| zero | ff | 0.000 | 48.9 | 61.8 | 76.5 | 85.9 | 93.0 | 98.7 | 1 | 0.023 | 1.53 | 0.887 | 0.920 | 0.619 |
| zero | tt_cold | 0.000 | 52.4 | 64.2 | 78.0 | 86.8 | 93.9 | 99.8 | 5 | 0.070 | 0.73 | 0.800 | 0.967 | 0.867 |
| zero | tt_hot | 0.000 | 31.1 | 44.3 | 59.2 | 68.9 | 76.2 | 82.2 | 7 | 0.005 | 1.69 | 1.230 | 0.798 | 0.434 |
| low | tt | 0.117 | 55.7 | 108.8 | 241.5 | 390.7 | 512.5 | 572.5 | 0 | 0.315 | 3.31 | -1.211 | 1.502 | 0.695 |
| low | ss | 0.166 | 50.8 | 118.4 | 305.6 | 479.4 | 552.8 | 603.8 | 0 | 0.462 | 2.71 | -1.529 | 1.745 | 0.722 |
| low | ff | 0.076 | 63.3 | 104.8 | 194.3 | 292.3 | 394.1 | 490.3 | 0 | 0.663 | 4.39 | -0.736 | 1.295 | 0.641 |
| low | tt_cold | 0.113 | 64.5 | 128.5 | 291.5 | 474.0 | 610.1 | 674.8 | 0 | 0.279 | 3.41 | -1.292 | 1.528 | 0.876 |
| low | tt_hot | 0.127 | 33.8 | 70.1 | 165.8 | 282.3 | 397.0 | 465.8 | 0 | 0.523 | 2.50 | -1.026 | 1.428 | 0.488 |
| nominal | tt | 0.143 | 62.4 | 129.4 | 298.7 | 473.6 | 564.0 | 616.5 | 0 | 0.375 | 2.95 | -1.383 | 1.631 | 0.700 |
| nominal | ss | 0.199 | 58.6 | 145.3 | 378.3 | 525.1 | 591.9 | 644.6 | 0 | 0.553 | 2.42 | -1.712 | 1.909 | 0.727 |
| nominal | ff | 0.095 | 68.7 | 119.7 | 234.3 | 359.8 | 482.7 | 567.3 | 0 | 0.495 | 3.50 | -1.011 | 1.390 | 0.646 |
| nominal | tt_cold | 0.134 | 71.4 | 150.1 | 350.7 | 556.8 | 657.7 | 717.7 | 0 | 0.403 | 3.16 | -1.425 | 1.631 | 0.877 |
| nominal | tt_hot | 0.164 | 39.5 | 88.2 | 222.2 | 374.3 | 469.1 | 516.7 | 0 | 0.293 | 2.01 | -1.291 | 1.610 | 0.499 |
| top | tt | 0.534 | 215.7 | 516.4 | 696.9 | 805.7 | 889.5 | 957.7 | 0 | 0.073 | 1.07 | -3.369 | 3.549 | 0.752 |
| top | ss | 0.695 | voids | voids | voids | voids | voids | voids | voids | voids | 0.76 | -4.153 | 4.334 | 0.773 |
| top | ff | 0.381 | 179.9 | 423.1 | 666.1 | 768.2 | 845.2 | 909.2 | 0 | 0.386 | 1.34 | -2.617 | 2.804 | 0.705 |
| top | tt_cold | 0.445 | 226.2 | 563.4 | 784.3 | 916.9 | 1017.3 | 1097.7 | 0 | 0.097 | 1.29 | -3.016 | 3.162 | 0.892 |
| top | tt_hot | 0.716 | 187.8 | 463.3 | 615.7 | 712.0 | 789.4 | 854.1 | 0 | 0.054 | 0.66 | -4.073 | 4.317 | 0.597 |

| R_s | R_s at ff_hot (ohm) | droop_pct |
|---|---|---|
| zero | 0.000 | 1.69 |
| low | 0.082 | 1.32 |
| nominal | 0.109 | 1.23 |
| top | 0.514 | 0.59 |

The tlp run at the band's top at ss voided ("Timestep too small" at 100.009 ns at a finger's internal node) with reltol = 2e-3 as well, so its cells say so. It is listed as a miss of the stand-in, which gates nothing.

What the runs show:

- The sensor as sized does not survive the drawn series resistance. At the nominal R_s node X falls to -1.01 V (ff) to -1.71 V (ss) at 5 A, which forward biases D1's N-well and M2B's drain into the substrate, and the 5 A readout reaches 517 to 718 uA against a rail range near 100 uA. The code search ends at code 0, the end of the trim range, at every corner.
- calibrated_error misses at ss at the nominal (0.553 A with the temperature terms, 0.561 A in signoff's own run without them), because N was taken without R_s and the curve's shape moves with it. The temperature terms move tt_hot from 0.355 A (signoff, 0.144 ohm) to 0.293 A (0.164 ohm). At the band's top the readout flattens above 2 A, and at the low end the error reaches 0.663 A (ff).
- rise_time holds across the band, at most 4.39 % (ff, low end), and droop falls with R_s (1.69 % at R_s = 0, 0.59 % at the top).
- M1's gate-source voltage at 5 A follows V_B, 1.91 V at the nominal (ss) and 4.33 V at the top (ss), within its 5.0 V rating.
- The P-well lag moves little with R_s, 0.50 to 0.88 V at the nominal against 0.43 to 0.87 V at R_s = 0.

The circuit that holds the rows across this band, for example a limit of M1's drive in its drain path (R15), is the subject of the architecture study that follows.

## Corner crossings

`make crossings` (outside CI) ran the benches with `signoff sim` at the crossings of signoff/crossings.toml on the project's extraction, and the stand-in reran the pulse runs at each crossing's nominal R_s with the temperature terms. In this run the risetime bench was simulated one corner at a time, because its ss_cold run crawled (over 12 minutes at 150.8 ns, after the 20 ns copy's falling edge, also with reltol 3e-3 and 5e-3) and was stopped. The tlp run at ff_rc_high voided ("Timestep too small" at 100.008 ns at a finger's internal node).

| Crossing | Diode B R_s, netlist (ohm) | Diode B R_s with terms (ohm) | cal_error_a, netlist (A) | cal_error_a with terms (A) | shift_pct with terms | droop_pct with terms |
|---|---|---|---|---|---|---|
| tt | 0.144 | 0.143 | 0.379 | 0.375 | 2.95 | 0.78 |
| ss_cold | 0.200 | 0.186 | 0.598 | 0.562 | crawls | 0.57 |
| ff_hot_3v0 | 0.095 | 0.109 | 0.596 | 0.462 | 2.81 | 1.23 |
| ff_rc_high | 0.200 | 0.199 | voids | voids | 2.15 | 0.65 |
| ss_rc_low | 0.095 | 0.095 | 0.638 | 0.647 | 3.94 | 0.93 |

calibrated_error misses at ss_cold and ss_rc_low with and without the temperature terms, and at ff_hot_3v0 only without them (0.596 A against 0.462 A), for the reason given above. The rise_time and droop rows hold wherever the run finishes. The standby current is at most 0.203 uA (ff_hot_3v0, pad at 0 V).

## What the models leave out

- Conductivity modulation of the well at 5 A, which lowers the well part below the estimate, and its build-up over about 0.3 ns, by which a 200 ps edge can see more than the steady R_s (R18). No bounding run is made yet.
- Current crowding in the contacts and the plates' lateral share, which make the metal part a lower bound.
- The extracted netlist holds no resistance of the diodes' own wiring beyond the cuts of R_s, and no temperature term of R_s.
