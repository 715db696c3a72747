* ----------------------------------------------------------------------------
* window_comparator.spice  window comparator with differential-difference inputs
* ----------------------------------------------------------------------------

.subckt window_comparator OUTP OUTN VTHH VTHL VCM IBC EN HIGH LOW VDD VSS

* Each comparator holds an NMOS-input and a PMOS-input stage, because no single
* pair type keeps both inputs of a pair conducting for thresholds of VCM -0.4 V
* and +0.4 V at 1.7 V and -40 C. The sign of the threshold against VCM picks
* the NMOS stage above VCM and the PMOS stage below it. Both stages agree within
* their offsets near VCM, where the choice changes.

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------

* reference diode, 10 uA at 0.13 uA/um, gm/ID 20 at L 2 (0.23 uA/um) halved at L 4
xbias_diode          IBC                IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* PMOS bias, 4 uA
xpbias_sink          pbias              IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpbias_diode         pbias              pbias              VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=26 l=1 nf=2 ad=3.77 as=7.54 pd=26.58 ps=53.16

* enable
xenable_n            enable_bar         EN                 VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p            enable_bar         EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbias_off            IBC                enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbias_off           pbias              EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* High comparator
* ----------------------------------------------------------------------------

* threshold sign, 2 uA tail
xhigh_sign_tail      high_sign_tail     IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhigh_sign_vth       high_sign_o        VTHH               high_sign_tail     VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_sign_vcm       high_sign_d        VCM                high_sign_tail     VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_sign_load_d    high_sign_d        high_sign_d        VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sign_load_o    high_sign_o        high_sign_d        VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sign_off       high_sign_o        EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_sign_inv1_n    high_sign_sel      high_sign_o        VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_sign_inv1_p    high_sign_sel      high_sign_o        VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_sign_inv2_n    high_sign_sel_bar  high_sign_sel      VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_sign_inv2_p    high_sign_sel_bar  high_sign_sel      VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NMOS-input stage

* tails, 8 uA each, same 0.13 uA/um as the reference diode (Vdsat 0.07 V)
xhigh_n_tail1        high_n_tail1       IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xhigh_n_tail2        high_n_tail2       IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* output pair and threshold pair, gm/ID 18 at L 2: 0.41 uA/um (4 uA each)
* Every input device sits in its own isolated p-well tied to its source.
xhigh_n_outp         high_n_x           OUTP               high_n_s1p         high_n_s1p         sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xhigh_n_outn         high_n_y           OUTN               high_n_s1n         high_n_s1n         sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xhigh_n_vcm          high_n_x           VCM                high_n_s2c         high_n_s2c         sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xhigh_n_vth          high_n_y           VTHH               high_n_s2t         high_n_s2t         sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration, 50 kOhm a side: 8 uA x 50 kOhm keeps each pair linear past 0.4 V
xhigh_n_r1p          high_n_s1p         high_n_tail1       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xhigh_n_r1n          high_n_s1n         high_n_tail1       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xhigh_n_r2c          high_n_s2c         high_n_tail2       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xhigh_n_r2t          high_n_s2t         high_n_tail2       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6

* load mirror, 8 uA at 0.33 uA/um, gm/ID about 9 (0.61 uA/um at L 2)
xhigh_n_load_y       high_n_y           high_n_y           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xhigh_n_load_x       high_n_x           high_n_y           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* second stage, gm/ID near 20 at L 0.5: 0.92 uA/um (2 uA each)
* The tail gate sits behind 50 kOhm so that output edges do not kick IBC.
xhigh_n_gtail_r      IBC                high_n_sg          VSS                sky130_fd_pr__res_high_po w=0.35 l=53.5
xhigh_n_gtail        high_n_gt          high_n_sg          VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xhigh_n_gain_y       high_n_gd          high_n_y           high_n_gt          VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_n_gain_x       high_n_o           high_n_x           high_n_gt          VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_n_gload_d      high_n_gd          high_n_gd          VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_n_gload_o      high_n_o           high_n_gd          VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restore, 2 uA pull-down
xhigh_n_buf_p        high_n_bar         high_n_o           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_n_buf_n        high_n_bar         high_n_sg          VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhigh_n_above_n      high_n_above       high_n_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_n_above_p      high_n_above       high_n_bar         VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis, a 1/150 load finger switched in: 3 to 6 mV
xhigh_n_hys          high_n_h           high_n_y           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_n_hys_sw       high_n_y           high_n_bar         high_n_h           VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The decision is fed back to x through 2 fF. It outruns the Miller kick
* of the second stage, which otherwise made the output chatter on slow ramps.
xhigh_n_kick         high_n_x           high_n_bar         sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* power-down clamps
xhigh_n_x_off        high_n_x           EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_n_o_off        high_n_o           EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_n_bar_off      high_n_bar         enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS-input stage

