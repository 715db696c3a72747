.. ----------------------------------------------------------------------------
.. thd.rst  attempts at the THD row
.. ----------------------------------------------------------------------------

=====================
THD row, attempts
=====================

The THD row asks for at most -60 dBc at 2 MHz and 1 V peak-to-peak
differential output, at every corner and at 11 input CM points. Each attempt
below was run with `signoff sim signoff/kahconveyamp.toml thd` on a variant
netlist of the conveyor, at 0.85 V input CM unless stated. The variants are
not kept, and the committed conveyor is the one named in attempt 2.

1. Attempts
===========

The attempts of the first circuit are listed in the order in which they
were run.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - First cut: shared tail of 100 uA, Z cascodes at the size of the Z
       mains (L 0.5), lag networks of 0.24 pF and 4.1 kOhm on both output
       gates.
     - -50.4 dBc at tt, with ideal 10 uA references in place of the bias
       block
     - The X follower error holds 3.6 % of the input at 2 MHz, and its
       third harmonic sits 22.5 dB below it. The Z cascodes run short of
       headroom at the top of the swing.
   * - 2
     - Shared tail of 200 uA with the pair widths raised (N pair 40/1,
       P pair 225/0.5), Z cascodes widened to 216/0.35 and 81/0.35, a
       lighter lag network on the NMOS gate, X PMOS widened to 156/1. This
       is the committed conveyor.
     - -55.5 dBc at tt; -43.7 dBc at ss_cold and 0.75 V, -51.9 dBc at
       ss_hot and 0.95 V, -51.9 dBc at ff_cold and 1.25 V (whole run)
     - At ss_cold the bias block delivers 7 uA instead of 10, J falls to
       80 uA, and the class-AB stage is driven near class B at the 208 uA
       signal peak.
   * - 3
     - Attempt 2 with the class-AB replicas at 1/20 (J 200 uA at tt) and
       the Z cascode gates moved 0.1 V towards the rails.
     - -59.9 dBc at tt, -49.3 dBc at ss_cold, -57.9 dBc at ss_hot,
       -60.0 dBc at ff_cold
     - The phase margin fell to 35.6 degrees and the noise rose to
       12.26 nV/rtHz, so the change was not kept.

2. Rework
=========

The attempts of the rework are listed below. Each was run on a variant
netlist in a block run (a check deck of the analog top outside the
repository, with the sign-off header's models and corner cards) at the
stress points ss_cold at 0.35 to 1.35 V, ss_hot at 0.35 and 1.35 V, tt and
ff_cold, and the kept one through the thd bench.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - No.
     - Change
     - Result
     - Finding
   * - 4
     - X and Z at L 0.5 on both sides, J of 26 IB, fold branches at 60 uA,
       no lag networks, a 2 pF capacitor between the output gates.
     - -57.2 dBc at tt (X node -67.2 dBc); static copy -60.0 dBc
     - The loop gain rose (T of 19 at 6 MHz) but the Z copy and the gain
       over input CM (0.54 dB) fell with the PMOS lambda of 0.42 /V.
   * - 5
     - X and Z at L 1, Z cascodes at L 0.5 and wide, J of 30 IB, PMOS to NMOS
       balance of the Z copies of 0.95 to 1.05 with a DC return of the
       difference.
     - -60.8 dBc worst at ss_cold, -58.5 dBc at ss_hot at 1.35 V
     - Met at ss_cold, but the noise rose to 12.9 nV/rtHz and the output CM
       shift of the balance ran the Z cascodes out of headroom at ss_hot.
   * - 6
     - J of 26 IB, no balance, the Z PMOS main at IB times R and the Z NMOS
       main and bottom fold at a diode drop in parallel with R. This is the
       kept conveyor.
     - -60.5 dBc worst (ss_cold, 0.35 V); -63.2 dBc worst at tt
     - The thd row is met on the schematic at all 44 points. At ss_cold the
       X node carries -61 dBc, as section 3.1 of the design notes predicts.

The figures of attempt 6 come from `signoff sim signoff/kahconveyamp.toml thd
--corner tt,ss_cold,ss_hot,ff_cold` on the schematic. The stretch row at tt
(-70 dBc) is missed.

3. Drawn core
=============

The drawn core's wiring took the phase margin under the stability row's
limit, and the compensation chosen for it set the loop gain that the thd row
sees at ss_cold. The attempts below ran on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - No.
     - Change
     - Result
     - Finding
   * - 7
     - XCAB at 6 pF and 0.75 pF from a2 to VDD and from b2 to VSS, J of 26
       IB.
     - -59.5 dBc worst (ss_cold, 0.35 V)
     - The stability row is met (46.7 degrees), but T at 6 MHz fell to 11.0
       at ss_cold and the X node carries -58.0 dBc there.
   * - 8
     - As attempt 7 with J of 29 IB.
     - -62.0 dBc at ss_cold, 0.35 V
     - Met, but the noise row (12.07 nV/rtHz) and the offset row (9.14 mV)
       are missed, because both grow with J.
   * - 9
     - Fold cascodes at L 0.35, XCAB at 6 pF, 0.3 pF from a2 and b2 to the
       rails, J of 26 IB. This is the kept conveyor.
     - -60.6 dBc worst (ss_cold, 0.35 V)
     - Met at all 44 points, with T at 6 MHz of 13.3 at ss_cold.

The figures of attempts 7 to 9 come from `.ci/run` on clean clones; attempt 9
is the run of the README's results.
