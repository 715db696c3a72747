* ----------------------------------------------------------------------------
* gain_network.spice  split gain resistor, CCM and load resistors
* ----------------------------------------------------------------------------
* Every resistor is built from one res_high_po unit, 5.73 x 9.31 um, 600 Ohm
* at tt. RG is two halves of two parallel units (300 Ohm each), each RL two
* units in series (1.2 kOhm), so the gain 2 RL / RG holds over process.

.subckt gain_network X1 X2 Z1 Z2 VCM VSS

* ------------------------------------------------------------------ RG halves
XRG1A X1  CT   VSS sky130_fd_pr__res_high_po w=5.73 l=9.31
XRG1B X1  CT   VSS sky130_fd_pr__res_high_po w=5.73 l=9.31
XRG2A X2  CT   VSS sky130_fd_pr__res_high_po w=5.73 l=9.31
XRG2B X2  CT   VSS sky130_fd_pr__res_high_po w=5.73 l=9.31

* ------------------------------------------------------------------ CCM
* CT is a differential virtual ground. The common-mode load of each X node
* falls to RG/2 above 13 MHz, so the common-mode loop crosses over on nearly
* the same load as the differential one. Each m3_2 unit is stacked over an
* m3_1 unit and shares its met4 plate, which is CT, so the 80 pF take the
* area of 40.
XCM1  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM2  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM3  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM4  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM5  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM6  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM7  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM8  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM9  CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM10 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM11 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM12 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM13 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM14 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM15 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCM16 CT  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35

XCN1  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN2  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN3  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN4  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN5  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN6  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN7  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN8  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN9  VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN10 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN11 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN12 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN13 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN14 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN15 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35
XCN16 VSS CT   sky130_fd_pr__cap_mim_m3_2 w=35 l=35

* ------------------------------------------------------------------ RL
XRL1A Z1  RL1  VSS sky130_fd_pr__res_high_po w=5.73 l=9.31
XRL1B RL1 VCM  VSS sky130_fd_pr__res_high_po w=5.73 l=9.31
XRL2A Z2  RL2  VSS sky130_fd_pr__res_high_po w=5.73 l=9.31
XRL2B RL2 VCM  VSS sky130_fd_pr__res_high_po w=5.73 l=9.31

.ends gain_network
