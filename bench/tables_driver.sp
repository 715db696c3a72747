* ----------------------------------------------------------------------------
* tables_driver.sp  delay of a switch gate driver against load
* ----------------------------------------------------------------------------
* Included by model/tables.py after the corner's .lib, .temp and vdd lines.
* Driver: nfet_01v8 W=1 and pfet_01v8 W=2, both L=0.15, fed from a
* driver of the same size so that the input edge is a real one.

.param cload=50f
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 200p 200p 4n 10n)

* shaping stage
xsn mid in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver under test
xdn out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl out 0 {cload}
