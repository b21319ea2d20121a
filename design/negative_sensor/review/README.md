# Review decks for the stacked load

These decks were written by the reviewer of stacked-load.md, who was given only the specification and that note. Only the deck sources are kept, and the folders r02, r22, r23 and r29 listed below are not kept here. The runs were made under build/review/. Findings S1 to S7 of doc/design_review.rst cite them.

The netlist is built from doc/stacked-load.md in `common/sensor*.spi`. Diffusion areas of the MOS devices are estimates (0.29 um contacted diffusion).

The kit's parasitic well-diode models (pw2dn, ps2dn) give a spurious constant current in transient runs (see `r21_wellmodels/step_test.cir`, 30 uA through a reverse-biased pw2dn). Runs r04 to r19 used those models on PW, K and X and are superseded. Runs r22 to r28 model the wells as capacitors (`common/sensor_capwells.spi`) and do not depend on the time step (r23).

| Run | Content |
|---|---|
| r02_dc | DC sweep of pad current, all corners and VDDIO 3.0 V crossings |
| r11_rsb | series resistance of diode B at 5 A |
| r22_tlp_capwells | 0.5 A to 5 A, 0.2, 2 and 20 ns edges, ten corners |
| r23_capwells_robust | time-step check of r22 |
| r24_sequence_capwells | 5 A event, reset, second event |
| r25_powerup_capwells | VDDIO ramps of 0.1 and 10 us, with and without reset |
| r26_rest_capwells | no event for 1 ms after reset |
| r27_coupling_capwells | 7.3 fF between X and C |
| r28_d1junction_capwells | D1 without its source junction |
| r18_d1iv | D1 current against C - X |
| r29_swing_capwells | 0 to 3.3 V pad swings |
| r24_sequence_mb3 | r24 with MB3 (0.42/10 um, gate at VDDIO) from PW to VSS, `common/sensor_capwells_mb3.spi` |
