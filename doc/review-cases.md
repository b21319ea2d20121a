# Review cases of issue 6

We checked each case of the second review with the shortest simulation that shows it. The decks are in design/negative_sensor/hand/ and `run.sh` there runs them, each in its own folder under build/hand/DECK_CORNER/. The sizes are the first-pass values of design/negative_sensor/first_pass.toml (see first-pass-sizing.md). Corner names are those of the limits file, with ss_cold for ss at -40 C.

A third problem turned up while sizing and is listed first, because the figures of case 2 depend on it.

## D1's body at C loses the stored level

D1 is a pfet_g5v0d10v5 with drain and gate at X and source and body at C. After the pulse X returns to about 2.5 V while C holds VDDIO minus the stored level, so X sits above C by 0.5 to 0.8 V. D1's drain junction (p+ at X in the N-well at C) is then forward biased and charges C back towards VDDIO. Deck d1_hold.sp runs two peak detectors on the same pad, one with the body at C and one with the body at X, under a 5 A, 200 ps pulse.

| Corner | Body | Stored level at the end of the pulse (V) | Stored level at readout (V) | Loss (V) |
|---|---|---|---|---|
| tt | C | 1.736 | 1.589 | 0.146 |
| tt | X | 1.943 | 1.938 | 0.005 |
| tt_hot | C | 2.260 | 1.176 | 1.084 |
| tt_hot | X | 2.468 | 2.462 | 0.006 |

Verdict: fixed. D1's body is tied to X, its cathode, in allpin/topology.py (`CORE_TERMINALS["D1"] = ("X", "X", "C", "X")`), and the schematic and layout follow. The source junction then conducts in the same direction as the channel during charging and is reverse biased during the hold. This is also the junction orientation of a pd2nw diode as D1. The N-well of D1 then sits at X, so X must stay above VSS at every corner, not only at ff. X at 5 A is 0.30 V at ff and -0.07 V at ff_hot (m1_m2.sp), which forward biases that well by far less than a junction drop. All other decks of this note use the body at X.

## Case 1: MB2 cannot hold the P-well on a 200 ps edge

The case holds. Deck well_lag.sp drives 5 A with a 200 ps rise into diode B and three copies of M1, MB1, MB2 and M2. Each copy has 40 fF from its well to VDDIO for the P-well to deep N-well capacitance, which the schematic does not contain. The junctions of M1, MB1 and MB2 to the well come from the MOS models, with 0.6 um source and drain length. The well lag is the largest V(PW) - V(PAD).

At rest the well has 10.4 fF to PAD and 100 fF to everything else (pw_cap.sp, tt), of which 40 fF is the explicit deep N-well capacitor. The ss_cold figures are 10.5 fF and 104 fF.

| Well | ss_cold lag (V) | tt lag (V) | Deck |
|---|---|---|---|
| as drawn, MB2 20/0.5 | 0.883 | 0.644 | well_lag |
| MOS capacitor nfet_g5v0d10v5 14 x 14 um, gate at PAD | 0.291 | 0.310 | well_lag |
| MIM capacitor cap_mim_m3_1 14 x 14 um (0.40 pF) | 0.338 | 0.166 | well_lag |
| MIM capacitor cap_mim_m3_1 20 x 20 um (0.81 pF) | 0.252 | 0.098 | well_lag_mim20 |

Widening MB2 does not bring the peak lag near 0.3 V, because MB2's gate-source voltage is only diode B's drop and the well is caught by its own forward-biased junction to PAD within the edge. It does shorten the time the well stays up.

| MB2 width (um) | ss_cold lag (V) | ss_cold lag 1.2 ns after the edge starts (V) | Deck |
|---|---|---|---|
| 4 | 0.880 | 0.372 | well_lag_mb2w4 |
| 20 | 0.883 | 0.113 | well_lag |
| 64 | 0.670 | 0.008 | well_lag_mb2w64 |
| 256 | 0.981 | 0.000 | well_lag_mb2w256 |

The MOS capacitor does not help much, most likely because at the small lags of interest its gate sits near 0 V against the well and the device is in depletion, not accumulation. The MIM capacitor is linear. It meets 0.3 V at ss_cold at 20 x 20 um, about eight times the well's other capacitance, so the reviewer's factor of two is not enough.

The capacitor has a side effect that rules it out as it stands. On normal pad swings of 0 to 3.3 V with 1 ns edges (well_swing.sp, tt) the capacitor carries the well up with the rising edge before MB1 turns on.

| Well | Largest V(PW) (V) | Least V(PW) (V) | Deck |
|---|---|---|---|
| as drawn | 0.13 | -0.15 | well_swing |
| MIM 14 x 14 um | 1.00 | -1.45 | well_swing |
| MIM 20 x 20 um | 1.17 | -1.79 | well_swing_mim20 |

