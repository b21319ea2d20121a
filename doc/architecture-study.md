# Architecture study: the rows across diode B's series resistance

We put a p- poly resistor R_D of 13 squares (xhigh_po, 0.35 um wide, 33.1 kohm at tt and 25 C) between M1's drain and X, and an NMOS MR in the isolated P-well that ties PW to VSS while RESET_N is low. Every other device keeps its present size. With R_D, M1 works as a switch above about 1 A and its current follows (V(X) + V_B) / R_D, so the drawn series resistance of diode B can no longer pull X below VSS. This is the candidate drain_33k_reset of the study below. It holds calibrated_error, rise_time, droop, normal_swing and standby_current at the five corners at the band's low end, nominal and top, with R_D's temperature terms, and keeps X above VSS at VDDIO 3.0 V and the band's top, also at the smallest R_D against the largest V_B. It does not hold calibrated_error at two corner crossings with a low R_s, it reads a short pulse low, its readout sits on a large pedestal and moves with VDDIO, and the review's findings A3 and A4 (MR's gate oxide during a reset, and the well's drift long after a reset) are open. The circuit is built through the tool in the next issue.

```
 VDDIO ──┬────────────┬──────────┬────────────┬──────────────┐
         │            │          │            │              │
        M2A (diode)  M6 (cap)   M7 (reset)   M3            MRP ┐
         │ K          │          │            │          RESET_N ├── RST
        M2B (diode)   │          │            │            MRN ┘
         │            │          │            │
         X ──◄D1──── C ─────────┴──── gate of M3
         │                                    │
        R_D (xhigh_po, 13 squares)            Y ── M4 (diode) ── VSS
         │ D                                  └── M5 + trim legs ── SENSE
        M1  gate=VSS, body=PW
         │                         PW ── MR (gate RST) ── VSS
 PAD ────┴── diode B to VSS, diode A to VDDIO
```

## Devices

The table lists what changes against the present cell (stacked-load.md and sizing.json). Lengths and widths are in um.

| Device | Kit device | Drain, gate, source, body | W / L | Change |
|---|---|---|---|---|
| R_D | res_xhigh_po_0p35, two in series | X, D, body VSS | 0.35 / 2.275 each (13 squares) | new, between M1's drain (D) and X |
| M1 | nfet_g5v0d10v5 | D, VSS, PAD, PW | 60 / 1, 15 fingers | drain moves from X to D |
| MRP | pfet_g5v0d10v5 | RST, RESET_N, VDDIO, VDDIO | 0.42 / 1 | new, inverter of RESET_N |
| MRN | nfet_g5v0d10v5 | RST, RESET_N, VSS, VSS | 0.42 / 1 | new, inverter of RESET_N |
| MR | nfet_g5v0d10v5 | VSS, RST, PW, PW | 0.42 / 4 | new, in the isolated P-well |

The core area was not drawn. We estimate it from the present core (2312.7 um², signoff's figure) and the kit generator's outline of M7, which MRP copies: MRP adds 3.58 um and an N-well space of 2.05 um to the PMOS row, which sets the core's width, so about 273 um² at the core's height of 48.5 um. R_D (two segments of about 4.4 um by 1 um with their heads) and MR fit beside the island. The estimate is about 2590 um² against 3000 um².

## How it works

The sensor reads V_B, diode B's drop, which is the junction's drop plus R_s times the pad current:

- V_B(I) = V_j(I) + R_s · I

M1 has V_B as its gate-source voltage. Below a knee it is in saturation and carries k1 · (V_B - V_Tn)², as in the present cell. Above the knee R_D limits it, and M1 becomes a switch with V_DS1 of a few hundred mV:

- I = (V_X + V_B - V_DS1) / R_D
- V_X = VDDIO - 2 · V_SG(I), each stack half carrying I at its own V_SG
- the knee lies where M1 leaves saturation, with V_DS1 = V_B - V_Tn, so k1 · (V_B - V_Tn)² = (V_X + V_Tn) / R_D

C follows X through D1, so the stored level is VDDIO - V(C) = 2 · V_SG(I) - V_D1, and M3 turns it into the readout. R_s enters only through V_B, but the readout is not linear in V_B (its straight-line deviation is 34 to 38 % at the nominal and the low end), so the curve's shape moves across the band by more than V_B(I) alone would move it, and cal_error_a grows towards the low end.

R_D is sized by X's headroom at the band's top. X must stay above VSS at VDDIO 3.0 V with V_B(5 A) at the top of the band, so the stack must carry (V_X + V_B,max) / R_D with V_X ≥ 0:

- R_D,min ≥ (V_X,min + V_B,max) / I_stack(VDDIO,min - V_X,min)

R_D,min is R_D at the low resistor setting and 125 C, where the body's temperature coefficient (-2.3e-3/K about 25 C at the low setting, with +2.7e-6/K²) takes about 20 % off, and V_B,max is 4.34 V (ss and the band's top). The stack's current at a given headroom is least at ss and -40 C, so the two ends do not meet at one corner, and the review ran them crossed (A2 in design_review.rst). With the present stack of 16 / 0.5 um a half, 10 squares leave X at 0.004 V at ss, 125 C, 3.0 V, the low resistor setting and the top (the review's case A2, and the study's point ss_hot_3v0_rc_low), and 13 squares leave 0.18 V there, 0.13 V at the same point at -40 C (ss_cold_3v0_rc_low) and 0.23 V at ss_cold_3v0 and the top. The knee must lie below the lowest calibration point, 1 A at the band's low end, at every corner. It is set by M1's width and R_D together, and R_D's fall with temperature moves it up: with 10 squares R_D is about 20 kohm at 125 C, the knee reaches 1 A, and cal_error_a at tt_hot and the low end is 0.86 A. 13 squares keep R_D at about 25.8 kohm at 125 C, where 10 squares sit at 27 C, and bring it back to 0.40 A.

The reset path is an inverter of RESET_N, so RST is at VDDIO only while RESET_N is low and MR pulls PW to VSS then. Outside the reset RST is at VSS. During a negative event PW follows PAD through MB2, and MR, with its gate at VSS and its source at PW, then conducts from VSS into PW against MB2. At 0.42 / 4 um its current is small against MB2's 20 / 0.5 um.

### Predicted against simulated

`predict.py` solves the equations above from the device tables (build/tables) and diode B's junction sweep with R_s of each corner and point added, with R_D at 25.6 kohm at every corner. Beside it stand V_B and X from the study's drain_25k pulse runs, which hold R_D at that value too, because they were run before the review found that ngspice leaves out the body's temperature terms (A1). The prediction leaves out R_D's corner and temperature spread and the stack's wiring.

| Corner | R_s | R_s (ohm) | V_B(5 A) (V) | X at 5 A (V) | M1 current (uA) | V_B, run (V) | X, run (V) |
|---|---|---|---|---|---|---|---|
| tt | low | 0.117 | 1.506 | 0.827 | 87.2 | 1.506 | 0.817 |
| tt | nominal | 0.143 | 1.636 | 0.810 | 91.6 | 1.635 | 0.799 |
| tt | top | 0.534 | 3.588 | 0.575 | 158.7 | 3.552 | 0.561 |
| ss | low | 0.166 | 1.751 | 0.687 | 91.3 | 1.745 | 0.720 |
| ss | nominal | 0.199 | 1.916 | 0.664 | 96.9 | 1.911 | 0.699 |
| ss | top | 0.695 | 4.397 | 0.369 | 182.3 | 4.342 | 0.422 |
| ff | low | 0.076 | 1.298 | 0.964 | 84.4 | 1.300 | 0.904 |
| ff | nominal | 0.095 | 1.393 | 0.951 | 87.7 | 1.395 | 0.890 |
| ff | top | 0.381 | 2.825 | 0.776 | 136.8 | 2.805 | 0.697 |
| tt_cold | low | 0.113 | 1.532 | 0.684 | 82.7 | 1.529 | 0.674 |
| tt_cold | nominal | 0.134 | 1.636 | 0.671 | 86.2 | 1.632 | 0.662 |
| tt_cold | top | 0.445 | 3.191 | 0.501 | 140.3 | 3.162 | 0.489 |
| tt_hot | low | 0.127 | 1.432 | 1.041 | 92.7 | 1.433 | 1.029 |
| tt_hot | nominal | 0.164 | 1.616 | 1.014 | 98.8 | 1.614 | 1.001 |
| tt_hot | top | 0.716 | 4.379 | 0.654 | 192.7 | 4.321 | 0.634 |

