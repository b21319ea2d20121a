# Stacked load of the negative level sensor

The negative level sensor stores the peak voltage across the pad's ESD diode B during a negative event and reads it out later as a current on the shared sense rail. Sense NMOS M1 has its gate at VSS and its source at PAD, so its gate-source voltage is the voltage across diode B. M1's current flows from VDDIO through a diode-connected load into node X. Diode D1 (a diode-connected PMOS with its well at X) pulls the storage node C towards X, and the MOS capacitor M6 between VDDIO and C holds the peak. M3 converts the stored level, VDDIO - V(C), into a current, which the mirror M4 to M5 and its three binary trim legs sink from SENSE. M7 resets C to VDDIO. The well-bias pair MB1 and MB2 holds M1's isolated P-well at the lower of VSS and PAD.

This note describes one change to that circuit. The load of M1, which was a single diode-connected PMOS M2, becomes two diode-connected PMOS in series, M2A and M2B, each in its own N-well tied to its own source. Every other device, port and connection stays as it was.

```
 VDDIO ──┬───────────┬──────────┬────────────┐
         │           │          │            │
        M2A (diode) M6 (cap)   M7 (reset)   M3
         │ K         │          │            │
        M2B (diode)  │          │            │
         │           │          │            │
         X ──◄D1──── C ─────────┴──── gate of M3
         │                                   │
        M1  gate=VSS, body=PW                Y ── M4 (diode) ── VSS
         │                                   └── M5 + trim legs ── SENSE
 PAD ────┴── diode B to VSS, diode A to VDDIO
```

## Devices

All lengths and widths are in um. Diode areas are in um² and perimeters in um. The table gives the sizes with which the stacked load was first built. The sizes now come from `allpin size` (sizing-tool.md), which keeps the stack and changes M1, MB1, D1, M6, M3 and the mirror.

| Device | Kit device | Drain, gate, source, body | W / L | Fingers |
|---|---|---|---|---|
| Diode B | diode_pw2nd_05v5 | anode VSS, cathode PAD | 45 x 45 (2025, 180) | |
| Diode A | diode_pd2nw_05v5 | anode PAD, cathode VDDIO | 45 x 45 (2025, 180) | |
| M1 | nfet_g5v0d10v5 | X, VSS, PAD, PW | 40 / 1 | 10 |
| MB1 | nfet_g5v0d10v5 | PW, PAD, VSS, PW | 1 / 0.5 | 1 |
| MB2 | nfet_g5v0d10v5 | PW, VSS, PAD, PW | 20 / 0.5 | 5 |
| M2A | pfet_g5v0d10v5 | K, K, VDDIO, VDDIO | 16 / 0.5 | 4 |
| M2B | pfet_g5v0d10v5 | X, X, K, K | 16 / 0.5 | 4 |
| D1 | pfet_g5v0d10v5 | X, X, C, X | 2 / 0.5 | 1 |
| M6 | pfet_g5v0d10v5 | VDDIO, C, VDDIO, VDDIO | 7 / 7 | 1 |
| M7 | pfet_g5v0d10v5 | C, RESET_N, VDDIO, VDDIO | 0.42 / 1 | 1 |
| M3 | pfet_g5v0d10v5 | Y, C, VDDIO, VDDIO | 2 / 1 | 1 |
| M4 | nfet_01v8 | Y, Y, VSS, VSS | 4 / 1 | 1 |
| M5 | nfet_01v8 | SENSE, Y, VSS, VSS | 6 / 1 | 2 |
| ML0, ML1, ML2 | nfet_01v8 | SENSE, Y, T0 to T2, VSS | 3, 6, 12 / 1 | 1, 2, 4 |
| MS0, MS1, MS2 | nfet_01v8 | T0 to T2, TRIM0 to TRIM2, VSS, VSS | 1, 2, 4 / 0.15 | 1 |

