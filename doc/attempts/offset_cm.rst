.. ----------------------------------------------------------------------------
.. offset_cm.rst  attempts at the input offset over input CM
.. ----------------------------------------------------------------------------

=====================================
Input offset over input CM, attempts
=====================================

The row offset_cm holds the specification's untrimmed input offset (at
most 9 mV at three sigma, from the fixed-seed mismatch run at typical) over
input CM 0.35, 0.85 and 1.35 V, in normal mode with the 200 Ohm source. The
offset bench of the locked offset row reads offset mode, where both Y
inputs sit at VCM, so it sees one input CM only. The offset_cm bench takes
the DC output difference over the gain at 1 MHz, with 30 samples at each
point. The drawn core gives -11.01 / +9.83 mV at 0.35 V, -8.82 / +7.86 mV
at 0.85 V and -10.89 / +9.74 mV at 1.35 V (mean and 3 sigma, `signoff sim
signoff/kahconveyamp.toml offset_cm --corner tt`).

1. Cause
========

The kit's mismatch models vary the threshold of each device alone, with a
sigma of 5.456 mV um (nfet_01v8_lvt) or 10.89 mV um (pfet_01v8_lvt) over
the square root of its gate area. The shares below come from the offset_cm
deck on the schematic core at tt. Each device's delvto was raised by 1 mV
in turn, the operating point was rerun, and the change of output
difference, referred to the input, was multiplied by the device's sigma.
Each figure sums the device in both conveyors. The sums give 3.34, 2.75 and
3.55 mV of input sigma. The schematic core's own 120-sample runs give 3.20,
2.74 and 3.60 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices (input sigma, mV)
     - 0.35 V
     - 0.85 V
     - 1.35 V
   * - P pair XMP1, XMP2 (234 x 0.35 um), each
     - 1.54
     - 1.20
     -
   * - N pair XMN1, XMN2 (60 x 0.25 um), each
     -
     - 0.43
     - 2.00
   * - N fold sinks XMN5, XMN6 (14 x 1 um), each
     - 1.06
     - 0.90
     - 0.42
   * - X and Z NMOS, X and Z PMOS (Z copy), each
     - 0.59 to 0.86
     - 0.59 to 0.80
     - 0.64 to 0.85
   * - Current return MPCR, MPCL
     -
     - 0.23
     - 0.66, 0.48
   * - Bias units XMB0 to XMB9, XMSP3, each
     - 0.33 to 0.53
     - up to 0.40
     - up to 0.52

At 0.85 V both pairs share the tail. Towards either end one pair carries
it alone. Then that pair's threshold mismatch reaches the input one to one.
The fold devices that carry its current (XMN5 and XMN6 at the low end,
MPCL and MPCR at the high end) add theirs, scaled by their gm over the
pair's. The Z copy devices set a floor of about 2.4 mV squared at every
input CM. For 2.5 mV of sigma at each end, the pair and its fold sinks may
take only about 3.3 mV squared. At 0.35 V that needs about twice the P pair
area and twice the sink length. At 1.35 V it needs about three times the N
pair area.

2. Attempts
===========

Each attempt below was run on the schematic core at tt, on a copy of the
conveyor with the change:

- `signoff sim signoff/kahconveyamp.toml offset_cm --corner tt --schematic
  --samples 120`, which gives the sigma at each input CM and the 3 sigma
  figure over 120 samples;
- `stability noise` at the same corner.

The stability bench carries the drawn core's extracted wiring. The
unchanged conveyor gives 46.3 deg of phase margin (common mode, worst at
1.35 V) and 13.55, 11.96 and 12.91 nV/rtHz there. Its noise row at 0.85 V
has 0.04 nV of margin.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Change
     - Result
     - Finding
   * - 1
     - Larger input-stage devices at their present densities: N pair
       96 x 0.5 um, P pair and MSW 312 x 0.5 um, N fold sinks 28 x 2 um.
     - Sigma 2.50, 2.18 and 2.83 mV, -8.86 mV at 3 sigma (met);
       phase margin 30.6 deg; noise 13.03, 11.86 and 13.19 nV/rtHz
     - The offset is met, but the stability row is missed by 14 deg. The
       changes were also tried one at a time, and each costs margin:

       - sinks alone, 35.8 deg (their gates load the mirror node b1);
       - P pair alone, 44.2 deg (its drains load the N fold nodes);
       - N pair alone, 43.1 deg (its drains load the P fold nodes).
   * - 2
     - Longer channels at the present widths, so that no drain
       capacitance is added: P pair and MSW 234 x 0.5 um, N pair
       60 x 0.5 um, MPCL, MPCR and MPD at L 2, NMOS bias units
       7 x 2 um.
     - Sigma 2.87, 2.50 and 2.84 mV, -9.13 mV (missed); phase margin
       46.4 deg; noise 13.61, 12.29 and 13.68 nV/rtHz
     - The noise row is missed at 0.85 V. Tried one at a time:

       - the N pair at L 0.5 alone adds 0.75 nV at 1.35 V, as it loses
         gm/ID;
       - the P pair and MSW at L 0.5 alone add 0.25 nV at 0.85 V;
       - MPCL, MPCR and MPD at L 2 with the bias units alone lower the
         loop gain at 2 MHz at 1.35 V by 4 %.
   * - 3
     - Phase margin bought back first. With CCM doubled to 160 pF, the
       common-mode margin rises from 46.3 to 49.7 deg; the
       differential margin (52.0 deg) does not move. On top of that: P
       pair and MSW 312 x 0.35 um, N pair 60 x 0.6 um, NMOS bias units
       7 x 2 um.
     - Sigma 2.93, 2.53 and 2.93 mV, -9.31 mV (missed); phase margin
       47.6 deg; noise 13.19, 11.80 and 13.96 nV/rtHz
     - Missed. The wider P pair lowers the noise at 0.35 and 0.85 V, but
       the longer N pair raises it at 1.35 V and lowers the loop gain at
       2 MHz there by 13 %.

       With the N pair at 60 x 0.8 um and the sinks at L 1.25, the row
       reads -8.97 mV over 120 samples. The margin then falls to 44.6 deg
       and the noise at 1.35 V rises to 14.39 nV/rtHz.

3. Result
=========

None of the attempts is kept, and the conveyor is unchanged. offset_cm stays
in signoff/pending with the drawn core's figure of -11.01 mV at 0.35 V.

The two ends are held by the same two limits:

- Every square micrometre of pair or sink that the offset needs lands on a
  fold node or on the mirror node b1, and takes phase margin that the
  conveyor loop does not have (46.3 deg against 45).
- Every loss of gm/ID in the N pair raises the noise at 1.35 V, and the
  longer P pair raised it at 0.85 V, where 0.04 nV is left.

Meeting the row needs either a faster fold, which means more fold current
than the supply row at 1.35 V leaves, or a smaller Z copy floor, which
means longer X and Z devices on the compensated gate nodes.
