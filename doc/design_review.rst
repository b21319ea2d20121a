Design review of the negative level sensor
==========================================

The plan's design review raised R1 to R13. A second review of the plan raised
cases 1 and 2, the first pass of the block found R14 and the D1 well fault,
the rise-time and swing benches found ss_cold, X at 3.0 V and 0.5 A at ss,
and a review of the stacked load (stacked-load.md) raised S1 to S7. That
review was made by one reviewer given only the specification and the note,
with its own decks, which are kept in design/negative_sensor/review/. A
third review tried the project from a clean clone with an empty HOME and read
the landed tool chain, and raised T1 to T5. The plan's own third review, of
the series resistance of the pad diodes, raised R15 to R19, and its fourth
review, of the finger diodes and the sign-off path, raised R20 to R25. The
fresh review of the architecture study (architecture-study.md) raised A1 to
A8, with its decks in design/negative_sensor/review/architecture/. The
plan's fifth review raised R26 to R31, and a fresh review of the build's
plan (negative-sensor-build.md) raised B1 to B6, and a fresh review of the
built cell raised C1 to C8, with its decks kept outside the project. A
fresh read of the mismatch bench and its study (mismatch.md) raised M1 to
M9, with its scripts and mutations kept outside the project. The plan's
sixth review, of the readout's signal and the hand-over views, raised R32
to R36, and a fresh review of the readout study's change of the plan (readout-study.md),
given only the specification and the changed plan, raised E1 to E11 with
its decks kept outside the project. Every
finding stays in the table below with the test or recorded run that covers
it, or the issue that will build that test.

Severity is graded by what the fault would do if it reached sign-off:

- high: a binding row, DRC or LVS would be wrong or would fail, or silicon
  would behave in a way that no simulation shows
- medium: a planted fault or a budget would fail, while every binding row
  stays correct
- low: the plan or its schedule is affected, not the block
- none: checked and found not to be a fault

