* ----------------------------------------------------------------------------
* conveyor.spice  class-AB rail-to-rail CCII+ cell
* ----------------------------------------------------------------------------
* Sizes cite the gm/ID tables of make tables (W in um, density in uA/um).

.subckt conveyor Y XS X Z IB VCM EN VDD VSS

* ------------------------------------------------------------------ bias
* IB brings 10 uA from the bias block
XMB0   IB    IB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1    nf=1  ad=1.015 as=1.015 pd=7.58 ps=7.58  $ nmos unit 10 uA: gm/ID 12 at L 1
XMB1   vbp   IB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1    nf=1  ad=1.015 as=1.015 pd=7.58 ps=7.58
XMB2   vbp   vbp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=12     l=1    nf=1  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pmos unit 10 uA at 0.83 uA/um
XMB3   vbpf  IB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1    nf=1  ad=1.015 as=1.015 pd=7.58 ps=7.58
XMB4   vbpf  vbpf  VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=5      l=1    nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58  $ fold source unit, 2 uA/um

* fold cascode gates: a replica of each cascode above a drop that sets
* the fold source voltage, IB times R for the top (0.3 V) and a
* weak-inversion diode in parallel with R for the bottom (0.35 V), which
* keeps the P pair out of triode at 0.29 V input at ff, 85 C
XMB5   vcp   IB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1    nf=1  ad=1.015 as=1.015 pd=7.58 ps=7.58
XMB6   vcp   vcp   cpr   VDD   sky130_fd_pr__pfet_01v8_lvt w=11     l=0.35 nf=1  ad=3.19 as=3.19 pd=22.58 ps=22.58  $ one XMP7 finger at its density
XRCP   VDD   cpr   VSS sky130_fd_pr__res_high_po w=0.35 l=32
XMB7   vcn   vbp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=12     l=1    nf=1  ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB8   vcn   vcn   cnr   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.2    l=0.35 nf=1  ad=0.928 as=0.928 pd=6.98 ps=6.98  $ XMN7 at its density
XRCN   cnr   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=50
XMB15  cnr   cnr   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=200    l=1    nf=8  ad=29 as=36.25 pd=202.3 ps=252.9  $ 0.05 uA/um

* Z cascode gates. The Z PMOS main sits at IB times R, which grows with
* the peak current where the bias block runs high (ff, 85 C). The Z NMOS
* main sits at the drop across a weak-inversion diode in parallel with R,
* which moves less over the corners and leaves its cascode room at ss.
XMB9   vzp   IB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1    nf=1  ad=1.015 as=1.015 pd=7.58 ps=7.58
XMB10  vzp   vzp   zpr   VDD   sky130_fd_pr__pfet_01v8_lvt w=19.35  l=0.5  nf=1  ad=5.612 as=5.612 pd=39.28 ps=39.28  $ one XMZPC finger
XRZP   VDD   zpr   VSS sky130_fd_pr__res_high_po w=0.35 l=37
XMB11  vzn   vbp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=12     l=1    nf=1  ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB12  vzn   vzn   znr   VSS   sky130_fd_pr__nfet_01v8_lvt w=6.45   l=0.5  nf=1  ad=1.87 as=1.87 pd=13.48 ps=13.48  $ one XMZNC finger
XMB14  znr   znr   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=200    l=1    nf=8  ad=29 as=36.25 pd=202.3 ps=252.9  $ 0.05 uA/um
XRZN   znr   VSS   VSS sky130_fd_pr__res_high_po w=0.35 l=42

* ------------------------------------------------------------------ class-AB stacks
* Each stack holds two X fingers and a floating replica at 20 uA, so the
* quiescent X current J is 26 x IB (270 uA at tt, 153 uA at ss_cold). The
* replicas sit at the X devices' length. Every stacked and floating device
* has its body on its source (own n-well, or isolated p-well over deep
* n-well), which takes the body effect out of the 1.7 V stack.
XMSP1  sp1   sp1   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=32.61  l=1    nf=2  ad=4.728 as=9.457 pd=33.19 ps=66.38  $ two XMXP fingers at 15/13 of their width
XMSP2  vabp  vabp  sp1   sp1   sky130_fd_pr__pfet_01v8_lvt w=32     l=0.5  nf=2  ad=4.64 as=9.28 pd=32.58 ps=65.16  $ = XMFP2
XMSP3  vabp  IB    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=7      l=1    nf=2  ad=1.015 as=2.03 pd=7.58 ps=15.16  $ 20 uA
XMSN1  sn1   sn1   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=9.376  l=1    nf=2  ad=1.36 as=2.719 pd=9.956 ps=19.91  $ two XMXN fingers at 15/13 of their width
XMSN2  vabn  vabn  sn1   sn1   sky130_fd_pr__nfet_01v8_lvt w=6.4    l=0.5  nf=2  ad=0.928 as=1.856 pd=6.98 ps=13.96  $ = XMFN2
XMSN3  vabn  vbp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=24     l=1    nf=2  ad=3.48 as=6.96 pd=24.58 ps=49.16  $ 20 uA