The prediction holds X within 0.08 V and V_B within 0.06 V of the runs. The largest gaps in X are at ff, whose low resistor setting lowers R_D and the prediction does not, and the largest in V_B are at the band's top at ss and tt_hot.

## How the candidates were run

Every candidate is an edit of the project's extraction of the present top cell (build/extracted/negative_sensor.spice, commit cf258ed), written by `design/negative_sensor/architecture/netlists.py`. The pad diodes carry diode B's and diode A's R_s of each corner at the band's low end, nominal and top, with the temperature terms (rs.json, the stand-in form). The kit's xhigh_po body is a voltage-dependent resistor whose tc1 and tc2 ngspice does not apply, so `netlists.py` scales each candidate's R_D by the body's own terms (its .model resbody, about 25 C) through the drawn length. That scaling came with the review (A1): drain_25k and narrow_m1_limit were run before it and hold R_D at its 25 C value at every temperature, while drain_25k_reset and drain_33k_reset carry it. `study.py` runs, one folder a run under build/architecture/CANDIDATE/BAND/:

- the pulse deck of `study.py`, with one sensor a station, at the five corners of the rows and at the crossings ss_cold, ss_cold_3v0 (ss, -40 C, VDDIO 3.0 V, the criterion's point), ff_hot_3v0, ff_rc_high and ss_rc_low: pulses of 0.5 A to 5 A in 0.5 A steps, 30 ns wide, each read 1 us after its own falling edge, pulses of 1 A and 5 A that are 10 ns and 100 ns wide, and a 1 A pulse 1.1 us after a reset that follows a first 5 A event
- benches/risetime.sp at the five corners and at ff_hot_3v0, ff_rc_high and ss_rc_low
- benches/swing.sp at the five corners, benches/droop.sp at ff_hot and ff_hot_3v0, and benches/standby.sp at ff_hot, ff_hot_3v0 and tt

Every pulse station is read at the nominal code 3. The trim only scales the readout, and the two-point calibration takes out any scale, so cal_error_a here equals the one of a trimmed part that stays inside the rail. N is the candidate's own curve at tt and the nominal R_s, and each point is mapped onto it at 1 A and 5 A (allpin.tlp's two_point and error_a). The width figures are the currents that each point's own calibration reads for the 10 ns and 100 ns pulses. `table.py` prints the tables below from the run folders, and `make architecture` runs both.

## Candidates

| Candidate | Change against the present cell |
|---|---|
| present | none |
| drain_25k | R_D of 10 squares between M1's drain and X |
| drain_25k_reset | drain_25k with the reset path MRP, MRN and MR |
| drain_33k_reset | R_D of 13 squares, as two segments, with the reset path |
| drain_hp_reset | R_D of the kit's high_po, four segments of 9.43 um (41.4 kohm at tt and 27 C), with the clamped reset path of the build (negative-sensor-build.md) |
| narrow_m1 | M1 at one finger of 4 / 1, each stack half at 64 / 0.5 (16 fingers of 4 um) |
| narrow_m1_limit | narrow_m1 with R_D of 2 squares and a diode-connected NMOS of 4 / 0.5 from VSS to M1's drain in the isolated P-well, which takes M1's current once the drain falls a threshold below VSS |
| narrow_m1_reset | narrow_m1 with M6 at 4 / 7 and the reset path |

The narrow M1 follows the stack's own square law: with M1 saturated, X = VDDIO - 2 · |V_Tp| - 2 · a · (V_B - V_Tn), where a = sqrt((µn · W1 / L1) / (µp · W2 / L2)), so the stored level is affine in V_B and the readout has no pedestal. narrow_m1_reset halves M6, because its added inverter would otherwise take the core past 3000 um² with the wider stack (about 2840 um² for the stack alone by the estimate above).

Only the present cell's area is measured (signoff's 2312.7 um²). The others are estimates from the kit generator's outlines of the present devices: a stack finger adds 1.36 um to the PMOS row (M2A's 4 fingers are 5.45 um wide), which sets the core's width at a height of 48.5 um, a PMOS of M7's size adds 3.58 um and an N-well space of 2.05 um, M6 at 4 / 7 um is about 4 um narrower than at 8 / 7 um, and the resistors, the bypass and MR fit beside the island. The wide stack is taken as 8 fingers of 8 um a half, which the row's height (10.62 um, set by M6) allows, because 16 fingers of 4 um would add about 1580 um².

| Candidate | Core area (um²) |
|---|---|
| present | 2312.7 (signoff) |
| drain_25k | about 2320 |
| drain_25k_reset | about 2590 |
| drain_33k_reset | about 2590 |
| narrow_m1 | about 2840 |
| narrow_m1_limit | about 2840 |
| narrow_m1_reset | about 2920 |

## Results