The hand decks named below are in design/negative_sensor/hand/ and run with
``run.sh`` there. Their figures are in first-pass-sizing.md and
review-cases.md.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The N-wells of M2, M3, M6 and M7 and the substrate under the mirror
       have no tap, so netgen finds floating bulk nets and LVS fails on both
       cells.
     - high
     - The generator's guard ring stays on as the body tap of every device
       that is not pad-facing. Pad-facing devices get the rings of
       layout/place.py.
     - ``signoff run``, check lvs: both cells match (16 and 18 devices,
       8 ports each).
   * - R2
     - ``allpin trim`` picks a base ratio and unit leg that never reach the
       drawn mirror, because the schematic and layout read only the sizing.
     - high
     - The trim study runs on an untrimmed netlist and writes the base ratio
       and unit leg into sizing.json before the final schematic and layout
       are written.
     - tests/test_trim.py, test_drawn_legs_equal_the_trim_study: the legs of
       the committed schematic equal trim.json, and signoff's rebuilt check
       holds the schematic, sizing.json and trim.json equal to the built ones.
   * - R3
     - A landing before layout needs a NAME:spec:ROW/schematic pending row,
       which the locked list seemed to refuse.
     - none
     - signoff's lock admits ROW/schematic wherever NAME:spec:ROW is locked.
     - ``signoff run``, check lock, passes with the narrowed signoff/pending.
   * - R4
     - shrunk_m1 is mostly a gain change that trim and calibration remove,
       and a large shrink puts r(1 A) and r(5 A) at leakage, so the bench
       prints nan.
     - medium
     - The fault keeps the committed trim and nominal curve, the tool
       predicts cal_error_a against M1's width, and an undefined calibration
       prints 4 A.
     - tests/test_tlp.py (r(5 A) - r(1 A) at and just above the floor, a flat
       curve gives 4 A). ``allpin shrink`` predicts no shrink that breaks the
       row (0.26 A at most, at 0.025 of M1's width), and the fault plants
       that factor. The recorded run, ``make standin`` on the fault's runs,
       gives cal_error_a 1.20 A at ss, so the prediction misses the catch.
   * - R5
     - Halving M6 moves droop at ff_hot from about 0.1 % to 0.2 %, far below
       10 %, so half_capacitor is not caught.
     - medium
     - M6 is sized on its own merits, and droop is predicted for M6 and half
       of it. The margin is not reduced to catch the fault, and a miss is
       listed.
     - Hand sum on the extracted cell: 0.53 % for M6 and about 1 % for half
       of it, against 0.56 % from ``make standin`` (first-pass-sizing.md,
       "Droop on the extracted cell"). ``allpin size`` predicts 0.015 % at
       ff_hot for M6 and 0.028 % for half of it (predictions.csv), against
       1.40 % from ``make standin``, which X's recovery sets. The fault
       (tests/faults/half_capacitor.patch, M6 at 4 by 7 um) is judged by
       signoff's own droop run on its extraction: 2.21 % at ff_hot against
       1.28 % on the clean build, not caught, and listed in signoff/pending.
   * - R6
     - The droop bench reads V(C), and under a layout fault signoff keeps
       only nets labelled in the top cell, so the run voids.
     - medium
     - C, X, PW and Y carry labels on the core's metal in the top cell.
     - ``make standin`` probes v(xdut5.xcore.c) on the extracted netlist. No
       layout fault runs a bench yet (open_d1 fails LVS).
   * - R7
     - A 20 ns rise leaves a 10 ns plateau, so D1's log tail stores about
       40 mV less, and at 0.8 V of M3 overdrive the readout moves 9 to 12 %.
     - high
     - The stacked load (stacked-load.md) cancels the thresholds in M3's
       overdrive and flattens X against pad current near 5 A, so a slow
       edge keeps charging C. Its model of the shift replaces the rule of
       1 V of M3 overdrive.
     - risetime bench in ``make standin`` at five corners beside the shift
       that ``shift_model.sh --built`` predicts (doc/benches.md), and the
       hand check m3_vov on the first pass.
   * - R8
     - On a 200 ps edge at 5 A the isolated P-well lags PAD, M1's source
       junction forward biases, and the lateral NPN that the model lacks
       turns on.
     - high
     - MB1 and MB2 are sized from the well's charge at 4.5 V/ns at ss and
       -40 C, and the risetime bench prints well_lag_v.
     - well_lag_v and lag_time_ns of the risetime bench in ``make standin``
       at five corners, well_lag at tt and ss_cold, pw_cap for the well's
       capacitance. MB2 alone cannot hold 0.3 V (case 1), and ``allpin size``
       prints the lag as unmet (its model asks for 136 um of MB2). The hand
       calculation of the well's capacitance against the layout is not done.
   * - R9
     - Each patched fault rebuilt the whole tool chain, 47 to 55 minutes of
       CI on 2 cores.
     - medium
     - Fault builds redo only the schematic, netlist and layout.
       swapped_worst_case is a pytest on committed gains.
     - .ci/run prints the time of each step (8 min 39 s on 2 cores at
       513245e). open_d1 rebuilds the layout only, shrunk_m1 the schematic,
       netlists and layout, and swapped_worst_case runs tests/test_trim.py.
   * - R10
     - Placement, wiring and rings of two cells are far more than one issue.
     - low
     - The layout was split by region in the plan.
     - Both cells clean in DRC (kit deck and Magic's full rules) and LVS in
       ``signoff run``, built in one pass.
   * - R11
     - With the length list in the sizing input, every patch resweeps the
       device tables, up to 17 minutes a build.
     - medium
     - The tables depend only on the kit and a fixed device and length list.
     - tests/test_tables.py, test_sizing_input_does_not_resweep_the_tables:
       a changed sizing.toml leaves the table stamp up to date in Make, and a
       changed allpin/tables.py does not.
   * - R12
     - A stored level that creeps up gives a negative droop, which signoff
       fails against a lone maximum.
     - medium
     - droop_pct is the largest change in either direction.
     - tests/test_droop.py, a rising level gives a positive figure.
   * - R13
     - A diode area given as Magic writes it (1e12 per um²) makes diode B a
       near short in the tool's own decks.
     - high
     - The tool's decks give area in um² and perimeter in um.
     - tests/test_sizes.py for the schematic units, and
       tests/test_diode.py: the sweep of diode B at 1 A agrees with an
       operating point within 5 mV and lies between 0.7 V and 1.1 V.
   * - R14
     - The kit's pad-diode models give about 3e-13 ohm of series resistance,
       so ngspice shows 1.39 mA of phantom pad current at rest and voids
       every 5 A run.
     - high
     - Each pulse row stays pending with a 'tool:' reason, and
       ``make standin`` reruns signoff's run folders with rs_int = 0 on the
       pad diodes, and since R15 to R19 with the drawn diodes' own series
       resistance. The benches drive the pad in Norton form (see below).
     - tests/test_pad_diode.py, and ``make standin`` for the droop,
       rise_time and normal_swing rows.
   * - Case 1
     - MB2 cannot hold the P-well lag near 0.3 V: 0.88 V at ss and -40 C and
       0.64 V at tt. A MIM from PAD to PW of 20 x 20 um holds 0.25 V but
       lifts the well to 1.17 V on normal 1 ns pad swings.
     - high
     - Open. No capacitor was added. The well-bias scheme is part of the
       rise-time study (issue 10).
     - well_lag, well_lag_mim20, well_lag_mb2w4/64/256, well_swing and
       well_swing_mim20. well_lag_v of the risetime bench is 0.46 to 0.88 V
       over five corners. Listed under the rise_time row of signoff/pending.
   * - Case 2
     - With X above VSS at ff, M3 keeps only 0.62 V of overdrive at ss and
       0.42 V at tt_cold, and a 20 ns rise moves the 5 A readout by 13.4 %
       and 18.2 %.
     - high
     - Fixed by the stacked load, chosen among the candidates of
       rise-time-candidates.md. M3 keeps 0.50 to 0.76 V of overdrive, and
       the shift no longer follows it (R7).
     - risetime bench in ``make standin``: at most 2.4 % (tt_cold), against
       11.8 % at ss and 18.2 % at tt_cold for the first pass.
   * - D1 well
     - With D1's well at C its drain junction forward biases once X recovers
       above C, and the stored level falls by 1.08 V by readout at tt_hot.
     - high
     - Fixed. D1's body is tied to X in allpin/topology.py, and the schematic
       and layout follow.
     - d1_hold at tt and tt_hot: 6 mV of loss with the well at X. LVS of both
       cells in ``signoff run``.
   * - ss_cold
     - At ss and -40 C a 5 A pulse stores only 1.06 V, M3 sits at its
       threshold and the 5 A readout falls to 0.043 uA, so the sensor stops
       working.
     - high
     - Fixed by the stacked load. The crossing now stores 1.53 V and shifts
       the readout by 7.45 %, the largest shift measured anywhere.
     - ``make crossings``, risetime at ss_cold (doc/benches.md).
   * - X at 3.0 V
     - At ff, 125 C and VDDIO 3.0 V node X falls to -0.28 V at 5 A and
       forward biases D1's N-well into the substrate.
     - high
     - Fixed by the stacked load, whose X moves little over corners. The
       sizing equations of stacked-load.md check X at the lowest VDDIO.
     - ``make crossings``, x_min_v of risetime at ff_hot_3v0: 0.89 V.
   * - 0.5 A at ss
     - At ss and tt_cold a 0.5 A pulse stores 0.88 V, below M3's threshold,
       so the 0.5 A readout lies at the leakage floor and the normal_swing
       ratio is undefined.
     - high
     - Fixed by the stacked load, which stores 1.30 V at ss and 1.40 V at
       tt_cold after 0.5 A. The bench keeps printing 10 with its reason
       wherever the 0.5 A readout lies within the floor.
     - swing bench in ``make standin``: ratio at most 1.5e-5, 0.5 A readout
       at least 11.9 uA.
   * - S1
     - X carries two thresholds, so it is lowest at -40 C and VDDIO 3.0 V
       (0.57 V at 5 A at tt and ss), not at the fast corner that the note's
       headroom step named. The series resistance that keeps X above VSS is
       33 mohm there against 57 mohm at ff.
     - medium
     - Fixed in the note: steps 3 and 7 take the corner where X is lowest,
       and the expected figures give 33 mohm. X stays above the 0.5 V that
       step 3 asks for.
     - rs_tolerance.sp on the built cell at ss and tt, -40 C, 3.0 V (33.9 and
       33.3 mohm, X 0.57 V), and the review's r02_dc and r11_rsb.
   * - S2
     - D1's source junction (p+ at C in the N-well at X) is forward biased on
       every event, up to 1.19 V peak at tt_cold, and at -40 C it sets the
       end of the charge. It is also the emitter of a vertical PNP into the
       substrate for a fraction of a nanosecond, which the model lacks.
     - medium
     - The junction is in the extracted netlist with its drawn area, so the
       benches include its effect on the stored level. Step 4 of the note
       now includes it. The vertical PNP is not modelled and is listed with
       R8's lateral NPN as a silicon risk, not fixed.
     - risetime in ``make standin`` at tt_cold (2.4 %), the review's
       r28_d1junction_capwells and r18_d1iv.
   * - S3
     - The P-well has no DC path while PAD sits at 0 V. It stays near -0.4 V
       for microseconds after a 5 A event at ss, and a second event then
       reads 13.7 % lower at 0.5 A and 6.9 % lower at 1 A (about 0.27 A).
       After power-up it sits at +0.35 to +0.54 V.
     - high
     - Open. We tried MB3, an always-on NMOS of 0.42 um from PW to VSS with
       its gate at VDDIO. At 10 um long it returns the well to VSS, and the
       second event then reads 1.7 % higher at 1 A and 2.4 % at 0.5 A
       (review deck with MB3). But its current during the event raised the
       shift at the crossing of ss and -40 C from 7.45 % to 11.1 % (10 um),
       10.1 % (15 um) and 9.5 % (20 um, core 2966 um²), so it was taken out
       again. The fix must act only while RESET_N is low, which needs an
       inverted reset. Listed under the calibrated_error row of
       signoff/pending, because the tlp bench will see it. The architecture
       study's chosen circuit adds MR, an NMOS of 0.42/4 um from PW to VSS
       driven by an inverter of RESET_N, so it conducts only during the
       reset. In its runs PW starts the second event at -0.044 V at tt
       against -0.047 V for the first, where without MR it starts at
       -0.33 V after +0.20 V (architecture-study.md). The review found
       that PW drifts back within milliseconds of the reset (A4), so S3
       stays open for an event long after a reset.
     - The review's r24_sequence_capwells and r25_powerup_capwells, and
       r24_sequence_mb3 with MB3 added. The MB3 crossings were made with
       ``make crossings`` and the stand-in at ss_cold on builds of MB3 at 10,
       15 and 20 um that were not committed. ``make architecture``: the
       pulse deck of design/negative_sensor/architecture/study.py runs a
       second event at every point (pw_second_1_v and readout_second_1_ua).
   * - S4
     - Droop measured from the end of the pulse, not from 100 ns after it,
       is 6.0 % at ff_hot with 7.3 fF between X and C, and the readout falls
       15 %.
     - low
     - None in the circuit: the droop row starts 100 ns after the pulse, as
       the plan defines it, and the built layout has 5.9 fF between X and C
       against 7.3 fF in the first pass. The note keeps the rule that X and C
       tracks must not run side by side.
     - droop in ``make standin`` at ff_hot (1.45 %), the review's
       r27_coupling_capwells.
   * - S5
     - The note's full-scale target of about 100 uA at tt does not match the
       built mirror, which gives 42.8 uA at 5 A at code 2.
     - low
     - ``allpin size`` sets R0 = 5.58 for 100 uA at tt, and the trim study
       draws the legs around it.
     - risetime in ``make standin`` at tt, readout_200p_ua (78.5 uA at code
       2), and ``make report`` beside the prediction.
   * - S6
     - Without a reset after power-up C holds 0.55 to 0.87 V, and at rest D1
       drains C towards X, to about 0.5 V after 1 ms at the hot corners.
     - low
     - Fixed in the note: RESET_N must be pulsed after power-up. The rest
       drift reads 7.5 nA, far below any event, and the firmware resets
       after every readout.
     - The review's r25_powerup_capwells and r26_rest_capwells.
   * - S7
     - The kit's parasitic well-diode models (pw2dn, ps2dn) carry a false
       constant current of tens of uA in transient runs, so a deck that puts
       them on PW reads time-step dependent figures.
     - low
     - None needed in the benches: the extracted netlists of both cells hold
       no well diode (only the two pad diodes), which was checked in
       signoff's cells.spice. The review's own decks use capacitors instead.
     - The review's r21_wellmodels/step_test.cir.
   * - T1
     - ``make test`` alone on a clean clone gives 3 failed, because three
       tests read the device tables and the test target built only the
       package.
     - low
     - ``make test`` now builds the tables and diode B's sweep first, so the
       README's two commands (``make`` and ``make test``) each work alone.
     - A clean clone with an empty HOME running only ``make test``
       (closing note of this change), and ``.ci/run``.
   * - T2
     - The bench decks were written directly in benches/, and the risetime,
       droop and swing benches read at trim code 2 after the trim study
       made code 3 nominal.
     - medium
     - ``allpin benches`` writes every deck from benches/templates/ with the
       nominal code of sizing.json, the pulse list and the readout times of
       design/negative_sensor/benches.toml filled in. The decks are
       committed and held equal to the built ones by a rebuilt entry.
     - ``signoff run``, check rebuilt, and tests/test_benches.py
       (test_every_deck_reads_at_the_nominal_code,
       test_post_steps_get_the_bench_times, test_readout_times_by_hand).
   * - T3
     - ``allpin trim`` wrote trim.json, trim-study.md and sizing.json one
       after the other, so a failure between them left legs that disagree
       with their study.
     - low
     - The three are staged and renamed together (allpin/outputs.py), and a
       rename that fails part-way puts the replaced files back.
     - tests/test_trim.py,
       test_failed_rename_leaves_the_study_and_sizing_as_they_were, and
       tests/test_outputs.py.
   * - T4
     - The stand-in's verdict took the worst value by the maximum alone on a
       row with both bounds, so a value below the minimum passed unless it
       was also the largest.
     - medium
     - The worst value is the one with the least margin to either bound.
     - tests/test_standin.py, the two-bound cases in both orders and just
       past each bound.
   * - T5
     - The tlp bench read code k at 390 + 100·k ns, 260 to 960 ns after its
       pulse, where the specification reads 1 us after the pulse.
     - high
     - The tlp deck runs up to three passes: every station at the nominal
       code, every code at 5 A for the search, and every station at the
       chosen code. Each readout is taken 1 us after its own pulse. The deck
       searches the code itself and allpin.tlp repeats the search and fails
       on a different choice.
     - tests/test_benches.py, test_deck_and_post_step_choose_the_same_code
       (an ngspice run of the generated deck), tests/test_tlp.py, and the
       stand-in figures before and after in the closing note of this change.
   * - R15
     - Drawing diode B to M1's gate rating leaves X far below VSS: at ss,
       -40 C and VDDIO 3.0 V at the band's top M1 carries about 27 mA, and
       no stack within the area row holds X against it.
     - high
     - Open in part. The band is computed from the drawn diodes before any
       re-sizing. The architecture study limits M1's drive with a
       13-square xhigh_po resistor (33.1 kohm at tt) between M1's drain and
       X, which keeps X at 0.23 V at ss, -40 C, VDDIO 3.0 V and the band's
       top, and at 0.18 V with the smallest R_D (A2), in its runs with the
       present M1 and stack. The circuit is not built yet.
     - ``make sensitivity`` (doc/pad-diodes.md), ``make architecture``
       (architecture-study.md, X at 5 A of every pulse point, and
       predict.py's X beside it), and signoff/pending,
       plan:design:series_resistance.
   * - R16
     - The band ignored temperature and the resistor corner, so a stand-in
       with one R_s ran every corner at its 27 C value.
     - high
     - ``allpin rs`` takes the well part from sw_pw_rs (for diode A rnw of
       the corner's resistor file, see R20) at the corner's resistor setting and the kit's well-resistor
       temperature coefficients, the metal part from the kit's contact, via
       and sheet figures with their own coefficients, and gives the band at
       every corner, the crossings included.
     - tests/test_pad_diode.py, test_kit_figures_by_hand, and
       doc/pad-diode-band.md, held equal to the build by a rebuilt entry,
       with V_B(5 A) at the band's top at 125 C.
   * - R17
     - Magic extracts every finger as its own diode, so rs_int set from each
       line's own area would give the diode R_s over its finger count.
     - high
     - The stand-in sets rs_int on every line to R_s times the area summed
       over all lines of the same model between the same two nets, and
       refuses a line with m or a mult other than 1.
     - tests/test_pad_diode.py,
       test_one_diode_and_twenty_fingers_give_the_same_drop (2025 um² against
       20 lines of 101.25 um² at 5 A in ngspice, within 1 mV),
       test_series_rs_sums_by_model_and_nets and
       test_series_rs_refuses_m_and_mult.
   * - R18
     - The well's conductivity modulation builds over about 0.3 ns, so on a
       200 ps edge V_B can peak above what a slow edge gives, and no model
       of the kit shows it.
     - high
     - Open. The architecture study ran the bound for its chosen circuit:
       the 5 A readout of the 200 ps edge at the band's top lies 28 to 43 %
       above that of the 2 ns and 20 ns edges at its low end, because the
       readout follows V_B. No model shows how much of that silicon keeps,
       so the datasheet must state the risk.
     - ``make architecture`` (table.py --detail, the bounding table of
       architecture-study.md), and signoff/pending,
       plan:design:series_resistance and plan:view:datasheet.
   * - R19
     - Two calibration points cannot absorb a change of the curve's shape,
       so a nominal R_s at one end of the band leaves a large error at the
       other.
     - high
     - ``allpin rs`` computes the shape-only error of a readout exactly
       linear in V_B at both ends of the band against N at a candidate
       nominal, and takes the nominal that makes the larger of the two
       least.
     - tests/test_pad_diode.py, test_nominal_balances_the_two_ends and the
       shape-error cases, and doc/pad-diode-band.md.
   * - R20
     - The metal part valued every licon at the N+ figure (sw_rcn, 182 ohm)
       and via4 at 3.41 ohm, while the kit's contact models take rcp
       (600 ohm) for a licon on P+ and rcvia4 (0.38 ohm) from the corner's
       resistor file. Diode B's P+ taps alone are then 94 mohm, and its metal
       part 0.117 ohm at tt against the 0.056 ohm the band was built on.
     - high
     - layout/diode_metal.py counts each net's licons by the implant under
       them (licon_n, licon_p) and fails on one over neither. ``allpin rs``
       values every cut with the figure of the resistor file that the
       corner includes (rescap/res_*__cap_*.spice) and the temperature terms
       of the kit's contact model. One function (series_terms) gives the
       band, the stand-in's R_s and the netlist's expression. The N-well sheet
       of diode A comes from the same file (rnw), because the continuous
       sw_rnw carries a Monte Carlo term. The nominal is now 6.2 % up the
       band (0.143 ohm at tt, doc/pad-diode-band.md).
     - tests/test_pad_diode.py, test_p_plus_contact_is_valued_at_rcp and
       test_metal_part_against_a_hand_sum_at_magics_figures (0.1152 ohm at
       Magic's figures against the kit's sum, within 5 %), and
       tests/test_diode_metal.py, test_licon_without_implant_fails.
   * - R21
     - The pulse rows were judged by the project's stand-in, although
       signoff can judge them on a netlist of the project's own.
     - high
     - The top cell is signed off on the project's extraction (signoff's
       ``extracted`` setting). layout/flatten.py and layout/extract.tcl
       extract the flattened top cell in Magic, and ``allpin extract``
       converts the pad diodes to um² and um, names the probed nets as the
       schematic does, and gives every pad-diode line rs_int as a brace
       expression of the corner's contact parameters times the diode's
       whole area. ``make standin`` keeps only the band's top and R_s = 0.
     - ``signoff run`` in CI (pex and lvs pass on the given netlist, and the
       spec check judges the four pulse rows at every corner), and
       tests/test_extraction.py, test_one_finger_adds_the_nominal_series_resistance
       (one finger at its share of 5 A adds the band's nominal R_s times
       5 A within 0.4 % at tt, res high and res low).
   * - R22
     - A subcircuit parameter that names temper is left unevaluated by
       ngspice, so the contacts' and the well's temperature terms cannot
       enter the signed-off runs.
     - medium
     - The netlist's expression holds bare kit parameters only, and
       ``allpin extract`` refuses one that names temper. rs.json gives the
       netlist's value (netlist_ohm) beside the band's nominal with its
       terms at every corner, and the pending row of calibrated_error and the
       datasheet row state the gap (0.144 against 0.164 ohm at tt_hot). The
       stand-in and the crossings run with the terms.
     - tests/test_extraction.py, test_band_file_is_read_and_checked, and
       doc/pad-diode-band.md.
   * - R23
     - At the 5 A edge ngspice voided signoff's own pulse runs at a pad
       diode's internal node ("Timestep too small" at 100.006 ns), the ff
       tlp run with the kit's default options, and the ss risetime run
       crawled for over 12 minutes.
     - high
     - The Newton solve at the internal node fails to converge in the
       first picoseconds of the edge. Tighter tolerances make it worse
       (reltol = 1e-4 voided every pulse run), and gear, backward Euler,
       itl4, chgtol and a step limit each voided some corner. Which corner
       voids also moved when only the order of the netlist's capacitor
       lines changed. The configuration's [spice] options set reltol =
       2e-3, with which all 22 runs finish on two orderings of the
       extraction, within 0.003 A of cal_error_a and 0.002 % of shift_pct
       of the default where both finish. The trials are listed in
       doc/pad-diodes.md. With the drain resistor the droop run crawled at
       2e-3 and a fault's ff tlp run voided at 3e-3, so every run now
       takes gear at reltol 3e-3, with both methods' figures side by side
       in negative-sensor-build.md.
     - ``signoff run`` in CI, with a value at every corner of every pulse
       row.
   * - R24
     - The trim study and the nominal curve N are taken with rs_int = 0,
       while signoff simulates the drawn R_s, and the trim came before the
       layout in the flow.
     - high
     - The pad diodes are drawn from the sizing input alone
       (layout/pad_diodes.py), so their GDS, cut counts and R_s are built
       ahead of the trim study. The trim study's netlist carries the same
       rs_int expressions as the project's extraction (allpin extract's
       read_rs), and N is simulated on that extraction at tt.
     - tests/test_pad_diode_gds.py, tests/test_trim.py (the untrimmed
       netlist's rs_int), tests/test_calibrate.py (a netlist without it
       is refused), and ``signoff run``, calibrated_error at every corner.
   * - R25
     - signoff refuses a given netlist that is not an extraction of the cell
       as built, so a fault that edits the layout would end in an error.
     - medium
     - ``make extraction`` writes the project's extraction with relative
       paths, and the open_d1 and shrunk_m1 builds call it after their own
       edit.
     - ``signoff run`` in CI, faults: open_d1 caught by lvs, and shrunk_m1
       judged on its own extraction.

   * - A1
     - ngspice does not apply the temperature terms of the kit's xhigh_po
       body, a voltage-dependent resistor, so the study's R_D of 10 squares
       read 25.6 kohm at -40, 27 and 125 C. In silicon it is about 20 kohm
       at 125 C, and cal_error_a at tt_hot and the band's low end is then
       0.865 A against 0.5 A.
     - high
     - The study scales every R_D by the body's own tc1 and tc2 through its
       drawn length (netlists.with_temperature), and the choice moved to 13
       squares (drain_33k_reset), which gives 0.40 A there. The build
       takes high_po, whose terms ngspice applies (R26).
     - tests/test_architecture.py (body factor against the model's terms),
       the review's rd_tc_check and tc_tt_hot decks, and ``make
       architecture`` (drain_25k_reset and drain_33k_reset rows).
   * - A2
     - R_D was sized at ss, -40 C, where it is largest. The smallest R_D
       (res low, 125 C, 17.3 kohm for 10 squares) against V_B of 4.32 V at
       3.0 V leaves X at 0.004 V.
     - medium
     - The sizing inequality takes R_D at the low resistor setting and
       125 C. 13 squares leave X at 0.18 V there and 0.13 V at -40 C.
     - The review's headroom decks, and the study's points
       ss_hot_3v0_rc_low and ss_cold_3v0_rc_low (architecture-study.md).
   * - A3
     - With RESET_N low during a 5 A event, RST sits at VDDIO while PW
       follows PAD, and MR's gate-source voltage reaches 4.92 V (tt,
       nominal), 6.84 V (tt, top) and 7.63 V (ss, top), past the 5.5 V
       rating of the g5v0d10v5 oxide.
     - medium
     - MRC, gate at VSS, clamps RST to PW while PAD is below VSS, with
       MRN in PW holding RST with RESET_N high (negative-sensor-build.md).
       With the tool's first sizes the built cell's MR still reached
       5.38 V on the event's edge, and the sizing now gives the clamp six
       times the pull-up (MRC 2/0.5, MRN 4/0.5).
     - The review's reset_held decks (mr_vgs_max_held_5), and stress.py on
       the built cell.
   * - A4
     - MR ties PW to VSS only during the reset. Afterwards PW drifts back,
       to +0.13 V after 1 ms and +0.19 V after 5 ms at tt, as without MR,
       so an event long after a reset reads about 0.1 A high.
     - medium
     - Measured, not mended: idle.py reads a 1 A event from the operating
       point with RESET_N high, where C rests below VDDIO as well, and the
       figure is listed for the datasheet (R30).
     - The review's well_idle, idle_op and long_idle decks, and idle.py.
   * - A5
     - The pedestal follows VDDIO, so through a calibration at 3.3 V a 1 A
       pulse reads 2.22 A wrong at 3.0 V and 2.18 A at 3.6 V.
     - medium
     - No row covers the supply. The datasheet must state it, and the
       next release may reference the stack to a regulated rail.
     - The review's supply decks, and the study's ss_cold against
       ss_cold_3v0 (1.87 A at the nominal, drain_25k_reset).
   * - A6
     - The second event reads 0.05 to 0.10 A high, and the note had no
       cause. After a 5 A event X is still at 2.73 V when the reset ends,
       against 2.985 V before the first, so D1 pulls C down before the
       second pulse.
     - low
     - Stated in the note. No change in this study.
     - The review's reset_second_tt deck.
   * - A7
     - A RESET_N low time of 5 ns leaves C unreset, and the next 1 A event
       reads about 0.14 A high (0.06 A at 20 ns and 0.05 A at 49 ns).
     - low
     - The datasheet must give a least RESET_N low time of 50 ns.
     - The review's reset_second_tt deck.
   * - A8
     - Four claims of the note did not follow from its own tables: the
       prediction's largest gap in X (ff, 0.079 V), the knee equation
       (V_DS1 dropped), the 0.052 A shape bound (the readout is not linear
       in V_B) and a charging time constant of a few ns.
     - low
     - Corrected in architecture-study.md.
     - The note's tables and the study's pulse runs.
   * - R26
     - The study's R_D was xhigh_po, whose body's temperature terms ngspice
       drops, so every signed-off run would hold R_D at its 25 C value.
     - high
     - R_D is the kit's high_po (res_high_po_0p35), five segments of
       8.21 um from allpin size, whose body terms ngspice applies. The
       built netlist's RD reads 44.46, 45.66 and 48.24 kohm at -40, 27
       and 125 C at tt.
     - tests/test_drain.py (allpin.poly against ngspice at tt at -40, 27
       and 125 C, at ss, low, -40 C and at ff, high, 125 C, within 0.2 %),
       and an ngspice deck of the extraction's five RD lines
       (negative-sensor-build.md).
   * - R27
     - signoff's corners run at 3.3 V, the nominal R_s and a reset that is
       over before the event, so a gate or headroom check there never
       reaches the cases that bind.
     - medium
     - stress.py runs 126 cases a cell (seven corners, 3.0, 3.3 and
       3.6 V, the nominal and top R_s, a negative event with RESET_N high
       and held low, and a positive event), and signoff's stress bench
       prints the same figures at the nominal case, where [[goal]]
       entries bound them.
     - stress.py on the built cell (negative-sensor-build.md), and
       ``signoff run``, goals on the stress bench.
   * - R28
     - A positive 5 A event puts VDDIO plus diode A's drop on the gates of
       M1, MB1 and MB2.
     - high
     - Not mended in this build. PAD reaches 5.03 V at 3.3 V and the
       nominal R_s (ss_cold) and 6.28 V at 3.6 V and the top, past the
       5.0 V rating and the 5.5 V limit. Diode A's straps are not drawn
       again yet, so the overstress is listed in signoff/pending
       (plan:design:series_resistance and plan:view:datasheet).
     - stress.py, positive cases (negative-sensor-build.md), and the
       stress bench's m1_gate_v at signoff's corners.
   * - R29
     - R_D's worst case was taken where it is largest, while a smaller R_D
       lowers X and raises the knee, and high_po is least at the low
       setting and -40 C, which no crossing ran.
     - high
     - allpin size holds the headroom at every corner with R_D at the low
       setting and the corner's own poly and temperature, and at high_po's
       least point (ss, -40 C, low setting, ss_cold_rc_low), and the knee
       at each corner at 3.6 V. The crossings gain ss_cold_rc_low,
       ss_cold_3v0_rc_low and ff_hot_rc_high.
     - tests/test_drain.py (the sized length holds and 0.05 um less does
       not, the same length with the corners in either order), and the
       study's and the crossings' runs at those points.
   * - R30
     - A long idle cannot be simulated in signoff's tlp run at its 0.5 ns
       step.
     - medium
     - idle.py starts the event from the operating point with RESET_N
       high. The built cell then reads a 1 A event 0.11 to 0.29 A high,
       mostly because C rests below VDDIO, and the figure is listed for
       the datasheet.
     - idle.py runs (negative-sensor-build.md).
   * - R31
     - A replica of the stack at rest carries no current, and one biased
       at the knee would draw about 100 uA against the 2 uA standby row.
     - low
     - No change in this build. The next study's reference needs a bias
       that exists at rest and an enable outside the readout.
     - The next release's pedestal study, with a standby column.
   * - B1
     - The review of the build's plan ran X at ss, -40 C, 3.0 V and 5 A
       with R_D at its least (low setting) and diode B's top R_s at the
       high setting (V_B 3.87 V), and found 0.135 V against the sizing's
       0.2 V, at a point that the sizing did not hold.
     - medium
     - The sizing now holds the headroom at high_po's least point with the
       tables at ss and -40 C. The kit's corners move the poly and the
       well sheets together, and with diode B's top R_s at the same low
       setting the tool gives 0.266 V and the study's run 0.260 V for four
       segments of 9.43 um. The mixed case, a well sheet at its high and
       poly at its low setting, is stated in the build note and not sized
       for; X stays above VSS there.
     - tests/test_drain.py, and the study's pulses at ss_cold_3v0_rc_low.
   * - B2
     - The knee binds at the hot corners and at VDDIO 3.6 V, not at R_D's
       least, and the rule named no VDDIO for it.
     - low
     - The knee is held at 3.6 V at each corner, which took R_D from four
       segments of 9.43 um to five of 8.21 um.
     - tests/test_drain.py, and the predictions' knee_low_end_a.
   * - B3
     - With RESET_N low during an event, RST does not follow PW: MRN
       conducts in reverse once RST falls below VSS, so RST sits near
       -2.2 V while PW is at -4.4 V, and MR stays on at 2.2 V.
     - medium
     - The note now describes it. The gates hold, and MR's margin is
       recorded from the built cell's runs.
     - The review's gate_dc_sweep and gate_tran_sweep, and stress.py.
   * - B4
     - With RESET_N high during an event MRC is fully on, and MRN and MRC
       carry 0.42 to 0.63 mA from VSS into PW.
     - low
     - The pulse rows are judged with it. signoff's risetime runs give the
       well's lag on the built cell.
     - ``signoff run``, rise_time and calibrated_error.
   * - B5
     - The end of the reset kicks PW to about -0.09 V, more than the
       study's inverter, through the junctions on RST.
     - low
     - The tlp bench's events follow the same reset, so the curve and the
       calibration see the kick. stress.py measured -0.10 V on the built
       cell.
     - ``signoff run``, calibrated_error, and stress.py.
   * - B6
     - A full positive 5 A event puts up to 6.3 V on M1's and MB1's gates.
     - low
     - The same as R28.
     - stress.py, positive cases.
   * - C1
     - A positive 5 A event takes PAD, and with it the gates of M1, MB1
       and MB2, to 5.07 V at ss_cold and 3.3 V and 5.37 V at ss_cold and
       3.6 V at the nominal R_s, and signoff's stress bench leaves ss at
       3.3 V with 0.05 V to spare.
     - high
     - Not mended in this build, as R28: diode A's straps are not drawn
       again, and the overstress is listed in signoff/pending.
     - The review's stress.sp, stress.py on the built cell, and the stress
       bench's goals in ``signoff run`` (4.95 V at ss).
   * - C2
     - calibrated_error at crossings of a hot corner with the low resistor
       setting: 0.434 A at tt_hot_rc_low and 3.3 V, 0.599 A there at
       3.6 V, 0.526 A at ss_cold_rc_low and 3.6 V and 1.27 A at
       ss_hot_rc_low and 3.3 V, where diode B's low R_s moves the knee to
       about 1 A.
     - high
     - Not mended: a larger R_D lowers the knee but misses the tool's own
       charge margin at 1 A further. Listed in signoff/pending
       (plan:design:series_resistance) with the crossings' figures.
     - The review's sweep.sh with tlp_single.sp, and ``make crossings``.
   * - C3
     - With RESET_N held low, MR's gate-source voltage peaks on the
       event's edge at 4.21 V (tt, 3.3 V) and 4.68 V (ss_cold, 3.6 V),
       while RST takes about 3.5 ns to follow PW; the note said near zero.
     - medium
     - The note is corrected. The review read the first built cell (MRC
       0.42/0.5, MRN 3/0.5); the cell as signed off has MRC 2/0.5 and MRN
       4/0.5, which give at most 4.65 V over stress.py's cases.
     - The review's stress.sp (resetlow=1), stress.py on the final cell,
       and the stress bench's mr_gate goal.
   * - C4
     - After a long idle C rests at 2.42 to 2.80 V and PW up to +0.43 V,
       and a 1 A event reads 0.14 to 0.29 A high through the corner's own
       calibration.
     - medium
     - Measured and listed for the datasheet (R30). The well's own part is
       about 0.03 A; C's droop over the idle is the rest.
     - The review's idle.sp and drift.sp, and idle.py.
   * - C5
     - The readout moves by about 6.5 uA for 0.3 V of VDDIO at tt, about
       2.3 A uncalibrated, and the stretch row untrimmed_error misses
       (4.55 A at tt_cold).
     - medium
     - No row covers the supply; the datasheet must state that the part
       is calibrated at its own VDDIO (A5).
     - The review's supply runs, and ``signoff run``, untrimmed_error.
   * - C6
     - MRN's gate-to-body voltage reaches 5.55 V at ss_cold and 3.6 V with
       RESET_N high and PW at -1.95 V.
     - low
     - The rating is held between gate and source or drain. MRN is on
       there, so its channel sits near its source and drain; the note
       states the figure.
     - The review's stress.sp.
   * - C7
     - The extraction has no junction between PW and the deep N-well, only
       a linear 52 fF to VDDIO, so the idle runs leave out its leakage.
     - low
     - Stated beside the idle figure and in the datasheet row.
     - The review's idle runs.
   * - C8
     - The ten-station tlp deck stopped with "Timestep too small" at some
       points off signoff's corners (3.0 V at tt_cold, tt_hot, ss and
       ss_cold, and ff_cold at 3.3 V), where single stations ran through.
     - low
     - signoff's runs now take gear integration (reltol 3e-3), with which
       every corner's run finishes; a void at a crossing is listed by
       ``make crossings``.
     - ``signoff run``, calibrated_error at every corner.
   * - M1
     - The mismatch bench listed estimate_1a_a in as_printed, which turns
       off signoff's refusal of a value that meets a lone max only by its
       sign, so a cell whose 1 A estimate sits 1 A low with a 3-sigma of
       0.2 A (values -1.2 and -0.8 A) would have met mismatch_spread.
     - high
     - The figure is out of as_printed, so the row holds only where
       abs(mean) + 3-sigma of the estimate's error is within 0.3 A.
     - ``signoff run``, mismatch_spread (1.75 A, missed and listed), and
       signoff's own check of a figure inside a lone max by its sign,
       called on mean -1.0 A with 3-sigma 0.2 A, which it refuses.
   * - M2
     - allpin.spread printed the misfit of the groups' summed shifts but
       never held it, so a wrapper whose mismatch_factor had no effect
       gave a report with a share of 0.167 for every group.
     - medium
     - The study stops where the misfit exceeds a tenth of the whole
       cell's sigma (0.028 against 2.42 uA in make mismatch-study).
     - tests/test_spread.py, test_groups_that_do_not_add_up_fail.
   * - M3
     - The test of a printed sample against a second route read only
       committed files and never ran allpin.mismatch.
     - medium
     - The test runs the post step again on the case's rows and holds
       both sets of figures to the hand route.
     - tests/test_mismatch.py,
       test_printed_sample_against_a_separate_calculation.
   * - M4
     - The summary test had a mean error of zero and one moving group, so
       a flipped error sign, a dropped abs() and a zero covariance share
       all passed.
     - medium
     - The case has a mean error of -0.05 A and two groups at 0.75 and
       0.25 of every shift.
     - tests/test_spread.py, test_summary_of_a_known_spread.
   * - M5
     - The trim-pin test checked code 5 only, which reads the same with
       the bit order reversed.
     - medium
     - Codes 1, 4 and 6 are checked.
     - tests/test_spread.py,
       test_trim_control_reads_every_code_at_both_currents.
   * - M6
     - The wrapper subcircuit defaulted every parameter to 1, so a line
       that lacked ad or pd beside one that had them would run with 1.
     - low
     - Lines of one model with other parameter sets are refused. No line
       of the present extraction differs.
     - tests/test_spread.py,
       test_lines_of_one_model_with_other_parameters_fail.
   * - M7
     - A resistor line was matched on its body net alone, so a high_po
       between PAD and SENSE went to RD without error.
     - low
     - Each end must be one of RD's ends or an unlabelled net.
     - tests/test_spread.py,
       test_resistor_between_nets_of_no_segment_fails.
   * - M8
     - mismatch.md gave the two shares' largest difference as 0.12 (it is
       0.09), called the checked trim pass the first, and took the lower
       sigma of the wrapped cell for sampling spread, while the 100 seeds
       hold the 30 and the comparison is one.
     - low
     - The note gives 0.09 and the 1 A pass at the nominal code, and
       states the sigma difference as unexplained, with the row's figure
       taken from signoff's own samples.
     - make mismatch-study.
   * - M9
     - The pending row said the trimmed samples read 0.42 A, which is
       their 3-sigma; mean + 3-sigma is 0.39 A.
     - low
     - The row gives both.
     - make mismatch-study.
   * - R32
     - The plan's first direction for the signal put X on VSS, while C
       follows X through D1 and M3 reads the level against VDDIO, so the
       stored level would move one for one with VDDIO: 0.3 V of supply
       at 100 mV/A reads as 3 A.
     - high
     - VDDIO leaves M1's current only (MC between X and R_D with its gate
       at VSS), while the load, M6's plate and M3's source stay on VDDIO,
       and every candidate is screened by d(level)/dVDDIO times 0.3 V
       over its signal, held to 0.25 A, before its full run.
     - tests/test_signal.py, test_supply_screen_just_past and
       test_supply_screen_by_hand; the screen and supply rows of
       readout-study.md (make readout-study).
   * - R33
     - Once X moves with the current, the peak detector's tail moves the
       stored level by about 39 mV at 125 C between a 200 ps and a 20 ns
       rise, which broke rise_time in the reviewer's deck, and a stronger
       D1 cannot shorten the tail that sets the width.
     - high
     - shift_pct at tt_hot is the first screen of every candidate, and the
       width is not sought through D1's strength. The study measured the
       tail in the probe (readout-study.md, "What moves the level after X
       has settled").
     - The screen column of readout-study.md (make readout-study,
       readout.py --screen); tests/test_readout_study.py for the decks.
   * - R34
     - A user symbol drawn with its pins in drawing order reorders the
       .subckt that xschem writes, and a test that compares the instance
       with that .subckt passes it.
     - high
     - Every pin of the symbol carries its port's sim_pinnumber, and the
       test compares against signoff's [[cell]] ports and the bench
       templates, with a planted symbol of two swapped pins.
     - Not built yet: the symbol issue of the hand-over views builds the
       test and its planted case (plan:view:symbol stays in
       signoff/pending until then).
   * - R35
     - signoff's lef check does not ask that every port have a pin, so a
       LEF without SENSE, RESET_N or the trim pins passes it.
     - medium
     - All eight ports are pins on their labelled metal, and the
       project's own test compares the LEF's pin names with the [[cell]]
       ports, with a planted LEF lacking SENSE.
     - Not built yet: the LEF issue of the hand-over views builds it
       (plan:view:lef stays in signoff/pending).
   * - R36
     - A bench that only tabulates the Verilog-A model's error passes a
       model with half the slope or with SENSE sourcing, and a fit taken
       from signoff's own results would lag a redesign.
     - medium
     - The model is fitted from characterisation runs that CI makes
       before signoff, and a goal bounds its error, with two planted
       patches that must fail it.
     - Not built yet: the Verilog-A issue builds the goal and the two
       patches (plan:view:verilog_a stays in signoff/pending).
   * - E1
     - X falls below VSS in a negative 5 A event at R_D's least (ss, low
       resistor setting, -40 C) crossed with diode B's R_s of ss at the
       band's top, VDDIO 3.0 V: -0.236 V for MC 160/1 with R_D of five
       1.6 um segments, against +0.127 V for the built cell. The study's
       stress cases held R_D and R_s at the same resistor setting and
       missed it (0.008 V at ss_cold and the high setting).
     - high
     - The stress cases now run ss_cold_rc_low and ss_cold_rc_low_rs_ss
       (R_D's least, alone and crossed with ss's R_s). The choice takes
       the stack at eight fingers a half (cascode_wide_stack8), which
       keeps X above VSS there, at the price of signal.
     - design/negative_sensor/architecture/stress.py at both points
       (make readout-study), the X row of readout-study-tables.md.
   * - E2
     - The P-well lag on the 200 ps edge grows once M1's drain D rests
       near VSS instead of at X (0.725 V against 0.524 V at tt in the
       reviewer's deck), and MC's drain puts X in the P-well, where the
       lateral NPN that the kit does not model would reach it without R_D.
     - high
     - Not fixed in the study, which draws nothing. The lag is a column of
       the study's tables for every candidate, and the build takes it up
       with MC in a well of its own or a stronger pull-down, and states
       the NPN risk in the datasheet.
     - risetime bench's well_lag_v in readout-study-tables.md (make
       readout-study); the build issue of the chosen candidate.
   * - E3
     - normal_swing took a ratio of two leakages in the reviewer's deck
       (0.5 A reading -0.045 nA against a swing of 0.029 nA passes 1.0).
     - none
     - The project's swing post step already prints 10 in place of the
       ratio when the 0.5 A readout lies within the leakage floor of the
       station without a pulse, so the row fails there.
     - tests/test_swing.py,
       test_pulse_at_the_floor_prints_a_failing_ratio_and_its_reason.
   * - E4
     - raw_error_a clamps a readout into N, so a 5 A readout above N(5 A)
       scores 0 A. MC 160/1 met untrimmed_error with 0.99 A (tt_cold) only
       through the clamp; through N extended past its ends it is 1.16 A in
       the reviewer's deck and 1.18 A in the study.
     - medium
     - The study prints the untrimmed error both ways and judges the row by
       the extended one. signoff's row keeps its own definition.
     - tests/test_signal.py, test_extended_error_sees_what_the_clamp_hides;
       the untrimmed rows of readout-study-tables.md.
   * - E5
     - At ff the slope (9.69 uA/A) and the 0.5 A readout (15.3 % of the
       5 A readout) miss the plan's targets of 10 uA/A and 10 %, and the
       change's table left the pedestal out.
     - low
     - readout-study.md lists every target of the plan with its worst
       corner, met or not.
     - The slope and pedestal rows of readout-study-tables.md.
   * - E6
     - The change gave the width as readout currents, which hides how far
       the reading is off (a 10 ns, 5 A pulse reads 1.55 A, -69 %).
     - low
     - The study gives each width figure as an estimate in A through the
       corner's own calibration.
     - The width rows of readout-study-tables.md.
   * - E7
     - A positive 5 A event puts 5.03 V (tt, 3.6 V, nominal R_s) to 6.36 V
       (band's top of diode A) on M1's and MB1's gates, with or without
       MC.
     - high
     - Not caused by the change and not fixed by it. It stays in
       signoff/pending (plan:design:series_resistance).
     - stress.py's positive event in readout-study-tables.md.
   * - E8
     - Three of the reviewer's decks voided at a pad diode's edge, and a
       void could be read as a pass.
     - low
     - A study run that voids with signoff's options is run again with
       reltol 2e-3 and 1e-3, named in the tables, and listed as void where
       every option fails. The table refuses a run that was not run.
     - tests/test_readout_study.py, test_voided_run_is_listed,
       test_run_with_other_options_is_listed and
       test_run_that_was_not_run_fails.
   * - E9
     - The core area of 2934 um² is reasoned from outlines, and MC must
       sit in the isolated P-well, whose deep N-well and rings the
       estimate leaves out.
     - low
     - Stated as an estimate, with no margin claimed. The build draws MC
       and signoff measures the area.
     - The build issue of the chosen candidate (core_area row).
   * - E10
     - T, D and PW stay 0.36 to 0.6 V below VSS for the microsecond before
       the readout, MC holds X about 1 V below its rest, and D1 keeps
       charging C: the 0.5 A level rises from 0.91 V at the pulse's end to
       1.08 V at the readout.
     - low
     - Part of the width analysis of readout-study.md, which measures the
       level and D1's current along a 100 ns plateau.
     - The tail bench of readout.py (make readout-study).
   * - E11
     - Checked and found within the rows: calibrated_error at the corners
       and band ends, rise_time, droop at ff_hot, normal_swing, standby,
       supply, MR's and MC's gates and an event long after the reset.
     - none
     - No change.
     - The reviewer's decks; the study's own runs in
       readout-study-tables.md.
   * - L1
     - The drawn legs gave 82 % of their step, so code 0 left tt_cold above
       N(5 A).
     - low
     - M4, M5 and the legs drawn as equal fingers, switches nine times a
       leg's width.
     - Goals on trim_step, trim_range and trim_reach.
   * - L2
     - The README said the cell stores the peak, and named no conditions
       for the calibration.
     - low
     - The README says what is stored, that width and a second event move
       it, and where the two points hold.
     - None, a change of the README alone.

R14 in detail
-------------

The kit's diode_pd2nw_05v5 and diode_pw2nd_05v5 carry rs_int = 600e-12 and
981e-12 over the instance area, and ngspice reads that area in um² (2025 for
a 45 um square). The series resistance is then near 3e-13 ohm, a
conductance of about 3e12 S inside the diode, and the solver's rounding
shows as milliamps.

- At rest with PAD and VDDIO at 3.3 V the PAD source reads 1.39 mA while
  every device carries pA (standby bench, tt). With rs_int = 0 it reads
  20 pA.
- Every 5 A run of the droop bench stops with "Timestep too small" at the
  pulse edge, on the schematic and on the extracted netlist.
- gmin, reltol, abstol, vntol, trtol, gear integration, KLU and ad/as on the
  MOS devices changed neither symptom.

The kit's own ESD wrappers (diode_pd2nw_05v5_esd and diode_pw2nd_05v5_esd)
pass rs_int = 0 to the same diodes, which is what ``make standin`` did until
it took the drawn diodes' own series resistance (R15 to R19). The
standby figures are read at VDDIO and SENSE, where the artefact does not
reach (equal to six digits with rs_int = 0).

A floating pad caused a second failure. After the pulse an ideal current
source leaves PAD at high impedance, and the pad creeps back through
-0.1 V, the knee of diode B's sidewall capacitance (php = 0.2 V, fc = 0.5),
where ngspice also stops. The benches therefore drive the pad with a TLP
line in Norton form, the pulse current source across 50 ohm, which also
holds the pad after the pulse as a real line does. The 50 ohm takes
V(PAD)/50 from the pulse, 17 mA at 0.87 V.
