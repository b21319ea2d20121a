# First-pass sizing of the negative level sensor

The first pass loaded M1 with a single diode-connected PMOS M2. That load was later replaced by two stacked devices (stacked-load.md), and the figures below are those of the first pass.

The first-pass sizes come from a hand calculation in short ngspice decks, not from the sizing tool. The decks are in design/negative_sensor/hand/. Each runs the kit's combined models with one thread and prints its figures as "name = value", and `run.sh` there runs every deck at its corners, each in its own folder under build/hand/DECK_CORNER/ with a summary in build/hand/summary.txt. The sizes are written to design/negative_sensor/first_pass.toml.

We made these assumptions in every deck:

- Diode B is one diode_pw2nd_05v5 of 45 x 45 um (area 2025 um², perimeter 180 um).
- In the transient and AC decks the g5v0d10v5 devices have 0.6 um of source and drain length, so their junctions are in the MOS models.
- The P-well has an explicit 40 fF to VDDIO for its capacitance to the deep N-well.
- D1's body is at X. With the body at C, as first drawn, the stored level is lost during the hold (review-cases.md), and topology.py was changed to match.

Corner names are those of the limits file.

## Sizes

| Device | W (um) | L (um) | Set by |
|---|---|---|---|
| M1 | 40 | 1 | charging current at 5 A at ss and tt_cold |
| MB1 | 1 | 0.5 | unchanged, strongly on whenever PAD is high |
| MB2 | 20 | 0.5 | well recovery in the first nanosecond of the edge |
| M2 | 1.2 | 1 | X at 5 A at ff |
| D1 | 2 | 0.5 | unchanged |
| M6 | 7 | 7 | between the charging and parasitic bounds on C |
| M7 | 0.42 | 1 | off leakage at ff_hot |
| M3 | 2 | 1 | overdrive at 5 A, small gate load on C |
| M4 | 4 | 1 | mirror input |
| M5 | 6 | 1 | base leg, half the nominal ratio |
| ML0, ML1, ML2 | 3, 6, 12 | 1 | unit leg of a quarter of the nominal ratio |
| MS0, MS1, MS2 | 1, 2, 4 | 0.15 | scaled with their legs |

## Diode B

The diode model has no process corner, so ss and ff give the tt figures. Only temperature moves the drop.

| Corner | V_B at 0.5 A (V) | V_B at 1 A (V) | V_B at 5 A (V) | 1 A to 5 A (mV) |
|---|---|---|---|---|
| tt, ss, ff | 0.854 | 0.877 | 0.931 | 54 |
| tt_cold | 0.908 | 0.926 | 0.968 | 42 |
| tt_hot, ff_hot | 0.763 | 0.794 | 0.865 | 71 |

All from diode_b.sp, a DC sweep of the pad current.

## M1

M1's gate-source voltage is V_B, so over 1 to 5 A it only sees the 42 to 71 mV above. At 0.79 to 0.97 V the device sits in moderate inversion, where the current rises about twofold over that range, a power of 0.37 to 0.50 of the pad current. This is a property of the bias point and does not change with W, so the first pass cannot make M1 linear. The calibration against the nominal curve absorbs the curvature. M1's width then sets only the current level, and we chose it so that D1 can charge C within the 10 ns plateau of a 20 ns rise at the slowest corners (see the capacitor below).

| Corner | I(M1) at 1 A (uA) | I(M1) at 3 A (uA) | I(M1) at 5 A (uA) | 5 A over 1 A | Power |
|---|---|---|---|---|---|
| tt | 26.7 | 44.1 | 54.3 | 2.04 | 0.44 |
| ss | 15.7 | 27.8 | 35.4 | 2.25 | 0.50 |
| ff | 42.6 | 65.9 | 78.7 | 1.85 | 0.38 |
| tt_cold | 17.4 | 30.2 | 38.0 | 2.18 | 0.48 |
| tt_hot | 34.2 | 55.1 | 67.1 | 1.96 | 0.42 |
| ff_hot | 48.6 | 74.3 | 88.1 | 1.81 | 0.37 |

All from m1_m2.sp, a DC sweep with M2 as the load and the well held by MB1 and MB2. At 5 A M1's current spans 35 to 88 uA over the corners, a factor of 2.5.

## M2 and node X

M2 was sized so that X stays above VSS at 5 A at ff with about 0.3 V to spare. A smaller M2 would give M3 more overdrive at every corner, but by no more than that margin.

| Corner | X at 1 A (V) | X at 5 A (V) | VSG of M2 at 5 A (V) | Deck |
|---|---|---|---|---|
| tt | 1.216 | 0.625 | 2.675 | m1_m2 |
| ss | 1.444 | 0.924 | 2.376 | m1_m2 |
| ff | 0.947 | 0.303 | 2.997 | m1_m2 |
| tt_cold | 1.465 | 1.026 | 2.274 | m1_m2 |
| tt_hot | 0.974 | 0.219 | 3.081 | m1_m2 |
| ff_hot | 0.720 | -0.066 | 3.366 | m1_m2 |

