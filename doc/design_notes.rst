.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==============================
kahconveyamp design notes
==============================

Each note gives a failure met while the circuit was built or reworked, its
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
The attempts are recorded in "THD row, attempts", and the row is pending.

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
because the threshold pair cannot conduct there. The first circuit gave each
comparator an NMOS-input and a PMOS-input stage, selected by the sign of the
threshold against VCM. That put four large gates on each output, 0.34 to
0.49 pF on OUTP and a different load on OUTN, with an offset of 12 to 21 mV
at 3 sigma.

2.4 Window comparator inputs
----------------------------

The comparator was reworked so that OUTP and OUTN each drive one NMOS
follower at constant current, shared by both comparators, and every path
passes one NMOS and one PMOS follower of the same lengths, so that the
follower gains cancel. The failures met on the way are listed below, each
from the comparator bench.

- A first rework fed OUTP and OUTN to one degenerated NMOS pair per
  comparator. At an output difference of 0.45 to 0.5 V the device on the
  lower output was nearly cut off, lost its bootstrap, and that output saw
  78 to 96 fF against 18 fF on the other. The followers at constant current
  replaced it.
- A PMOS follower of 800 um2 at 1 uA had its transit frequency below 2 MHz
  and passed the cut-off of the core gates back to OUTP as a 22 to 30 fF
  difference. The output PMOS followers now run at 8 uA on 400 um2.
- At ss_cold the output follower sink ran out of headroom at 2 uA with OUTN
  at 0.6 V (12.7 fF on that port), so the followers run at 1 uA.
- Pairs pushed far out of balance starved the fold, and the core devices
  went into triode with about 1 pF on the fold node, which slowed recovery
  to 1.6 us. Catch devices now hold the fold 0.3 V below its nominal level,
  and narrow clamps keep the mirror output and the fold sources out of
  triode when the output rails.
- At ss_cold the PMOS follower on VCM had 0.18 V left for its current source,
  which moved the low trip point by 151 mV. The follower sources now work in
  weak inversion.
- A pair degeneration of 0.7 V starved the tail at ss_hot so that LOW never
  re-asserted. The degeneration was returned to 0.4 V.

The comparator bench gives 57.7 to 65.4 fF on each output, a difference of
at most 5.9 fF and decisions in 368 to 582 ns at the sign-off corners. The
decision is slower than the first circuit's 133 ns, which the 1.6 us that the
self-test holds each mode leaves ample.

3. Conveyor rework
==================

The first circuit missed the thd row at every corner (-42.1 dBc at ss_cold)
and left no margin for layout on bandwidth, phase margin and noise. "Block
run" below means a check deck of the analog top kept outside the repository,
with the same models and corner cards as the sign-off header.

3.1 THD budget at ss_cold
-------------------------

The budget was worked at ss, 1.7 V, -40 C, the corner where the bias block
gives 6.98 uA instead of 10 uA. The first circuit had J = 83 uA there, T = 17
at 2 MHz and T = 6.0 at 6 MHz (stability bench), and -43.6 dBc at 0.85 V.

- Drive error. The X devices follow the product law I(P) I(N) = J^2 in the
  measured range, so the gate drive is v = n Ut asinh(i / 2J), whose third
  harmonic is u^2 / 24 of the fundamental with u = i / 2J. The peak RG current
  is i = 208 uA. At J = 154 uA (first circuit at tt) this gives -34.4 dBc,
  against -33.6 dBc measured (-51.6 dBc at X with T = 7.9 at 6 MHz).
- J. A J of 26 IB gives 181 uA at ss_cold (u = 0.575, drive error -37.2 dBc),
  260 uA at tt and 243 uA at ss_hot.
- Loop gain. The X error is the drive error divided by T at 6 MHz. For
  -67 dBc at ss_cold T(6 MHz) must reach 31, that is a single-slope crossover
  near 190 MHz.
- Phase margins. With the fold node near 400 MHz and the X node near 700 MHz
  (RG/2 with about 0.8 pF), a 190 MHz crossover leaves about 50 degrees in
  differential mode and, with the lag of CCM, about 46 degrees in common mode.
  T of 27 at 6 MHz and 55 degrees cannot both be had with these poles.
