.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the plan, with fix and coverage
.. ----------------------------------------------------------------------------

================================
kahconveyamp design review
================================

The plan of the amplifier was reviewed before design work by reviewers who
had only the specification and the plan, and a second reading of the plan
added three cases. Each finding below holds the failing case, its severity,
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
     - ac bench, gain row and cm_flatness row (pending) and the output CM
       at both CM ends; function and function_tt rows
   * - 3
     - Headroom checked at the quiescent current instead of the peak.
     - Blocks THD at ss
     - J is 150 uA, set by the 1/15 replicas of the class-AB stacks. The Z
       cascodes still run short of headroom at the top of the swing, which
       is one cause of the distortion now measured (design notes 1.5).
     - thd bench at 11 input CM points, thd row (pending)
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
     - thd and cm_flatness rows at every corner (both pending)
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
     - ac bench, bandwidth row at the worst CM; offset row
   * - 8
     - Summing folds cost more noise and offset than budgeted.
     - Erodes margin
     - The fold sources run at Vdsat near 0.3 V. The bottom mirror still
       gives the largest term of the noise listing, and the tail was
       doubled to 200 uA to raise the input transconductance
       (design notes 1.6).
     - noise bench, noise row; offset row
   * - 9
     - Self-test before the bias settles, and a frame without a clear start.
     - Minor
     - The rule (START ignored for 128 cycles after EN, edge detector reset
       to 1, preamble 0, 0) belongs to the self-test sequencer, which is
       not built yet.
     - selftest row and logic bench (pending)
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
     - XS joins X at the RG terminals in amplifier_core. Extraction with
       resistance on the X, CT, Z and RL nets belongs to the layout, which
       is not drawn yet.
     - gain row on the extracted core (pending with the layout)
   * - 13
     - The self-test passes with a dead analog test bus, because mode 11
       watches OUTP - OUTN ahead of the bus switches, and no planted result
       must fail.
     - Blocks the tester's view of the outputs
     - The selftest bench must compare V(ATBP) - V(ATBN) with a known
       nonzero output in mode 11, and must hold runs whose thresholds make
       each result 0. Neither the bench nor the sequencer is built yet.
     - selftest row (pending)