At 1.17 V the well forward biases MB1's source junction at VSS, which is the emitter of the same lateral NPN, now on every rising pad edge in normal operation. With MB1 widened to 20 um the well still reached 0.86 V (well_swing_mim20_mb1w20, tt), because MB1 conducts only once PAD has passed its threshold. The capacitor therefore moves the forward bias from the ESD edge to the normal swing.

What does move the readout is the lag in the first nanosecond after the edge, not its peak. With MB2 at 4 um the well is still 0.37 V above PAD 1.2 ns after the edge starts (well_lag_mb2w4, ss_cold). M1, with its body forward biased, then pulls X and C down well beyond their plateau values. At tt X fell to 0.257 V against 0.626 V at the end of the plateau (core_mb2w4). The tt readout shift between 200 ps and 20 ns rise was then 20.4 % (core_mb2w4 and core_mb2w4_rise20, tt). With MB2 at 20 um it is 8.5 % (core_tran and core_rise20, tt). The first pass therefore uses MB2 at 20/0.5 um. At 64 um the shift falls further, from 13.4 to 11.4 % at ss and from 18.2 to 14.3 % at tt_cold (core_mb2w64 and core_mb2w64_rise20), so the sizing tool should size MB2 on the readout shift at ss and tt_cold.

Verdict: still open. The first-pass MB2 holds the tt readout shift to 8.5 % but does not meet the 0.3 V lag rule, and no kit capacitor from PAD meets it without forward biasing the well on normal edges. The capacitor is therefore not added, and the case is listed under the rise-time row of signoff/pending. The choice left is between a changed bias scheme for the well and a rule that bounds the forward bias time instead of the peak lag. The proposed change would be a MIM cap_mim_m3_1 of 20 x 20 um from PAD to PW, placed over the well, and only together with a remedy for the rising edge.

## Case 2: the overdrive of M3 over corners

The case holds. Deck core_tran.sp runs the whole core with the first-pass sizes at 5 A and 200 ps rise, and core_rise20 is the same deck with a 20 ns rise. X and D1's drop are taken 0.1 ns before the falling edge. D1's drop is V(C) - V(X). M3's overdrive is the stored level at readout minus M3's |Vth| at that bias from the model. The predicted shift uses a 40 mV smaller stored level at 27 C and -40 C and 50 mV at 125 C, once as 2·dV/Vov and once from a DC sweep of a replica of M3 and the mirror.

| Corner | X at 5 A (V) | VSG of M2 (V) | D1 drop (V) | Stored level (V) | M3 \|Vth\| (V) | M3 overdrive (V) | SENSE at 5 A (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.639 | 2.661 | 0.716 | 1.934 | 0.942 | 0.992 | 99.5 |
| ss | 0.937 | 2.363 | 0.752 | 1.601 | 0.986 | 0.616 | 42.8 |
| ff | 0.314 | 2.986 | 0.665 | 2.308 | 0.899 | 1.409 | 182.7 |
| tt_cold | 1.032 | 2.268 | 0.753 | 1.506 | 1.081 | 0.425 | 31.9 |
| tt_hot | 0.233 | 3.067 | 0.591 | 2.461 | 0.739 | 1.722 | 179.4 |

| Corner | dV (mV) | 2·dV/Vov (%) | From the M3 sweep (%) | SENSE at 20 ns rise (uA) | Simulated shift (%) |
|---|---|---|---|---|---|
| tt | 40 | 8.1 | 6.5 | 91.0 | 8.5 |
| ss | 40 | 13.0 | 10.9 | 37.1 | 13.4 |
| ff | 40 | 5.7 | 4.4 | 172.7 | 5.5 |
| tt_cold | 40 | 18.8 | 15.6 | 26.1 | 18.2 |
| tt_hot | 50 | 5.8 | 4.5 | 171.9 | 4.2 |

The simulated shift compares the SENSE current at readout for the two rise times (core_tran against core_rise20, same corner). The stored level fell by 47 to 53 mV between them, a little more than the log-tail estimate. The square-law prediction lies within 1.6 points of the simulation. The DC sweep of M3 gives 1 to 3 points less at 27 C and -40 C, where the simulated drop was larger than the 40 mV assumed.

With X held at 0.31 V at ff, M2's gate-source voltage falls by 0.6 to 0.7 V towards ss and tt_cold, where M1 carries less than half the ff current (m1_m2.sp). After D1's 0.75 V, M3 keeps only 0.4 to 0.6 V of overdrive there, so the rise-time shift exceeds the 10 % limit at ss and tt_cold with the first-pass sizes. Moving X closer to VSS at ff would gain at most 0.3 V.

Verdict: not built yet. Trim ahead of the storage node (switched M1 or M2 segments) belongs to a later issue. The rule for that part stays as planned, 1 V or more of M3 overdrive at 5 A at every corner, and the table above shows that ss and tt_cold are the corners to size for.