* tails, 8 uA each, gm/ID 15 at L 1: 0.14 uA/um (Vdsat 0.08 V)
xhigh_p_tail1        high_p_tail1       pbias              VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xhigh_p_tail2        high_p_tail2       pbias              VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74

* output pair and threshold pair, gm/ID 18 at L 0.35: 0.085 uA/um (4 uA each)
* Every input device sits in its own n-well tied to its source.
xhigh_p_outp         high_p_x           OUTP               high_p_s1p         high_p_s1p         sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xhigh_p_outn         high_p_y           OUTN               high_p_s1n         high_p_s1n         sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xhigh_p_vcm          high_p_x           VCM                high_p_s2c         high_p_s2c         sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xhigh_p_vth          high_p_y           VTHH               high_p_s2t         high_p_s2t         sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* degeneration, 50 kOhm a side
xhigh_p_r1p          high_p_s1p         high_p_tail1       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xhigh_p_r1n          high_p_s1n         high_p_tail1       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xhigh_p_r2c          high_p_s2c         high_p_tail2       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xhigh_p_r2t          high_p_s2t         high_p_tail2       VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6

* Load mirror at 0.17 uA/um, gm/ID 18 (0.41 uA/um at L 2). The low VGS keeps
* 0.2 V across the input devices at ff, 85 C and 1.7 V.
xhigh_p_load_y       high_p_y           high_p_y           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xhigh_p_load_x       high_p_x           high_p_y           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* second stage, gm/ID 15 at L 1: 0.14 uA/um (1 uA each)
xhigh_p_gtail_r      pbias              high_p_sg          VSS                sky130_fd_pr__res_high_po w=0.35 l=53.5
xhigh_p_gtail        high_p_gt          high_p_sg          VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xhigh_p_gain_y       high_p_gd          high_p_y           high_p_gt          VDD                sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xhigh_p_gain_x       high_p_o           high_p_x           high_p_gt          VDD                sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xhigh_p_gload_d      high_p_gd          high_p_gd          VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_p_gload_o      high_p_o           high_p_gd          VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restore, 2 uA pull-up
xhigh_p_buf_n        high_p_bar         high_p_o           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_p_buf_p        high_p_bar         high_p_sg          VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xhigh_p_above_n      high_p_above       high_p_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p_above_p      high_p_above       high_p_bar         VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis, a 1/86 load finger switched in: 1.5 to 5 mV
xhigh_p_hys          high_p_h           high_p_y           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p_hys_sw       high_p_x           high_p_above       high_p_h           VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p_kick         high_p_x           high_p_bar         sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* power-down clamps
xhigh_p_x_off        high_p_x           enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p_o_off        high_p_o           enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p_bar_off      high_p_bar         EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage select
xhigh_nsel_pa        high_nsel_mid      high_sign_sel_bar  VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_nsel_pb        high_n_pick        high_n_bar         high_nsel_mid      VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_nsel_na        high_n_pick        high_sign_sel_bar  VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_nsel_nb        high_n_pick        high_n_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_psel_pa        high_psel_mid      high_sign_sel      VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_psel_pb        high_p_pick        high_p_bar         high_psel_mid      VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_psel_na        high_p_pick        high_sign_sel      VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_psel_nb        high_p_pick        high_p_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_or_pa          high_or_mid        high_n_pick        VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_or_pb          high_m_bar         high_p_pick        high_or_mid        VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_or_na          high_m_bar         high_n_pick        VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_or_nb          high_m_bar         high_p_pick        VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xhigh_out_pa         high_out_mid       high_m_bar         VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_out_pb         HIGH               enable_bar         high_out_mid       VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_out_na         HIGH               high_m_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_out_nb         HIGH               enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Low comparator
* ----------------------------------------------------------------------------