- Headroom. At the highest-J corner of the 1.7 V window (ss_hot, J = 243 uA,
  x = i / 2J = 0.43) the peak is J (x + sqrt(1 + x^2)) = 368 uA. X at 1.41 V
  leaves the X PMOS 0.29 V, so its Vdsat at 368 uA must stay at 0.19 V, which
  the tables give at 0.90 uA/um for L 1 (409 um). Each Z stack has 0.56 V
  between the output peak and its rail.
- Z copy. Its error is the X output conductance times V(X), of which the cubic
  part is about lambda (RG/2) i^2 / (16 J). With lambda = 0.21 /V at -40 C and
  L 1, it is -60.5 dBc at J = 181 uA.
- Supply. 4 J at tt is 1.04 mA, the tails 0.64 mA and the folds, stacks and
  biases about 0.5 mA, 2.2 mA in all with the bias block and comparator,
  against 3 mA.

The budget thus closes at ss_cold only with the X error and the Z copy both
near -61 dBc, about -58 dBc added in power, and the circuit was expected to
land within a few dB of the limit there. The figures measured on the reworked
circuit are in the thd attempts document (section 1).

3.2 Loop gain against phase margin
----------------------------------

With the first circuit's lag networks removed, the phase at 100 MHz was
-131 degrees in a block run, against -90 for a single pole. The open-loop
node transfers showed two causes. The fold node of the P pair (gr) carried
about 0.5 pF at 3 kOhm (the cascode at 20 uA), a pole near 130 MHz, and the
NMOS output gate b2 reached the PMOS gate a2 only through the floating
devices (3.5 kOhm into 0.7 pF, 66 MHz) whenever the P pair alone conducts.
The branch current was doubled to 40 uA, the P pair moved to L 0.35, the
cascode gates were decoupled (their diode bias let the gate follow the source
and the fold node peak), and a 2 pF MIM capacitor between a2 and b2 (and
0.5 pF between a1 and b1) keeps both gates driven above the floating
devices' corner. The lag networks are gone, so the gate node is the dominant
pole. The stability bench gives 52.4 to 55.7 degrees in differential mode
and 48.4 to 49.7 in common mode, with T at 6 MHz of 14.9 to 22.0 (worst
input CM at each corner). The design targets of 55 degrees and a T of 27 at
6 MHz are not met.

3.3 Short X devices
-------------------

A block run with the X and Z PMOS at L 0.5 gave T of 19 at 6 MHz but a gain
that rose by 0.54 dB from 0.35 to 1.35 V input CM, because lambda of the
PMOS at L 0.5 (0.42 /V) is three times that of the NMOS, and the static Z
copy reached -60 dBc. Both X devices went back to L 1 (lambda near 0.13 /V
on both sides at tt).

3.4 Z cascodes at the peaks
---------------------------

With the first circuit's Z cascode gates the NMOS cascode kept 0.07 V and
the PMOS cascode 0.01 V at the output peaks, so the Z copy, not lambda,
carried its -66 dBc static distortion. Moving the cascode gates alone gave
-71.8 dBc in a block run. The cascodes are now L 0.5 and wide, and each main
sits at a drop that keeps both devices 0.1 V above Vdsat at the peak.

3.5 Tracking the X voltage in Z
-------------------------------

The Z cascode gates were coupled to X through capacitors so that the Z
mains would see the X swing. The cascode's own Vgs already tracks 38 % (NMOS)
to 72 % (PMOS) of it through the signal current, so full coupling overshot
and gave -56 dBc at tt, and partial coupling helped at one input CM and hurt
at another (-70.6 dBc at 0.35 V, -53.6 dBc at 1.25 V at ss_cold). The idea
was dropped.

3.6 J at ss_cold
----------------

With the stacks at a resistor-set Vds the ratio J / IB fell from 26 at tt to
20.6 at ss_cold, because the floating PMOS at 0.34 V carries less than its
replica at 0.67 V. The stacked and floating NMOS now sit in isolated p-wells
on their sources, and J at 26 IB gives 153.3 uA at worst (ss_cold) in the
stability bench.

3.7 Common-mode margin
----------------------

The common-mode loop had 6 degrees less than the differential loop, which a
block run with a 1 nF CCM removed entirely. CCM was raised from 40 to 80 pF
by stacking cap_mim_m3_2 units over the cap_mim_m3_1 units, in the same
area. It gives about 4 degrees. CMRR did not move (36.3 dB at 80 pF against
36.5 dB at 40 pF, 30 samples at tt).

3.8 Gain spread and flatness
----------------------------

