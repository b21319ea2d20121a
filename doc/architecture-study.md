# Architecture study: the rows across diode B's series resistance

We put a p- poly resistor R_D of 10 squares (xhigh_po, 0.35 um wide, 25.6 kohm at tt and 27 C) between M1's drain and X, and an NMOS MR in the isolated P-well that ties PW to VSS while RESET_N is low. Every other device keeps its present size. With R_D, M1 works as a switch above about 1 A and its current follows (V(X) + V_B) / R_D, so the drawn series resistance of diode B can no longer pull X below VSS. This is the candidate drain_25k_reset of the study below. It holds calibrated_error, rise_time, droop, normal_swing and standby_current at the five corners at the band's low end, nominal and top, and keeps X above VSS at ss, -40 C, VDDIO 3.0 V and the band's top. It does not hold calibrated_error at two corner crossings with a low R_s, it reads a short pulse low, and its readout sits on a large pedestal. The circuit is built through the tool in the next issue.

```
 VDDIO ──┬────────────┬──────────┬────────────┬──────────────┐
         │            │          │            │              │
        M2A (diode)  M6 (cap)   M7 (reset)   M3            MRP ┐
         │ K          │          │            │          RESET_N ├── RST
        M2B (diode)   │          │            │            MRN ┘
         │            │          │            │
         X ──◄D1──── C ─────────┴──── gate of M3
         │                                    │
        R_D (xhigh_po, 10 squares)            Y ── M4 (diode) ── VSS
         │ D                                  └── M5 + trim legs ── SENSE
        M1  gate=VSS, body=PW
         │                         PW ── MR (gate RST) ── VSS
 PAD ────┴── diode B to VSS, diode A to VDDIO
```

## Devices

The table lists what changes against the present cell (stacked-load.md and sizing.json). Lengths and widths are in um.

| Device | Kit device | Drain, gate, source, body | W / L | Change |
|---|---|---|---|---|
| R_D | res_xhigh_po_0p35 | X, D, body VSS | 0.35 / 3.5 (10 squares) | new, between M1's drain (D) and X |
| M1 | nfet_g5v0d10v5 | D, VSS, PAD, PW | 60 / 1, 15 fingers | drain moves from X to D |
| MRP | pfet_g5v0d10v5 | RST, RESET_N, VDDIO, VDDIO | 0.42 / 1 | new, inverter of RESET_N |
| MRN | nfet_g5v0d10v5 | RST, RESET_N, VSS, VSS | 0.42 / 1 | new, inverter of RESET_N |
| MR | nfet_g5v0d10v5 | VSS, RST, PW, PW | 0.42 / 4 | new, in the isolated P-well |

