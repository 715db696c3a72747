.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the plan, with fix and coverage
.. ----------------------------------------------------------------------------

================================
kahconveyamp design review
================================

The plan of the amplifier was reviewed before design work by reviewers who
had only the specification and the plan, and a second reading of the plan
added three cases. The first whole circuit was then reviewed on a clean
clone, which changed sections 4, 5, 7 and 8 of the plan (findings 11 to 28). Each finding below holds the failing case, its severity,
the fix or the reason for none, and the bench and row or run that covers it.
Rows are those of the specification unless marked as the project's own.

1. Findings
===========

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Common-mode loop of each conveyor sees only X's own output
       resistance, so a network sized for the differential loop leaves it
       with no margin.
     - Blocks stability
     - RG split into two 300 Ohm halves with CT returned to VSS through
       CCM. CCM is 40 pF rather than 10 pF, because 10 pF left 38 degrees
       at tt (design notes 1.3).
     - stability bench, differential and common mode at three input CM
       points, and its common-mode step; stability row
   * - 2
     - Z current gain below 1 from unequal Vds and the X output
       conductance.
     - Blocks gain
     - X devices at L 1 on both sides (lambda 0.13 to 0.19 /V), Z
       cascodes with their own bias so that the Z mains keep 0.58 to
       0.64 V, and Z with 27 fingers against 26 in X. The gain rises at
       1.35 V input CM at ss, where the X PMOS nears its edge
       (design notes 1.9).
     - ac bench, gain row and cm_flatness row (met) and the output CM
       at both CM ends; function and function_tt rows
   * - 3
     - Headroom checked at the quiescent current instead of the peak.
     - Blocks THD at ss
     - J is 150 uA, set by the 1/15 replicas of the class-AB stacks. The Z
       cascodes still run short of headroom at the top of the swing, which
       is one cause of the distortion now measured (design notes 1.5).
     - thd bench at 11 input CM points, thd row (met, -60.6 dBc worst)
   * - 4
     - Input pair hand-over inside the signal swing, with a possible dead
       band at ss_cold.
     - Blocks THD and cm_flatness at ss_cold
     - The P pair sits in a well tied to its source, and the pairs share
       one tail current of 200 uA through a current switch gated by VCM, so
       gm(n) + gm(p) follows the tail rather than the input CM. Two
       mirrors return half the N pair current to each fold, which keeps
       the summing branches constant over the range. Both pairs run near
       gm/ID 11 to 13 at the full tail, not 18, because the tables give
       0.05 uA/um for the PMOS at gm/ID 18 (about 2000 um for 100 uA),
       and equal gm/ID keeps the loop bandwidth close at both ends of the
       range (design notes 1.4).
     - thd row (met) and cm_flatness row (met) at every corner
   * - 5
     - Class-AB bias stacks do not fit in 1.7 V at ss_cold when the stacked
       PMOS share the VDD well.
     - Blocks at ss_cold
     - The stacked PMOS diode and the floating PMOS devices sit in wells
       tied to their sources.
     - stability bench, which prints J of each conveyor at every corner
   * - 6
     - Breaking the loop at XS removes the input gate load from X.
     - Erodes margin
     - Double injection between X and XS, with the series source and the
       shunt source at the X side, keeps every load on the loop.
     - stability bench
   * - 7
     - Offset area slows the loop and squeezes the bandwidth at ss_hot
       with one pair on.
     - Erodes margin
     - J is 150 uA. The X and Z NMOS are sized for the Z offset current
       (design notes 1.7), and the lag network on the NMOS gate is the
       lighter one, which keeps the P pair path fast at low CM.
     - ac bench, bandwidth row at the worst CM; offset row; offset_cm row
       with one pair on (pending, finding 54)
   * - 8
     - Summing folds cost more noise and offset than budgeted.
     - Erodes margin
     - The fold sources run at Vdsat near 0.3 V. The bottom mirror still
       gives the largest term of the noise listing, and the tail was
       doubled to 200 uA to raise the input transconductance
       (design notes 1.6).
     - noise bench, noise row; offset row; noise_cm and offset_cm rows
       with one pair on (both pending)
   * - 9
     - Self-test before the bias settles, and a frame without a clear start.
     - Minor
     - START ignored for 128 cycles after reset release, edge detector
       and START synchroniser reset to 1, preamble 0, 0 (test_control).
     - logic_bench row (START held through reset, START inside the
       window); selftest row, START high while EN rises, every corner
   * - 10
     - CI time over the 30-minute aim.
     - Minor
     - Budget in core-minutes, short mismatch runs, faults on short
       benches.
     - CI wall time recorded at each landing