The copy gain falls with the Vds difference between X (about 0.85 V) and the
Z mains (0.35 V), and lambda is 0.21 /V at -40 C against 0.14 /V at 27 C, so
the gain read 11.57 dB at ss_cold against 12.01 dB at ss_hot with the Z mains
at a resistor-set voltage. A bias that holds the NMOS main at a diode drop in
parallel with a resistor took the spread to 0.26 dB. A PMOS to NMOS balance
of the Z copies (0.93 to 1.07) took cm_flatness from 0.37 to 0.17 dB at
ss_cold, but it turns noise of J into output noise (12.9 against
11.8 nV/rtHz) and shifted the output CM into the Z headroom at ss_hot
(-55 dBc), so it was not kept. The hand-over change of section 5.5 later
brought cm_flatness to 0.271 dB.

3.9 Noise
---------

A resistor-capacitor filter on the reference lines (200 kOhm, 2 pF) added
more thermal noise than it removed, because the 2 pF does not shunt the
resistor at 1 MHz. It was removed. Narrower bottom fold sinks did not help,
because a third of their noise at 1 MHz is flicker. The noise bench gives
11.8 nV/rtHz at tt.

3.10 ff at 1.7 V and 85 C
-------------------------

At this crossing the bias block gives its highest current, J reached 328 uA,
and the loop gain collapsed at 0.35 V input CM (T of 4.2 at 6 MHz) because
the P pair went into triode under a bottom fold node at 0.51 V. The Z PMOS
main had no headroom at any input CM (THD -47.7 dBc). The bottom fold now
sits at a weak-inversion diode drop in parallel with a resistor, which falls
at ff and 85 C, and the Z PMOS main at IB times R, which rises there. The
crossing then gives -58.8 to -62.7 dBc in a block run (section 2 of the
range crossings document has the crossing runs).

4. Drawn core
=============

The core is drawn by layout/core.py as rows of devices with their body taps,
met2 risers into met3 channels between the rows, and met4 spines that join a
net's channels. Figures below are from `signoff sim` runs on the extracted
core unless a block run is named.

4.1 Wiring on the loop's inner nodes
------------------------------------

The first drawing gathered every spine in one field beside the rows, so each
net ran across the cell to reach it. The fold nodes carried about 200 fF of
wiring each, Y 241 fF, and the X node response peaked by 5.7 dB at 94 MHz at
1.15 V input CM (tt), where the ac bench read a 3 dB bandwidth of 125 MHz.
The spines now sit over the rows, each as near the middle of its risers as
the others allow, and the rows follow the signal path. The fold nodes carry
62 to 89 fF and the bandwidth reads 46 to 56 MHz over input CM at tt.

4.2 Phase margin with the drawn wiring
--------------------------------------

The stability bench opens the loop between X and XS, which the drawn core
joins, so it runs the schematic blocks with the extracted capacitors of the
core on their nets (layout/wiring_loads.py). With that wiring the margins fell
from 54.1 and 48.9 degrees (differential and common mode, tt) to 41.8 and
38.6, and to 37.7 in common mode at ss_hot. Runs of the loop alone with parts
of the wiring removed gave the shares: the fold nodes 6 degrees, X 4, the
mirror nodes a1 and b1 4, the P tail 2. Moving the coupling capacitors to
ground changed nothing, so the total load counts, and a second placement of
the rows gained only 0.5 degrees. Shorter fold cascodes (L 0.35) gained about
1.5 degrees each side but move the fold's output resistance and headroom.

Three changes restored the margin. The fold cascodes moved to L 0.35 at the
same finger width (XMP7 and XMP8 at 44 um, XMN7 and XMN8 at 12.8 um, with
their bias replicas), which raised the fold poles and gained about 3 degrees
at the same loop gain. XCAB grew from 2 to 6 pF, which gained about 1 degree.
MIM capacitors of 0.3 pF tie a2 to VDD and b2 to VSS and lower the crossover
by about a tenth. The sign-off run of revision b0b8f5e gives 46.3 to 49.5
degrees in common mode and 51.8 to 56.3 in differential mode, with T at
6 MHz of 12.2 to 18.7 (worst input CM at each corner).