In the 5 A, 200 ps transient at ff (core_tran.sp) X is 0.314 V at the end of the plateau and never below 0.309 V. At ff_hot, which only the droop row uses, X ends 66 mV below VSS. That forward biases D1's N-well, now at X, by far less than a junction drop.

## Stored level, M3 and the mirror

The stored level is VDDIO minus V(C) at readout, 1 us after the falling edge. M3's overdrive is the stored level minus M3's |Vth| from the model at that bias. SENSE is the current into the SENSE pin at readout with trim code 2 (TRIM1 high).

| Corner | D1 drop at 5 A (V) | Stored level (V) | M3 overdrive (V) | SENSE at 5 A (uA) |
|---|---|---|---|---|
| tt | 0.716 | 1.934 | 0.992 | 99.5 |
| ss | 0.752 | 1.601 | 0.616 | 42.8 |
| ff | 0.665 | 2.308 | 1.409 | 182.7 |
| tt_cold | 0.753 | 1.506 | 0.425 | 31.9 |
| tt_hot | 0.591 | 2.461 | 1.722 | 179.4 |

All from core_tran.sp at 5 A and 200 ps rise. M3's overdrive reaches 1 V at tt only to within 10 mV and falls short at ss and tt_cold. Case 2 of review-cases.md gives the consequence for the rise-time row.

M3 at 2/1 um keeps its gate small against M6 and carries 33 uA at tt. The nominal ratio R0 = (M5 + ML1)/M4 = 12/4 = 3 brings the full-scale SENSE current at tt to 99.5 uA. The base leg is half of R0 and the unit leg a quarter, so the codes span 0.5 to 2.25 times R0. This covers the corner gains of the table (0.32 to 1.84 of tt) only in part, and the trim study will replace both values.

## Capacitor and reset switch

The capacitance on C was read with an AC source on C at a stored level of 2.0 V, with M6 on a separate source (c_node.sp).

| Figure | tt | ff_hot |
|---|---|---|
| Capacitance on C without M6 (fF) | 5.9 | 5.9 |
| M6 (fF) | 136.8 | 136.3 |
| M6 over the rest | 23 | 23 |
| Leakage on C (pA) | 3.3 | 17.5 |
| of which M7 (pA) | 0.0 | 1.3 |

The lower bound on M6 is ten times the rest, 59 fF, plus whatever the wiring and D1's junction add after layout. The upper bound is the charge that M1 can deliver in a 10 ns plateau at 5 A, I(M1) times 10 ns over the stored level. That gives 221 fF at ss (35.4 uA, 1.60 V) and 252 fF at tt_cold (38.0 uA, 1.51 V). M6 at 7 x 7 um sits between the two.

Droop is far below its limit. The ff_hot leakage of 17.5 pA over the 1.8 us between the two droop samples moves 143 fF by 0.22 mV, 0.011 % of a 2 V level, and 0.02 % with half of M6. The transient droop figure of core_tran.sp, taken between 100 ns after the pulse and 2 us after its start, is 0.025 to 0.056 % at the five other corners. It is larger than the leakage alone, most likely because D1 is still charging C at the first sample. Most of the leakage is D1's reverse current, not M7's, so a longer M7 would not help. As review R5 expected, the half_capacitor fault cannot be caught by the droop row at these figures.

The core transient did not finish at ff_hot within 10 CPU minutes (the one at tt_hot takes about 7), while the other corners take about 10 s. The benches may meet the same slowdown at the hot corners, and the CI budget should allow for it.

## Well-bias pair

MB1 stays at 1/0.5 um. Its gate is PAD, so it is strongly on whenever PAD is high, and it kept the well between -0.15 and 0.13 V on 1 ns pad swings of 0 to 3.3 V (well_swing.sp, tt).

MB2 was widened from 4 to 20 um. Its width does not bring the peak well lag near 0.3 V, but it shortens the time the well stays above PAD after the edge. With 4 um the readout at tt fell by 20.4 % between 200 ps and 20 ns rise (core_mb2w4 and core_mb2w4_rise20), with 20 um by 8.5 % (core_tran and core_rise20). At 64 um the shift at ss and tt_cold falls further (review-cases.md, case 1), which we found after the first-pass values were handed over. Case 1 also has the lag figures.

| Corner | SENSE at 200 ps rise (uA) | SENSE at 20 ns rise (uA) | Shift (%) |
|---|---|---|---|
| tt | 99.5 | 91.0 | 8.5 |
| ss | 42.8 | 37.1 | 13.4 |
| ff | 182.7 | 172.7 | 5.5 |
| tt_cold | 31.9 | 26.1 | 18.2 |
| tt_hot | 179.4 | 171.9 | 4.2 |

All from core_tran.sp and core_rise20 (the same deck with a 20 ns rise).

## Standby current

standby.sp holds RESET_N low from the start and releases it at 50 ns, as the standby bench does, then averages the VDDIO current from 1.0 to 1.1 us with PAD held at 0 V and at 3.3 V. The deck has no diode A.