2. Cases of the second reading
==============================

The three cases below were read from the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Power-up with EN already high leaves the test logic in a random
       state, for example a test mode with the clock stopped.
     - Blocks normal operation
     - READY from the bias block is low until the bias has settled, and
       the logic reset is (EN and READY) low, asserted without a clock. The
       reset state is normal mode.
     - startup bench, VDD ramps with EN high and the clock stopped and
       TEST at 11; power_on_mode row of the project's own
   * - 12
     - Wire resistance in series with the 600 Ohm RG is invisible to a
       capacitance-only extraction, and 12.5 Ohm a side moves the gain to
       11.69 dB.
     - Blocks gain on silicon
     - XS joins X at the RG terminals in amplifier_core. The straps in
       series with RG and RL are drawn wide, and Magic's resistance
       extraction of the drawn gain network records them by hand.
     - gain row on the extracted core; `make extract-rc` on the gain
       network (0.555 Ohm at most, design notes 4.5)
   * - 13
     - The self-test passes with a dead analog test bus, because mode 11
       watches OUTP - OUTN ahead of the bus switches, and no planted result
       must fail.
     - Blocks the tester's view of the outputs
     - The selftest bench compares V(ATBP) - V(ATBN) with the 200 mV that
       its 50 mV input gives in mode 11, and runs a second self-test whose
       windows each mode misses, with the frame 0, 0, 1, 0, 0, 0 expected.
     - selftest row at every corner

3. Review of the first circuit
==============================

