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
hands the tail from the P pair to the N pair as the input rises past VCM,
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
V(OUTP) - V(OUTN) lies inside the window. EN or the bias block's READY low
resets the logic without a clock, returns it to normal mode and opens every
switch but the input switches.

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

The thresholds must stay within VCM +/- 0.3 V, where the comparator's
systematic trip error is below 2 mV. The self-test bench uses the windows
and forcing current below, which a good part meets with at least 50 mV to
spare on each side.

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

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C,
resistors and capacitors high), ss_hot (1.7 V, 85 C, high) and ff_cold
(1.9 V, -40 C, low), with VCM at VDD/2.

5. Performance
==============

RESULTS

6. Curves
=========

CURVES

7. Model
========

MODEL

8. Layout
=========

LAYOUT