Lowering the crossover with the rail capacitors alone (0.75 pF, fold
cascodes at L 0.5) gave 46.5 degrees as well, but T at 6 MHz fell to 10.2 at
ss_hot and 11.0 at ss_cold, and the thd row read -59.5 dBc at ss_cold.
Raising J to 29 IB then gave -62.0 dBc there, but the noise row read
12.07 nV/rtHz and the offset row 9.14 mV, both over their limits: the X and Z
devices carry most of the output noise and of the offset, and both grow with
J. J stays at 26 IB.

4.3 Fingers in the extracted netlist
------------------------------------

Magic writes every finger as a transistor of its own, 1012 in the core. An ac
run took 62 s against 16 s on the schematic. layout/merge_fingers.py joins
the fingers that share all four nets, model and length into one transistor
with w, the junctions and nf summed, so the kit's models bin them by w / nf as
in the schematic. The joined netlist gives the same gain and bandwidth to
five digits and takes 27 s. A THD run at tt and 0.85 V (`signoff sim ... thd
--corner tt --at vicm=0.85 -j 1`) takes 33 s on it against 20 s on the
schematic, 1.6 times. It is the netlist that the amplifier's
configuration simulates (its `extracted` key); signoff compares it with the
schematic and with Magic's capacitance on every run.

4.4 Finger width in the bias mirrors
------------------------------------

The first drawing split the single-finger bias devices (XMB0 to XMB11) into
two fingers each, for room for their risers, and the sign-off run read
12.12 nV/rtHz against 12 on the extracted core (11.81 on the schematic). The
kit's models are binned by the finger's width, so the diodes no longer matched
the devices that they feed at another finger width (XMSP3, XMSN3 and the
tail), and the tail and stack currents moved. Those devices are drawn with the
netlist's finger width again, the risers allowed up to 0.1 um from a strap's
end, and the noise bench then gave 11.80 nV/rtHz on the extracted core.

4.5 Wire resistance of the gain network
---------------------------------------

`make extract-rc RC_GDS=build/gds/gain_network.gds RC_CELL=gain_network` runs
Magic's resistance extraction on the gain network and reads each path by
nodal analysis between labels put on the resistor head straps. Every path
stays under 0.6 Ohm, 0.1 % of the 600 Ohm unit.

+------+---------------------+---------------+-----------------+-------+
| Path | Pin to heads (Ohm)  | Link or to CT | To VCM pin      | Total |
+======+=====================+===============+=================+=======+
| RG1  | 0.201               | 0.023         |                 | 0.224 |
+------+---------------------+---------------+-----------------+-------+
| RG2  | 0.229               | 0.023         |                 | 0.252 |
+------+---------------------+---------------+-----------------+-------+
| RL1  | 0.158               | 0.232         | 0.140           | 0.530 |
+------+---------------------+---------------+-----------------+-------+
| RL2  | 0.174               | 0.239         | 0.142           | 0.555 |
+------+---------------------+---------------+-----------------+-------+

The same run on the whole core does not give paths: Magic's flattened
extraction of amplifier_core merges most nets into one (62 nodes), so the
script stops with no OUTP node. The wiring outside the gain network is not in
series with a resistor in a way that sets the gain: the X run lies inside the
loop because XS lands on the X pin of the gain network, the Z run feeds a
current output, and the VCM run is common to both loads.

4.6 Drawing rules met on the way
--------------------------------

The first drawing of the conveyor failed its checks in three ways. A psdm
layer drawn over the whole guard ring made every NMOS diffusion a p-tap, so
Magic joined X, Z, IB and VSS to the substrate; psdm now stays with the tap
strips. Body taps on one side of a row left the far edge of the 14 um X and
19 um Z cascode fingers more than 15 um from a tap (LU.2, LU.3); every row now
has taps above and below, and the 25 um fingers of XMB14 and XMB15 were
halved. The 0.35 um bias resistors carried their rpm at the poly width, under
the 1.27 um minimum (rpm.1a); the rpm and psdm now flank the bar to that
width, which also moved the tap strips 0.5 um clear of them.


5. Self-test and model
======================

5.1 Self-test inside the settle window
--------------------------------------

The self-test bench's first START edge sat 14 us after EN, and at tt the
first self-test did not start. The settle count of 128 clocks begins when
READY rises, which the bias block holds back by 1.5 to 2.7 us after EN, and
then passes through the two-flop reset synchroniser. The first edge now comes
at 20 us, and the bench prints the time of READY at each corner.

5.2 Static model of the distortion
----------------------------------

