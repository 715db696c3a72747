==========================================================
kahconveyamp current-conveyor instrumentation amplifier
==========================================================

1. Design
=========

kahconveyamp is a differential amplifier for the baseband of a low-IF
receiver on SKY130. It takes the passive mixer's output at any common mode
from 0.35 to 1.35 V and gives it 12.04 dB of gain into the next stage's
2 pF. Two class-AB rail-to-rail CCII+ conveyors copy INP and INN onto their
low-impedance X nodes. The gain resistor RG between the X nodes turns the
input difference into a current, each conveyor copies its X current to its
Z output, and each Z output drives its own load resistor RL returned to VCM.
The gain is 2·RL/RG = 4. RL and RG are drawn from one 600 Ohm res_high_po
unit, so the gain holds over process, temperature and input common mode.

Each conveyor has complementary lvt input pairs with a tail switch that
hands the tail from the P pair to the N pair, at 18/26 of its current, as
the input rises past VCM,
folded summing branches, a floating class-AB control, and a push-pull X
stage whose Z copies share its gates. The output gates are the dominant
node of each conveyor loop. RG is split into two 300 Ohm halves, and the
centre tap is returned to VSS through an 80 pF MIM capacitor, so both the
differential and the common-mode loop see RG/2 at high frequency.

A window comparator watches V(OUTP) - V(OUTN), a transmission-gate test
multiplexer gives a production tester three test modes, and a SystemVerilog
sequencer runs a self-test of the three modes and reports on one pin.

2. Ports
========

The ports are listed in the table below. Levels are referred to VSS.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - INP, INN
     - analog in
     - Mixer output, 200 Ohm differential source, 0.25 V peak-to-peak
       differential at full scale
   * - VCM
     - analog in
     - Output common mode, VDD/2 nominal. It returns both RL and feeds the
       input shunt switches
   * - VTHH, VTHL
     - analog in
     - Window thresholds. The window on V(OUTP) - V(OUTN) runs from
       V(VTHL) - V(VCM) to V(VTHH) - V(VCM)
   * - CLK
     - digital in
     - Test logic clock, 10 MHz
   * - EN
     - digital in
     - Enable, active high. Low powers the analog blocks down and resets
       the logic
   * - TEST1, TEST0
     - digital in
     - Test mode code
   * - START
     - digital in
     - Self-test start, rising edge
   * - OUTP, OUTN
     - analog out
     - Amplifier outputs into 2 pF each. With EN low they rest at VCM
       through RL
   * - ATBP, ATBN
     - analog in/out
     - Analog test bus: current forcing in mirror mode, output sensing in
       bus mode, open otherwise
   * - PASS
     - digital out
     - Live window result, or the self-test frame

3. Test modes and self-test
===========================

3.1 Modes
---------

TEST selects one of the modes below while the self-test is idle. A new code
is taken once two successive synchronised samples agree, and the switches
break before they make.

.. list-table::
   :header-rows: 1
   :widths: 8 14 16 22 40

   * - Code
     - Mode
     - Y inputs
     - Test bus
     - Expected V(OUTP) - V(OUTN)
   * - 00
     - Normal
     - INP, INN
     - open
     - 4·(V(INP) - V(INN))
   * - 01
     - Offset
     - VCM
     - open
     - Output offset
   * - 10
     - Mirror gain
     - VCM
     - X1 on ATBP, X2 on ATBN
     - -2·I·RL for a current I forced into ATBP and drawn from ATBN
   * - 11
     - Bus
     - INP, INN
     - OUTP on ATBP, OUTN on ATBN
     - 4·(V(INP) - V(INN))

Outside the self-test PASS is the synchronised window result, high when
V(OUTP) - V(OUTN) lies inside the window. After EN rises, PASS follows the
window only once the comparator has settled, which can take nearly the 128
clocks for which START is ignored. EN or the bias block's READY low resets
the logic without a clock, returns it to normal mode and opens every switch
but the input switches.

3.2 Self-test
-------------

