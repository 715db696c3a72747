* ----------------------------------------------------------------------------
* window_comparator.spice  window comparator with buffered inputs
* ----------------------------------------------------------------------------

.subckt window_comparator OUTP OUTN VTHH VTHL VCM IBC EN HIGH LOW VDD VSS

* OUTP and OUTN each drive one NMOS follower at constant current, shared by
* both comparators, so that their load does not depend on any decision.
* Every input reaches the comparators through one NMOS and one PMOS
* follower of the same length, so that the follower gains cancel in each
* comparison. A threshold above VCM passes NMOS first (path a) and one
* below VCM passes PMOS first (path b), because no single order covers
* VCM +/- 0.4 V at ss, 1.7 V and -40 C. Each comparator sums an output
* pair and the selected threshold pair, both degenerated, in a folded
* cascode. Pair currents are 4 uA and the cascode branches carry 1 uA.

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------

* reference, 10 uA at 0.06 uA/um: weak inversion, so that tails fit under 0.1 V
xbias_diode          IBC            IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=160 l=8 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* PMOS bias, 2 uA at 0.02 uA/um for follower sources with 0.1 V of headroom
xpbias_sink          pbias          IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpbias_diode         pbias          pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=6 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* fold source gate, replica of one fold source at 5 uA
xptop_sink           ptop           IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=80 l=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7
xptop_res            VDD            ptop_s         VSS                           sky130_fd_pr__res_high_po w=4 l=752
xptop_diode          ptop           ptop           ptop_s         VDD            sky130_fd_pr__pfet_01v8      w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* Fold nodes sit 0.5 V below VDD at the PMOS cascode gate vpc, and the
* catch devices hold them above fmin, 0.3 V lower, where a pair would
* otherwise starve its cascode and leave its inputs in triode.
xfold_ra             VDD            fnom           VSS                           sky130_fd_pr__res_high_po w=0.35 l=176 $ 0.5 V at 2.9 uA
xvpc_diode           vpc            vpc            fnom           VDD            sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ cascode density at 2 uA
xvpc_sink            vpc            IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xfold_rb             fnom           fmin           VSS                           sky130_fd_pr__res_high_po w=0.35 l=340 $ 0.3 V at 0.9 uA
xfmin_sink           fmin           IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xcatch_src           vcatch         pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=4.8 l=6 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 0.1 uA
xcatch_rep           vcatch         vcatch         fmin           fmin           sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ catch devices are 5 of these

* NMOS cascode gate, one mirror drop (0.25 V) plus a strong-inversion diode
xvnc_src             vnc            pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=48 l=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 1 uA
xvnc_diode           vnc            vnc            vnc_r          VSS            sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvnc_res             vnc_r          VSS            VSS                           sky130_fd_pr__res_high_po w=0.69 l=512 $ 250 kOhm, as the mirror

* enable
xenable_n            enable_bar     EN             VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p            enable_bar     EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbias_off            IBC            enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbias_off           pbias          EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptop_off            ptop           EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvpc_off             vpc            EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvnc_off             vnc            enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcatch_off           vcatch         enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Shared followers
* ----------------------------------------------------------------------------

* Output followers, 1 uA at 0.05 uA/um. The 40 um2 gate sets the load on
* OUTP and OUTN (about 60 fF powered down) and leaves 0.1 V on the sink at
* 0.6 V in, ss_cold. The PMOS followers run at 8 uA, so that the core gates
* changing with the decision stay hidden from the NMOS followers at 2 MHz.
xoutp_nf             VDD            OUTP           outp_n         outp_n         sky130_fd_pr__nfet_01v8_lvt  w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ own p-well
xoutp_nf_sink        outp_n         IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=20 l=10 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xoutp_pf             VSS            outp_n         outp_buf       outp_buf       sky130_fd_pr__pfet_01v8_lvt  w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ own n-well
xoutp_pf_src         outp_buf       pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=384 l=6 nf=16 ad=55.68 as=62.64 pd=388.6 ps=437.2
xoutn_nf             VDD            OUTN           outn_n         outn_n         sky130_fd_pr__nfet_01v8_lvt  w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ own p-well
xoutn_nf_sink        outn_n         IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=20 l=10 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xoutn_pf             VSS            outn_n         outn_buf       outn_buf       sky130_fd_pr__pfet_01v8_lvt  w=40 l=10 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ own n-well
xoutn_pf_src         outn_buf       pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=384 l=6 nf=16 ad=55.68 as=62.64 pd=388.6 ps=437.2