| Candidate | R_s | r(0.5 A), r(1 A), r(5 A) at tt (uA) | Straight-line deviation in V_B (%) | cal_error_a, rows (A) | cal_error_a, crossings (A) | 10 ns, 100 ns at 1 A and 5 A, tt (A) | Worst width error (A) | Second event at 1 A, error (A) |
|---|---|---|---|---|---|---|---|---|
| present | nominal | 79.7, 163.6, 758.5 | 13.5 (ss) | 0.59 (ff) | 0.71 (ss_rc_low) | 0.81, 1.11, 4.47, 5.00 | 0.64 (w10_5 ff) | 0.00 (tt_cold) |
| present | low | 71.3, 137.9, 705.5 | 11.9 (ss) | 0.81 (ff) | 0.93 (ss_rc_low) | 0.81, 1.11, 4.42, 5.00 | 0.79 (w10_5 ff) | 0.01 (tt_cold) |
| present | top | 270.6, 637.6, 1166.5 | 26.4 (tt) | 0.50 (ff) | 0.54 (ss_rc_low) | 0.76, 1.14, 4.72, 5.00 | 0.31 (w10_5 ff) | 0.00 (ss) |
| drain_25k | nominal | 75.1, 89.5, 108.9 | 34.7 (tt_hot) | 0.11 (tt_hot) | 1.17 (ss_rc_low) | 0.50, 4.59, 0.73, 5.00 | 4.49 (w10_5 ff) | 0.03 (tt_hot) |
| drain_25k | low | 68.1, 88.3, 105.1 | 38.9 (tt_hot) | 0.40 (tt_hot) | 1.78 (ss_rc_low) | 0.50, 5.00, 0.60, 5.00 | 4.50 (w10_5 ff) | 0.03 (tt_hot) |
| drain_25k | top | 92.8, 101.6, 163.1 | 1.3 (ff) | 0.16 (tt_hot) | 0.16 (ff_rc_high) | 0.71, 2.01, 2.84, 5.00 | 2.64 (w10_5 tt_cold) | 0.01 (ss) |
| drain_25k_reset | nominal | 74.7, 89.7, 109.2 | 35.9 (tt_hot) | 0.22 (tt_hot) | 1.20 (ss_rc_low) | 0.50, 4.58, 0.74, 5.00 | 4.50 (w10_5 tt_cold) | 0.06 (tt_cold) |
| drain_25k_reset | low | 67.5, 88.4, 105.4 | 37.0 (tt_hot) | 0.86 (tt_hot) | 1.78 (ss_rc_low) | 0.50, 5.00, 0.62, 5.00 | 4.50 (w10_5 ff) | 0.07 (tt_cold) |
| drain_25k_reset | top | 93.0, 101.9, 163.7 | 1.3 (ff) | 0.18 (tt_hot) | 0.16 (ff_rc_high) | 0.72, 2.00, 2.84, 5.00 | 2.90 (w10_5 tt_cold) | 0.02 (tt_cold) |
| drain_33k_reset | nominal | 70.5, 76.8, 92.5 | 34.2 (tt_hot) | 0.13 (tt_hot) | 0.60 (ss_rc_low) | 0.50, 5.00, 0.50, 5.00 | 4.50 (w10_5 tt) | 0.08 (tt_cold) |
| drain_33k_reset | low | 65.7, 75.9, 89.4 | 38.4 (tt_hot) | 0.40 (tt_hot) | 1.42 (ss_rc_low) | 0.50, 5.00, 0.50, 5.00 | 4.50 (w10_5 tt) | 0.10 (tt_cold) |
| drain_33k_reset | top | 79.4, 86.6, 136.1 | 1.3 (tt_cold) | 0.14 (tt_hot) | 0.12 (ff_rc_high) | 0.50, 2.25, 2.46, 5.00 | 3.34 (w10_5 tt_cold) | 0.03 (tt_cold) |
| drain_hp_reset | nominal | 63.3, 66.9, 79.8 | 22.0 (tt_hot) | 0.06 (ff) | 0.50 (ss_cold_rc_low) | 0.50, 5.00, 0.50, 5.00 | 4.50 (w10_5 tt) | 0.10 (ff) |
| drain_hp_reset | low | 61.8, 66.2, 77.3 | 32.5 (tt_hot) | 0.15 (tt_hot) | 1.31 (ss_cold_rc_low) | 0.50, 5.00, 0.50, 5.00 | 4.50 (w10_5 tt) | 0.12 (ff) |
| drain_hp_reset | top | 69.0, 74.9, 115.7 | 1.4 (tt_cold) | 0.09 (tt) | 0.08 (ss_rc_low) | 0.50, 2.51, 2.08, 5.00 | 3.57 (w10_5 ff) | 0.03 (tt_cold) |
| narrow_m1 | nominal | -0.0, 3.8, 53.2 | 10.8 (tt_hot) | 0.26 (tt_hot) | 0.50 (ff_hot_3v0) | 0.50, 1.67, 3.37, 5.00 | 2.09 (w10_5 ff) | 0.09 (ff) |
| narrow_m1 | low | -0.0, 1.9, 43.6 | 14.3 (tt_hot) | 0.41 (tt_hot) | 0.62 (ff_hot_3v0) | 0.71, 1.74, 3.17, 5.00 | 2.41 (w10_5 ff) | 0.10 (ff) |
| narrow_m1 | top | 11.7, 34.7, 212.7 | 2.4 (tt_hot) | 0.30 (tt_hot) | 0.25 (ff_hot_3v0) | 0.50, 1.23, 4.30, 5.00 | 0.88 (w10_5 ff) | 0.02 (ff) |
| narrow_m1_limit | nominal | -0.0, 3.9, 52.9 | 10.6 (tt_hot) | 0.25 (tt_hot) | 0.49 (ff_hot_3v0) | 0.50, 1.67, 3.35, 5.00 | 2.11 (w10_5 ff) | 0.08 (ff) |
| narrow_m1_limit | low | -0.0, 1.9, 43.4 | 14.0 (tt_hot) | 0.41 (tt_hot) | 0.62 (ff_hot_3v0) | 0.70, 1.74, 3.15, 5.00 | 2.42 (w10_5 ff) | 0.08 (ff) |
| narrow_m1_limit | top | 11.7, 34.6, 142.4 | 15.9 (ss) | 0.96 (tt_cold) | 0.98 (ss_cold) | 0.50, 1.38, 4.00, 5.00 | 1.15 (w10_5 tt_cold) | 0.02 (ff) |
| narrow_m1_reset | nominal | -0.0, 4.3, 50.9 | 11.6 (tt_hot) | 0.30 (tt_hot) | 0.55 (ff_hot_3v0) | 0.50, 1.63, 3.51, 5.00 | 1.88 (w10_5 ff) | 0.11 (tt_cold) |
| narrow_m1_reset | low | -0.0, 2.6, 41.7 | 14.9 (tt_hot) | 0.46 (tt_hot) | 0.68 (ff_hot_3v0) | 0.65, 1.69, 3.30, 5.00 | 2.18 (w10_5 ff) | 0.14 (tt_cold) |
| narrow_m1_reset | top | 11.5, 33.3, 201.2 | 2.4 (tt_hot) | 0.28 (tt_hot) | 0.23 (ff_hot_3v0) | 0.53, 1.23, 4.38, 5.00 | 0.74 (w10_5 ff) | 0.02 (ff) |

