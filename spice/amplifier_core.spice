* ----------------------------------------------------------------------------
* amplifier_core.spice  two conveyors and the gain network
* ----------------------------------------------------------------------------
* XS of each conveyor joins X at the RG terminals.

.subckt amplifier_core Y1 Y2 X1 X2 OUTP OUTN VCM IB1 IB2 EN VDD VSS

XC1 Y1 X1 X1 OUTP IB1 VCM EN VDD VSS conveyor
XC2 Y2 X2 X2 OUTN IB2 VCM EN VDD VSS conveyor
XG  X1 X2 OUTP OUTN VCM VSS gain_network

.ends amplifier_core