* Threshold followers run at 1 uA with the lengths of the output
* followers and two to six times their width, for matching.
* vcm, path a
xvcm_a_nf            VDD            VCM            vcm_a_n        vcm_a_n        sky130_fd_pr__nfet_01v8_lvt  w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xvcm_a_nf_sink       vcm_a_n        IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xvcm_a_pf            VSS            vcm_a_n        vcm_a          vcm_a          sky130_fd_pr__pfet_01v8_lvt  w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xvcm_a_pf_src        vcm_a          pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* vcm, path b
xvcm_b_pf            VSS            VCM            vcm_b_p        vcm_b_p        sky130_fd_pr__pfet_01v8_lvt  w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xvcm_b_pf_src        vcm_b_p        pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xvcm_b_nf            VDD            vcm_b_p        vcm_b          vcm_b          sky130_fd_pr__nfet_01v8_lvt  w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xvcm_b_nf_sink       vcm_b          IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* ----------------------------------------------------------------------------
* High comparator
* ----------------------------------------------------------------------------

* threshold sign, 1 uA tail
xhigh_sign_tail      high_sign_tail IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xhigh_sign_vth       high_sign_o    VTHH           high_sign_tail VSS            sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_sign_vcm       high_sign_d    VCM            high_sign_tail VSS            sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_sign_load_d    high_sign_d    high_sign_d    VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sign_load_o    high_sign_o    high_sign_d    VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_sign_off       high_sign_o    EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_above_n        high_above     high_sign_o    VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_above_p        high_above     high_sign_o    VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_below_n        high_below     high_above     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_below_p        high_below     high_above     VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold followers, path a
xhigh_a_nf           VDD            VTHH           high_a_n       high_a_n       sky130_fd_pr__nfet_01v8_lvt  w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xhigh_a_nf_sink      high_a_n       IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xhigh_a_pf           VSS            high_a_n       high_tha       high_tha       sky130_fd_pr__pfet_01v8_lvt  w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xhigh_a_pf_src       high_tha       pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* threshold followers, path b
xhigh_b_pf           VSS            VTHH           high_b_p       high_b_p       sky130_fd_pr__pfet_01v8_lvt  w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xhigh_b_pf_src       high_b_p       pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xhigh_b_nf           VDD            high_b_p       high_thb       high_thb       sky130_fd_pr__nfet_01v8_lvt  w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xhigh_b_nf_sink      high_thb       IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Pairs share W/L, current and degeneration, so that their transfer curves
* match and the comparison does not need them linear. 4 uA x 100 kOhm
* keeps every pair out of cut-off to 0.4 V. The output pair stays small
* because its gate load reaches OUTP through the followers.
* output pair, 24 um2
xhigh_outp           high_fx        outp_buf       high_o_sp      high_o_sp      sky130_fd_pr__nfet_01v8_lvt  w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ own p-well
xhigh_outn           high_fy        outn_buf       high_o_sn      high_o_sn      sky130_fd_pr__nfet_01v8_lvt  w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ own p-well
xhigh_o_rp           high_o_sp      high_o_tail    VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xhigh_o_rn           high_o_sn      high_o_tail    VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xhigh_o_tail         high_o_tail    IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* threshold pair a, 96 um2, on while the threshold is above VCM
xhigh_a_vth          high_fy        high_tha       high_a_st      high_a_st      sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xhigh_a_vcm          high_fx        vcm_a          high_a_sc      high_a_sc      sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xhigh_a_rt           high_a_st      high_a_tail    VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xhigh_a_rc           high_a_sc      high_a_tail    VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xhigh_a_sw           high_a_tail    high_above     high_a_sink    VSS            sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_a_tail         high_a_sink    IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* threshold pair b
xhigh_b_vth          high_fy        high_thb       high_b_st      high_b_st      sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xhigh_b_vcm          high_fx        vcm_b          high_b_sc      high_b_sc      sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xhigh_b_rt           high_b_st      high_b_tail    VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xhigh_b_rc           high_b_sc      high_b_tail    VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xhigh_b_sw           high_b_tail    high_below     high_b_sink    VSS            sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_b_tail         high_b_sink    IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* Fold sources carry 5 uA behind 0.3 V of 60 kOhm. Each 0.1 % between the
* two moves the trip point by 0.6 mV, hence 800 um2 of svt PMOS and
* 3000 um2 of resistor.
xhigh_top_rx         VDD            high_tx        VSS                           sky130_fd_pr__res_high_po w=4 l=752
xhigh_top_ry         VDD            high_ty        VSS                           sky130_fd_pr__res_high_po w=4 l=752
xhigh_top_x          high_fx        ptop           high_tx        VDD            sky130_fd_pr__pfet_01v8      w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xhigh_top_y          high_fy        ptop           high_ty        VDD            sky130_fd_pr__pfet_01v8      w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* cascodes, 1 uA at 0.125 uA/um
xhigh_pcas_x         high_zxc       vpc            high_fx        VDD            sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhigh_pcas_y         high_z         vpc            high_fy        VDD            sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhigh_ncas_x         high_zxc       vnc            high_zx        VSS            sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhigh_ncas_y         high_z         vnc            high_zm        VSS            sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror, 0.25 V of degeneration for 0.5 % matching on 36 um2
xhigh_mir_x          high_zx        high_zxc       high_mx        VSS            sky130_fd_pr__nfet_01v8_lvt  w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhigh_mir_y          high_zm        high_zxc       high_my        VSS            sky130_fd_pr__nfet_01v8_lvt  w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhigh_mir_rx         high_mx        VSS            VSS                           sky130_fd_pr__res_high_po w=0.69 l=512
xhigh_mir_ry         high_my        VSS            VSS                           sky130_fd_pr__res_high_po w=0.69 l=512

