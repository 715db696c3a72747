* ----------------------------------------------------------------------------
* kahconveyamp_analog.spice  analog blocks of the amplifier, wired
* ----------------------------------------------------------------------------
* The switch selects, READY, HIGH and LOW are the ports that the test logic
* drives or reads. Benches whose logic holds still take this level.

.subckt kahconveyamp_analog INP INN OUTP OUTN ATBP ATBN VCM VTHH VTHL EN
+ SEL_IN SEL_VCM SEL_MIRROR SEL_BUS READY HIGH LOW VDD VSS

XBIAS EN READY IB1 IB2 IBC VDD VSS bias
XMUX  INP INN VCM Y1 Y2 X1 X2 OUTP OUTN ATBP ATBN SEL_IN SEL_VCM SEL_MIRROR SEL_BUS VDD VSS test_mux
XCORE Y1 Y2 X1 X2 OUTP OUTN VCM IB1 IB2 EN VDD VSS amplifier_core
XCOMP OUTP OUTN VTHH VTHL VCM IBC EN HIGH LOW VDD VSS window_comparator

* wire estimates
cwy1  Y1   VSS  20f
cwy2  Y2   VSS  20f
cwib1 IB1  VSS  20f
cwib2 IB2  VSS  20f
cwibc IBC  VSS  20f

.ends kahconveyamp_analog
