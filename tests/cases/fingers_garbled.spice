.subckt core A VSS
X0 A G VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 w=5 l=1
.ends core