* Same stages as the high comparator, with the hysteresis holding the low state.

* threshold sign, 2 uA tail
xlow_sign_tail       low_sign_tail      IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_sign_vth        low_sign_o         VTHL               low_sign_tail      VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_sign_vcm        low_sign_d         VCM                low_sign_tail      VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_sign_load_d     low_sign_d         low_sign_d         VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sign_load_o     low_sign_o         low_sign_d         VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sign_off        low_sign_o         EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sign_inv1_n     low_sign_sel       low_sign_o         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sign_inv1_p     low_sign_sel       low_sign_o         VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_sign_inv2_n     low_sign_sel_bar   low_sign_sel       VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_sign_inv2_p     low_sign_sel_bar   low_sign_sel       VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NMOS-input stage

* tails, 8 uA each, same 0.13 uA/um as the reference diode (Vdsat 0.07 V)
xlow_n_tail1         low_n_tail1        IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xlow_n_tail2         low_n_tail2        IBC                VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* output pair and threshold pair, gm/ID 18 at L 2: 0.41 uA/um (4 uA each)
* Every input device sits in its own isolated p-well tied to its source.
xlow_n_outp          low_n_x            OUTP               low_n_s1p          low_n_s1p          sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xlow_n_outn          low_n_y            OUTN               low_n_s1n          low_n_s1n          sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xlow_n_vcm           low_n_x            VCM                low_n_s2c          low_n_s2c          sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xlow_n_vth           low_n_y            VTHL               low_n_s2t          low_n_s2t          sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration, 50 kOhm a side: 8 uA x 50 kOhm keeps each pair linear past 0.4 V
xlow_n_r1p           low_n_s1p          low_n_tail1        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xlow_n_r1n           low_n_s1n          low_n_tail1        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xlow_n_r2c           low_n_s2c          low_n_tail2        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xlow_n_r2t           low_n_s2t          low_n_tail2        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6

* load mirror, 8 uA at 0.33 uA/um, gm/ID about 9 (0.61 uA/um at L 2)
xlow_n_load_y        low_n_y            low_n_y            VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xlow_n_load_x        low_n_x            low_n_y            VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* second stage, gm/ID near 20 at L 0.5: 0.92 uA/um (2 uA each)
* The tail gate sits behind 50 kOhm so that output edges do not kick IBC.
xlow_n_gtail_r       IBC                low_n_sg           VSS                sky130_fd_pr__res_high_po w=0.35 l=53.5
xlow_n_gtail         low_n_gt           low_n_sg           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xlow_n_gain_y        low_n_gd           low_n_y            low_n_gt           VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_n_gain_x        low_n_o            low_n_x            low_n_gt           VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_n_gload_d       low_n_gd           low_n_gd           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_n_gload_o       low_n_o            low_n_gd           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restore, 2 uA pull-down
xlow_n_buf_p         low_n_bar          low_n_o            VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_n_buf_n         low_n_bar          low_n_sg           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_n_above_n       low_n_above        low_n_bar          VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_n_above_p       low_n_above        low_n_bar          VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis, a 1/150 load finger switched in: 3 to 6 mV
xlow_n_hys           low_n_h            low_n_y            VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_n_hys_sw        low_n_x            low_n_above        low_n_h            VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The decision is fed back to x through 2 fF. It outruns the Miller kick
* of the second stage, which otherwise made the output chatter on slow ramps.
xlow_n_kick          low_n_x            low_n_bar          sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* power-down clamps
xlow_n_x_off         low_n_x            EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_n_o_off         low_n_o            EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_n_bar_off       low_n_bar          enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS-input stage

* tails, 8 uA each, gm/ID 15 at L 1: 0.14 uA/um (Vdsat 0.08 V)
xlow_p_tail1         low_p_tail1        pbias              VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74
xlow_p_tail2         low_p_tail2        pbias              VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=52 l=1 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74

