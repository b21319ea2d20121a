# Review runs of drain_25k_reset

These decks check the chosen candidate of the architecture study at limits, errors and mode changes. `decks.py` writes every folder here from the study's own netlist edits (`netlists.py`) and deck header (`study.py`). `run.sh NAME...` runs the folders under `build/review_architecture/NAME/`, six at a time, with the kit's spinit as `.spiceinit`. `analyse.py` prints the calibrated errors from the study's run folders and from these runs. Every run is at reltol 2e-3 unless the table says otherwise, and every readout is taken at code 3.

## Runs

| Deck | What it runs | What it showed |
|---|---|---|
| rd_{typical,high,low}_{-40,27,125} | R_D alone, op | 25.56, 29.39 and 21.74 kohm, within 0.2 % at every temperature |
| rd_tc_check | the same tc1 and tc2 on a plain and a voltage-dependent resistor at 125 C | 19.5 kohm plain, 25.0 kohm voltage-dependent, so ngspice drops the temperature terms of the kit's xhigh_po body |
| tc_tt_hot_{low,nominal,top} | pulse stations at tt_hot with R_D's length set to the kit's body value at 125 C (l = 2.743 um) | cal_error_a 0.865 A at the low end (study 0.395 A), 0.218 A nominal, 0.175 A top |
| tc_tt_cold_{low,nominal,top} | the same at -40 C (l = 4.092 um) | cal_error_a 0.018, 0.031 and 0.133 A |
| headroom_ss_3v0_rlow | ss, 27 C, 3.0 V, resistor setting low, R_s at ss top (0.695 ohm), reltol 3e-3 | X at 5 A 0.006 V |
| headroom_ss_hot_3v0_rlow | ss, 125 C, 3.0 V, resistor setting low, R_s at tt_hot top (0.716 ohm), reltol 3e-3 | X at 5 A 0.156 V without R_D's temperature terms |
| headroom_ss_cold_3v0_rlow | ss, -40 C, 3.0 V, resistor setting low, R_s at ss_cold top | X at 5 A -0.030 V, a state that silicon cannot reach because R_D rises when cold |
| tc_headroom_ss_hot_3v0_rlow_reltol3e-3 | headroom_ss_hot_3v0_rlow with R_D at the kit's body value at 125 C (17.3 kohm), reltol 3e-3 | X at 5 A 0.004 V, V_B 4.32 V |
| tc_headroom_ss_cold_3v0_rlow | headroom_ss_cold_3v0_rlow with R_D at the kit's body value at -40 C | X at 5 A 0.033 V |
| well_idle_{drain_25k_reset,drain_25k}_{tt,ff_hot} | 1 A and 5 A events 50 ns and 5 ms after the reset, max step 5 us | PW at tt -0.047 V at 100 ns, +0.134 V at 1 ms, +0.187 V at 5 ms, as without MR (+0.188 V) |
| idle_op_{drain_25k_reset,drain_25k}_tt | op with RESET_N high | X 2.44 V, stored level 0.683 V, PW 0.187 V for both |
| long_idle_{drain_25k_reset,present}_tt | events from the state of idle_op against events 50 ns after a reset | drain_25k_reset +0.62 uA at 1 A and +0.49 uA at 5 A (about +0.1 A), present +0.54 and +0.05 uA |
| reset_held_{tt_nominal,tt_top,ss_top} | RESET_N held low through a 1 A and a 5 A pulse | readout 0.03 uA, MR's gate-source voltage 4.92, 6.84 and 7.63 V at 5 A |
| reset_second_tt | a 1 A event after a 5 A event, by reset width and placement | +0.31 uA (49 ns reset) to +0.87 uA (5 ns); no offset without the first event |
| supply_{drain_25k_reset,present}_{tt_3v0,tt,tt_3v6} | the study's pulse deck at VDDIO 3.0, 3.3 and 3.6 V | through the 3.3 V calibration, 2.22 and 2.18 A for drain_25k_reset, 1.51 and 1.00 A for present |
| power_up_{drain_25k_reset,present} | VDDIO ramps of 10 us and 100 ns, RESET_N low to 20 us or high with VDDIO | no false readout (0.29 and 1.09 uA without a reset, as present), 1 A reads 90.08 uA |
| step_tt_{1n,0p2n} | the study's tt pulse deck with the step held to 1 ns and 0.2 ns | 89.50 and 89.36 uA at 1 A against 89.39 uA in the study |

## Runs that voided

- headroom_ss_3v0_rlow and headroom_ss_hot_3v0_rlow voided with reltol 2e-3 at 100.009 ns ("Timestep too small" at a pad diode of station second_1) and finished with reltol 3e-3.
- tc_headroom_ss_hot_3v0_rlow voided with reltol 2e-3 in the same way. Its figures come from the reltol 3e-3 copy.
- tc_headroom_ss_cold_3v0_rlow finished with both settings and agrees within 0.1 mV.

## Notes

- The temperature terms are applied by scaling R_D's drawn length with the kit's own tc1 = -1.47e-3 - 5e-7 · rs and tc2 = 2.7e-6 around 25 C. The head resistance and the parasitic capacitance are left at their drawn values.
- The well_idle decks hold the step to 5 us, so their readouts sit about 0.5 uA above the study's. Only their PW and level figures are used. The readout shift after a long idle comes from the long_idle decks, which use the study's step.