The model first took the drive and the Z copy as static polynomials from a
DC sweep. It was 6 to 15 dB off the transistor THD at tt, ss_cold and
ff_cold. XCAB holds a2 and b2 together above a few MHz, so the drive at the
third harmonic is less nonlinear than at DC, and the copy gains a quadrature
part. The slopes are now read from AC runs at DC offsets at each harmonic's
frequency. The row still misses at ss_hot and ff_cold, where the output is
the small remainder of two nearly opposite terms.

5.3 THD at the ff crossing
--------------------------

The THD at ff, 1.7 V and 85 C with resistors low is -44.8 dBc at 1.35 V input
CM, and the X node carries only -72 dBc there. At that CM the X node peaks
at 1.475 V, so the X PMOS has 0.225 V across it while its Z copy has the
cascode's drop, and the copy expands on its peak. A shorter Z cascode bias
resistor, a wider Z cascode and wider X and Z PMOS did not close it. The
row stays pending.

5.4 Conveyor gates with EN low
------------------------------

With EN low the bias block held its own gates at the rails and stopped IB1
and IB2, but the conveyors had no power-down of their own. Their output
gates a2 and b2, the mirror gate b1 and the floating-control gates had no
DC path, so they kept what a supply ramp or the last operation left on
their capacitors. The powerdown bench at tt on revision c63628c read
0.796 mA 55 us after a ramp with EN low and 0.252 mA 55 us after EN fell.
The operating point, which settles floating nodes through gmin, gave 2.2 uA
and hid it. Each conveyor now has an EN
inverter and 16 switches that hold every gate at a rail, the P gates at VDD
and the N gates at VSS, drawn in the rows of the nodes they hold.

5.5 Supply current over input CM
--------------------------------

The supply bench ran at 0.85 V input CM only. Above VCM the N pair's tail
came from VDD through MPCL and MPCR, and its copy through MPD a second time,
so the supply current reached 3.81 mA at 1.35 V at tt. MNT now copies 18 of
MND's 26 units into the N pair and MNC 3 units into MPD, with MPCL and MPCR
at three MPD each, and the N pair runs at L 0.25, 60 um wide, which keeps
its gm at the smaller tail on less gate area than before on XS.

5.6 THD at ff, 1.9 V and 85 C
-----------------------------

No bench ran ff at 1.9 V and 85 C, where the THD reads -56.6 dBc at 0.35 V
input CM. At the X trough the X NMOS carries its peak current near the knee
at this current density, while its Z copy's drain sits 0.02 V higher, and
the copy expands on the peak. A wider X and Z NMOS meets the row but raises
the output devices' noise over the noise row, and drives that make the copy's
drain follow X either spread over the corners or cross their clamp inside
the swing. No fix was kept; the row is pending ("THD at ff, 1.9 V and 85 C,
attempts").

5.7 Noise over input CM
-----------------------

The noise bench ran at 0.85 V input CM only, where both pairs share the
tail. Towards either end one pair carries the tail alone and the fold
devices that carry its current add their noise, over a floor of about
7.4 nV/rtHz from the output devices: 13.52 nV/rtHz at 0.35 V. The change of
section 5.5 brought 1.35 V to 12.94 nV/rtHz; no change moved 0.35 V, and the
row is pending ("Supply current and noise over input CM, attempts").

5.8 Offset over input CM
------------------------

The offset bench reads offset mode, where both inputs sit at VCM, so no
bench read the offset at the ends of the input CM range. In normal mode at
tt the drawn core gives -11.01 mV at 0.35 V and -10.89 mV at 1.35 V input
CM (3 sigma of 30 samples). There one pair carries the tail alone, and its
threshold mismatch and that of the fold devices carrying its current reach
the input without the other pair's share. Larger pairs and sinks meet the
row, but their capacitance on the fold nodes and on b1 takes more phase
margin than the loop has, and longer channels raise the noise. No fix was
kept; the row is pending ("Input offset over input CM, attempts").

5.9 Gain over input CM at ff, 1.7 V and 85 C
--------------------------------------------

The ac bench ran the gain over input CM at the four sign-off corners only.
The specification holds it at every corner, and at ff, 1.7 V and 85 C with
the ff passives it moves 0.363 dB from its value at 0.85 V, rising
towards both ends and most at 1.35 V. A Z PMOS copy ratio that flattens it
lowers the gain under the gain row at ss_cold first. No fix was kept; the
row is pending ("cm_flatness row, attempts").