* The clamps keep the mirror output and the fold sources out of triode
* when the core output rails, because their gate capacitance would
* otherwise hold the next decision back by up to 1.5 us.
xhigh_z_clamp_n      VDD            vnc            high_z         VSS            sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_z_clamp_p      VSS            vpc            high_z         VDD            sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhigh_zxc_clamp_p    VSS            vpc            high_zxc       VDD            sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhigh_catch_x        VDD            vcatch         high_fx        high_fx        sky130_fd_pr__nfet_01v8_lvt  w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own p-well
xhigh_catch_y        VDD            vcatch         high_fy        high_fy        sky130_fd_pr__nfet_01v8_lvt  w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own p-well

* hysteresis, 13 nA steered to the side that holds the decision: 3 mV
xhigh_hys_x          high_fx        high_dec       high_hys       VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_hys_y          high_fy        high_z_bar     high_hys       VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_hys            high_hys       IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=20 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
xhigh_inv1_n         high_z_bar     high_z         VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_inv1_p         high_z_bar     high_z         VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_inv2_n         high_dec       high_z_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_inv2_p         high_dec       high_z_bar     VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_out_pa         high_out_mid   high_z_bar     VDD            VDD            sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_out_pb         HIGH           enable_bar     high_out_mid   VDD            sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhigh_out_na         HIGH           high_z_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_out_nb         HIGH           enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xhigh_z_off          high_z         enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_fx_off         high_fx        EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_fy_off         high_fy        EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Low comparator
* ----------------------------------------------------------------------------