The findings of the review of the first circuit are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Distortion is carried by the X follower error: -51.6 dBc at X
       against -53.8 dBc at the output (tt, 0.85 V, 2 MHz).
     - Blocks thd
     - Faster single-slope loop (branch current 40 uA, decoupled cascode
       gates, a capacitor between the output gates, no lag networks) and J
       of 26 IB. T at 6 MHz is 12.2 to 18.7 on the drawn core, short of the
       target of 27 (design notes 3.2 and 4.2).
     - thd row with x_thd_dbc printed beside it; stability bench t2/t4/t6
       figures
   * - 12
     - J halves at ss_cold (83 uA), and THD is -42 to -44 dBc at every
       input CM there.
     - Blocks thd at ss_cold
     - J set by two replica fingers at 20 uA, replicas at the X length,
       NMOS stack and floating devices in isolated p-wells on their
       sources (design notes 3.6).
     - class_ab_current row of the project's own (152.6 uA at ss_cold);
       thd row at ss_cold
   * - 13
     - Loop gain dips at the tail hand-over (ff_cold, 1.25 V).
     - Blocks thd, erodes bandwidth
     - The N pair moved to L 0.5 at the P pair's gm/ID, and the hand-over
       point is a point of its own in the stability bench.
     - stability bench at vicm = VCM; ac and thd rows at 11 CM points
   * - 14
     - No margin left for layout on bandwidth, phase margin and noise.
     - Blocks the extracted core
     - Bandwidth 42.8 MHz worst and noise 11.8 nV/rtHz on the schematic.
       The phase margin of 48.4 degrees did not hold the drawn wiring
       (finding 30).
     - bandwidth, noise and stability rows, rerun on the extracted core
   * - 15
     - The window comparator loads OUTP with 0.34 to 0.49 pF and OUTN
       differently.
     - Erodes bandwidth and CMRR
     - Constant-current NMOS followers on OUTP and OUTN shared by both
       comparators (design notes 2.4). This changes the comparator's
       architecture.
     - comparator_load_outp, comparator_load_outn, comparator_load_match,
       comparator_high_offset and comparator_low_offset rows of the
       project's own
   * - 16
     - CCM turns common mode into a differential output (CMRR 36.1 dB).
     - Erodes the stretch CMRR row
     - Not closed. CCM at 40 or 80 pF gives the same CMRR (36.3 and 36.5
       dB), so CCM is not the limit. The worst sample improves to 45.6 dB
       at 0.45 V input CM, away from the hand-over, where the offsets of
       the two pairs differ (design notes 3.7).
     - cmrr stretch row (pending)
   * - 17
     - Transients save every node.
     - Minor
     - Every transient bench saves only what its measures and post read,
       and the thd step follows the ninth harmonic (99 s to 27 s for one
       thd run at tt).
     - CI wall time in the closing note
   * - 18
     - The README's test command needs a set-up that it does not do.
     - Minor
     - make test and make function build build/venv from requirements.txt
       when it is missing.
     - fresh clone run of both commands
   * - 19
     - The function bench's input window is fixed.
     - Minor
     - Input and output are integrated over the same window, derived from
       ftone.
     - function and function_tt rows
   * - 20
     - Headroom checked at the wrong current.
     - Blocks thd at ss
     - X PMOS sized for 368 uA at ss_hot with Vdsat at most 0.19 V; the
       headroom bench prints the headroom of each X and Z device at the
       peaks of the thd tone.
     - thd row at ss_cold and ss_hot; headroom bench, run by hand
   * - 21
     - A phase-lag network cannot steepen the loop.
     - Blocks thd
     - The lag networks were removed; the gate nodes are the dominant
       pole.
     - stability bench t2/t4/t6 figures
   * - 22
     - T of 100 at 2 MHz does not fit the budgets.
     - Blocks thd or supply
     - T at 2 MHz is 34.9 to 53.7 (least of each corner) at 2.5 mA. The budget of design notes
       3.1 shows the bound.
     - stability bench; supply_current row
   * - 23
     - The common-mode loop can ring when its gain drops.
     - Blocks stability
     - Both loops are scaled by 1/3 and 1/10 in the stability bench. The
       least phase is -151.1 degrees (ss_cold), short of
       the -150 degree design limit. No event rings.
     - stability bench scaled_phase_deg (pending as a target) and
       loop_oscillations row
   * - 24
     - The THD budget does not close at the loop-gain target alone.
     - Blocks the THD target
     - Budget worked at ss_cold in design notes 3.1. The thd row is met
       at -60.6 dBc worst on the drawn core; the -65 dBc target is not.
     - thd row
   * - 25
     - The loop gain that matters is at the harmonic's frequency.
     - Blocks thd
     - T is printed at 2, 4 and 6 MHz.
     - stability bench t6_min (12.2 worst, target 27, pending)
   * - 26
     - The J window does not fit the bias spread.
     - Erodes thd margin
     - J of 26 IB: 152.6 uA at ss_cold, 271.8 uA at tt, 276.0 uA at
       ff_cold. A J of 29 IB was tried for THD and raised noise and
       offset over their rows (design notes 4.2).
     - class_ab_current row of the project's own
   * - 27
     - Small-signal margins miss a large-signal oscillation.
     - Blocks stability
     - The stability bench runs EN rising with CT discharged, a full 0.35
       to 1.35 V CM step and a 2.4 times full-scale overdrive at both CM
       ends, and counts ringing above 2 mV 2 us after each event.
     - loop_oscillations row of the project's own (0 at every corner)
   * - 28
     - A model that divides by T at the fundamental is 9.5 dB optimistic.
     - Blocks model_thd
     - The model divides the drive's terms by the complex T at each
       harmonic's frequency and adds them to the copy's as phasors.
     - model_thd row (pending); the first-circuit pattern test of the
       model, which the T-at-fundamental variant fails

4. Review of the rework
=======================