* ------------------------------------------------------------------ input pairs
XMN1   fr    Y     tn    VSS   sky130_fd_pr__nfet_01v8_lvt w=60     l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ 1.8 uA/um at 111 uA: gm/ID 19; L 0.25 keeps the gate on XS small
XMN2   fl    XS    tn    VSS   sky130_fd_pr__nfet_01v8_lvt w=60     l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* P pair in its own well, tied to its common source
XMP1   gr    Y     tp    tp    sky130_fd_pr__pfet_01v8_lvt w=234    l=0.35 nf=18 ad=33.93 as=37.7 pd=239.2 ps=265.8  $ 0.68 uA/um at 160 uA: gm/ID 14
XMP2   gl    XS    tp    tp    sky130_fd_pr__pfet_01v8_lvt w=234    l=0.35 nf=18 ad=33.93 as=37.7 pd=239.2 ps=265.8
XMPT   tp    vbp   VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=384    l=1    nf=32 ad=55.68 as=59.16 pd=393.3 ps=417.9  $ tail 320 uA, 32 units

* ------------------------------------------------------------------ tail current switch
* MSW hands the tail to the N pair as Y rises past VCM. MNT copies 18/26
* of it into the N pair and MNC 3/26 into MPD, so that above VCM the two
* conveyors draw 0.52 mA more and the supply stays under 3 mA at 1.35 V
* input CM. MPCL and MPCR return half the N tail to each fold node, which
* keeps the summing branches at 40 uA over the input range.
XMSW   sw    VCM   tp    tp    sky130_fd_pr__pfet_01v8_lvt w=234    l=0.35 nf=18 ad=33.93 as=37.7 pd=239.2 ps=265.8  $ matches MP1
XMND   sw    sw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=208    l=1    nf=26 ad=30.16 as=32.48 pd=215.5 ps=232.1  $ 1.5 uA/um, Vdsat 0.10
XMNT   tn    sw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=144    l=1    nf=18 ad=20.88 as=23.2 pd=149.2 ps=165.8  $ 18 of MND's 26 units: N tail 222 uA
XMNC   cp    sw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=24     l=1    nf=3  ad=4.64 as=4.64 pd=33.16 ps=33.16  $ 3 units: 37 uA
XMPD   cp    cp    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=24     l=1    nf=2  ad=3.48 as=6.96 pd=24.58 ps=49.16  $ 1.5 uA/um at 37 uA
XMPCL  fl    cp    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=72     l=1    nf=6  ad=10.44 as=13.92 pd=73.74 ps=98.32  $ 3 MPD: half the N tail
XMPCR  fr    cp    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=72     l=1    nf=6  ad=10.44 as=13.92 pd=73.74 ps=98.32

* ------------------------------------------------------------------ summing folds
XMP5   fl    vbpf  VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=20     l=1    nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 40 uA, Vdsat 0.25
XMP6   fr    vbpf  VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=20     l=1    nf=2  ad=2.9 as=5.8 pd=20.58 ps=41.16
XMP7   a1    vcp   fl    VDD   sky130_fd_pr__pfet_01v8_lvt w=44     l=0.35 nf=4  ad=6.38 as=9.57 pd=45.16 ps=67.74  $ 0.9 uA/um, short for a fold pole well above the crossover
XMP8   a2    vcp   fr    VDD   sky130_fd_pr__pfet_01v8_lvt w=44     l=0.35 nf=4  ad=6.38 as=9.57 pd=45.16 ps=67.74
XMN5   gl    b1    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=14     l=1    nf=2  ad=2.03 as=4.06 pd=14.58 ps=29.16  $ 40 to 250 uA, Vdsat 0.25 at the top
XMN6   gr    b1    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=14     l=1    nf=2  ad=2.03 as=4.06 pd=14.58 ps=29.16
XMN7   b1    vcn   gl    VSS   sky130_fd_pr__nfet_01v8_lvt w=12.8   l=0.35 nf=2  ad=1.856 as=3.712 pd=13.38 ps=26.76  $ 3.1 uA/um, short for the same reason
XMN8   b2    vcn   gr    VSS   sky130_fd_pr__nfet_01v8_lvt w=12.8   l=0.35 nf=2  ad=1.856 as=3.712 pd=13.38 ps=26.76

