.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==============================
kahconveyamp design notes
==============================

Each note gives a failure met while the first whole circuit was built, its
cause and its fix. "Sign-off run" below means `signoff run
signoff/kahconveyamp.toml` (signoff 1.6c) on the first landing, with every
block as its schematic. "Block run" means a check deck of the block alone,
kept outside the repository.

1. Conveyor
===========

1.1 Fold cascodes in triode
---------------------------

The first operating point left the PMOS fold cascodes with 16 mV across them.
Their gate bias came from a 1/4 um diode at 10 uA, whose 1.56 V of VSG put
the gate near ground. The diode was widened to 3/2 um, which puts the cascode
gate at VDD - 1.0 V and leaves 0.35 V on the fold sources.

1.2 Z copy 15 % low
-------------------

With the Z cascodes biased from the fold cascode gates, the Z mains sat at
0.2 to 0.35 V while the X devices see the input common mode, and the gain
read 10.64 dB at tt in a block run. The Z cascodes got their own gate
diodes and the Z outputs got one finger more than X (27 against 26). The
sign-off run gives 11.84 to 12.19 dB over the corners.

1.3 Common-mode loop margin
---------------------------

With a 10 pF CCM and no compensation, the common-mode loop had 38 degrees at
tt and 20 degrees at 1.35 V input CM in a block run. Above the CCM zero the
common-mode load of X is RG/2, but the crossover lay less than a factor of
two above the zero at 53 MHz. CCM was raised to 40 pF (16 MIM units of
35 x 35 um), which moves the zero to 27 MHz, and a phase-lag network sits on
each output gate. The sign-off run gives 45.3 degrees at worst (ff_cold,
common mode, 1.35 V).

1.4 Loop speed against input CM
-------------------------------

With a lighter lag network on the NMOS gate, the bandwidth at 0.35 V input
CM rose from 21 to 26 MHz at ss_hot, but the margin at 1.35 V fell to 13
degrees at ff_cold. At high CM only the N pair conducts, and its gm/ID of 18
gave 1.5 times the loop gain of the P pair at low CM. The N pair was made
narrower (28/1, gm/ID 11 at the full tail), so that both ends of the range
see a similar transconductance.

1.5 Device binning of multi-finger devices
------------------------------------------

A check deck without `ngbehavior=hsa` binned multi-finger devices on their
total width and stopped at ff with a non-positive mobility. Every bench runs
through the sign-off header, whose initialisation sets it.

1.6 Input-referred noise
------------------------

The noise bench read 15.9 nV/rtHz at 1 MHz against 12. The largest terms of
the noise listing were the bottom fold mirror (6.6 nV/rtHz for both
conveyors), the input pairs (4.4 to 4.9) and the X and Z NMOS (3.4), all
thermal. A shared tail of 100 uA gave about 0.77 mS of input transconductance
at 0.85 V. The tail was doubled to 200 uA and the P pair widened to 225/0.5.
The sign-off run gives 11.88 nV/rtHz.

1.7 Offset
----------

The offset row read 10.06 mV at 3 sigma in a sign-off run. The largest term
was the mismatch between the X and Z NMOS (13 um2 each), which appears as a
Z offset current of about 4 uA. Both were moved to L 1 at the same density
(52 um2) and the fold mirror to 20/2 um. The sign-off run gives 7.70 mV.

1.8 Distortion above the limit
------------------------------

The thd row is missed at every corner: -53.8 dBc at tt and 0.85 V, and
-42.1 dBc at worst (ss_cold, 1.05 V) in the sign-off run. At tt the X
follower error at 2 MHz holds a few per cent of the input and its third
harmonic sits 22 dB below it, from the class-AB output stage at a peak of
1.8 J. At ss_cold the bias block delivers 7 uA instead of 10, J falls to
80 uA and the output stage runs close to class B at the 208 uA signal peak.
The attempts are recorded in doc/attempts/thd.rst, and the row is pending.

1.9 Gain flatness over input CM
-------------------------------

The cm_flatness row reads 0.323 dB at ss_cold and 0.304 dB at ss_hot. The
gain rises towards 1.35 V, where the X PMOS has 0.35 V of VSD at 1.7 V and
its output conductance rises faster than that of the Z copy. Widening the X
PMOS from 105 to 156 um brought ss_hot from 0.40 to 0.30 dB. The row is
pending.

2. Other blocks
===============

2.1 Bias
--------

The READY delay node stalled mid-rail and its Schmitt trigger drew crowbar
current, because the uncascoded reference leg ate the 10 % margin. The leg
was cascoded and given a hysteresis leg. READY also floated to 0.35 V at a
VDD of 0.65 V during the 1 us ramp, which small MIM capacitors on the
settled and unsettled nodes now hold down. At ss_cold the core did not start
below 1.5 V on the slow ramp, because neither cascode bias comes up from zero
current, and the start-up kick now also moves both cascode gates.

2.2 Test multiplexer
--------------------

The first input switch reached 66 Ohm at ss_cold against 70, which left too
little margin. It was widened to 140/0.15 (NMOS) and 280/0.35 (PMOS), which
gives 61 Ohm. The lvt PMOS of an open switch leaks up to 15 uA at ff, 1.7 V
and 85 C when ATBP or ATBN sits at VDD, so the benches keep the bus at VCM
through 1 MOhm.

2.3 Window comparator
---------------------

A single NMOS-input stage missed a threshold of VCM - 0.4 V by 42 mV at tt,
because the threshold pair cannot conduct there. Each comparator now has an
NMOS-input and a PMOS-input stage, selected by the sign of the threshold
against VCM. A 0.5 pF second-stage gate on the high-gain node first gave a
320 ns decision, and a small differential second stage brought it to 133 ns
at worst.