The core area was not drawn. We estimate it from the present core (2312.7 um², signoff's figure) and the kit generator's outline of M7, which MRP copies: MRP adds 3.58 um and an N-well space of 2.05 um to the PMOS row, which sets the core's width, so about 273 um² at the core's height of 48.5 um. R_D (about 5 um by 1 um with its heads) and MR fit beside the island. The estimate is about 2590 um² against 3000 um².

## How it works

The sensor reads V_B, diode B's drop, which is the junction's drop plus R_s times the pad current:

- V_B(I) = V_j(I) + R_s · I

M1 has V_B as its gate-source voltage. Below a knee it is in saturation and carries k1 · (V_B - V_Tn)², as in the present cell. Above the knee R_D limits it, and M1 becomes a switch with V_DS1 of a few hundred mV:

- I = (V_X + V_B - V_DS1) / R_D
- V_X = VDDIO - 2 · V_SG(I), each stack half carrying I at its own V_SG
- the knee lies where k1 · (V_B - V_Tn)² = (V_X + V_B) / R_D

C follows X through D1, so the stored level is VDDIO - V(C) = 2 · V_SG(I) - V_D1, and M3 turns it into the readout. R_s enters only through V_B. Above the knee the readout is a smooth function of V_B alone, and its shape at the band's ends differs from the nominal one only as V_B(I) differs, which pad-diode-band.md puts at 0.052 A at most for a readout linear in V_B.

R_D is sized by X's headroom at the band's top. X must stay above VSS at ss, -40 C and VDDIO 3.0 V with V_B(5 A) at the top of the band (3.83 V there in the study's run), so the stack must carry (V_X + V_B,max) / R_D with V_X ≥ 0:

- R_D ≥ (V_X,min + V_B,max) / I_stack(VDDIO,min - V_X,min)

With the present stack of 16 / 0.5 um a half, 10 squares leave X at 0.089 V in the study's run. The knee must lie below the lowest calibration point, 1 A at the band's low end, at every corner. It is set by M1's width and R_D together, and R_D's spread with the resistor corner and temperature moves it.

The reset path is an inverter of RESET_N, so RST is at VDDIO only while RESET_N is low and MR pulls PW to VSS then. Outside the reset RST is at VSS. During a negative event PW follows PAD through MB2, and MR, with its gate at VSS and its source at PW, then conducts like a long MB1 against MB2. At 0.42 / 4 um its current is small against MB2's 20 / 0.5 um.

### Predicted against simulated

`predict.py` solves the equations above from the device tables (build/tables) and diode B's junction sweep with R_s of each corner and point added, with R_D at its tt value of 25.6 kohm at every corner. Beside it stand V_B and X from the study's drain_25k pulse runs (the same circuit without MR). The prediction leaves out R_D's corner and temperature spread and the stack's wiring.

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

The prediction holds X within 0.07 V and V_B within 0.06 V of the runs, with the largest gaps at ss and tt_hot at the band's top, where R_D's spread is largest.

## How the candidates were run

Every candidate is an edit of the project's extraction of the present top cell (build/extracted/negative_sensor.spice, commit cf258ed), written by `design/negative_sensor/architecture/netlists.py`. The pad diodes carry diode B's and diode A's R_s of each corner at the band's low end, nominal and top, with the temperature terms (rs.json, the stand-in form). `study.py` runs, one folder a run under build/architecture/CANDIDATE/BAND/:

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
| narrow_m1 | M1 at one finger of 4 / 1, each stack half at 64 / 0.5 (16 fingers of 4 um) |
| narrow_m1_limit | narrow_m1 with R_D of 2 squares and a diode-connected NMOS of 4 / 0.5 from VSS to M1's drain in the isolated P-well, which takes M1's current once the drain falls a threshold below VSS |
| narrow_m1_reset | narrow_m1 with M6 at 4 / 7 and the reset path |

The narrow M1 follows the stack's own square law: with M1 saturated, X = VDDIO - 2 · |V_Tp| - 2 · a · (V_B - V_Tn), where a = sqrt((µn · W1 / L1) / (µp · W2 / L2)), so the stored level is affine in V_B and the readout has no pedestal. narrow_m1_reset halves M6, because its added inverter would otherwise take the core past 3000 um² with the wider stack (about 2840 um² for the stack alone by the estimate above).

## Results

| Candidate | R_s | r(0.5 A), r(1 A), r(5 A) at tt (uA) | Straight-line deviation in V_B (%) | cal_error_a, rows (A) | cal_error_a, crossings (A) | 10 ns, 100 ns at 1 A and 5 A, tt (A) | Worst width error (A) | Second event at 1 A, error (A) |
|---|---|---|---|---|---|---|---|---|
| present | nominal | 79.7, 163.6, 758.5 | 13.5 (ss) | 0.59 (ff) | 0.71 (ss_rc_low) | 0.81, 1.11, 4.47, 5.00 | 0.64 (w10_5 ff) | 0.00 (tt_cold) |
| present | low | 71.3, 137.9, 705.5 | 11.9 (ss) | 0.81 (ff) | 0.93 (ss_rc_low) | 0.81, 1.11, 4.42, 5.00 | 0.79 (w10_5 ff) | 0.01 (tt_cold) |
| present | top | 270.6, 637.6, 1166.5 | 26.4 (tt) | 0.50 (ff) | 0.54 (ss_rc_low) | 0.76, 1.14, 4.72, 5.00 | 0.31 (w10_5 ff) | 0.00 (ss) |
| drain_25k | nominal | 75.1, 89.5, 108.9 | 34.7 (tt_hot) | 0.11 (tt_hot) | 1.17 (ss_rc_low) | 0.50, 4.59, 0.73, 5.00 | 4.49 (w10_5 ff) | 0.03 (tt_hot) |
| drain_25k | low | 68.1, 88.3, 105.1 | 38.9 (tt_hot) | 0.40 (tt_hot) | 1.78 (ss_rc_low) | 0.50, 5.00, 0.60, 5.00 | 4.50 (w10_5 ff) | 0.03 (tt_hot) |
| drain_25k | top | 92.8, 101.6, 163.1 | 1.3 (ff) | 0.16 (tt_hot) | 0.16 (ff_rc_high) | 0.71, 2.01, 2.84, 5.00 | 2.64 (w10_5 tt_cold) | 0.01 (ss) |
| drain_25k_reset | nominal | 74.6, 89.4, 108.9 | 34.3 (tt_hot) | 0.11 (ff) | 1.19 (ss_rc_low) | 0.50, 4.59, 0.74, 5.00 | 4.48 (w10_5 ff) | 0.05 (ff) |
| drain_25k_reset | low | 67.5, 88.2, 105.1 | 38.3 (tt_hot) | 0.39 (tt_hot) | 1.78 (ss_rc_low) | 0.50, 5.00, 0.61, 5.00 | 4.50 (w10_5 ff) | 0.06 (ff) |
| drain_25k_reset | top | 92.7, 101.6, 163.1 | 1.3 (ff) | 0.17 (tt_hot) | 0.16 (ff_rc_high) | 0.72, 2.00, 2.83, 5.00 | 2.64 (w10_5 tt_cold) | 0.02 (tt_cold) |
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
| drain_25k_reset | nominal | 1.96 (tt_cold) | 1.37 (ff_hot_3v0) | 0.0000047 (tt_hot) | 0.203 (ff_hot_3v0) | 0.30 (ss_cold_3v0) | 0.66 (tt_cold) | 1.91 (ss) | 0.58 (tt_cold) | none | droop ff_hot (reltol=3e-3), pulses ss (reltol=3e-3) |
| drain_25k_reset | low | 2.63 (tt_cold) | 1.40 (ff_hot_3v0) | 0.0000054 (tt_hot) | 0.203 (ff_hot_3v0) | 0.31 (ss_cold_3v0) | 0.67 (tt_cold) | 1.76 (ss_cold_3v0) | 0.58 (tt_cold) | none | droop ff_hot_3v0 (reltol=3e-3), pulses ss_rc_low (reltol=3e-3) |
| drain_25k_reset | top | 5.73 (ss) | 1.28 (ff_hot_3v0) | 0.0000027 (tt_hot) | 0.203 (ff_hot_3v0) | 0.09 (ss_cold_3v0) | 0.42 (ss) | 4.34 (ff_rc_high) | 0.73 (ss) | none | risetime ss (reltol=3e-3) |
| narrow_m1 | nominal | 12.46 (tt) | 5.56 (ff_hot_3v0) | 10.00 (tt) | 0.201 (ff_hot) | 0.36 (ss_cold_3v0) | 0.87 (tt_cold) | 1.91 (ss) | 0.89 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1 | low | 12.86 (tt_hot) | 6.59 (ff_hot_3v0) | 10.00 (tt) | 0.201 (ff_hot) | 0.42 (ss_cold_3v0) | 0.92 (tt_cold) | 1.76 (ss_cold) | 0.89 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1 | top | 9.29 (ff) | 2.30 (ff_hot_3v0) | 0.0000345 (tt_hot) | 0.201 (ff_hot) | -0.33 (ss_cold_3v0) | -0.00 (ss) | 4.34 (ss) | 0.91 (tt_cold) | none | pulses ss (reltol=3e-3) |
| narrow_m1_limit | nominal | 12.39 (tt) | 5.26 (ff_hot_3v0) | 10.00 (tt) | 0.203 (ff_hot) | 0.37 (ss_cold_3v0) | 0.88 (tt_cold) | 1.91 (ss) | 0.91 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_limit | low | 12.81 (tt_hot) | 6.18 (ff_hot_3v0) | 10.00 (tt) | 0.203 (ff_hot) | 0.42 (ss_cold_3v0) | 0.92 (tt_cold) | 1.76 (ss_cold) | 0.91 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_limit | top | 7.51 (ff) | 2.23 (ff_hot_3v0) | 0.0000341 (tt_hot) | 0.203 (ff_hot) | 0.14 (ss_cold_3v0) | 0.50 (ss) | 4.34 (ss) | 0.93 (tt_cold) | none | pulses ss (reltol=3e-3) |
| narrow_m1_reset | nominal | 11.80 (tt_hot) | 8.13 (ff_hot_3v0) | 10.00 (tt) | 0.200 (ff_hot_3v0) | 0.36 (ss_cold_3v0) | 0.87 (tt_cold) | 1.91 (ss) | 0.64 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_reset | low | 13.51 (tt_hot) | 9.44 (ff_hot_3v0) | 10.00 (tt) | 0.200 (ff_hot_3v0) | 0.42 (ss_cold_3v0) | 0.92 (tt_cold) | 1.76 (ss_cold_3v0) | 0.63 (tt_cold) | none | risetime tt (reltol=2e-3 method=gear) |
| narrow_m1_reset | top | 8.17 (tt_cold) | 3.89 (ff_hot_3v0) | 0.0000404 (tt_hot) | 0.200 (ff_hot_3v0) | -0.33 (ss_cold_3v0) | -0.00 (ss) | 4.34 (ff_rc_high) | 0.75 (ss) | none | none |

The columns give the worst figure over the points where it is judged, with the point in parentheses: cal_error_a over the five corners of the row and over the crossings apart, X at 5 A over every pulse point (the pulse stations) and over the risetime points, M1's gate-source voltage (V_B) at 5 A, the peak V(PW) - V(PAD) of the 200 ps copy of the risetime bench, and the straight-line deviation of the 0.5 A to 5 A readouts against V_B at the five corners. A run that voided or crawled with signoff's options was run once more with the options named in the last column.

## Choice

drain_25k_reset is chosen. At the band's low end, nominal and top it holds every binding row at the five corners:

| Row | Limit | Low end | Nominal | Top |
|---|---|---|---|---|
| calibrated_error (A) | 0.5 | 0.39 (tt_hot) | 0.11 (ff) | 0.17 (tt_hot) |
| rise_time, shift_pct (%) | 10 | 2.63 (tt_cold) | 1.96 (tt_cold) | 5.73 (ss) |
| droop, droop_pct at ff_hot (%) | 10 | 1.37 | 1.32 | 1.23 |
| normal_swing, ratio | 1.0 | 5.4e-06 (tt_hot) | 4.7e-06 (tt_hot) | 2.7e-06 (tt_hot) |
| standby_current, idd_ua at ff_hot (uA) | 2 | 0.202 | 0.202 | 0.202 |
| core_area (um²) | 3000 | about 2590 (estimate) | about 2590 (estimate) | about 2590 (estimate) |
| X at 5 A at ss_cold_3v0 (V) | above 0 | 0.31 | 0.30 | 0.09 |

Its misses are listed, and each goes to the build issue or stays in signoff/pending:

- calibrated_error at the crossings with a low R_s: ss_rc_low reads 1.19 A at the nominal and 1.78 A at the low end, ff_hot_3v0 0.68 A at the low end. There V_B(1 A) lies near the knee, so the curve bends between the calibration points (43.7 uA at 0.5 A, 82.7 uA at 1 A and 95.4 uA at 1.5 A at ss_rc_low and the nominal R_s), which is the bend the plan's probe saw at 0.1 ohm.
- The pedestal: at tt the readout is 74.6 uA at 0.5 A, 89.4 uA at 1 A and 108.9 uA at 5 A, a slope of 4.9 uA/A. Mismatch of the mirrors and the rail's leakage act on 89.4 uA while the signal is 19.5 uA, and the next release's quantizer needs a readout near proportional to the peak current.
- Short pulses: a 10 ns wide 5 A pulse reads 0.74 A at tt and a 100 ns wide 1 A pulse 4.59 A, because the D1 tail's few tens of mV move the readout by more than its whole 1 A to 5 A span.
- The P-well lag on the 200 ps edge: 0.47 to 0.73 V over the band, against 0.88 to 0.90 V for the present cell and drain_25k. PW now starts the event at -0.05 V instead of the +0.20 V to which it floats without MR, but the lag stays above the plan's 0.3 V.

The narrow-M1 candidates give a readout without pedestal (0 uA at 0.5 A and 53 uA at 5 A at tt) whose calibrated error stays within 0.46 A over the band at the five corners, but the 0.5 A pulse reads nothing, so normal_swing fails (ratio 10, the bench's ceiling, at tt), the 20 ns rise moves the 5 A readout by 11.8 to 13.5 %, and X falls to -0.33 V at ss, -40 C, 3.0 V and the band's top. narrow_m1_limit holds X there (0.14 V), but its limit flattens the top of the curve and cal_error_a reaches 0.96 A at the band's top. The present cell misses calibrated_error at every point of the band (0.50 to 0.81 A) and leaves X at -4.15 V at the top.

## The P-well between events

Review finding S3 is fixed by MR. In drain_25k_reset PW sits at -0.044 V at tt and -0.042 V at ss before the second event, and at -0.047 and -0.045 V before the first, while without MR (drain_25k) it is -0.33 and -0.38 V after the first event against +0.20 and +0.23 V before it (pulse stations at the nominal R_s). In this extraction the present cell's second 1 A event reads within 0.01 A of the first, so S3's 6.9 % is not seen here. drain_25k_reset reads the second event 0.04 to 0.06 A high at the nominal and the low end, about 0.3 uA on its slope of 4.9 uA/A, and drain_25k 0.03 A at most. We have not found the cause. The narrow-M1 candidates read a second event 0.08 to 0.14 A high with and without MR, so there it is not the well.

Every point of drain_25k_reset, with the 1 A readout after a first 5 A event and a reset:

| R_s | Point | r(1 A), r(5 A) (uA) | r(1 A) after a 5 A event and a reset (uA) | cal_error_a (A) | Second event at 1 A, error (A) | X at 5 A (V) | V_B at 5 A (V) |
|---|---|---|---|---|---|---|---|
| nominal | tt | 89.4, 108.9 | 89.7 | 0.000 | +0.050 | 0.799 | 1.631 |
| nominal | ss | 81.9, 104.8 | 82.3 | 0.061 | +0.049 | 0.699 | 1.911 |
| nominal | ff | 99.1, 115.4 | 99.4 | 0.112 | +0.050 | 0.890 | 1.390 |
| nominal | tt_cold | 101.6, 121.3 | 101.9 | 0.016 | +0.048 | 0.662 | 1.631 |
| nominal | tt_hot | 81.1, 102.3 | 81.3 | 0.110 | +0.041 | 1.001 | 1.611 |
| nominal | ss_cold | 91.3, 114.4 | 91.6 | 0.070 | +0.046 | 0.561 | 1.888 |
| nominal | ss_cold_3v0 | 81.3, 104.6 | 81.7 | 0.076 | +0.048 | 0.296 | 1.888 |
| nominal | ff_hot_3v0 | 77.9, 96.1 | 78.2 | 0.267 | +0.048 | 0.841 | 1.339 |
| nominal | ff_rc_high | 86.2, 108.7 | 86.5 | 0.090 | +0.037 | 0.918 | 1.909 |
| nominal | ss_rc_low | 82.7, 109.7 | 83.2 | 1.187 | +0.059 | 0.677 | 1.390 |
| low | tt | 88.2, 105.1 | 88.5 | 0.076 | +0.060 | 0.817 | 1.502 |
| low | ss | 80.8, 100.6 | 81.2 | 0.016 | +0.058 | 0.720 | 1.745 |
| low | ff | 97.9, 112.2 | 98.1 | 0.230 | +0.060 | 0.904 | 1.295 |
| low | tt_cold | 100.6, 118.0 | 100.9 | 0.046 | +0.056 | 0.674 | 1.528 |
| low | tt_hot | 78.1, 97.5 | 78.4 | 0.395 | +0.049 | 1.029 | 1.428 |
| low | ss_cold | 90.3, 110.8 | 90.6 | 0.034 | +0.053 | 0.576 | 1.758 |
| low | ss_cold_3v0 | 80.4, 100.9 | 80.8 | 0.048 | +0.056 | 0.312 | 1.758 |
| low | ff_hot_3v0 | 74.3, 92.0 | 74.6 | 0.678 | +0.054 | 0.864 | 1.204 |
| low | ff_rc_high | 85.2, 104.5 | 85.5 | 0.067 | +0.044 | 0.938 | 1.745 |
| low | ss_rc_low | 71.8, 106.5 | 72.4 | 1.780 | +0.052 | 0.693 | 1.295 |
| top | tt | 101.6, 163.1 | 101.9 | 0.150 | +0.015 | 0.561 | 3.553 |
| top | ss | 95.2, 165.9 | 95.6 | 0.157 | +0.015 | 0.422 | 4.340 |
| top | ff | 110.2, 161.2 | 110.4 | 0.137 | +0.014 | 0.697 | 2.806 |
| top | tt_cold | 112.4, 168.6 | 112.7 | 0.137 | +0.016 | 0.489 | 3.165 |
| top | tt_hot | 97.3, 172.0 | 97.6 | 0.167 | +0.010 | 0.634 | 4.322 |
| top | ss_cold | 103.0, 167.3 | 103.3 | 0.141 | +0.015 | 0.360 | 3.831 |
| top | ss_cold_3v0 | 93.1, 157.1 | 93.4 | 0.133 | +0.017 | 0.089 | 3.829 |
| top | ff_hot_3v0 | 92.7, 153.5 | 92.9 | 0.146 | +0.012 | 0.535 | 3.337 |
| top | ff_rc_high | 99.2, 169.8 | 99.4 | 0.160 | +0.011 | 0.661 | 4.342 |
| top | ss_rc_low | 104.4, 155.5 | 104.7 | 0.131 | +0.019 | 0.468 | 2.805 |

## Bounding the well's lag (R18)

The 200 ps edge at the band's top and the 2 ns and 20 ns edges at its low end bound what the well's conductivity modulation could do to the 5 A readout. For drain_25k_reset:

| Corner | r(5 A), 200 ps, top (uA) | r(5 A), 2 ns, low (uA) | r(5 A), 20 ns, low (uA) | Bounding shift (%) | shift_pct, nominal (%) |
|---|---|---|---|---|---|
| tt | 163.0 | 105.3 | 106.8 | 35.4 | 0.92 |
| ss | 165.8 | 100.8 | 101.1 | 39.2 | 0.35 |
| ff | 161.1 | 112.5 | 114.9 | 30.2 | 1.88 |
| tt_cold | 168.5 | 118.4 | 121.1 | 29.7 | 1.96 |
| tt_hot | 172.0 | 97.6 | 97.8 | 43.2 | 0.40 |

The bound is the readout's whole change from the band's top to its low end, since this cell's readout follows V_B, and it is far beyond the 10 % of rise_time. It is a bound, not a prediction: the modulation builds over about 0.3 ns while the pulse lasts 30 ns, and C charges through R_D with a time constant of a few ns, so an overshoot of V_B shorter than that is filtered rather than held. No model of the kit shows it, and it stays a silicon risk for the datasheet.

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
- The risetime runs at ss_cold and ss_cold_3v0 crawled for present and drain_25k with reltol 2e-3 (stopped after 8 to 21 minutes), as the crossings' ss_cold run did before (pad-diodes.md). The study then ran risetime at the warm crossings only, and X at -40 C comes from the pulse stations. For drain_25k_reset alone we ran risetime at ss_cold once more with gear integration and reltol 2e-3, which finished: shift_pct 2.15 %, 1.35 % and 4.71 % at the low end, nominal and top, well_lag_v 0.61, 0.61 and 0.73 V, and x_min_v 0.58, 0.56 and 0.36 V (`study.py drain_25k_reset --benches risetime --points ss_cold --options "reltol=2e-3 method=gear"`). That is the crossing where an always-on well path raised the shift to 9.5 to 11 % (S3), and MR, which conducts during the reset only, leaves it low.
- The droop runs at ff_hot and ff_hot_3v0 and the top risetime run at ss crawled for drain_25k and drain_25k_reset with reltol 2e-3 (stopped after 5.5 to 12 minutes) and finished with reltol 3e-3.

## What the models leave out

- R_s is a fixed resistance at each corner and point. The well part's conductivity modulation and its build-up on a fast edge are not modelled (R18 above).
- The lateral NPN of M1's source junction in the P-well, which the P-well lag of 0.88 V would forward bias (R8), and the vertical PNP of D1's source junction (S2).
- R_D's voltage coefficient is in the kit's model, but its self-heating at about 0.2 mA is not, and neither is the mismatch of R_D, which moves the gain that the calibration removes.
- The core area is an estimate until the cell is drawn.
- The study's runs take diode A and diode B from the project's extraction with R_s as a number at each corner, while signoff's runs take the netlist's expression without temperature terms (pad-diode-band.md).