* output pair and threshold pair, gm/ID 18 at L 0.35: 0.085 uA/um (4 uA each)
* Every input device sits in its own n-well tied to its source.
xlow_p_outp          low_p_x            OUTP               low_p_s1p          low_p_s1p          sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlow_p_outn          low_p_y            OUTN               low_p_s1n          low_p_s1n          sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlow_p_vcm           low_p_x            VCM                low_p_s2c          low_p_s2c          sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlow_p_vth           low_p_y            VTHL               low_p_s2t          low_p_s2t          sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* degeneration, 50 kOhm a side
xlow_p_r1p           low_p_s1p          low_p_tail1        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xlow_p_r1n           low_p_s1n          low_p_tail1        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xlow_p_r2c           low_p_s2c          low_p_tail2        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6
xlow_p_r2t           low_p_s2t          low_p_tail2        VSS                sky130_fd_pr__res_high_po w=1.41 l=215.6

* Load mirror at 0.17 uA/um, gm/ID 18 (0.41 uA/um at L 2). The low VGS keeps
* 0.2 V across the input devices at ff, 85 C and 1.7 V.
xlow_p_load_y        low_p_y            low_p_y            VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xlow_p_load_x        low_p_x            low_p_y            VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* second stage, gm/ID 15 at L 1: 0.14 uA/um (1 uA each)
xlow_p_gtail_r       pbias              low_p_sg           VSS                sky130_fd_pr__res_high_po w=0.35 l=53.5
xlow_p_gtail         low_p_gt           low_p_sg           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xlow_p_gain_y        low_p_gd           low_p_y            low_p_gt           VDD                sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlow_p_gain_x        low_p_o            low_p_x            low_p_gt           VDD                sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xlow_p_gload_d       low_p_gd           low_p_gd           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_p_gload_o       low_p_o            low_p_gd           VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level restore, 2 uA pull-up
xlow_p_buf_n         low_p_bar          low_p_o            VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_p_buf_p         low_p_bar          low_p_sg           VDD                VDD                sky130_fd_pr__pfet_01v8_lvt w=13 l=1 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
xlow_p_above_n       low_p_above        low_p_bar          VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p_above_p       low_p_above        low_p_bar          VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hysteresis, a 1/86 load finger switched in: 1.5 to 5 mV
xlow_p_hys           low_p_h            low_p_y            VSS                VSS                sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p_hys_sw        low_p_y            low_p_bar          low_p_h            VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p_kick          low_p_x            low_p_bar          sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* power-down clamps
xlow_p_x_off         low_p_x            enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p_o_off         low_p_o            enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_p_bar_off       low_p_bar          EN                 VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage select
xlow_nsel_pa         low_nsel_mid       low_sign_sel_bar   VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_nsel_pb         low_n_pick         low_n_bar          low_nsel_mid       VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_nsel_na         low_n_pick         low_sign_sel_bar   VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_nsel_nb         low_n_pick         low_n_bar          VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_psel_pa         low_psel_mid       low_sign_sel       VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_psel_pb         low_p_pick         low_p_bar          low_psel_mid       VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_psel_na         low_p_pick         low_sign_sel       VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_psel_nb         low_p_pick         low_p_bar          VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_or_pa           low_or_mid         low_n_pick         VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_or_pb           low_m_bar          low_p_pick         low_or_mid         VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_or_na           low_m_bar          low_n_pick         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_or_nb           low_m_bar          low_p_pick         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
xlow_m_n             low_m              low_m_bar          VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_m_p             low_m              low_m_bar          VDD                VDD                sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_out_pa          low_out_mid        low_m              VDD                VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_out_pb          LOW                enable_bar         low_out_mid        VDD                sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_out_na          LOW                low_m              VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_out_nb          LOW                enable_bar         VSS                VSS                sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* wire estimates on the high-impedance and bias nodes
cw_high_n_x          high_n_x           VSS                3f
cw_high_n_y          high_n_y           VSS                3f
cw_high_p_x          high_p_x           VSS                3f
cw_high_p_y          high_p_y           VSS                3f
cw_low_n_x           low_n_x            VSS                3f
cw_low_n_y           low_n_y            VSS                3f
cw_low_p_x           low_p_x            VSS                3f
cw_low_p_y           low_p_y            VSS                3f
cw_high_n_o          high_n_o           VSS                2f
cw_high_p_o          high_p_o           VSS                2f
cw_low_n_o           low_n_o            VSS                2f
cw_low_p_o           low_p_o            VSS                2f
cw_high_sign_o       high_sign_o        VSS                2f
cw_low_sign_o        low_sign_o         VSS                2f
cw_IBC               IBC                VSS                10f
cw_pbias             pbias              VSS                10f

.ends window_comparator
