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

The metal part was compared with a hand sum of the same cut counts at the contact resistances of Magic's technology file (185 ohm for ndc, 585 for pdc, 9.3, 4.5, 3.41, 3.41 and 0.38 ohm), a second source. Diode B gives 0.1152 ohm by hand against 0.1171 ohm from the kit at 30 C, 1.6 % apart (tests/test_pad_diode.py, test_metal_part_against_a_hand_sum_at_magics_figures, which holds them within 5 % and a swap of rcn and rcp outside it).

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

`make sensitivity` (outside CI) reran signoff's tlp, risetime and droop runs of this build at R_s = 0 and at the band's low end, nominal and top of every corner, in build/sensitivity/BAND/BENCH/CORNER, and `python3 -m allpin.sensitivity` printed the tables below. The readouts are at the code that the tlp search chose, cal_error_a keeps N, and x_min_v, m1_vgs_max_v (the largest -V(PAD)) and well_lag_v come from the 200 ps copy of the risetime bench. Since the nominal is the low end, their rows are equal.

| R_s | Corner | R_s (ohm) | r(0.5 A) (uA) | r(1.0 A) (uA) | r(2.0 A) (uA) | r(3.0 A) (uA) | r(4.0 A) (uA) | r(5.0 A) (uA) | code | cal_error_a (A) | shift_pct | x_min_v (V) | m1_vgs_max_v (V) | well_lag_v (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| zero | tt | 0.000 | 47.1 | 60.2 | 75.5 | 85.5 | 93.1 | 99.3 | 5 | 0.006 | 1.79 | 0.909 | 0.921 | 0.663 |
| zero | ss | 0.000 | 39.1 | 49.1 | 61.4 | 69.8 | 76.3 | 81.6 | 7 | 0.055 | 1.09 | 0.907 | 0.921 | 0.686 |
| zero | ff | 0.000 | 48.9 | 61.8 | 76.5 | 85.9 | 93.0 | 98.7 | 1 | 0.023 | 1.53 | 0.887 | 0.920 | 0.616 |
| zero | tt_cold | 0.000 | 52.4 | 64.0 | 77.8 | 86.8 | 94.1 | 99.8 | 5 | 0.050 | 0.58 | 0.800 | 0.968 | 0.877 |
| zero | tt_hot | 0.000 | 31.1 | 44.3 | 59.2 | 68.9 | 76.2 | 82.2 | 7 | 0.005 | 1.69 | 1.230 | 0.798 | 0.433 |
| low | tt | 0.056 | 42.0 | 68.1 | 124.8 | 188.8 | 258.2 | 330.6 | 0 | 0.758 | 6.15 | -0.303 | 1.200 | 0.678 |
| low | ss | 0.098 | 37.3 | 71.7 | 165.0 | 279.0 | 398.0 | 484.5 | 0 | 0.606 | 3.81 | -1.049 | 1.406 | 0.708 |
| low | ff | 0.021 | 49.4 | 68.2 | 98.6 | 126.6 | 154.3 | 182.2 | 0 | 0.570 | 6.53 | 0.437 | 1.027 | 0.621 |
| low | tt_cold | 0.053 | 47.4 | 75.7 | 140.8 | 215.6 | 297.1 | 382.6 | 0 | 0.773 | 6.37 | -0.393 | 1.230 | 0.880 |
| low | tt_hot | 0.059 | 24.5 | 43.0 | 81.6 | 126.5 | 177.0 | 231.5 | 0 | 0.820 | 5.01 | 0.107 | 1.092 | 0.459 |
| nominal | tt | 0.056 | 42.0 | 68.1 | 124.8 | 188.8 | 258.2 | 330.6 | 0 | 0.758 | 6.15 | -0.303 | 1.200 | 0.678 |
| nominal | ss | 0.098 | 37.3 | 71.7 | 165.0 | 279.0 | 398.0 | 484.5 | 0 | 0.606 | 3.81 | -1.049 | 1.406 | 0.708 |
| nominal | ff | 0.021 | 49.4 | 68.2 | 98.6 | 126.6 | 154.3 | 182.2 | 0 | 0.570 | 6.53 | 0.437 | 1.027 | 0.621 |
| nominal | tt_cold | 0.053 | 47.4 | 75.7 | 140.8 | 215.6 | 297.1 | 382.6 | 0 | 0.773 | 6.37 | -0.393 | 1.230 | 0.880 |
| nominal | tt_hot | 0.059 | 24.5 | 43.0 | 81.6 | 126.5 | 177.0 | 231.5 | 0 | 0.820 | 5.01 | 0.107 | 1.092 | 0.459 |
| top | tt | 0.473 | voids | voids | voids | voids | voids | voids | voids | voids | 1.21 | -3.074 | 3.251 | 0.744 |
| top | ss | 0.627 | voids | voids | voids | voids | voids | voids | voids | voids | 0.86 | -3.826 | 4.003 | 0.768 |
| top | ff | 0.327 | 155.1 | 359.9 | 630.6 | 730.7 | 804.4 | 867.0 | 0 | 0.510 | 1.52 | -2.349 | 2.538 | 0.701 |
| top | tt_cold | 0.384 | 190.1 | 487.4 | 742.8 | 869.4 | 967.8 | 1046.1 | 0 | 0.260 | 1.49 | -2.722 | 2.866 | 0.898 |
| top | tt_hot | 0.649 | 163.8 | 436.1 | 595.3 | 688.4 | 762.6 | 825.3 | 0 | 0.089 | 0.73 | -3.750 | 3.987 | 0.595 |

| R_s | R_s at ff_hot (ohm) | droop_pct |
|---|---|---|
| zero | 0.000 | 1.69 |
| low | 0.023 | 1.57 |
| nominal | 0.023 | 1.57 |
| top | 0.455 | 0.64 |

At the band's top the tlp runs at tt and ss void (Timestep too small at a stripe's internal node at the 5 A edge), so those cells of the table say so. Other solver settings did not mend it without breaking other runs:

- abstol 1e-10 with vntol 1e-5 on the whole top band still voided tt and ss, and gave the nominal runs within 2e-5 A of cal_error_a and 0.002 % of shift_pct.
- abstol 1e-9 with vntol 1e-4, gmin 1e-10 and a 0.1 ns step limit, each tried in a separate ngspice run of the top tt folder outside `make sensitivity`, voided as well.
- Gear integration let the top tt run through in such a separate run, but over the bands it voided the top ff tlp and ss risetime runs and, at the nominal, the tt and tt_cold tlp runs and the ss risetime run.

The stand-in therefore keeps the decks' own integration and tolerances. The risetime and droop runs complete at every point of the band.

What the runs show:

- The sensor as sized does not survive any series resistance in the band. Already at the nominal R_s, 56 mohm at tt, node X falls to -0.30 V at 5 A (-1.05 V at ss), which forward biases D1's N-well and M2B's drain into the substrate, and the 5 A readout reaches 330 uA (485 uA at ss) against a rail range near 100 uA. The code search ends at code 0, the end of the trim range, at every corner.
- calibrated_error misses at the nominal, 0.57 to 0.82 A, because N was taken without R_s and the curve's shape moves with it. At the band's top the readout flattens above 2 A and reads 825 to 1046 uA at 5 A.
- rise_time holds across the band, at most 6.5 % (ff, nominal), and droop falls with R_s (1.69 % at R_s = 0, 0.64 % at the top).
- M1's gate-source voltage at 5 A follows V_B, 1.41 V at the nominal (ss) and 4.00 V at the top (ss), within its 5.0 V rating.
- The P-well lag rises slightly with R_s, 0.46 to 0.88 V at the nominal against 0.43 to 0.88 V at R_s = 0.

The circuit that holds the rows across this band, for example a limit of M1's drive in its drain path (R15), is the subject of the architecture study that follows.

## What the models leave out

- Conductivity modulation of the well at 5 A, which lowers the well part below the estimate, and its build-up over about 0.3 ns, by which a 200 ps edge can see more than the steady R_s (R18). No bounding run is made yet.
- Current crowding in the contacts and the plates' lateral share, which make the metal part a lower bound.
- The extracted netlist holds no resistance of the diodes' own wiring, only the stand-in's R_s.