A rising edge on START runs the self-test, which holds modes 01, 10 and 11
for 16 clocks each and samples the window result at the end of each. START
is ignored for 128 clocks after reset, so that the bias and the amplifier
have settled, and a START held high through reset starts nothing. The
tester moves VTHH, VTHL and the test-bus current with the sequence. The
timing is given in the table below, counted in rising CLK edges from edge
C, the first at which START is sampled high.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edge
     - Action
   * - C + 2
     - Mode 01. PASS goes low
   * - C + 18
     - r01 sampled, mode 10
   * - C + 34
     - r10 sampled, mode 11
   * - C + 50
     - r11 sampled, mode returns to the TEST code, first frame bit
   * - C + 50 to C + 55
     - Frame on PASS, one bit a clock: 0, 0, 1, r01, r10, r11
   * - C + 56 on
     - PASS holds r01 AND r10 AND r11 while START is high, then returns to
       the live window result

The thresholds must stay within VCM +/- 0.3 V. The comparator's systematic
trip error is below 2 mV with a 10 uA reference at the sign-off corners.
The bias block's reference is higher at ff, 1.7 V and 85 C, where the trip
points move by tens of millivolts. The self-test bench uses the windows and
forcing current below. The mode 10 output follows the absolute value of
RL, and its window leaves at least 27 mV at each corner (section 5). Mode
10 ties Y to VCM as mode 01 does, so its output carries the same output
offset and comparator offset. The 27 mV does not hold these offsets, so
with this window some good parts fail mode 10 at ff_cold. The mode 01
window must hold the output offset, which is 32 mV at 3 sigma (four times
the input offset), and the comparator offset of 10 mV at 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Mode
     - Stimulus
     - Window against VCM (pass)
     - Expected output
   * - 01
     - none
     - -50 to +50 mV
     - 0 V
   * - 10
     - 50 uA into ATBP, out of ATBN
     - -170 to -70 mV
     - -120 mV
   * - 11
     - 50 mV at the input
     - +150 to +250 mV
     - +200 mV, also on ATBP - ATBN

4. Operating conditions
=======================

The amplifier is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Nominal
   * - Supply VDD
     - 1.7 to 1.9 V
     - 1.8 V
   * - Temperature
     - -40 to 85 C
     - 27 C
   * - Input common mode
     - 0.35 to 1.35 V
     - 0.85 V
   * - VCM
     - VDD/2
     - 0.9 V
   * - Source
     - 200 Ohm differential
     -
   * - Load
     - 2 pF on each output
     -
   * - Output swing
     - 1 V peak-to-peak differential
     -
   * - CLK
     - 10 MHz
     -
   * - VTHH, VTHL
     - VCM +/- 0.3 V
     -
   * - VCM source
     - at most 10 Ohm. In mode 01 a source of a few hundred ohms makes the
       amplifier oscillate
     -
   * - ATBP, ATBN load in mode 10
     - at most 5 pF and 1 MOhm each. A tester pin of tens of picofarads
       makes mode 10 oscillate
     -

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C,
resistors and capacitors high), ss_hot (1.7 V, 85 C, high) and ff_cold
(1.9 V, -40 C, low), with VCM at VDD/2.

5. Performance
==============

The figures below come from `signoff run signoff/kahconveyamp.toml` in the
`.ci/run` of revision 7b5a765 on a clean clone, over the corners of
section 4. The source column gives what was simulated. Extracted means the
drawn amplifier_core from its capacitance-only extraction, with bias,
test_mux and window_comparator as schematics with junction areas and wire
estimates. Schematic core means the schematic conveyors loaded with the
drawn core's extracted capacitors, which the loop-gain benches need because
the drawn core joins X and XS. The specification's limits are given first,
and the rows of the project's own follow.

