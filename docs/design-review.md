# Design review findings and their tests

The plan's design review raised thirteen findings, R1 to R13. The table gives the test or recorded run that covers each in this project, or the issue that will build it. A second review of the plan added two cases, listed after the table, and the first full simulation of the cell found R14.

| Id | Finding | Test or recorded run | State |
|---|---|---|---|
| R1 | Untapped wells fail LVS | `signoff run`, check lvs: both cells match (16 and 18 devices, 8 ports each) with the generator's guard ring as body tap of every device that is not pad-facing | built |
| R2 | Trim result never reaches the drawn mirror | pytest that the drawn leg widths equal trim.json | not built yet (trim issue) |
| R3 | Schematic-only rows and the locked pending list | `signoff lock` passes with the narrowed signoff/pending; no ROW/schematic row is used yet | not a fault |
| R4 | shrunk_m1 is calibrated out, and a large shrink gives nan | calibration pytest at and above the leakage floor, recorded fault run | not built yet (calibration and fault issues) |
| R5 | half_capacitor does not move droop enough | droop prediction for M6 and half of it beside the recorded fault run | not built yet (sizing issue); the droop bench exists |
| R6 | Inner nets cannot be probed under a layout fault | C, X, PW and Y are labelled on the core's metal in the top cell; the droop run probes v(xdut5.xcore.c) on the extracted netlist (`make standin`) | built; no layout fault runs a bench yet |
| R7 | Rise-time shift is set by D1's logarithmic tail | predicted shift beside the risetime bench at each corner | not built yet (sizing issue); first-pass figures in the second review's case 2 |
| R8 | The isolated P-well lags PAD on a 200 ps edge | well_lag_v at each corner, hand calculation of the P-well capacitance | not built yet (risetime bench); first-pass run in the second review's case 1 |
| R9 | Rebuilding faults push CI past 60 minutes | CI prints the time of each step; open_d1 rebuilds the layout only | built for the faults of this issue |
| R10 | Placement, wiring and guard rings are far more than one issue | both cells are clean in DRC (kit deck and Magic's full rules) and LVS in `signoff run` | built in one pass |
| R11 | Device tables resweep with every design change | pytest that a changed sizing input leaves the tables up to date | not built yet (sizing issue) |
| R12 | A droop that rises fails as a negative figure | tests/test_droop.py: a rising level gives a positive droop_pct | built |
| R13 | Diode area units make diode B a short in the tool's own decks | tests/test_sizes.py: the schematic gives 1e12 per um2 as xschem and Magic do; the hand decks give um2 and um | built for the schematic; the diode sweep pytest waits for `allpin diode` |

## Second review of the plan

Each case was run in the shortest deck that shows it, at the first-pass sizes. The decks are in design/negative_sensor/hand/, and docs/review-cases.md has the figures.

| Case | Finding | Run | State |
|---|---|---|---|
| 1 | MB2 cannot hold the P-well on a 200 ps edge | well_lag.sp: 0.88 V at ss and -40 C, 0.64 V at tt, against the plan's 0.3 V. A MIM capacitor of 20 x 20 um from PAD to PW meets 0.25 V but lifts the well to 1.17 V on normal 1 ns pad swings (well_swing.sp) | still open, listed under the rise-time row of signoff/pending |
| 2 | Trim after the storage node cannot hold M3's overdrive over corners | core_tran.sp: M3's overdrive at 5 A is 0.62 V at ss and 0.42 V at tt_cold, and a 20 ns rise shifts the readout by 13.4 % and 18.2 % there (core_rise20) | not built yet, the rule is in the sizing and trim rows of signoff/pending |
| (found here) | D1's well at C forward biases its drain junction during the hold | d1_hold.sp: the stored level falls by 1.08 V by readout at tt_hot with the well at C, and by 6 mV with the well at X | fixed, D1's well is at X |

## R14 The pad-diode models make ngspice void pulse runs

With the kit's models the pad diodes carry a series resistance of rs_int over the instance area. The kit gives rs_int = 600e-12 (diode_pd2nw_05v5) and 981e-12 (diode_pw2nd_05v5), while ngspice reads the area in um2 (2025 for a 45 um square). The result is near 3e-13 ohm, a conductance of about 3e12 S inside the diode. Rounding in the solver then shows as milliamps.

- At rest with PAD and VDDIO both at 3.3 V, the PAD source reads 1.39 mA while every device carries pA (standby bench, tt). The same run with rs_int = 0 reads 20 pA.
- Every 5 A run of the droop bench stops with "Timestep too small" at the pulse edge, on the schematic and on the extracted netlist.
- Neither gmin, reltol, abstol, vntol, trtol, gear integration, KLU nor ad/as on the MOS devices changed either symptom.

The kit's own ESD diode wrappers (diode_pd2nw_05v5_esd and diode_pw2nd_05v5_esd) pass rs_int = 0 to the same diodes. `make standin` takes signoff's droop run folder, gives the two pad diodes rs_int = 0 and reruns it, so the droop row is measured on the extracted netlist while its pending row says why signoff's own run fails. The standby figures are read at VDDIO and SENSE, which the artefact does not reach (equal to six digits with rs_int = 0).

A floating pad caused a second failure. After the pulse an ideal current source leaves PAD at high impedance, and the pad then creeps back through -0.1 V, the knee of diode B's sidewall capacitance (php = 0.2 V, fc = 0.5), where ngspice also stops. The benches therefore model the TLP line in its Norton form, the pulse current source across 50 ohm, which also holds the pad after the pulse as a real line does. The 50 ohm takes V(PAD)/50 from the pulse, 17 mA at 0.87 V.
