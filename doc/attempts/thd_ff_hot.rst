.. ----------------------------------------------------------------------------
.. thd_ff_hot.rst  attempts at the THD row of ff at 1.9 V and 85 C
.. ----------------------------------------------------------------------------

=========================================
THD at ff, 1.9 V and 85 C, attempts
=========================================

The thd_ff_hot row asks for at most -60 dBc at 2 MHz and 1 V peak-to-peak
differential output with the ff process at 1.9 V and 85 C, resistors and
capacitors low, VCM at 0.95 V, over the 11 input CM points of the thd row.
The drawn core gives -56.6 dBc at 0.35 V input CM (`signoff sim
signoff/kahconveyamp.toml thd --corner ff_cold --at vicm=0.35` on revision
48ac852 with the row added). The schematic core gives -57.3 dBc there, and
-63.0 and -62.3 dBc at 0.85 and 1.35 V.

1. Cause
========

At 0.35 V input CM the output carries -57.4 dBc of HD3 while V(X1) - V(X2)
carries -68.4 dBc, so the third harmonic is added between the X devices and
their Z copies. A run that records the drain currents of the four output
devices of one conveyor over the last eight cycles splits the copy error by
side: the NMOS copy error (XMZN less XMXN) holds -57.5 dB of third harmonic
against the X current's fundamental, the PMOS copy error -69.7 dB. Over the
cycle X runs from 0.284 to 0.409 V and the Z NMOS main's drain zn from
0.302 to 0.343 V. At the X trough the X NMOS carries its peak of 641 uA at
0.284 V, near the knee at the ff, 85 C current density, and its copy sits
0.018 V higher, so the copy ratio rises from 1.060 to 1.078 on the peak.

2. Attempts
===========

Each attempt below was a block run of the thd bench on the schematic core
(`signoff sim signoff/kahconveyamp.toml thd --schematic --corner ff_cold
--at vicm=...`), which also runs the ff, 1.7 V, 85 C row, on a copy of the
conveyor with one change. Figures are THD at 1.9 V, 85 C unless stated.

.. list-table::
   :header-rows: 1
   :widths: 5 45 22 28

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - X NMOS, Z NMOS main and the NMOS class-AB replica XMSN1 1.5 times
       as wide (XMXN 182.85 um).
     - -60.7 dBc at 0.35 V; noise 12.02 nV/rtHz at tt, 0.85 V (with
       attempt 5's cascode)
     - The knee moves below the trough, but the wider NMOS raises the
       output devices' gm, whose noise sets 28 % of the input noise at
       0.85 V, and the noise row has 0.2 nV of margin.
   * - 2
     - The same NMOS devices twice as wide (XMXN 243.8 um).
     - -61.8 dBc worst of 11 CM points (1.35 V); -43.8 dBc at 1.7 V,
       1.35 V; noise 12.12 nV/rtHz at tt, 0.85 V
     - Meets the row, but misses the noise row, and the listed 1.7 V
       miss grows by 0.9 dB, because J rises 3 % at the lower density.
       With XMSN1 widened to restore J, -44.3 dBc at 1.7 V; with the Z
       PMOS bias resistor also cut from 37 to 30 um to hold it, -44.8 dBc,
       but the ss_cold gain falls to 11.72 dB and its THD at 1.25 V to
       -58.5 dBc.
   * - 3
     - The Z NMOS cascode gate driven from X by a PMOS source follower, so
       that zn follows X: as the only drive, and as a follower in parallel
       with the old bias, taking over where it is lower.
     - -63.6 dBc at 0.35 V alone; -37.3 and -39.6 dBc with the old bias
       (follower 5 and 3 um)
     - The follower's Vsg at 10 uA spreads from 0.41 V (ff, 85 C) to
       0.78 V (ss, -40 C) and the cascode's Vgs only from 0.50 to 0.62 V,
       so zn lands from 0.12 V under X to 0.21 V over it across the
       corners. An ideal drive, a behavioural source that holds zn at
       min(X, clamp), gives -66.2 dBc at 0.35 V with a 0.5 V clamp, but
       -58.9 dBc at 0.55 V, where the swing crosses the clamp, and a
       0.6 V clamp leaves the cascode no room under the Z swing at
       ss_cold (-27.6 dBc at 0.85 V).
   * - 4
     - The Z cascode gates AC-coupled to Y through 2 pF, with the old bias
       through 200 kOhm, so that zn follows X above 0.35 MHz.
     - -53.5 dBc at 0.35 V
     - zn follows both X and the cascode's own Vgs rise with current, and
       falls under X on the peak.
   * - 5
     - The Z NMOS cascode narrower, 100 and 62 um with its replica XMB12,
       so that zn falls further on the current peak.
     - -58.8, -61.7, -61.6 dBc (100 um) and -61.5, -60.0, -60.6 dBc
       (62 um) at 0.35, 0.85 and 1.35 V
     - The low CM point improves as the mid CM point loses, and the best
       width leaves about 0.5 dB on the schematic core, which the drawn
       core's wiring takes (0.6 dB at this corner).

3. Result
=========

None of the attempts was kept, and the row stays pending with -56.6 dBc,
the figure of the drawn core. The width and length of the X and Z NMOS set
both the knee at the ff, 85 C peak and the output devices' noise at the
typical corner, so the distortion cannot be traded against the density
while the noise row holds. Holding the Z NMOS main's drain at the X node's voltage,
even ideally, leaves the swing crossing the clamp that the Z swing needs at
some input CM. A fix needs a bias block whose current runs lower at ff and
85 C, or output devices of lower noise at the same density. Neither is
built.