.. list-table::
   :header-rows: 1
   :widths: 30 18 14 10 16 12

   * - Figure
     - Limit
     - Worst
     - Unit
     - Where
     - Source
   * - Gain at 1 MHz, 0.85 V input CM
     - 11.75 to 12.25
     - 11.839 / 12.198
     - dB
     - ss_cold / ss_hot
     - extracted
   * - -3 dB bandwidth, worst input CM
     - at least 25
     - 40.55
     - MHz
     - ss_hot
     - extracted
   * - THD at 2 MHz, 1 Vpp out, worst of 11 input CM points
     - at most -60
     - -60.56
     - dBc
     - ss_cold, 0.35 V
     - extracted
   * - Gain over input CM, from its value at 0.85 V
     - at most 0.3
     - 0.271
     - dB
     - ss_cold; 0.363 at ff, 1.7 V, 85 C (missed)
     - extracted
   * - Input noise at 1 MHz, 0.85 V input CM
     - at most 12
     - 11.96
     - nV/rtHz
     - tt
     - extracted
   * - Input noise at 1 MHz, worst of 0.35, 0.85 and 1.35 V input CM
     - at most 12
     - 13.52 (missed)
     - nV/rtHz
     - tt, 0.35 V
     - extracted
   * - Input offset in offset mode (inputs at VCM), 3 sigma of 30 samples
     - -9 to 9
     - -8.28 / 7.33
     - mV
     - tt
     - extracted
   * - Input offset in normal mode, 3 sigma of 30 samples, worst of 0.35,
       0.85 and 1.35 V input CM
     - -9 to 9
     - -11.01 (missed) / 9.83
     - mV
     - tt, 0.35 V
     - extracted
   * - Supply current, enabled, self-test idle, 0.85 V input CM
     - at most 3
     - 2.380
     - mA
     - tt
     - extracted
   * - Supply current, worst of 0.35, 0.85 and 1.35 V input CM
     - at most 3
     - 2.962
     - mA
     - tt, 1.35 V
     - extracted
   * - THD, typical corner (stretch)
     - at most -70
     - -64.27 (missed)
     - dBc
     - tt, 0.35 V
     - extracted
   * - CMRR at 1 MHz, 30 samples (stretch)
     - at least 55
     - 34.45 (missed)
     - dB
     - tt, sample 12
     - extracted
   * - Whole circuit with logic, gain of 1 MHz
     - 11.75 to 12.25
     - 11.855 / 12.188
     - dB
     - ss_cold / ss_hot
     - extracted
   * - Self-test frame errors
     - 0
     - 0
     -
     - every corner
     - extracted
   * - Phase margin of the conveyor loops
     - at least 45
     - 46.33
     - deg
     - tt
     - schematic core
   * - Start-up to 95 % of the bias current
     - at most 10
     - 1.32
     - us
     - ss_hot
     - schematic
   * - Model THD against the transistors
     - at most 3
     - 3.71 (missed)
     - dB
     - ff_cold
     - model
   * - Supply current with EN low, after a VDD ramp and after operation
     - at most 10
     - 2.454
     - uA
     - ff_cold
     - extracted
   * - Logic bench failures, reset-test unknowns
     - 0
     - 0, 0
     -
     -
     - RTL
   * - Setup and hold slack, slow and fast, 5 % derate
     - at least 0
     - 9.504, 0.144
     - ns
     -
     - routed
   * - Routing and DRC violations of the logic
     - 0
     - 0
     -
     -
     - routed
   * - Quiescent X current J
     - at least 150
     - 156.2
     - uA
     - ss_cold
     - schematic core
   * - THD at ff, 1.9 V, 85 C, worst of 11 input CM points
     - at most -60
     - -56.63 (missed)
     - dBc
     - 0.35 V input CM
     - extracted
   * - THD at ff, 1.7 V, 85 C, with VCM at 0.95 V
     - at most -60
     - -44.87 (missed)
     - dBc
     - 1.35 V input CM
     - extracted
   * - Gain over input CM at ff, 1.7 V, 85 C, from its value at 0.85 V,
       with VCM at 0.85 V
     - at most 0.3
     - 0.363 (missed)
     - dB
     - 1.35 V input CM
     - extracted
   * - Input switch on-resistance
     - at most 70
     - 61.2
     - Ohm
     - ss_cold
     - schematic
   * - Comparator load on each output
     - at most 100
     - 65.4
     - fF
     - ss_hot
     - schematic
   * - Comparator trip offset, 3 sigma at VCM +/- 0.3 V
     - -10 to 10
     - 9.20 / -9.53
     - mV
     - tt
     - schematic

The amplifier is not signed off: the run's verdict is SIGNOFF OPEN, and the
missed rows stand on the project's pending list with their recorded
attempts. The drawn core alone is signed off in the same run (SIGNOFF PASS:
DRC clean in Magic and KLayout, LVS match, gain of the core alone 12.009 to
12.237 dB).