M1, MB1 and MB2 sit in an isolated P-well inside a deep N-well tied to VDDIO. K is an inner node with no port. M2B's N-well is at K and is drawn apart from the VDDIO wells. The ports are unchanged: PAD, VDDIO, VSS, SENSE (held at 1.0 V by the rail), RESET_N and TRIM0 to TRIM2.

## Why the load is stacked

With a single load device the readout loses one PMOS threshold. The stored level at 5 A is VSG2 - V_D1, and M3's overdrive is

    Vov3 = VSG2 - V_D1 - |Vth3| = Vov2 - (|Vth| - δ)

where Vov2 is the load's overdrive, |Vth| is the common threshold of the g5v0d10v5 PMOS and δ = |Vth| - V_D1 is how far below threshold D1 ends its charge. At ss and at -40 C the threshold rises and M1's current falls, so the first pass kept only 0.45 V and 0.28 V of M3 overdrive there, and a 20 ns rise moved the 5 A readout by 11.8 % and 18.2 % (make standin, extracted first pass).

With two load devices the stored level is 2·VSG - V_D1, and

    Vov3 = 2·VSG - V_D1 - |Vth3| = 2·Vov2 + δ

so the thresholds cancel to first order. X = VDDIO - 2·VSG carries two thresholds, so it is lowest where they are highest, at -40 C and the slow corner, while M1's current is lowest there. The two effects partly offset, and X at 5 A stays between 0.88 V (tt_cold) and 1.17 V (tt_hot) over the five corners of the rise-time row. That margin is what lets the load be wide, and a wide load makes X nearly flat against pad current near 5 A (about 21 mV/A at tt against 78 mV/A in the first pass).

## Rise-time shift

D1 charges C while X lies within about one n·Vt of its minimum, and the remaining diode drop falls as n·Vt·ln(t). A pulse therefore charges C for an effective time

    T(t_r) = (30 ns - t_r) + 2·t_r·min(1, n·Vt / (|dX/dI|·5 A))

where t_r is the rise and fall time, 30 ns is the width between half-amplitude points, and dX/dI is the slope of X against pad current at 5 A. The second term is the part of both edges during which the pad current stays close enough to its peak. The stored level of a slow pulse is lower by

    ΔV = n·Vt·ln(T(200 ps) / T(20 ns))

and with M3 in saturation the readout moves by

    shift ≈ 2·ΔV / Vov3.

In the first pass |dX/dI| was large, the edge term small, and the shift followed the plateau alone. With the stacked load the edge term recovers most of the plateau that a 20 ns rise loses.

## Sizing equations

These are the steps that the sizing tool will code, with the tables of each kit device at each corner.

1. M1's current at 5 A, I1, from the NMOS table at VGS = V_B(5 A) and VDS = X, at every corner. V_B comes from the DC sweep of diode B.
2. The load's VSG at I1 from the PMOS table at the stack's W/L, with the body at the source and VDS = VSG.
3. X(5 A) = VDDIO - 2·VSG(I1) at every corner and at the lowest VDDIO. The lowest X is at -40 C and 3.0 V, not at the fast corner, because X carries two thresholds. The sizing keeps X at 0.5 V or more there, so that a series resistance in diode B has room (step 7).
4. The stored level L = 2·VSG(I1) - V_D1, with V_D1 from D1's table at the current C·n·Vt / T. D1's source junction (p+ at C in the N-well at X) conducts beside its channel while C charges, and at -40 C it sets the end of the charge, so V_D1 must include it with the drawn source area.
5. Vov3 = L - |Vth3| and the predicted shift 2·ΔV/Vov3 of the section above, with dX/dI from steps 1 to 3 at 4.75 A and 5 A and n·Vt from D1's subthreshold slope.
6. The full-scale readout at 5 A is R0·I(M3), with R0 the untrimmed mirror ratio, and the trim study chooses R0 for about 100 uA at tt. Until then the first-pass mirror gives 42.8 uA at code 2 (ratio 3).
7. The largest series resistance of diode B that keeps X above VSS at 5 A is about X(5 A)·gm2 / (2·gm1·5 A), with gm2 of one load device and gm1 of M1 at that point, taken at the corner of step 3 where X is lowest.
8. The stack is made as wide as the predicted shift allows, because width buys series-resistance margin (step 7). The candidate study took the widest stack whose simulated shift, including the crossing of ss and -40 C, kept a quarter of the 10 % limit in hand.

