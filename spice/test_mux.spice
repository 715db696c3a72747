* ----------------------------------------------------------------------------
* test_mux.spice  test switches and their gate drivers
* ----------------------------------------------------------------------------

.subckt test_mux INP INN VCM Y1 Y2 X1 X2 OUTP OUTN ATBP ATBN SEL_IN SEL_VCM SEL_MIRROR SEL_BUS VDD VSS

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------

* Unit driver x1 is nfet_01v8 1/0.15 with pfet_01v8 2/0.15. Delays are
* tPHL/tPLH of the tt driver table for the load per unit.

* input select
xinput_bar_n    input_bar    SEL_IN      VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58 $ x2, fan-out 7
xinput_bar_p    input_bar    SEL_IN      VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
xinput_gate_n_n input_gate_n input_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=2  ad=1.16 as=2.32 pd=8.58  ps=17.16 $ 0.26 pF, x1 into 32 fF: 90/109 ps
xinput_gate_n_p input_gate_n input_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4  ad=2.32 as=3.48 pd=17.16 ps=25.74
xinput_drive_n  input_drive  input_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2  ad=0.87 as=1.74 pd=6.58  ps=13.16 $ x6, fan-out 4
xinput_drive_p  input_drive  input_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4  ad=1.74 as=2.61 pd=13.16 ps=19.74
xinput_gate_p_n input_gate_p input_drive VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6  ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 1.47 pF, x1 into 61 fF: 148/189 ps
xinput_gate_p_p input_gate_p input_drive VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* vcm select
xvcm_bar_n    vcm_bar    SEL_VCM   VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58 $ unit driver
xvcm_bar_p    vcm_bar    SEL_VCM   VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xvcm_gate_n_n vcm_gate_n vcm_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ 61 fF, x1 into 31 fF: 88/107 ps
xvcm_gate_n_p vcm_gate_n vcm_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xvcm_drive_n  vcm_drive  vcm_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58 $ fan-out 3
xvcm_drive_p  vcm_drive  vcm_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xvcm_gate_p_n vcm_gate_p vcm_drive VSS VSS sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58  ps=13.16 $ 0.32 pF, x1 into 54 fF: 134/170 ps
xvcm_gate_p_p vcm_gate_p vcm_drive VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* mirror select
xmirror_bar_n    mirror_bar    SEL_MIRROR   VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 nf=1 ad=0.29 as=0.29  pd=2.58  ps=2.58 $ unit driver
xmirror_bar_p    mirror_bar    SEL_MIRROR   VDD VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 nf=1 ad=0.58 as=0.58  pd=4.58  ps=4.58
xmirror_gate_n_n mirror_gate_n mirror_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87  pd=6.58  ps=6.58 $ 96 fF, x1 into 32 fF: 90/109 ps
xmirror_gate_n_p mirror_gate_n mirror_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
xmirror_drive_n  mirror_drive  mirror_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87  pd=6.58  ps=6.58 $ fan-out 3
xmirror_drive_p  mirror_drive  mirror_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
xmirror_gate_p_n mirror_gate_p mirror_drive VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 0.53 pF, x1 into 53 fF: 132/167 ps
xmirror_gate_p_p mirror_gate_p mirror_drive VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=6 ad=2.9  as=3.867 pd=21.74 ps=28.99

* bus select
xbus_bar_n    bus_bar    SEL_BUS   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit driver
xbus_bar_p    bus_bar    SEL_BUS   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbus_gate_n_n bus_gate_n bus_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 44 fF, x1 into 44 fF: 114/142 ps
xbus_gate_n_p bus_gate_n bus_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbus_drive_n  bus_drive  bus_bar   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 4
xbus_drive_p  bus_drive  bus_bar   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbus_gate_p_n bus_gate_p bus_drive VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.22 pF, x1 into 54 fF: 134/170 ps
xbus_gate_p_p bus_gate_p bus_drive VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* The lvt devices are needed because a mid-rail signal at ss_cold leaves
* nfet_01v8 and pfet_01v8 almost no overdrive (Vth 0.78 and 0.94 V in the
* tables, against 0.69 and 0.58 V for lvt). The lvt PMOS leaks through an
* open switch once ATBP or ATBN is near VDD (15 uA at ff, 1.7 V, 85 C),
* so the bench must keep the bus at or below 1.41 V while it is open.
* Y, X and OUT take the drain, the inner strips of the even finger count,
* to keep their junction load down.

* input
xinput1_n Y1 input_gate_n INP VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7 $ 61 ohm worst at ss_cold, 0.93 V
xinput1_p Y1 input_gate_p INP VDD sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8 $ Wp = 2 Wn, least Y load for the Ron
xinput2_n Y2 input_gate_n INN VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
xinput2_p Y2 input_gate_p INN VDD sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8

* vcm
xvcm1_n Y1 vcm_gate_n VCM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6  ad=4.35 as=5.8   pd=31.74 ps=42.32 $ 191 ohm at VCM = 0.85 V, ss_cold
xvcm1_p Y1 vcm_gate_p VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7  as=10.15 pd=63.48 ps=74.06
xvcm2_n Y2 vcm_gate_n VCM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6  ad=4.35 as=5.8   pd=31.74 ps=42.32
xvcm2_p Y2 vcm_gate_p VCM VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7  as=10.15 pd=63.48 ps=74.06

* mirror
xmirror1_n X1 mirror_gate_n ATBP VSS sky130_fd_pr__nfet_01v8_lvt w=50  l=0.15 nf=10 ad=7.25 as=8.7   pd=52.9  ps=63.48 $ 172 ohm worst at ss_cold, 0.93 V
xmirror1_p X1 mirror_gate_p ATBP VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
xmirror2_n X2 mirror_gate_n ATBN VSS sky130_fd_pr__nfet_01v8_lvt w=50  l=0.15 nf=10 ad=7.25 as=8.7   pd=52.9  ps=63.48
xmirror2_p X2 mirror_gate_p ATBN VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* bus
xbus1_n OUTP bus_gate_n ATBP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 431 ohm worst at ss_cold, 0.93 V
xbus1_p OUTP bus_gate_p ATBP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 26 fF on OUT when open
xbus2_n OUTN bus_gate_n ATBN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xbus2_p OUTN bus_gate_p ATBN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_input_gate_n  input_gate_n  VSS 20f $ wire estimate
cw_input_gate_p  input_gate_p  VSS 20f $ wire estimate
cw_vcm_gate_n    vcm_gate_n    VSS 10f $ wire estimate
cw_vcm_gate_p    vcm_gate_p    VSS 10f $ wire estimate
cw_mirror_gate_n mirror_gate_n VSS 10f $ wire estimate
cw_mirror_gate_p mirror_gate_p VSS 10f $ wire estimate
cw_bus_gate_n    bus_gate_n    VSS 10f $ wire estimate
cw_bus_gate_p    bus_gate_p    VSS 10f $ wire estimate
cw_y1            Y1            VSS 3f $ wire estimate
cw_y2            Y2            VSS 3f $ wire estimate
cw_x1            X1            VSS 3f $ wire estimate
cw_x2            X2            VSS 3f $ wire estimate
cw_outp          OUTP          VSS 3f $ wire estimate
cw_outn          OUTN          VSS 3f $ wire estimate

.ends test_mux
