* ----------------------------------------------------------------------------
* bias.spice  constant-gm bias with start-up and power-down
* ----------------------------------------------------------------------------

.subckt bias EN READY IB1 IB2 IBC VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* logic inverter, switch driver table: 34 to 49 ps into 10 fF
xenable_n            en_n           EN             VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p            en_n           EN             VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Every mirror is built from one PMOS unit (2.5 uA) and one NMOS unit (5 uA),
* repeated, so that each ratio is a count of identical devices.

* pmos unit, L 4 at 0.31 uA/um: as the L 2 row for gm/ID 8 (0.607 uA/um,
* Vdsat 0.21)
* pmos cascode, L 1 at 0.63 uA/um: gm/ID 10, between the L 1 rows for 8
* (1.4 uA/um) and 12 (0.389 uA/um)
* nmos unit, L 4 at 0.63 uA/um: as the L 2 row for gm/ID 12 (1.44 uA/um)
* nmos cascode, L 0.5 at 1.25 uA/um: gm/ID 19, between the rows for 18
* (1.63 uA/um) and 20 (0.922 uA/um)

* left branch, nmos diode through its cascode
xleft_pmirror1       left_mid       pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleft_pmirror2       left_mid       pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xleft_pcascode1      ngate          pcascode       left_mid       VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleft_pcascode2      ngate          pcascode       left_mid       VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleft_ncascode       ngate          ncascode       left_low       VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleft_nmirror        left_low       ngate          VSS            VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* right branch, K = 4, pmos diode through its cascode
xright_pmirror1      right_mid      pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_pmirror2      right_mid      pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_pcascode1     pgate          pcascode       right_mid      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xright_pcascode2     pgate          pcascode       right_mid      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xright_ncascode1     pgate          ncascode       right_low      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xright_ncascode2     pgate          ncascode       right_low      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xright_ncascode3     pgate          ncascode       right_low      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xright_ncascode4     pgate          ncascode       right_low      VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xright_nmirror1      right_low      ngate          resistor_top   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_nmirror2      right_low      ngate          resistor_top   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_nmirror3      right_low      ngate          resistor_top   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xright_nmirror4      right_low      ngate          resistor_top   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* degeneration, 14.9 kohm at tt: 74 mV across it at 5 uA
xresistor1           resistor_top   resistor1      VSS                 sky130_fd_pr__res_high_po    w=2.85 l=31.5
xresistor2           resistor1      resistor2      VSS                 sky130_fd_pr__res_high_po    w=2.85 l=31.5
xresistor3           resistor2      resistor3      VSS                 sky130_fd_pr__res_high_po    w=2.85 l=31.5
xresistor4           resistor3      VSS            VSS                 sky130_fd_pr__res_high_po    w=2.85 l=31.5

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* pcascode sits one cascode Vsg plus about 0.3 V below VDD. The top device runs in
* triode and sets the drop, the diode below it matches a cascode unit.
xpbias_top           pbias_mid      pcascode       VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.85 l=2    nf=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xpbias_diode         pcascode       pcascode       pbias_mid      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half an nmos unit, 2.4 uA
xpbias_sink          pcascode       ngate          VSS            VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ncascode sits one cascode Vgs plus about 0.3 V above VSS, built the same way
xnbias_pmirror1      nbias_mid      pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnbias_pcascode1     ncascode       pcascode       nbias_mid      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbias_diode         ncascode       ncascode       nbias_low      VSS  sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbias_bottom        nbias_low      ncascode       VSS            VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=3    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* four pmos units each, 10 uA
xib1_pmirror1        ib1_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib1_pmirror2        ib1_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib1_pmirror3        ib1_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib1_pmirror4        ib1_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib1_pcascode1       IB1            pcascode       ib1_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib1_pcascode2       IB1            pcascode       ib1_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib1_pcascode3       IB1            pcascode       ib1_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib1_pcascode4       IB1            pcascode       ib1_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xib2_pmirror1        ib2_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib2_pmirror2        ib2_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib2_pmirror3        ib2_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib2_pmirror4        ib2_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xib2_pcascode1       IB2            pcascode       ib2_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2_pcascode2       IB2            pcascode       ib2_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2_pcascode3       IB2            pcascode       ib2_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib2_pcascode4       IB2            pcascode       ib2_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xibc_pmirror1        ibc_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xibc_pmirror2        ibc_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xibc_pmirror3        ibc_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xibc_pmirror4        ibc_mid        pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xibc_pcascode1       IBC            pcascode       ibc_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibc_pcascode2       IBC            pcascode       ibc_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibc_pcascode3       IBC            pcascode       ibc_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibc_pcascode4       IBC            pcascode       ibc_mid        VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* EN low holds every bias gate at its rail
xoff_pgate           pgate          EN             VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pcascode        pcascode       EN             VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ngate           ngate          en_n           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_ncascode        ncascode       en_n           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_replica         replica        en_n           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* sense leg, one pmos unit
xsense_pmirror1      sense_mid      pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsense_pcascode1     sense          pcascode       sense_mid      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Weak pull-down of sense, 0.5 uA at tt and 0.85 uA at ff and -40 C, against
* 2 to 2.8 uA from the sense leg. It is switched off once READY is high, so
* the start-up draws no current in operation.
xweak1               sense          unsettled      weak1          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak2               weak1          unsettled      weak2          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak3               weak2          unsettled      weak3          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak4               weak3          unsettled      weak4          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak5               weak4          unsettled      weak5          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak6               weak5          unsettled      weak6          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak7               weak6          unsettled      weak7          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak8               weak7          unsettled      weak8          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=15   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xweak_enable         weak8          EN             VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_off           sense          en_n           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick = not sense and EN
xkick_n1             kick           sense          VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_n2             kick           en_n           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_p1             kick_stack     en_n           VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkick_p2             kick           sense          kick_stack     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkick_bar_n          kick_b         kick           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_bar_p          kick_b         kick           VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The kick ties pgate to ngate, pulls pcascode down and lifts ncascode.
* Both sides of the core are cascoded, and from the zero-current state
* neither cascode bias comes up on its own. L 2 keeps the overshoot after
* release below 1.8 times the final current.
xkick_core           pgate          kick           ngate          VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_pcascode       pcascode       kick           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_ncascode       ncascode       kick_b         VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Ready detector
* ----------------------------------------------------------------------------
* Replica of one output unit into a regular-Vt diode that sits 0.25 to 0.3 V
* above the receivers' diode, so READY waits until the outputs have headroom.
xreplica_pmirror1    replica_mid    pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xreplica_pcascode1   replica        pcascode       replica_mid    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_diode       replica        replica        VSS            VSS  sky130_fd_pr__nfet_01v8      w=2    l=16   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay node, discharged by the replica copy and charged by a reference unit
xdelay_replica       delay          replica        VSS            VSS  sky130_fd_pr__nfet_01v8      w=2    l=16   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreference_pmirror1  reference_mid  pgate          VDD            VDD  sky130_fd_pr__pfet_01v8_lvt  w=8    l=4    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xreference_pcascode1 delay          pcascode       reference_mid  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Adds a fifth of a unit to the discharge, so the delay node falls once the
* replica carries 80 % of the reference, at a rate set by this device alone.
xdelay_offset        delay          ngate          VSS            VSS  sky130_fd_pr__nfet_01v8_lvt  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hysteresis once settled
xhysteresis          delay          replica        hysteresis_low VSS  sky130_fd_pr__nfet_01v8      w=2    l=16   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhysteresis_on       hysteresis_low settled        VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset while the kick is active or EN is low
xreset_kick          delay          kick_b         VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_enable        delay          EN             VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Returned to VDD, so the delay node follows a VDD ramp and reads not settled.
xdelay_cap           delay          VDD                                sky130_fd_pr__cap_mim_m3_1   w=16 l=16

