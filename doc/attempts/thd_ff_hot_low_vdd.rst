.. ----------------------------------------------------------------------------
.. thd_ff_hot_low_vdd.rst  attempts at the THD row of the ff crossing
.. ----------------------------------------------------------------------------

====================================
THD at the ff crossing, attempts
====================================

The thd_ff_hot_low_vdd row asks for at most -60 dBc at 2 MHz and 1 V
peak-to-peak differential output with the ff process at 1.7 V and 85 C,
resistors and capacitors low, at input CM 0.35, 0.85 and 1.35 V. The drawn
core gives -44.8 dBc at 1.35 V and -58.2 dBc at 0.35 V. The same bench on
the schematic core gives -44.7 dBc at 1.35 V, so the miss is not the wiring.

1. Cause
========

At 1.35 V the output carries -44.7 dBc of HD3 and -94 dBc of HD2, while
V(X1) - V(X2) carries -72.3 dBc. The loop holds the X nodes, and the
distortion is added by the Z copies. The fundamental is 0.522 V against
0.5 V at the nominal gain, so the copies expand on their peaks. Each output
expands on its own upper peak, where its PMOS copy carries the current, and
the difference of two such outputs is odd, which gives HD3.

The headroom bench at this crossing (`signoff sim signoff/kahconveyamp.toml
headroom --corner ff_cold --at vdd=1.7 --at temp=85 --at vicm=1.35`) gives
0.031 V above Vdsat for the X PMOS, 0.085 V for the Z PMOS main and
-0.187 V for the Z PMOS cascode. At 1.35 V input CM the X node peaks at
1.475 V, so the X PMOS has 0.225 V across it, while its Z copy sits at the
cascode's drop. The two then see different Vds at equal Vgs, and the Z copy
carries more than X at the peak.

2. Attempts
===========

Each attempt below was a block run of the thd bench on the schematic core
at 1.35 V input CM (`signoff sim signoff/kahconveyamp.toml thd --corner
ff_cold --at vdd=1.7 --at temp=85 --at vicm=1.35 --schematic`), on a copy
of the conveyor with one change.

.. list-table::
   :header-rows: 1
   :widths: 5 45 20 30

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - Z PMOS cascode bias resistor XRZP from 37 to 28 um, which moves
       0.08 V of the main's Vds to the cascode.
     - -46.9 dBc
     - 2.2 dB better. The cascode's headroom is not the main term.
   * - 2
     - Z PMOS cascode XMZPC from 600 to 900 um at the same replica, which
       lowers its Vdsat and its Vsg.
     - -45.0 dBc
     - No change within 0.4 dB.
   * - 3
     - X PMOS and Z PMOS main both 30 % wider, with the class-AB replica
       kept, so J rises with them.
     - -43.7 dBc
     - Worse. The larger J raises the peak current at the same Vds
       difference.

3. Result
=========

None of the three reaches the row, and none was kept. The error follows the
Vds difference between the X PMOS and its Z copy at high input CM and low
supply, which a bias change does not remove. A fix needs the Z mains held
at the X node's voltage (a drain follower on the copies), which changes the
conveyor and its drawn layout. The row stays pending with -44.8 dBc, the
figure of the drawn core.