| Candidate | R_s | shift_pct | droop_pct | swing.ratio | standby (uA) | X at 5 A, pulses (V) | X, risetime (V) | M1 VGS (V) | Well lag (V) | Voided runs | Runs with other options |
|---|---|---|---|---|---|---|---|---|---|---|---|
| present | nominal | 3.51 (ff) | 1.23 (ff_hot_3v0) | 0.0000045 (tt_hot) | 0.203 (ff_hot) | -1.75 (ss_cold_3v0) | -1.71 (ss) | 1.91 (ss) | 0.88 (tt_cold) | none | pulses ff_rc_high (reltol=3e-3) |
| present | low | 4.40 (ff) | 1.33 (ff_hot_3v0) | 0.0000053 (tt_hot) | 0.203 (ff_hot) | -1.61 (ss_cold_3v0) | -1.53 (ss) | 1.76 (ss_cold_3v0) | 0.88 (tt_cold) | none | none |
| present | top | 1.35 (ff) | 0.60 (ff_hot_3v0) | 0.0000010 (tt_hot) | 0.203 (ff_hot) | -4.15 (ss) | -4.15 (ss) | 4.34 (ss) | 0.89 (tt_cold) | none | pulses ss (reltol=3e-3) |
| drain_25k | nominal | 2.19 (tt_cold) | 1.37 (ff_hot_3v0) | 0.0000047 (tt_hot) | 0.203 (ff_hot) | 0.30 (ss_cold_3v0) | 0.66 (tt_cold) | 1.91 (ss) | 0.88 (tt_cold) | none | droop ff_hot (reltol=3e-3), pulses ff_rc_high (reltol=3e-3) |
| drain_25k | low | 2.90 (tt_cold) | 1.40 (ff_hot_3v0) | 0.0000054 (tt_hot) | 0.203 (ff_hot) | 0.31 (ss_cold_3v0) | 0.67 (tt_cold) | 1.76 (ss_cold) | 0.88 (tt_cold) | none | droop ff_hot_3v0 (reltol=3e-3) |
| drain_25k | top | 5.73 (ss) | 1.28 (ff_hot_3v0) | 0.0000027 (tt_hot) | 0.203 (ff_hot) | 0.09 (ss_cold_3v0) | 0.42 (ss) | 4.34 (ss) | 0.90 (tt_cold) | none | pulses ss (reltol=3e-3), risetime ss (reltol=3e-3) |
| drain_25k_reset | nominal | 2.74 (tt_cold) | 1.31 (ff_hot_3v0) | 0.0000046 (tt_hot) | 0.203 (ff_hot_3v0) | 0.34 (ss_cold_3v0) | 0.68 (ss_rc_low) | 1.91 (ss) | 0.59 (ss) | none | droop ff_hot (reltol=3e-3), droop ff_hot_3v0 (reltol=3e-3), pulses ss (reltol=3e-3), risetime ff (reltol=3e-3), risetime ff_hot_3v0 (reltol=3e-3), risetime ff_rc_high (reltol=3e-3), risetime ss (reltol=3e-3), risetime ss_rc_low (reltol=3e-3), risetime tt (reltol=3e-3), risetime tt_cold (reltol=3e-3), risetime tt_hot (reltol=3e-3) |
| drain_25k_reset | low | 3.45 (tt_cold) | 1.37 (ff_hot_3v0) | 0.0000054 (tt_hot) | 0.203 (ff_hot_3v0) | 0.35 (ss_cold_3v0) | 0.69 (ss_rc_low) | 1.76 (ss_cold_3v0) | 0.57 (tt_cold) | none | droop ff_hot (reltol=3e-3), droop ff_hot_3v0 (reltol=3e-3), pulses ss_rc_low (reltol=3e-3), risetime ff (reltol=3e-3), risetime ff_hot_3v0 (reltol=3e-3), risetime ff_rc_high (reltol=3e-3), risetime ss (reltol=3e-3), risetime ss_rc_low (reltol=3e-3), risetime tt (reltol=3e-3), risetime tt_cold (reltol=3e-3), risetime tt_hot (reltol=3e-3) |
| drain_25k_reset | top | 5.74 (ss) | 1.20 (ff_hot_3v0) | 0.0000023 (tt_hot) | 0.203 (ff_hot_3v0) | 0.15 (ss_cold_3v0) | 0.41 (ff_hot_3v0) | 4.34 (ff_rc_high) | 0.73 (ss) | none | droop ff_hot (reltol=3e-3), droop ff_hot_3v0 (reltol=3e-3), risetime ff (reltol=3e-3), risetime ff_hot_3v0 (reltol=3e-3), risetime ff_rc_high (reltol=3e-3), risetime ss (reltol=3e-3), risetime ss_rc_low (reltol=3e-3), risetime tt (reltol=3e-3), risetime tt_cold (reltol=3e-3), risetime tt_hot (reltol=3e-3) |
| drain_33k_reset | nominal | 4.15 (tt_cold) | 1.38 (ff_hot_3v0) | 0.0000047 (tt_hot) | 0.203 (ff_hot_3v0) | 0.40 (ss_cold_3v0) | 0.75 (ss_rc_low) | 1.91 (ss) | 0.59 (ss) | none | droop ff_hot (reltol=3e-3), droop ff_hot_3v0 (reltol=3e-3), pulses ss (reltol=3e-3), risetime ff (reltol=3e-3), risetime ff_hot_3v0 (reltol=3e-3), risetime ff_rc_high (reltol=3e-3), risetime ss (reltol=3e-3), risetime ss_rc_low (reltol=3e-3), risetime tt (reltol=3e-3), risetime tt_cold (reltol=3e-3), risetime tt_hot (reltol=3e-3) |
| drain_33k_reset | low | 4.91 (tt_cold) | 1.41 (ff_hot_3v0) | 0.0000054 (tt_hot) | 0.203 (ff_hot_3v0) | 0.41 (ss_cold_3v0) | 0.77 (ss_rc_low) | 1.76 (ss_cold_3v0) | 0.57 (ss) | none | droop ff_hot (reltol=3e-3), droop ff_hot_3v0 (reltol=3e-3), pulses ss_rc_low (reltol=3e-3), risetime ff (reltol=3e-3), risetime ff_hot_3v0 (reltol=3e-3), risetime ff_rc_high (reltol=3e-3), risetime ss (reltol=3e-3), risetime ss_rc_low (reltol=3e-3), risetime tt (reltol=3e-3), risetime tt_cold (reltol=3e-3), risetime tt_hot (reltol=3e-3) |
| drain_33k_reset | top | 5.37 (ss) | 1.29 (ff_hot_3v0) | 0.0000027 (tt_hot) | 0.203 (ff_hot_3v0) | 0.23 (ss_cold_3v0) | 0.54 (ss) | 4.34 (ff_rc_high) | 0.73 (ss) | none | droop ff_hot (reltol=3e-3), droop ff_hot_3v0 (reltol=3e-3), risetime ff (reltol=3e-3), risetime ff_hot_3v0 (reltol=3e-3), risetime ff_rc_high (reltol=3e-3), risetime ss (reltol=3e-3), risetime ss_rc_low (reltol=3e-3), risetime tt (reltol=3e-3), risetime tt_cold (reltol=3e-3), risetime tt_hot (reltol=3e-3) |
| drain_hp_reset | nominal | 4.43 (tt_cold) | 1.58 (ff_hot_3v0) | 0.0000048 (tt_hot) | 0.202 (ff_hot_3v0) | 0.38 (ss_cold_3v0_rc_low) | 0.78 (tt_cold) | 1.92 (ff_hot_rc_high) | 0.58 (ss) | none | pulses ff_rc_high (reltol=3e-3), pulses ss_rc_low (reltol=3e-3) |
| drain_hp_reset | low | 5.19 (tt_cold) | 1.59 (ff_hot_3v0) | 0.0000055 (tt_hot) | 0.202 (ff_hot_3v0) | 0.39 (ss_cold_3v0_rc_low) | 0.79 (tt_cold) | 1.77 (ss_cold) | 0.57 (tt_cold) | none | pulses ff_rc_high (reltol=3e-3), pulses ss (reltol=3e-3), pulses ss_rc_low (reltol=3e-3) |
| drain_hp_reset | top | 4.90 (ss) | 1.50 (ff_hot_3v0) | 0.0000038 (tt_hot) | 0.202 (ff_hot_3v0) | 0.23 (ss_cold_3v0) | 0.62 (ss) | 5.35 (ff_hot_rc_high) | 0.72 (ss) | none | pulses ss_cold_3v0 (reltol=3e-3), risetime ss (reltol=2e-3 method=gear) |
| narrow_m1 | nominal | 12.46 (tt) | 5.56 (ff_hot_3v0) | 10.00 (tt) | 0.201 (ff_hot) | 0.36 (ss_cold_3v0) | 0.87 (tt_cold) | 1.91 (ss) | 0.89 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1 | low | 12.86 (tt_hot) | 6.59 (ff_hot_3v0) | 10.00 (tt) | 0.201 (ff_hot) | 0.42 (ss_cold_3v0) | 0.92 (tt_cold) | 1.76 (ss_cold) | 0.89 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1 | top | 9.29 (ff) | 2.30 (ff_hot_3v0) | 0.0000345 (tt_hot) | 0.201 (ff_hot) | -0.33 (ss_cold_3v0) | -0.00 (ss) | 4.34 (ss) | 0.91 (tt_cold) | none | pulses ss (reltol=3e-3) |
| narrow_m1_limit | nominal | 12.39 (tt) | 5.26 (ff_hot_3v0) | 10.00 (tt) | 0.203 (ff_hot) | 0.37 (ss_cold_3v0) | 0.88 (tt_cold) | 1.91 (ss) | 0.91 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_limit | low | 12.81 (tt_hot) | 6.18 (ff_hot_3v0) | 10.00 (tt) | 0.203 (ff_hot) | 0.42 (ss_cold_3v0) | 0.92 (tt_cold) | 1.76 (ss_cold) | 0.91 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_limit | top | 7.51 (ff) | 2.23 (ff_hot_3v0) | 0.0000341 (tt_hot) | 0.203 (ff_hot) | 0.14 (ss_cold_3v0) | 0.50 (ss) | 4.34 (ss) | 0.93 (tt_cold) | none | pulses ss (reltol=3e-3) |
| narrow_m1_reset | nominal | 11.80 (tt_hot) | 8.13 (ff_hot_3v0) | 10.00 (tt) | 0.200 (ff_hot_3v0) | 0.36 (ss_cold_3v0) | 0.87 (tt_cold) | 1.91 (ss) | 0.64 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_reset | low | 13.51 (tt_hot) | 9.44 (ff_hot_3v0) | 10.00 (tt) | 0.200 (ff_hot_3v0) | 0.42 (ss_cold_3v0) | 0.92 (tt_cold) | 1.76 (ss_cold_3v0) | 0.63 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_reset | top | 8.17 (tt_cold) | 3.89 (ff_hot_3v0) | 0.0000404 (tt_hot) | 0.200 (ff_hot_3v0) | -0.33 (ss_cold_3v0) | -0.00 (ss) | 4.34 (ff_rc_high) | 0.75 (ss) | none | none |