| Corner | PAD at 0 V (nA) | PAD at 3.3 V (nA) | SENSE at 0 V (nA) | SENSE at 3.3 V (nA) |
|---|---|---|---|---|
| tt | 0.022 | 0.008 | 0.015 | 0.015 |
| ff_hot | 1.30 | 0.12 | 0.20 | 0.20 |

All from standby.sp (run.sh, standby_tt and standby_ff_hot). The standby current is three orders of magnitude below the 2 uA limit.

### Why the first hand figure was 0.40 nA

The first version of standby.sp started with RESET_N high and pulled it low from 10 to 50 ns. It gave 0.40 nA at tt with PAD at 0 V and 1.45 nA at ff_hot, while signoff's standby bench gave 0.071 nA at tt on the extracted cell. The cause is the deck's reset, not the netlist and not the averaging window. `standby_reset.sh` in the hand folder runs each deck with both resets over the same window (1.0 to 1.1 us), the bench on signoff's extracted netlist of the tt run.

| Run | Netlist | RESET_N at 0 s | VDDIO current at PAD 0 V (nA) | V(C) at 1 ns (V) | V(X) at 1 ns (V) | X in the window (mV) | C in the window (mV) |
|---|---|---|---|---|---|---|---|
| hand_low | hand deck | low | 0.022 | | | | |
| hand_high | hand deck | high | 0.397 | | | | |
| bench_low | extracted | low | 0.071 | 3.300 | 2.958 | +0.006 | -0.087 |
| bench_high | extracted | high | 0.766 | 2.875 | 2.706 | +2.01 | -1.29 |

With RESET_N high at 0 s, the operating point leaves C floating, and the leakage balance puts it at 2.88 V and X at 2.71 V. The reset then lifts C to VDDIO, and X, which only subthreshold currents feed, is still rising by 2 mV per 100 ns at the readout time. The VDDIO current in the window is mostly that settling, so it is no standby current. With RESET_N low at 0 s the operating point already has C at VDDIO, and X moves by 6 uV over the window. The extracted cell gives the same factor of ten between the two resets as the hand deck, and the bench alone had the right reset, so only the hand deck was mended. The bench's own window (1130 to 1230 ns) gives 0.0712 nA against 0.0714 nA over 1.0 to 1.1 us.

core_tran.sp and d1_hold.sp start with the same reset, and their figures were not rerun. The pulse drives X far below its resting level, so we expect little effect on the stored level, but the small droop figures of core_tran.sp may hold some of this settling.

The mended deck still reads less than the bench at tt. Diode A accounts for little of it, and M1's fingers for most.

| Run | What differs from hand_low | VDDIO current at PAD 0 V (nA) |
|---|---|---|
| hand_diode_a | diode A added | 0.025 |
| `signoff sim ... standby --corner tt --schematic` | the schematic netlist, M1 at W = 40 um with nf = 10 | 0.025 |
| hand_diode_a_fingers | diode A, and M1 as ten devices of 4 um | 0.138 |
| bench_low | the extracted netlist | 0.071 |

The extracted netlist holds M1 as ten 4 um devices, as drawn, and the kit's model leaks about five times more from ten 4 um devices than from one of 40 um. The schematic netlist gives W = 40 um with nf = 10 and leaks like the single device. At ff_hot diode A's reverse current dominates, and the mended deck with diode A (hand_diode_a_ff_hot) gives 10.18 nA against the bench's 10.2 nA.

## Droop on the extracted cell

`make standin` reruns signoff's droop run at ff_hot on the extracted netlist, with rs_int = 0 on the pad diodes (doc/design_review.rst, R14). It gives droop_pct = 0.56 % for the 1 A level of 1.889 V, which falls by 10.6 mV between 230 ns and 2.1 us, and 0.40 % for the 5 A level. The level moves fifty times more than the leakage of c_node.sp predicts, because X recovers by 191 mV over the same window and couples into C.

A hand calculation from the capacitances of the extracted netlist gives nearly the same figure.

| Term | Value | Source |
|---|---|---|
| M6 | 136.3 fF | c_node.sp, ff_hot |
| Rest of C, devices | 5.9 fF | c_node.sp, ff_hot |
| Wiring on C | 19.5 fF | extracted netlist, sum of the Cw on xcore_c |
| Total on C | 161.7 fF | |
| C to X, wiring | 7.3 fF | extracted netlist, Cw xcore_c xcore_x |
| C to X, D1's source junction and overlap | about 1 fF | as = 0.58 um2, ps = 4.58 um at 1.4 V reverse |
| Rise of X, 230 ns to 2.1 us | 191 mV | stand-in run |

The coupling gives 8.3 fF / 161.7 fF x 191 mV = 9.8 mV, and 17.5 pA of leakage over 1.87 us adds 0.2 mV. The sum of 10.0 mV, or 0.53 % of the level, lies 6 % below the simulated 10.6 mV. With half of M6 the same sum gives about 18 mV, or 1 %, so the half_capacitor fault cannot be caught by the droop row either. Moving the X track away from C would cut most of the droop.