The rework's changes to the architecture (the conveyor's compensation by the
output-gate capacitance, the comparator's follower inputs and the 80 pF CCM)
were reviewed on their own, by runs of the sign-off benches and of decks
around them at the four corners (comparator mismatch and CMRR at tt only).
The drawn core's findings are added at the end.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 29
     - The drawn CCM bank held 16 units (40 pF), and at 40 pF the
       common-mode margin falls to 43.5 degrees at ss_hot.
     - Blocks stability, extracted
     - The cap_mim_m3_2 units are drawn over the cap_mim_m3_1 units.
     - lvs of amplifier_core (32 units); stability row
   * - 30
     - The fold nodes had no wire estimate, and their wiring costs most of
       the phase margin.
     - Blocks stability, extracted
     - The stability bench loads the schematic blocks with the drawn core's
       extracted capacitors. With them the margin fell to 37.7 degrees. The
       fold cascodes moved to L 0.35, XCAB to 6 pF, and 0.3 pF capacitors
       tie the output gates to the rails (design notes 4.2).
     - stability row, 46.3 degrees worst
   * - 31
     - The overdrive events did not overdrive the conveyor: a 0.3 V step
       stays linear.
     - Minor
     - The event step is 0.8 V, which rails both outputs.
     - loop_oscillations row
   * - 32
     - CCM is not the CMRR limit. Near the hand-over the X nodes of the two
       conveyors differ under common mode; away from it the mismatch of J
       (10.9 % sigma) and so of the X output conductance sets it. CCM alone
       gives 55 dB.
     - Erodes the stretch CMRR row
     - Not closed. Larger stack and replica devices would tighten J.
     - cmrr stretch row (pending)
   * - 33
     - 80 pF of CCM raises the output CM change to 0.33 V per volt of input
       CM at 1 MHz, and the CCM zero is at 13 MHz, not 7 MHz as commented.
     - Note
     - The comment is corrected. The next stage must reject the output CM.
     - ac bench outcm figures
   * - 34
     - The comparator's threshold range is about VCM +/- 0.4 V, set by the
       degeneration of its pairs. At +/- 0.5 V the low trip errs by 205 mV
       at ff_cold.
     - Minor
     - The self-test keeps its thresholds within +/- 0.3 V, where the
       systematic error is below 2 mV. The datasheet states the range.
     - comparator offset rows at +/- 0.3 V; selftest row
   * - 35
     - The comparator loads OUTP and OUTN with 57.7 to 65.4 fF, equal
       within 5.9 fF.
     - Note
     - None needed.
     - comparator load rows
   * - 36
     - The double injection returns the loaded loop gain; a point at 1.15 V
       input CM would lie 0.4 degrees under the bench's four points.
     - Note
     - None.
     - stability row
   * - 37
     - The -150 degree limit on the scaled loops is stricter than the margin
       that it guards: the common-mode loop's least phase lies where abs(T) is
       130 to 230, and the scaled loops keep 53 to 71 degrees at their own
       crossover.
     - Note
     - Kept as a design target in the pending list.
     - stability bench scaled_phase_deg
   * - 38
     - The drawn conveyor's first placement put every spine beside the rows:
       X peaked by 5.7 dB at 94 MHz on the extracted core.
     - Blocks bandwidth, extracted
     - Spines over the rows near their risers (design notes 4.1).
     - ac rows on the extracted core
   * - 39
     - Magic writes each finger as a transistor, which made the extracted
       runs 4 times slower than the schematic.
     - Blocks the CI time
     - layout/merge_fingers.py joins the fingers (design notes 4.3), with a
       test of its own.
     - tests/test_layout_tools.py; CI wall time

5. Review of the test logic, the self-test and the model
========================================================