The earlier rule of 1 V or more of M3 overdrive at 5 A at every corner is replaced by steps 5 and 8. The stacked load holds the shift with 0.5 to 0.76 V of overdrive, because the edge term of step 5 is large.

## Expected figures

These come from the candidate study (rise-time-candidates.md): the project's benches on the extracted first-pass netlist with M2 replaced by the stack of 4 fingers of 4/0.5 um each, rs_int = 0 on the pad diodes, trim code 2. The new layout will move them.

| Figure | tt | ss | ff | tt_cold | tt_hot |
|---|---|---|---|---|---|
| shift_pct, simulated (%) | 0.5 | 0.9 | 0.6 | 2.3 | 1.2 |
| shift, predicted with the model above (%) | 1.4 | 1.0 | 1.6 | 1.5 | 0.9 |
| 5 A readout (uA) | 42.4 | 30.7 | 56.8 | 40.3 | 43.4 |
| stored level at 5 A (V) | 1.550 | 1.510 | 1.595 | 1.577 | 1.494 |
| X at 5 A (V) | 0.99 | 0.97 | 0.99 | 0.88 | 1.17 |

At the crossing of ss and -40 C the simulated shift is 7.3 % and the model predicts 1.0 %. The model misses that corner. The review found that D1's source junction sets the end of the charge at -40 C (S2 in design_review.rst), which the model leaves out. At ff, 125 C and VDDIO 3.0 V, X at 5 A is 0.89 V, but at -40 C and VDDIO 3.0 V it is 0.57 V at both tt and ss (DC, built cell). Droop at ff_hot is 1.56 %, standby at ff_hot 10.4 nA (diode A's reverse current), and the swing ratio at most 1.5e-5. The 0.5 A and 1 A readouts stay far above the leakage floor of about 20 pA at every corner. The largest series resistance of diode B for X above VSS at 5 A is 57 mohm at ff, against 5.4 mohm for the first pass, and 33 mohm at -40 C and VDDIO 3.0 V, the worst corner.

## Layout

M2A and M2B keep the generator's guard ring as their body tap, M2A's at VDDIO and M2B's at K. The two N-wells are separate and at least 2.0 um apart (HV N-well spacing). The extracted first pass had 7.3 fF of wiring between X and C, and X's recovery after the pulse coupled most of the droop into C through it. Tracks of X and C should therefore not run side by side.

## Power-up, reset and rest

C is not defined at power-up. RESET_N must be pulsed low after VDDIO is up, because without a reset C holds a stored level of 0.55 to 0.87 V after the ramp. After a reset with no event, D1 slowly drains C towards X: the stored level reaches about 0.5 V after 1 ms at the hot corners, which reads 7.5 nA, far below the 0.5 A readout.

The isolated P-well has no DC path while PAD sits at 0 V, because neither MB1 nor MB2 conducts then. It keeps the charge of the last event or of the power-up ramp (about -0.4 V for microseconds after a 5 A event at ss, +0.35 to +0.54 V after power-up), and M1's body effect then moves the next readout by 6.9 % at 1 A at ss. This is open (S3 in design_review.rst). An always-on weak NMOS from the well to VSS restores the well but raised the shift at the crossing of ss and -40 C to 9.5 to 11.1 %, so the fix must act only during the reset.

## Not changed

The P-well lag on a 200 ps edge is unchanged (0.88 V peak, at most 0.2 ns above 0.5 V). M5's 3-bit binary-weighted trim leg stays as it is, and the trim study will set its base ratio and unit leg.