* schmitt inverter
xschmitt_n1          schmitt_n      delay          VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmitt_n2          settled        delay          schmitt_n      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmitt_n3          VDD            settled        schmitt_n      VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xschmitt_p1          schmitt_p      delay          VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xschmitt_p2          settled        delay          schmitt_p      VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xschmitt_p3          VSS            settled        schmitt_p      VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xunsettled_n         unsettled      settled        VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunsettled_p         unsettled      settled        VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* READY = EN and settled
xready_n1            READY          unsettled      VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n2            READY          en_n           VSS            VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_p1            ready_stack    en_n           VDD            VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xready_p2            READY          unsettled      ready_stack    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* These hold the logic in the not-ready state while VDD is still below the
* device thresholds of a fast ramp.
xsettled_cap         settled        VSS                                sky130_fd_pr__cap_mim_m3_1   w=4 l=4
xunsettled_cap       unsettled      VDD                                sky130_fd_pr__cap_mim_m3_1   w=4 l=4
xready_cap           READY          VSS                                sky130_fd_pr__cap_mim_m3_1   w=4 l=4

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* wire estimate
cw_pgate             pgate          VDD            20f
cw_pcascode          pcascode       VDD            20f
cw_ngate             ngate          VSS            10f
cw_ncascode          ncascode       VSS            10f

.ends bias