The columns give the worst figure over the points where it is judged, with the point in parentheses: cal_error_a over the five corners of the row and over the crossings apart, X at 5 A over every pulse point (the pulse stations) and over the risetime points, M1's gate-source voltage (V_B) at 5 A, the peak V(PW) - V(PAD) of the 200 ps copy of the risetime bench, and the straight-line deviation of the 0.5 A to 5 A readouts against V_B at the five corners. droop_pct is the worse of ff_hot (the row's corner) and ff_hot_3v0, and standby the worse of its three points. A width figure of 0.50 or 5.00 A lies at an end of N's range, where N^-1 clamps it, so it means that current or beyond. A run that voided or crawled with signoff's options was run once more with the options named in the last column.

## Choice

drain_33k_reset is chosen. At the band's low end, nominal and top it holds every binding row at the five corners, with R_D's temperature terms:

| Row | Limit | Low end | Nominal | Top |
|---|---|---|---|---|
| calibrated_error (A) | 0.5 | 0.40 (tt_hot) | 0.13 (tt_hot) | 0.14 (tt_hot) |
| rise_time, shift_pct (%) | 10 | 4.91 (tt_cold) | 4.15 (tt_cold) | 5.37 (ss) |
| droop, droop_pct at ff_hot (%) | 10 | 1.37 | 1.33 | 1.24 |
| normal_swing, ratio | 1.0 | 5.4e-06 (tt_hot) | 4.7e-06 (tt_hot) | 2.7e-06 (tt_hot) |
| standby_current, idd_ua at ff_hot (uA) | 2 | 0.202 | 0.202 | 0.202 |
| core_area (um²) | 3000 | about 2590 (estimate) | about 2590 (estimate) | about 2590 (estimate) |
| X at 5 A at ss_cold_3v0 (V) | above 0 | 0.41 | 0.40 | 0.23 |

X at the band's top is 0.18 V at ss, 125 C, 3.0 V and the low resistor setting, and 0.13 V at the same point at -40 C. M1's gate-source voltage reaches 4.34 V at 5 A at the band's top (ff_rc_high), within the 5.0 V rating. The rise-time figures keep most of the stacked load's gain: shift_pct is at most 4.15 % (tt_cold) at the nominal R_s, against 3.51 % (ff) for the present cell in the same runs, and 5.37 % (ss) at the band's top, against 1.35 %. drain_25k_reset, with 10 squares, keeps a larger slope (r(1 A) 89.7 uA and r(5 A) 109.2 uA at tt) but misses calibrated_error at tt_hot and the low end (0.86 A), and leaves X at 0.004 V in the review's case A2.

Its misses are listed, and each goes to the build issue or stays in signoff/pending:

- calibrated_error at the crossings with a low R_s: ss_rc_low reads 0.60 A at the nominal and 1.42 A at the low end, ff_hot_3v0 0.64 A at the low end. There V_B(1 A) lies near the knee, so the curve bends between the calibration points (43.4 uA at 0.5 A, 77.5 uA at 1 A and 82.6 uA at 1.5 A at ss_rc_low and the nominal R_s), which is the bend the plan's probe saw at 0.1 ohm.
- The pedestal: at tt the readout is 70.5 uA at 0.5 A, 76.8 uA at 1 A and 92.5 uA at 5 A, a slope of 3.9 uA/A. Mismatch of the mirrors and the rail's leakage act on 76.8 uA while the signal is 15.7 uA, and the next release's quantizer needs a readout near proportional to the peak current.
- VDDIO: the pedestal follows VDDIO, so a part calibrated at 3.3 V reads a 1 A pulse about 2.2 A wrong at 3.0 V or 3.6 V (A5, on drain_25k_reset). No row covers the supply, and the datasheet must state it.
- Short pulses: at tt a 1 A pulse reads 52.4 uA at 10 ns, 76.8 uA at 30 ns and 93.8 uA at 100 ns, and a 10 ns wide 5 A pulse reads 0.5 A or less, because the D1 tail's few tens of mV move the readout by more than its whole 1 A to 5 A span.
- The P-well lag on the 200 ps edge: 0.57 to 0.73 V over the band, against 0.88 to 0.90 V for the present cell and drain_25k. PW now starts the event at -0.05 V instead of the +0.20 V to which it floats without MR, but the lag stays above the plan's 0.3 V, and A4 below shows that the start returns to +0.19 V within milliseconds of a reset.
- MR's gate oxide sees up to 7.6 V when RESET_N is low during a 5 A event at the band's top (A3).