* ------------------------------------------------------------------ floating class-AB control
* MFP1 and MFN1 copy the control into the mirror branch
XMFP1  b1    vabp  a1    a1    sky130_fd_pr__pfet_01v8_lvt w=32     l=0.5  nf=2  ad=4.64 as=9.28 pd=32.58 ps=65.16  $ 20 uA, 0.63 uA/um
XMFN1  a1    vabn  b1    b1    sky130_fd_pr__nfet_01v8_lvt w=6.4    l=0.5  nf=2  ad=0.928 as=1.856 pd=6.98 ps=13.96  $ 20 uA, gm/ID 15
XMFP2  b2    vabp  a2    a2    sky130_fd_pr__pfet_01v8_lvt w=32     l=0.5  nf=2  ad=4.64 as=9.28 pd=32.58 ps=65.16
XMFN2  a2    vabn  b2    b2    sky130_fd_pr__nfet_01v8_lvt w=6.4    l=0.5  nf=2  ad=0.928 as=1.856 pd=6.98 ps=13.96

* ------------------------------------------------------------------ push-pull X and Z outputs
* L 1 on both sides keeps lambda(n) near lambda(p). X is sized for its
* peak current at ss, 85 C (J (x + sqrt(1 + x^2)), 360 uA) with Vdsat at
* most 0.19 V, so that 1.41 V on X at 1.7 V leaves 0.1 V. The Z copies
* are 7 % wider than X, which cancels the typical copy loss of the Z mains
* sitting at 0.35 V against about 0.85 V on X.
XMXP   X     a2    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=423.8  l=1    nf=30 ad=61.45 as=65.55 pd=432.5 ps=461.3  $ J at 0.61 uA/um, gm/ID 12
XMXN   X     b2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=121.9  l=1    nf=30 ad=17.68 as=18.85 pd=130.6 ps=139.3  $ J at 2.1 uA/um, gm/ID 13
XMZP   zp    a2    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt w=452.3  l=1    nf=31 ad=67.7 as=67.7 pd=476.2 ps=476.2
XMZPC  Z     vzp   zp    VDD   sky130_fd_pr__pfet_01v8_lvt w=600    l=0.5  nf=31 ad=89.81 as=89.81 pd=628.6 ps=628.6  $ 0.65 uA/um at the peak: Vdsat 0.10
XMZN   zn    b2    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=130.1  l=1    nf=31 ad=19.47 as=19.47 pd=143.6 ps=143.6
XMZNC  Z     vzn   zn    VSS   sky130_fd_pr__nfet_01v8_lvt w=200    l=0.5  nf=31 ad=29.94 as=29.94 pd=215.7 ps=215.7  $ 2 uA/um at the peak: Vdsat 0.10

* ------------------------------------------------------------------ power-down
* EN low holds every gate of the cell at a rail, the P gates at VDD and the
* N gates at VSS, so that no device conducts and no node is left on its
* capacitors. Standard-threshold switches of two 0.42 um fingers at L 0.5
* (the shortest whose pins the drawn rows can reach) leak picoamperes when
* open. Closed, the PMOS is 12.9 kOhm at ss, -40 C and 1.7 V, so a2, the
* largest node at about 13 pF, empties with a time constant under 0.2 us.
XMIN   enb   EN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ EN inverter
XMIP   enb   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.68 l=0.5  nf=2 ad=0.2436 as=0.4872 pd=2.26 ps=4.52
XSA2   a2    EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ X and Z PMOS off
XSABP  vabp  EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ floating PMOS off
XSSP1  sp1   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XSBP   vbp   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ tail and P sources off
XSBPF  vbpf  EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ fold sources off
XSCP   vcp   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ P cascodes off
XSZP   vzp   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XSPD   cp    EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ current return off
XSB2   b2    enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ X and Z NMOS off
XSB1   b1    enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ mirror off
XSABN  vabn  enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ floating NMOS off
XSSN1  sn1   enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XSIB   IB    enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ N sources off
XSCN   vcn   enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ N cascodes off
XSZN   vzn   enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
XSSW   sw    enb   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84  $ N tail off

* ------------------------------------------------------------------ compensation
* The output gates are the dominant node. XCAB holds a2 and b2 together
* above the floating devices' corner, so both X devices stay driven
* whichever pair conducts, and XCAB1 does the same in the mirror branch.
* XCAG and XCBG lower the crossover by about a tenth, which the drawn
* core's wiring on the fold, mirror and X nodes needs for its phase margin.
XCAB   b2    a2    sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
XCAB1  b1    a1    sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCAG   a2    VDD   sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XCBG   b2    VSS   sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
* cascode gate decoupling
XCDN   vcn   VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCDP   vcp   VDD   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCZN   vzn   VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCZP   vzp   VDD   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends conveyor