The sequencer, its benches and its flow, the whole-circuit self-test and
the model were reviewed by the logic bench's own cases, hand mutants of the
RTL run outside the project, the flow's reports, the selftest bench and the
model bench at the four corners, and block runs at the ff crossing and
under mismatch.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 32 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 40
     - The first self-test of the bench fell inside the settle window at
       tt: READY rises 1.5 to 2.7 us after EN, and the 128 clocks count
       from READY.
     - Bench
     - The first START edge is at 20 us, 17 us after the latest READY.
     - selftest row; ready_us printed
   * - 41
     - The reset value of the START edge detector cannot be seen at the
       ports, because an edge right after reset always falls in the
       settle window. Hand mutants with it reset to 0 passed the bench.
     - Note
     - Kept at 1 as a second guard. The planted logic fault swaps two
       frame bits instead.
     - logic_bench row and its fault
   * - 42
     - With HIGH or LOW at X in simulation, PASS went X after reset
       (2066 unknowns in the reset test).
     - Minor
     - The window result is an if/else, so that an unknown reads as a
       failed window. Silicon is unchanged, and a gate-level simulation
       would still show X.
     - logic_reset row
   * - 43
     - The mirror-mode output follows the absolute RL: -97 mV at ff_cold
       and -139 mV at ss_hot for the -120 mV of 50 uA.
     - Minor
     - The window of -170 to -70 mV leaves at least 27 mV at every
       corner, against a comparator offset of 10 mV at 3 sigma.
     - selftest row at every corner
   * - 44
     - The hold check of the reset synchroniser is the tightest path of
       the flow (0.156 ns at the fast corner), and the removal check at a
       synchroniser failed by 50 ps before repair.
     - Note
     - The flow repairs hold with a 0.15 ns margin.
     - hold_slack row
   * - 45
     - THD at the ff crossing (1.7 V, 85 C, resistors low) is -44.8 dBc at
       1.35 V input CM. The Z PMOS copies expand on their peaks, because
       the X PMOS has 0.225 V across it there and its copy does not.
     - Blocks thd_ff_hot_low_vdd
     - Not closed. Three bias and sizing attempts did not reach the row
       ("THD at the ff crossing, attempts"). The Z mains need a drain
       held at the X voltage.
     - thd_ff_hot_low_vdd row (pending)
   * - 46
     - The CMRR at 0.85 V lies inside the tail hand-over, where the two
       conveyors' offsets move apart under common mode.
     - Erodes the stretch CMRR row
     - Not closed. Four times the pair area gives 4.2 dB
       ("CMRR stretch row, attempts").
     - cmrr stretch row (pending)
   * - 47
     - The model of the plan, static DC-sweep polynomials for the drive and
       the Z copy, is 6 to 15 dB off the transistors at tt, ss_cold and
       ff_cold. At 6 MHz XCAB holds a2 and b2 together, so the drive is less
       nonlinear than at DC, and the copy has a quadrature part.
     - Blocks model_thd
     - The slopes come from AC runs at DC offsets, read at each harmonic's
       frequency. The static form is still printed beside it.
     - model_thd row; thd_static_model_dbc printed
   * - 48
     - At tt and ff_cold the output THD is the remainder of two terms about
       12 dB larger and nearly opposite, so 10 degrees of copy phase moves
       it by 8 dB. The model misses the row at ss_hot (3.31 dB) and ff_cold
       (3.71 dB).
     - Blocks model_thd
     - Not closed (three attempts in "model_thd row, attempts").
     - model_thd row (pending)
   * - 49
     - The THD transient at -80 dBc moves by 1 to 1.5 dB between the default
       tolerances and reltol 1e-4.
     - Note
     - None for the thd row, whose limit is -60 dBc. The model_thd figure at
       tt and ff_cold carries this uncertainty.
     - model_thd row
   * - 50
     - The datasheet omitted the VCM source and test-bus loads that keep
       modes 01 and 10 stable, PASS settling after EN, the comparator trip
       error with the bias reference, and two missed rows' worst cases.
     - Note
     - Stated in datasheet, README and pending list.
     - selftest bench loads
   * - 51
     - With EN low the conveyor gates floated on their capacitors, so
       0.25 to 1.06 mA flowed after a ramp or after operation.
     - Blocks the enable
     - EN inverter and switches hold every conveyor gate at a rail.
     - powerdown bench; supply_current_off row (project's own)
   * - 52
     - At ff, 1.9 V, 85 C and 0.35 V input CM the Z NMOS copy expands
       near the knee at the X trough: -56.6 dBc.
     - Blocks THD at a crossing
     - Not closed; the NMOS W/L trades it against the noise row
       ("THD at ff, 1.9 V and 85 C, attempts").
     - thd_ff_hot row (project's own, pending)
   * - 53
     - Away from 0.85 V input CM at tt the supply current reaches 3.81 mA
       and the input noise 13.52 nV/rtHz.
     - Blocks supply and noise over input CM
     - Supply closed: N tail at 18/26, return at 3/26, shorter N pair.
       Noise not closed ("Supply current and noise over input CM,
       attempts").
     - supply_current_cm row; noise_cm row (pending)
   * - 54
     - At tt in normal mode the offset reaches -11.01 mV (3 sigma) at 0.35 V
       input CM, where one pair carries the tail.
     - Blocks offset
     - Not closed; see "Input offset over input CM, attempts".
     - offset_cm row (pending)
   * - 55
     - At ff, 1.7 V, 85 C the gain over input CM moves 0.363 dB from its
       value at 0.85 V; only the sign-off corners were run.
     - Blocks cm_flatness
     - Not closed; see "cm_flatness row, attempts".
     - cm_flatness_ff_hot_low_vdd row (pending)