* Same as the high comparator, with its threshold on VTHL and LOW
* asserted while the core output is low.

* threshold sign, 1 uA tail
xlow_sign_tail       low_sign_tail  IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xlow_sign_vth        low_sign_o     VTHL           low_sign_tail  VSS            sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_sign_vcm        low_sign_d     VCM            low_sign_tail  VSS            sky130_fd_pr__nfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_sign_load_d     low_sign_d     low_sign_d     VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sign_load_o     low_sign_o     low_sign_d     VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_sign_off        low_sign_o     EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_above_n         low_above      low_sign_o     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_above_p         low_above      low_sign_o     VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_below_n         low_below      low_above      VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_below_p         low_below      low_above      VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold followers, path a
xlow_a_nf            VDD            VTHL           low_a_n        low_a_n        sky130_fd_pr__nfet_01v8_lvt  w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xlow_a_nf_sink       low_a_n        IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xlow_a_pf            VSS            low_a_n        low_tha        low_tha        sky130_fd_pr__pfet_01v8_lvt  w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xlow_a_pf_src        low_tha        pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* threshold followers, path b
xlow_b_pf            VSS            VTHL           low_b_p        low_b_p        sky130_fd_pr__pfet_01v8_lvt  w=80 l=10 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xlow_b_pf_src        low_b_p        pbias          VDD            VDD            sky130_fd_pr__pfet_01v8_lvt  w=96 l=12 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
xlow_b_nf            VDD            low_b_p        low_thb        low_thb        sky130_fd_pr__nfet_01v8_lvt  w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xlow_b_nf_sink       low_thb        IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=40 l=20 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Pairs share W/L, current and degeneration, so that their transfer curves
* match and the comparison does not need them linear. 4 uA x 100 kOhm
* keeps every pair out of cut-off to 0.4 V. The output pair stays small
* because its gate load reaches OUTP through the followers.
* output pair, 24 um2
xlow_outp            low_fx         outp_buf       low_o_sp       low_o_sp       sky130_fd_pr__nfet_01v8_lvt  w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ own p-well
xlow_outn            low_fy         outn_buf       low_o_sn       low_o_sn       sky130_fd_pr__nfet_01v8_lvt  w=8 l=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ own p-well
xlow_o_rp            low_o_sp       low_o_tail     VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xlow_o_rn            low_o_sn       low_o_tail     VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xlow_o_tail          low_o_tail     IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* threshold pair a, 96 um2, on while the threshold is above VCM
xlow_a_vth           low_fy         low_tha        low_a_st       low_a_st       sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xlow_a_vcm           low_fx         vcm_a          low_a_sc       low_a_sc       sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xlow_a_rt            low_a_st       low_a_tail     VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xlow_a_rc            low_a_sc       low_a_tail     VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xlow_a_sw            low_a_tail     low_above      low_a_sink     VSS            sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_a_tail          low_a_sink     IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* threshold pair b
xlow_b_vth           low_fy         low_thb        low_b_st       low_b_st       sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xlow_b_vcm           low_fx         vcm_b          low_b_sc       low_b_sc       sky130_fd_pr__nfet_01v8_lvt  w=16 l=6 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ own p-well
xlow_b_rt            low_b_st       low_b_tail     VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xlow_b_rc            low_b_sc       low_b_tail     VSS                           sky130_fd_pr__res_high_po w=0.69 l=216
xlow_b_sw            low_b_tail     low_below      low_b_sink     VSS            sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_b_tail          low_b_sink     IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=64 l=8 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* Fold sources carry 5 uA behind 0.3 V of 60 kOhm. Each 0.1 % between the
* two moves the trip point by 0.6 mV, hence 800 um2 of svt PMOS and
* 3000 um2 of resistor.
xlow_top_rx          VDD            low_tx         VSS                           sky130_fd_pr__res_high_po w=4 l=752
xlow_top_ry          VDD            low_ty         VSS                           sky130_fd_pr__res_high_po w=4 l=752
xlow_top_x           low_fx         ptop           low_tx         VDD            sky130_fd_pr__pfet_01v8      w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xlow_top_y           low_fy         ptop           low_ty         VDD            sky130_fd_pr__pfet_01v8      w=200 l=4 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* cascodes, 1 uA at 0.125 uA/um
xlow_pcas_x          low_zxc        vpc            low_fx         VDD            sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlow_pcas_y          low_z          vpc            low_fy         VDD            sky130_fd_pr__pfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlow_ncas_x          low_zxc        vnc            low_zx         VSS            sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlow_ncas_y          low_z          vnc            low_zm         VSS            sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror, 0.25 V of degeneration for 0.5 % matching on 36 um2
xlow_mir_x           low_zx         low_zxc        low_mx         VSS            sky130_fd_pr__nfet_01v8_lvt  w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlow_mir_y           low_zm         low_zxc        low_my         VSS            sky130_fd_pr__nfet_01v8_lvt  w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlow_mir_rx          low_mx         VSS            VSS                           sky130_fd_pr__res_high_po w=0.69 l=512
xlow_mir_ry          low_my         VSS            VSS                           sky130_fd_pr__res_high_po w=0.69 l=512

