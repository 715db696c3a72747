* ----------------------------------------------------------------------------
* tables_mos.sp  gm/ID sweep of the kit's signal and switch devices
* ----------------------------------------------------------------------------
* Included by model/tables.py after the corner's .lib and .temp lines.
* Each device sits alone with its source and body at 0 V and |VDS| = 0.6 V.
* PMOS are swept with negative gate and drain voltages.

* gate and drain
vgn gn 0 0
vgp gp 0 0
vdn dn 0 0.6
vdp dp 0 -0.6

* nfet_01v8_lvt
xn0 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=2    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pfet_01v8_lvt
xp1 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp3 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=1    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp4 dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5 l=2    nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* switch devices
xs1 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs3 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs4 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