The narrow-M1 candidates give a readout without pedestal (0 uA at 0.5 A and 53 uA at 5 A at tt) whose calibrated error stays within 0.46 A over the band at the five corners, but the 0.5 A pulse reads nothing, so normal_swing fails (ratio 10, the bench's ceiling, at tt), the 20 ns rise moves the 5 A readout by 11.8 to 13.5 %, and X falls to -0.33 V at ss, -40 C, 3.0 V and the band's top. narrow_m1_limit holds X there (0.14 V), but its limit flattens the top of the curve and cal_error_a reaches 0.96 A at the band's top. The present cell misses calibrated_error at every point of the band (0.50 to 0.81 A) and leaves X at -4.15 V at the top.

## The build's resistor: high_po

The build takes R_D from the kit's high_po (0.35 um wide) in place of xhigh_po, because ngspice applies the temperature terms of high_po's body and drops those of xhigh_po's (A1, R26). R_D then rises with temperature, so it is least at the low setting, ss's wide poly and -40 C, and the crossings gain ss_cold_rc_low, ss_cold_3v0_rc_low and ff_hot_rc_high. We ran drain_hp_reset, the first length that `allpin size` gave (four segments of 9.43 um, 41.4 kohm at tt and 27 C), with the clamped reset path of the build, before anything was drawn: `study.py drain_hp_reset`, on the extraction of cf258ed's layout, with no length scaling since ngspice carries the terms itself. The runs that voided at reltol 2e-3 finished at 3e-3, and the crawling top risetime run at ss with gear (last column above).

drain_hp_reset holds every binding row at the five corners at the band's low end, nominal and top, as drain_33k_reset does, and holds calibrated_error with more room (0.15 A against 0.40 A at the low end, both at tt_hot), because R_D now rises at 125 C where xhigh_po fell. It holds the same rows, so the build takes it. At its least R_D the crossings miss calibrated_error as drain_33k_reset's did at its own least: 0.50 A at the nominal and 1.31 A at the low end at ss_cold_rc_low, where V_B(1 A) lies at the knee. X at 5 A stays at 0.23 V or more at every pulse point. M1's gate-source voltage reaches 5.35 V at ff_hot_rc_high and the band's top, past the 5.0 V rating, because diode B's top R_s is largest at the high setting and 125 C, a point that no earlier crossing ran. The build then resized R_D to five segments of 8.21 um (45.7 kohm) once the sizing held the knee at 3.6 V (review finding B2); its figures are signoff's, in negative-sensor-build.md.

## The P-well between events

MR fixes review finding S3 for an event soon after a reset. In drain_33k_reset PW sits at -0.044 V at tt and -0.042 V at ss before the second event, and at -0.047 and -0.045 V before the first, while without MR (drain_25k) it is -0.33 and -0.38 V after the first event against +0.20 and +0.23 V before it (pulse stations at the nominal R_s). The review (A4) found that PW drifts back up once the reset is over, to +0.13 V after 1 ms and +0.19 V after 5 ms at tt, as without MR, so an event long after a reset reads about 0.1 A high. In this extraction the present cell's second 1 A event reads within 0.01 A of the first, so S3's 6.9 % is not seen here.

drain_33k_reset reads the second event 0.07 to 0.10 A high at the nominal and the low end, about 0.3 uA on its slope of 3.9 uA/A. The review traced it to X (A6): after the 5 A event X is still recovering when the reset ends (2.73 V against 2.985 V before the first event, in drain_25k_reset), so D1 pulls C down before the second pulse. A shorter reset adds to it (A7). The narrow-M1 candidates read a second event 0.08 to 0.14 A high with and without MR for the same reason.

Every point of drain_33k_reset, with the 1 A readout after a first 5 A event and a reset:

| R_s | Point | r(1 A), r(5 A) (uA) | r(1 A) after a 5 A event and a reset (uA) | cal_error_a (A) | Second event at 1 A, error (A) | X at 5 A (V) | V_B at 5 A (V) |
|---|---|---|---|---|---|---|---|
| nominal | tt | 76.8, 92.5 | 77.1 | 0.000 | +0.071 | 0.877 | 1.631 |
| nominal | ss | 70.5, 89.1 | 70.9 | 0.046 | +0.070 | 0.777 | 1.911 |
| nominal | ff | 85.2, 98.0 | 85.4 | 0.083 | +0.070 | 0.969 | 1.390 |
| nominal | tt_cold | 80.3, 94.5 | 80.7 | 0.026 | +0.084 | 0.767 | 1.631 |
| nominal | tt_hot | 80.5, 101.4 | 80.7 | 0.132 | +0.043 | 1.007 | 1.611 |
| nominal | ss_cold | 71.9, 88.6 | 72.3 | 0.063 | +0.079 | 0.668 | 1.888 |
| nominal | ss_cold_3v0 | 64.3, 81.3 | 64.8 | 0.064 | +0.084 | 0.396 | 1.888 |
| nominal | ff_hot_3v0 | 76.6, 94.1 | 76.9 | 0.273 | +0.052 | 0.852 | 1.339 |
| nominal | ff_rc_high | 73.5, 91.8 | 73.8 | 0.069 | +0.054 | 0.997 | 1.909 |
| nominal | ss_rc_low | 77.5, 93.9 | 78.0 | 0.596 | +0.099 | 0.754 | 1.390 |
| low | tt | 75.9, 89.4 | 76.3 | 0.055 | +0.084 | 0.893 | 1.502 |
| low | ss | 69.6, 85.7 | 70.0 | 0.012 | +0.082 | 0.795 | 1.745 |
| low | ff | 84.3, 95.4 | 84.6 | 0.162 | +0.084 | 0.981 | 1.295 |
| low | tt_cold | 79.7, 92.1 | 80.1 | 0.011 | +0.098 | 0.777 | 1.528 |
| low | tt_hot | 77.6, 96.6 | 77.9 | 0.405 | +0.052 | 1.035 | 1.428 |
| low | ss_cold | 71.2, 85.9 | 71.6 | 0.039 | +0.091 | 0.680 | 1.758 |
| low | ss_cold_3v0 | 63.7, 78.6 | 64.1 | 0.044 | +0.096 | 0.409 | 1.758 |
| low | ff_hot_3v0 | 73.4, 90.1 | 73.7 | 0.642 | +0.059 | 0.875 | 1.204 |
| low | ff_rc_high | 72.7, 88.4 | 73.0 | 0.051 | +0.064 | 1.014 | 1.745 |
| low | ss_rc_low | 70.3, 91.2 | 70.9 | 1.417 | +0.090 | 0.768 | 1.295 |
| top | tt | 86.6, 136.1 | 86.9 | 0.115 | +0.021 | 0.674 | 3.553 |
| top | ss | 81.3, 138.0 | 81.7 | 0.116 | +0.022 | 0.541 | 4.340 |
| top | ff | 93.8, 135.0 | 94.1 | 0.108 | +0.020 | 0.803 | 2.806 |
| top | tt_cold | 88.0, 128.5 | 88.4 | 0.099 | +0.028 | 0.632 | 3.165 |
| top | tt_hot | 96.4, 169.4 | 96.7 | 0.136 | +0.010 | 0.647 | 4.322 |
| top | ss_cold | 80.3, 126.2 | 80.7 | 0.098 | +0.028 | 0.512 | 3.831 |
| top | ss_cold_3v0 | 72.9, 119.0 | 73.3 | 0.088 | +0.029 | 0.234 | 3.829 |
| top | ff_hot_3v0 | 90.8, 149.5 | 91.0 | 0.117 | +0.013 | 0.555 | 3.337 |
| top | ff_rc_high | 84.0, 140.5 | 84.3 | 0.118 | +0.016 | 0.778 | 4.342 |
| top | ss_rc_low | 89.6, 131.0 | 89.9 | 0.103 | +0.027 | 0.575 | 2.805 |

## Bounding the well's lag (R18)

The 200 ps edge at the band's top and the 2 ns and 20 ns edges at its low end bound what the well's conductivity modulation could do to the 5 A readout. For drain_33k_reset:

| Corner | r(5 A), 200 ps, top (uA) | r(5 A), 2 ns, low (uA) | r(5 A), 20 ns, low (uA) | Bounding shift (%) | shift_pct, nominal (%) |
|---|---|---|---|---|---|
| tt | 136.1 | 89.7 | 91.9 | 34.1 | 2.05 |
| ss | 138.0 | 85.9 | 87.2 | 37.8 | 0.83 |
| ff | 134.9 | 95.8 | 98.7 | 29.0 | 2.90 |
| tt_cold | 128.5 | 92.6 | 96.6 | 27.9 | 4.15 |
| tt_hot | 169.4 | 96.7 | 96.9 | 42.9 | 0.35 |

The bound is the readout's whole change from the band's top to its low end, since this cell's readout follows V_B, and it is far beyond the 10 % of rise_time. It is a bound, not a prediction: the modulation builds over about 0.3 ns while the pulse lasts 30 ns, and C follows the peak over tens of ns here (at tt the 1 A readout is 52.4, 76.8 and 93.8 uA for pulses 10, 30 and 100 ns wide), so an overshoot of V_B shorter than a nanosecond is filtered far more than held. No model of the kit shows it, and it stays a silicon risk for the datasheet.

## Review

One fresh reviewer, given only the limits file and this note on drain_25k_reset, ran its own decks (design/negative_sensor/review/architecture/, with a README of every deck) and raised A1 to A8, which are rows of design_review.rst. The note was then fixed:

- A1 (high): ngspice drops the temperature terms of R_D's body, so R_D was 25.6 kohm at 125 C in the runs, against about 20 kohm in silicon, where cal_error_a at tt_hot and the low end is 0.865 A. The study now scales R_D with the body's terms, and the choice moved from 10 to 13 squares.
- A2 (medium): R_D was sized at its largest value. The smallest R_D (res low, 125 C) against V_B of 4.32 V leaves X at 0.004 V with 10 squares. The inequality now takes R_D,min, and 13 squares leave 0.18 V.
- A3 (medium): with RESET_N low during a 5 A event, MR's gate-source voltage reaches 7.6 V at the band's top. Open for the build issue.
- A4 (medium): PW drifts back to +0.19 V within 5 ms of a reset, so MR fixes S3 only for an event soon after a reset. Open for the build issue.
- A5 (medium): the readout moves about 2.2 A for 0.3 V of VDDIO through a 3.3 V calibration. Listed for the datasheet.
- A6 (low): the second-event offset comes from X's slow recovery, which lets D1 pull C down after the reset.
- A7 (low): a reset shorter than 50 ns leaves up to 0.14 A on the next event. Listed for the datasheet.
- A8 (low): four claims of the note did not follow from its tables (the prediction's largest gap, the knee equation, the 0.052 A shape bound and the charging time constant). They are corrected above.

## Sweep

Before the full runs we swept M1's fingers (1 to 15 of 4 um), R_D (0 to 20 squares), the stack's fingers a half (4, 8 and 16 of 4 um), the drain bypass and a smaller M6 at five points: tt at the nominal R_s (N), ss_cold_3v0 at the nominal and at the top, ff at the low end and tt_hot at the top. Each cell gives cal_error_a (A) and X at 5 A (V). The names read M1's fingers (m1f), R_D's squares (rd), the stack's fingers a half (st) and M6 (c). These are pulse runs of `study.py` with the candidate's name, the band and the point, printed by `table.py --sweep`.

| Candidate | r(0.5 A), r(5 A) at tt (uA) | 10 ns, 5 A at tt (A) | ss_cold_3v0 at the nominal R_s | ss_cold_3v0 at the top R_s | ff at the low R_s | tt_hot at the top R_s |
|---|---|---|---|---|---|---|
| bypass_m1f1_rd1_st16 | -0.0, 53.1 | 3.36 | 0.08, 0.36 | 0.65, -0.08 | 0.11, 1.35 | 0.19, 0.51 |
| bypass_m1f1_rd2_st16 | -0.0, 52.9 | 3.35 | 0.09, 0.37 | 0.97, 0.14 | 0.11, 1.35 | 0.68, 0.78 |
| bypass_m1f1_rd5_st8 | -0.0, 82.2 | 3.62 | 1.20, 0.36 | 0.34, 0.20 | 0.05, 1.23 | 1.03, 0.84 |
| bypass_m1f2_rd1_st16 | 1.6, 84.8 | 3.83 | 0.02, 0.16 | 0.69, -0.26 | 0.09, 1.23 | 0.48, 0.22 |
| bypass_m1f2_rd2_st16 | 1.6, 83.8 | 3.79 | 0.81, 0.29 | 0.55, 0.05 | 0.07, 1.23 | 0.83, 0.63 |
| bypass_m1f2_rd5_st8 | 4.8, 97.7 | 2.93 | 0.87, 0.33 | 0.92, 0.14 | 0.88, 1.07 | 0.84, 0.75 |
| bypass_m1f2_rd5_st16 | 1.6, 63.9 | 2.81 | 0.90, 0.48 | 0.79, 0.34 | 0.75, 1.23 | 0.69, 1.05 |
| bypass_m1f2_rd10_st8 | 4.7, 64.9 | 1.80 | 0.63, 0.48 | 1.68, 0.35 | 1.15, 1.13 | 1.69, 1.06 |
| bypass_m1f2_rd10_st16 | 1.6, 42.5 | 1.71 | 0.57, 0.59 | 1.66, 0.49 | 1.21, 1.27 | 1.66, 1.28 |
| bypass_m1f2_rd20_st16 | 1.5, 27.0 | 1.02 | 1.38, 0.68 | 2.07, 0.60 | 0.54, 1.37 | 2.08, 1.45 |
| bypass_m1f4_rd10_st16 | 8.5, 44.1 | 1.16 | 1.39, 0.58 | 1.87, 0.48 | 0.58, 1.26 | 1.92, 1.26 |
| cap_m1f1_st16_c4x3.5 | -0.0, 44.3 | 3.57 | 0.14, 0.36 | 0.10, -0.33 | 0.17, 1.35 | 0.25, 0.44 |
| cap_m1f1_st16_c4x7 | -0.0, 50.9 | 3.51 | 0.11, 0.36 | 0.15, -0.33 | 0.12, 1.35 | 0.28, 0.44 |
| cap_m1f2_st8_c4x3.5 | 5.7, 120.5 | 4.32 | 0.03, -0.17 | 0.13, -1.78 | 0.14, 1.06 | 0.11, -1.26 |
| cap_m1f2_st16_c4x3.5 | 1.9, 72.0 | 4.04 | 0.03, 0.15 | 0.09, -0.90 | 0.06, 1.23 | 0.24, -0.23 |
| sweep_m1f1_rd0_st8 | -0.0, 84.9 | 3.72 | 0.05, 0.15 | 0.16, -0.90 | 0.09, 1.23 | 0.30, -0.23 |
| sweep_m1f1_rd0_st16 | -0.0, 53.2 | 3.37 | 0.09, 0.36 | 0.17, -0.33 | 0.11, 1.35 | 0.30, 0.44 |
| sweep_m1f2_rd0_st4 | 10.2, 238.4 | 4.39 | 0.03, -0.64 | 0.74, -2.82 | 0.15, 0.82 | 0.63, -2.59 |
| sweep_m1f2_rd0_st8 | 4.8, 140.5 | 4.16 | 0.04, -0.17 | 0.17, -1.78 | 0.16, 1.06 | 0.10, -1.26 |
| sweep_m1f2_rd0_st16 | 1.6, 85.4 | 3.84 | 0.05, 0.15 | 0.11, -0.90 | 0.09, 1.23 | 0.24, -0.23 |
| sweep_m1f2_rd2_st4 | 10.1, 227.0 | 4.30 | 0.89, -0.22 | 0.42, -0.79 | 0.10, 0.83 | 0.77, -0.66 |
| sweep_m1f2_rd2_st8 | 4.8, 136.8 | 4.11 | 0.71, 0.05 | 0.51, -0.35 | 0.13, 1.06 | 0.69, -0.01 |
| sweep_m1f2_rd5_st4 | 10.1, 158.2 | 3.17 | 0.73, 0.10 | 0.79, -0.22 | 0.84, 0.84 | 0.73, 0.16 |
| sweep_m1f2_rd5_st8 | 4.8, 102.4 | 3.10 | 0.78, 0.30 | 0.68, 0.08 | 0.69, 1.07 | 0.60, 0.63 |
| sweep_m1f2_rd10_st4 | 10.0, 105.2 | 2.02 | 0.49, 0.30 | 1.52, 0.09 | 0.95, 0.94 | 1.52, 0.65 |
| sweep_m1f2_rd10_st8 | 4.7, 68.6 | 1.93 | 0.43, 0.45 | 1.52, 0.31 | 1.06, 1.12 | 1.52, 0.99 |
| sweep_m1f4_rd0_st4 | 28.4, 410.2 | 4.62 | 0.16, -1.28 | 1.12, -3.33 | 0.09, 0.47 | 1.17, -3.42 |
| sweep_m1f4_rd0_st8 | 16.8, 239.1 | 4.46 | 0.03, -0.64 | 0.75, -2.82 | 0.14, 0.82 | 0.64, -2.59 |
| sweep_m1f4_rd2_st4 | 28.3, 274.3 | 3.63 | 0.68, -0.26 | 0.74, -0.81 | 0.83, 0.49 | 0.66, -0.74 |
| sweep_m1f4_rd2_st8 | 16.8, 181.8 | 3.68 | 0.81, 0.02 | 0.51, -0.37 | 0.57, 0.83 | 0.40, -0.09 |
| sweep_m1f4_rd5_st4 | 28.1, 165.2 | 2.33 | 0.56, 0.09 | 1.50, -0.22 | 0.81, 0.69 | 1.50, 0.14 |
| sweep_m1f4_rd5_st8 | 16.7, 107.4 | 2.19 | 0.49, 0.30 | 1.51, 0.08 | 0.97, 0.93 | 1.52, 0.62 |
| sweep_m1f4_rd10_st4 | 27.9, 107.2 | 1.38 | 1.18, 0.30 | 1.60, 0.09 | 0.64, 0.92 | 1.63, 0.64 |
| sweep_m1f4_rd10_st8 | 16.5, 69.9 | 1.30 | 1.14, 0.45 | 1.67, 0.31 | 0.53, 1.11 | 1.69, 0.98 |
| sweep_m1f8_rd0_st4 | 50.6, 657.5 | 4.69 | 0.67, -1.63 | 0.78, -3.58 | 0.15, -0.06 | 1.04, -3.86 |
| sweep_m1f8_rd0_st8 | 32.0, 410.8 | 4.65 | 0.16, -1.28 | 1.12, -3.33 | 0.08, 0.47 | 1.17, -3.42 |
| sweep_m1f8_rd2_st4 | 50.4, 288.2 | 3.13 | 0.55, -0.28 | 1.40, -0.83 | 0.75, 0.27 | 1.36, -0.78 |
| sweep_m1f8_rd2_st8 | 31.8, 193.4 | 2.85 | 0.40, 0.00 | 1.34, -0.38 | 1.02, 0.60 | 1.32, -0.12 |
| sweep_m1f8_rd5_st4 | 50.0, 168.4 | 1.76 | 1.16, 0.09 | 1.48, -0.23 | 0.76, 0.66 | 1.50, 0.13 |
| sweep_m1f8_rd5_st8 | 31.6, 109.6 | 1.46 | 1.18, 0.29 | 1.60, 0.08 | 0.63, 0.91 | 1.63, 0.61 |
| sweep_m1f8_rd10_st4 | 49.3, 108.3 | 0.93 | 0.26, 0.30 | 0.39, 0.09 | 1.32, 0.91 | 0.42, 0.64 |
| sweep_m1f8_rd10_st8 | 31.2, 70.6 | 0.86 | 0.36, 0.45 | 0.50, 0.31 | 1.44, 1.10 | 0.53, 0.98 |
| sweep_m1f15_rd0_st4 | 79.7, 758.5 | 4.47 | 0.46, -1.75 | 0.35, -3.69 | 0.81, -0.73 | 0.40, -4.07 |
| sweep_m1f15_rd0_st8 | 50.6, 637.3 | 4.72 | 0.65, -1.61 | 0.85, -3.56 | 0.10, -0.01 | 1.10, -3.83 |
| sweep_m1f15_rd2_st4 | 79.1, 294.0 | 2.94 | 1.10, -0.29 | 1.45, -0.83 | 0.67, 0.23 | 1.42, -0.80 |
| sweep_m1f15_rd2_st8 | 50.2, 198.1 | 2.43 | 1.03, -0.01 | 1.58, -0.39 | 0.43, 0.56 | 1.59, -0.14 |
| sweep_m1f15_rd5_st4 | 78.0, 169.9 | 1.46 | 0.22, 0.09 | 0.34, -0.23 | 1.19, 0.65 | 0.37, 0.12 |
| sweep_m1f15_rd5_st8 | 49.5, 110.6 | 1.00 | 0.33, 0.29 | 0.49, 0.07 | 1.39, 0.90 | 0.52, 0.60 |
| sweep_m1f15_rd10_st4 | 75.1, 108.9 | 0.73 | 0.07, 0.30 | 0.13, 0.09 | 0.22, 0.90 | 0.16, 0.63 |
| sweep_m1f15_rd10_st8 | 48.0, 71.1 | 0.59 | 0.08, 0.45 | 0.13, 0.31 | 0.27, 1.10 | 0.16, 0.98 |

Three families came out of it. An R_D of 10 squares or more holds X above VSS everywhere with the present M1 and keeps the calibration within the row, at the cost of slope. A narrow M1 with a wide stack gives the proportional readout, but no stack within the area holds X at the criterion's point. A drain limit on a narrow M1 holds X but flattens the top. The full runs took one of each and the present cell.

## Runs that voided or crawled

- The pulse runs at ff_rc_high (nominal) and ss (top) voided at the pulse edge with signoff's reltol 2e-3 ("Timestep too small" at a pad finger's internal node) for every candidate, and finished with reltol 3e-3.
- The risetime run at tt voided for the narrow-M1 candidates at 150.73 ns, at the 20 ns copy's falling edge, with reltol 2e-3 and with reltol 3e-3. A trial with reltol 1e-3 and one with gmin 1e-11 voided as well, and gear integration with reltol 2e-3 finished. Those runs are the gear runs in the table.
- The risetime runs at ss_cold and ss_cold_3v0 crawled for present and drain_25k with reltol 2e-3 (stopped after 8 to 21 minutes), as the crossings' ss_cold run did before (pad-diodes.md). The study then ran risetime at the warm crossings only, and X at -40 C comes from the pulse stations. For drain_25k_reset and drain_33k_reset we ran risetime at ss_cold and ss_cold_3v0 once more with gear integration and reltol 2e-3 (`study.py drain_25k_reset drain_33k_reset --benches risetime --points ss_cold,ss_cold_3v0 --options "reltol=2e-3 method=gear"`), which finished. For drain_33k_reset at the low end, nominal and top:

  | Point | shift_pct (%) | well_lag_v (V) | x_min_v (V) |
  |---|---|---|---|
  | ss_cold | 4.69, 3.80, 3.45 | 0.61, 0.61, 0.73 | 0.68, 0.67, 0.51 |
  | ss_cold_3v0 | 4.72, 3.74, 3.74 | 0.61, 0.62, 0.73 | 0.41, 0.40, 0.23 |

  That is the crossing where an always-on well path raised the shift to 9.5 to 11 % (S3), and MR, which conducts during the reset only, leaves it below 5 %.
- The droop runs at ff_hot and ff_hot_3v0 and the top risetime run at ss crawled for drain_25k and drain_25k_reset with reltol 2e-3 (stopped after 5.5 to 12 minutes) and finished with reltol 3e-3. For the runs of drain_25k_reset and drain_33k_reset with R_D's temperature terms we then took reltol 3e-3 for every droop and risetime run from the start, as the last column says.

## What the models leave out

- R_s is a fixed resistance at each corner and point. The well part's conductivity modulation and its build-up on a fast edge are not modelled (R18 above).
- The lateral NPN of M1's source junction in the P-well, which the P-well lag of 0.88 V would forward bias (R8), and the vertical PNP of D1's source junction (S2).
- ngspice does not apply the temperature terms of the kit's xhigh_po body, a voltage-dependent resistor (A1). The study puts them into R_D's drawn length, but the next issue's schematic, and signoff's runs of it, will take the kit's model as it is, so R_D will sit at its 25 C value at every corner there. R_D's heads keep their own terms, which ngspice applies. Its self-heating at about 0.2 mA is not modelled, and its mismatch only moves the gain that the calibration removes.
- The core area is an estimate until the cell is drawn.
- The study's runs take diode A and diode B from the project's extraction with R_s as a number at each corner, while signoff's runs take the netlist's expression without temperature terms (pad-diode-band.md).