* The clamps keep the mirror output and the fold sources out of triode
* when the core output rails, because their gate capacitance would
* otherwise hold the next decision back by up to 1.5 us.
xlow_z_clamp_n       VDD            vnc            low_z          VSS            sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_z_clamp_p       VSS            vpc            low_z          VDD            sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_zxc_clamp_p     VSS            vpc            low_zxc        VDD            sky130_fd_pr__pfet_01v8_lvt  w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlow_catch_x         VDD            vcatch         low_fx         low_fx         sky130_fd_pr__nfet_01v8_lvt  w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own p-well
xlow_catch_y         VDD            vcatch         low_fy         low_fy         sky130_fd_pr__nfet_01v8_lvt  w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ own p-well

* hysteresis, 13 nA steered to the side that holds the decision: 3 mV
xlow_hys_x           low_fx         low_dec        low_hys        VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_hys_y           low_fy         low_z_bar      low_hys        VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_hys             low_hys        IBC            VSS            VSS            sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=20 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output
xlow_inv1_n          low_z_bar      low_z          VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_inv1_p          low_z_bar      low_z          VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_inv2_n          low_dec        low_z_bar      VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_inv2_p          low_dec        low_z_bar      VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_out_pa          low_out_mid    low_dec        VDD            VDD            sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_out_pb          LOW            enable_bar     low_out_mid    VDD            sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlow_out_na          LOW            low_dec        VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_out_nb          LOW            enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
xlow_z_off           low_z          enable_bar     VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_fx_off          low_fx         EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_fy_off          low_fy         EN             VDD            VDD            sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_high_fx           high_fx        VSS            5f
cw_high_fy           high_fy        VSS            5f
cw_high_z            high_z         VSS            5f
cw_high_zxc          high_zxc       VSS            3f
cw_high_o_sp         high_o_sp      VSS            2f
cw_high_o_sn         high_o_sn      VSS            2f
cw_low_fx            low_fx         VSS            5f
cw_low_fy            low_fy         VSS            5f
cw_low_z             low_z          VSS            5f
cw_low_zxc           low_zxc        VSS            3f
cw_low_o_sp          low_o_sp       VSS            2f
cw_low_o_sn          low_o_sn       VSS            2f
cw_outp_n            outp_n         VSS            3f
cw_outn_n            outn_n         VSS            3f
cw_outp_buf          outp_buf       VSS            5f
cw_outn_buf          outn_buf       VSS            5f
cw_IBC               IBC            VSS            10f

.ends window_comparator