The self-test bench measured the outputs below in the first run of the
self-test, which show the margins of the windows of section 3.2.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Mode 10 output for 50 uA (mV)
     - -118.5
     - -126.9
     - -139.4
     - -97.4
   * - Mode 11 test bus for 50 mV in (mV)
     - 202.5
     - 195.5
     - 203.5
     - 200.1
   * - READY after EN (us)
     - 1.75
     - 2.73
     - 2.08
     - 1.49

6. Curves
=========

The curves below are drawn by `make datasheet` (doc/plots.py) from the
folder of the sign-off run named on each plot. Gain and THD are on the
extracted core, with bias, test_mux and window_comparator as schematics.

.. figure:: plots/gain.png

   Differential gain against frequency at 0.85 V input CM, four corners.

.. figure:: plots/thd.png

   THD at 2 MHz and 1 V peak-to-peak differential output against input
   common mode, four corners. The dotted line is the specification's
   -60 dBc.

.. figure:: plots/noise.png

   Input-referred noise density at tt and 0.85 V input CM, source
   resistors noiseless (.noise).

.. figure:: plots/model.png

   THD at 2 MHz and 0.85 V input CM from the model and from the transistor
   transient of the same model bench run, four corners.

7. Model
========

The Python model (model/amplifier.py) holds the gain error, a two-pole
output response, the noise density and the two distortion mechanisms of the
conveyor. The X follower error is the nonlinear part of the output-stage
drive divided by the complex loop gain at each harmonic's own frequency, so
that it rises as T falls. The Z copy adds its own nonlinear part, and the
two are added as phasors before the output response. Both are taken as
slopes of each order from AC runs at DC offsets of the differential input,
read at the harmonic's frequency, because at 6 MHz the output gates move
together through XCAB and the drive is less nonlinear than at DC. The model
runs on records of 2^19 samples with 1 kHz bins, so THD, two-tone IM3 and
dynamic range come from one spectrum code.

The model bench takes every parameter from block runs at the same corner:
the operating point, the AC response, AC runs at DC offsets, double
injection between X and XS, and .noise. It then runs the THD transient at
2 MHz and 0.85 V input CM, which the model never reads, and prints the
difference. `make model` runs the model alone on the typical-corner
parameters in model/parameters_tt.json, which `make model-parameters`
writes.

The model's figures at each corner are listed below, from the model bench
of the same run. IM3 is the larger product of two tones at 1.9 and 2.1 MHz
that together reach 1 V peak-to-peak at the output, against the larger
tone. Dynamic range is the full-scale tone over the white input noise at
the .noise density, shaped by the output response, from DC to 262 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (model)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - THD at 2 MHz, model (dBc)
     - -77.5
     - -62.6
     - -68.5
     - -74.4
   * - THD at 2 MHz, transistors (dBc)
     - -78.4
     - -62.0
     - -65.2
     - -78.1
   * - Difference (dB)
     - 0.89
     - 0.53
     - 3.31
     - 3.71
   * - IM3 (dBc)
     - -77.9
     - -66.7
     - -71.0
     - -83.7
   * - Dynamic range (dB)
     - 59.4
     - 61.1
     - 58.4
     - 60.4
   * - Gain error at 1 MHz (dB)
     - 0.11
     - -0.20
     - 0.16
     - 0.01
   * - Output pole pair (MHz)
     - 74.8
     - 62.2
     - 64.6
     - 88.3
   * - Loop gain at 6 MHz
     - 17.8
     - 14.5
     - 15.5
     - 20.8

The model meets its 3 dB agreement at tt and ss_cold and misses it at
ss_hot and ff_cold. There the output THD is the small remainder of the X
follower and Z copy terms, which are about 12 dB larger and nearly
opposite, and the copy term from runs at fixed DC points is small and lags.
Figures of the model at those corners are estimates to within about 4 dB.

8. Layout
=========

amplifier_core is drawn by layout/core.py with gdstk and measures 639 by
491 um. The two conveyors are mirrored about the gain network, whose
resistor array sits above the stacked 80 pF CCM bank. Each input pair is a
common-centroid quad and each X device is interdigitated with its Z copy.
The core is DRC clean in Magic and KLayout and matches its schematic in
netgen, and every row marked extracted runs its capacitance-only extraction
with the fingers of each device joined.

.. figure:: layout.png

   amplifier_core (`make picture`).
