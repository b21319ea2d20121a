# Series resistance of the pad diodes

Diodes A and B are drawn as 45 junction stripes of 1 um by 45 um each (layout.md), 2025 um2 and 4140 um of junction edge per diode. At 5 A the edge carries 1.21 mA/um, against the 10 mA/um that sizing.toml allows (pad.edge_ma_per_um, our own figure, because the kit gives no failure current for its diodes). The edge is therefore set by the series resistance below and not by the edge current. The junction area is that of the earlier 45 um square, so the kit junction's drop at a given current moves only through the longer perimeter (10.8 mV lower at 27 C and 67.2 mV lower at 125 C in build/tables/diode_b.csv of `allpin diode`, before and after), and that moved the tool's sizing (M1 60 um in 15 fingers, R0 = 5.80).

The kit's junction models carry no series resistance that ngspice can use (R14 in design_review.rst), so `allpin rs` estimates it from the layout and the kit's own figures, and the stand-in puts it into every pulse run.

## Estimate

R_s has two parts.

- The well part is the lateral path through the P-well (diode B) or the N-well (diode A) at low injection. Each stripe of width w injects evenly and drains through the gap g to the tap stripes on both long sides, so one stripe of length l gives sheet·(g + w/6)/(2·l), and the diode that over its 45 stripes. g is the generator's diff_spacing of 0.28 um. The sheet is sw_pw_rs (3816 ohm/sq, 4850 at res high, 2800 at res low) with the temperature terms of the kit's isolated P-well resistor (tref 30 C, 3.531e-3/K and 7.238e-6/K2, 1.40 times at 125 C), or sw_rnw with the kit's N-well coefficients for diode A. Conductivity modulation lowers this path at 5 A and the stripes' ends are left out, so it is an upper bound.
- The metal part is every contact and via on the diode's two nets taken in parallel, with the kit's resistance per cut (licon 182 ohm, 70 at res low and 296 at res high, mcon 9.3 ohm, via 4.5 ohm, via2 to via4 3.41 ohm) and their temperature coefficients. The counts come from the built GDS (layout/diode_metal.py). The plates and strips are fed over their whole area by the via stacks, so their lateral share is left out. The buses are the I/O cell's rails and are not counted. The metal part is a lower bound on the whole.

The band runs from the metal part (low end) to the metal part plus the well part (top), at every corner of the limits and of the crossings. The kit's rs_int read per um2 is a third estimate: 981 ohm·um2 over 2025 um2 gives 0.484 ohm for diode B and 600 ohm·um2 gives 0.296 ohm for diode A, both just above their band's top at tt (0.473 and 0.243 ohm), which is the order of magnitude the low-injection path gives.

| Corner | Diode B low end (ohm) | Diode B top (ohm) | Diode A low end (ohm) | Diode A top (ohm) |
|---|---|---|---|---|
| tt | 0.056 | 0.473 | 0.056 | 0.243 |
| ss | 0.098 | 0.627 | 0.098 | 0.335 |
| ff | 0.021 | 0.327 | 0.021 | 0.158 |
| tt_cold | 0.053 | 0.384 | 0.053 | 0.228 |
| tt_hot | 0.059 | 0.649 | 0.059 | 0.286 |
| ff_hot | 0.023 | 0.455 | 0.023 | 0.188 |

The full table with both parts is doc/pad-diode-band.md, which `allpin rs` writes (`make rs`) and signoff holds equal to the build.

The well formula was compared with a resistor mesh of one finger in ngspice, the sheet cut into 0.04 um by 0.5 um cells with the stripe injecting evenly and the tap ring all around grounded (tests/test_pad_diode.py, test_well_part_against_a_resistor_mesh). At the tt sheet of 3776 ohm/sq the mesh gives 18.47 ohm for one finger against 18.74 ohm from the formula, 1.4 % lower because the mesh also drains through the stripe's ends. The test holds the mesh within 10 % below the formula, which catches a factor of 2 in either term.

## Drawing criteria

A readout exactly linear in V_B, calibrated at 1 A and 5 A onto a nominal curve N taken at a nominal R_s, is left with a shape-only error where the corner's R_s differs from the nominal (R19). `allpin rs` computes it from diode B's sweep at each corner of the rows, with V_B = V_junction + I·R_s, at both ends of each corner's band, and takes the point of the band that makes the larger of those errors least over the five corners. With the nominal at each corner placed the same share of the way up its band, that point is the low end: the ff low end (21 mohm) already gives 0.153 A there and grows as the nominal rises, while the tops fall only from 0.13 A. Taken at tt alone the choice would be 12 % up the band, 0.107 ohm, with 0.064 A.

| Corner | Shape-only error, low end (A) | Shape-only error, top (A) | V_B(5 A) at the top (V) |
|---|---|---|---|
| tt | 0.000 | 0.126 | 3.28 |
| ss | 0.055 | 0.131 | 4.06 |
| ff | 0.153 | 0.117 | 2.56 |
| tt_cold | 0.021 | 0.127 | 2.89 |
| tt_hot | 0.031 | 0.127 | 4.04 |

- V_B(5 A) at the band's top stays within M1's 5.0 V gate rating at every corner, 4.04 V at 125 C (tt_hot) and 4.06 V at ss, where the resistor corner is high.
- The low end is 53 to 98 mohm at tt, ss, tt_cold and tt_hot, but 21 mohm at ff and ff_hot. The licon resistance of the kit's low resistor corner (70 ohm against 182) sets it, because the contacts are most of the metal part, and fewer contacts would raise the band's top with it.
- The kit's junction alone (R_s = 0) gives a shape-only error of 0.642 A against N at the nominal, at every corner, because the junction's drop is an affine function of ln I whose slope the calibration absorbs.

`allpin diode --rs` sweeps diode B at the low end, the nominal and the top of every corner (build/pad_diodes/diode_b_band.csv), and tests/test_pad_diode.py checks that 5 A through 0.3 ohm adds 1.5 V to the junction's drop within 1 mV, and that one 2025 um2 diode and 20 lines of 101.25 um2 give the same drop within 1 mV.

## The stand-in at R_s

`make standin` sets rs_int on every extracted pad-diode line to R_s at the run's corner times the diode's whole area, summed over all its lines between the same two nets, because Magic extracts each stripe as its own diode, and it refuses a line with m or a mult other than 1. Every pulse row is judged at the nominal R_s. N and the trim still come from runs with rs_int = 0.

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
