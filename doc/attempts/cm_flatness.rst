.. ----------------------------------------------------------------------------
.. cm_flatness.rst  attempts at the gain flatness row
.. ----------------------------------------------------------------------------

=========================
cm_flatness row, attempts
=========================

The cm_flatness row asks that the gain at 1 MHz stay within 0.3 dB of its
value at 0.85 V over the input CM range 0.35 to 1.35 V, at every corner. The
copy gain of each conveyor falls with the Vds difference between the X
devices, which sit at the input CM, and the cascoded Z mains, so the gain
moves with the input CM wherever the PMOS and NMOS copies differ or the X
devices near their knee. Each attempt below was run with the ac bench, on the
schematic.

1. Attempts
===========

The attempts are listed in the order in which they were run.

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - First circuit with the X PMOS widened from 105 to 156 um.
     - 0.323 dB at ss_cold, 0.304 dB at ss_hot
     - The gain rises at 1.35 V, where the X PMOS has 0.35 V at 1.7 V.
   * - 2
     - Reworked conveyor with the X and Z PMOS widened by a further 30 % at
       the same J.
     - 0.42 dB at ss_cold (block run)
     - Worse. At 1.35 V the PMOS carries 64 % of the signal current against
       50 % at 0.35 V, and its copy ratio then sets the gain.
   * - 3
     - PMOS to NMOS balance of the Z copies of 0.93 to 1.07, with and without
       a DC return of the difference.
     - 0.17 to 0.22 dB at every corner (block run)
     - Met, but the balance turns noise of J into output noise (12.9 against
       11.8 nV/rtHz) and shifts the output CM into the Z headroom at ss_hot,
       where THD fell to -55 dBc. Not kept.
   * - 4
     - The kept conveyor (Z NMOS main at a diode drop in parallel with R, no
       balance).
     - 0.318 dB at ss_cold, 0.295 dB at ss_hot, 0.138 dB at tt
     - Missed at ss_cold by 0.018 dB. The row stays pending.
   * - 5
     - The present conveyor, at ff, 1.7 V, 85 C (resistors and capacitors
       low, VCM at 0.85 V), with the Z PMOS mains at 438 and at 466 um
       against 452.3 um.
     - 0.344 and 0.380 dB against 0.363 dB at the crossing; gain at
       ss_cold 11.72 and 12.00 dB against 11.87 dB
     - Missed. The PMOS copy ratio that flattens the crossing also lowers
       the gain, and at 438 um ss_cold falls under the gain row's 11.75 dB
       before the crossing meets 0.3 dB.

The figures of attempt 4 come from `signoff sim signoff/kahconveyamp.toml ac
--corner tt,ss_cold,ss_hot,ff_cold`, those of attempt 5 from the same bench
with `--corner ff_cold,ss_cold --schematic` on a copy of the conveyor with
the change.

On the extracted core the conveyor of these attempts read 0.305 dB at
ss_cold and 0.286 dB at ss_hot. The later change of the input stage's
hand-over (the N tail at 18/26 of the switched tail, with a shorter N pair,
design notes 5.5) brings the row to 0.271 dB at ss_cold and 0.270 dB at
ss_hot in the `.ci/run` of revision b0b8f5e. The row binds at every
corner, and the ff, 1.7 V, 85 C crossing misses it: the project's row
cm_flatness_ff_hot_low_vdd reads 0.363 dB there on the extracted core
(`signoff sim signoff/kahconveyamp.toml ac --corner ff_cold` on revision
08fbb4c). The row stays in signoff/pending with that figure.
