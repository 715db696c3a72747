.. ----------------------------------------------------------------------------
.. cmrr.rst  attempts at the CMRR stretch row
.. ----------------------------------------------------------------------------

==========================
CMRR stretch row, attempts
==========================

The cmrr row asks for at least 55 dB at 1 MHz in every one of 30 mismatch
samples at tt, with the input CM at 0.85 V. It is a stretch row. The drawn
core gives 34.6 dB (sample 27) and the schematic core 35.4 dB (sample 18).

1. Cause
========

At tt the tail switch hands the tail from the P pair to the N pair at VCM,
0.9 V, so 0.85 V lies inside the hand-over. There the offset of each
conveyor moves from that of its P pair to that of its N pair as the input CM
changes, and the two conveyors move differently. A 2 mV difference between
the pair offsets over a hand-over of about 0.2 V gives 10 mV of X
difference for each volt of CM, which is 40 mV/V at the output and 40 dB of
CMRR. Away from the hand-over, the CM current that CCM draws at 1 MHz and
the mismatch of J and of the Z copies remain (design review finding 32).

2. Attempts
===========

Each attempt was a block run of the cmrr bench on the schematic core
(`signoff sim signoff/kahconveyamp.toml cmrr --corner tt --schematic -j 2`),
30 fixed-seed samples, on a copy of the conveyor with one change.

.. list-table::
   :header-rows: 1
   :widths: 5 45 20 30

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - Class-AB stacks at twice their width and current, which halves the
       spread of J from the replicas.
     - 35.3 dB worst
     - No change. J is not the term at 0.85 V.
   * - 2
     - Input pairs and tail switch at twice their width, same currents.
     - 37.5 dB worst
     - 2.1 dB better, near the 3 dB that halved offset variance gives.
   * - 3
     - Input pairs and tail switch at four times their width.
     - 39.5 dB worst; 46.2 dB at 0.35 V input CM
     - 4.2 dB better. Away from the hand-over the row is still missed.

3. Result
=========

The row follows the pair offsets as 20 dB per decade of their spread, so
55 dB at 0.85 V would need about a hundred times the pair area, and the
other terms limit it to about 46 dB even away from the hand-over. None of
the attempts was kept, since each costs input capacitance and area for a
stretch row. The row stays printed as missed with 34.6 dB.
