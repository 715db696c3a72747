* amplifier_core, extracted by Magic
.subckt core A B G VDD VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=1
X1 VSS G A VSS sky130_fd_pr__nfet_01v8_lvt ad=3 pd=8 as=1 ps=4 w=5 l=1
X2 B G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=1
X3 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X4 A G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=12 l=1
Cw0 A VSS 2e-15
Cw1 B net_1_2 5e-15
Cw2 xc1_a2 xc1_b2 3e-15
Cw3 A B 1e-15
.ends core
