* ----------------------------------------------------------------------------
* conveyor.spice  class-AB rail-to-rail CCII+ cell
* ----------------------------------------------------------------------------
* Sizes cite the tt gm/ID tables of make tables (W in um, density in uA/um).

.subckt conveyor Y XS X Z IB VCM VDD VSS

* ------------------------------------------------------------------ bias
* IB brings 10 uA from the bias block
XMB0   IB   IB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1   nf=1  ad=1.01  as=1.01  pd=7.58  ps=7.58  $ nmos unit 10 uA: gm/ID 12 at L 1, 2.9 uA/um, Vdsat 0.13
XMB1   vbp  IB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1   nf=1  ad=1.01  as=1.01  pd=7.58  ps=7.58
XMB2   vbp  vbp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=12     l=1   nf=1  ad=3.48  as=3.48  pd=24.6  ps=24.6  $ pmos unit 10 uA: 0.83 uA/um, gm/ID 10 at L 1
XMB3   vbpf IB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1   nf=1  ad=1.01  as=1.01  pd=7.58  ps=7.58
XMB4   vbpf vbpf VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2      l=1   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ fold unit at 5 uA/um, Vdsat 0.3 for low noise

* cascode gates
XMB5   vcp  IB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1   nf=1  ad=1.01  as=1.01  pd=7.58  ps=7.58
XMB6   vcp  vcp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=3      l=2   nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ VSG 1.0 V: fold sources keep 0.35 V
XMB7   vcn  vbp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=12     l=1   nf=1  ad=3.48  as=3.48  pd=24.6  ps=24.6
XMB8   vcn  vcn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1      l=1.8 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ VGS 0.88 V: bottom mirror keeps 0.35 V
XMB9   vzp  IB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1   nf=1  ad=1.01  as=1.01  pd=7.58  ps=7.58
XMB10  vzp  vzp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=1.5    l=2   nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ Z cascode gate, zp at VDD - 0.64 V
XMB11  vzn  vbp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=12     l=1   nf=1  ad=3.48  as=3.48  pd=24.6  ps=24.6
XMB12  vzn  vzn  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.5    l=3   nf=1  ad=0.145 as=0.145 pd=1.58  ps=1.58  $ Z cascode gate, zn at 0.58 V

* ------------------------------------------------------------------ class-AB stacks
* Each stack copies an X device at 1/15 and a floating device at 1:1, so
* the quiescent X current J is 15 x 10 uA. MSP2 sits in its own source-tied well.
XMSP1  sp1  sp1  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=10.4   l=1   nf=1  ad=3.02  as=3.02  pd=21.4  ps=21.4  $ MXP / 15
XMSP2  vabp vabp sp1  sp1  sky130_fd_pr__pfet_01v8_lvt w=16     l=0.5 nf=1  ad=4.64  as=4.64  pd=32.6  ps=32.6  $ = MFP2
XMSP3  vabp IB   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.5    l=1   nf=1  ad=1.01  as=1.01  pd=7.58  ps=7.58
XMSN1  sn1  sn1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.47   l=1   nf=1  ad=1.01  as=1.01  pd=7.52  ps=7.52  $ MXN / 15
XMSN2  vabn vabn sn1  VSS  sky130_fd_pr__nfet_01v8_lvt w=3.2    l=0.5 nf=1  ad=0.928 as=0.928 pd=6.98  ps=6.98  $ = MFN2
XMSN3  vabn vbp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=12     l=1   nf=1  ad=3.48  as=3.48  pd=24.6  ps=24.6

* ------------------------------------------------------------------ input pairs
XMN1   fr   Y    tn   VSS  sky130_fd_pr__nfet_01v8_lvt w=28     l=1   nf=8  ad=4.06  as=5.07  pd=30.3  ps=37.9  $ 3.6 uA/um at 100 uA: gm/ID 11, near the P pair
XMN2   fl   XS   tn   VSS  sky130_fd_pr__nfet_01v8_lvt w=28     l=1   nf=8  ad=4.06  as=5.07  pd=30.3  ps=37.9
* P pair in its own well, tied to its common source
XMP1   gr   Y    tp   tp   sky130_fd_pr__pfet_01v8_lvt w=225    l=0.5 nf=25 ad=33.9  as=33.9  pd=242   ps=242   $ 0.44 uA/um at 100 uA: gm/ID 13 at L 0.5
XMP2   gl   XS   tp   tp   sky130_fd_pr__pfet_01v8_lvt w=225    l=0.5 nf=25 ad=33.9  as=33.9  pd=242   ps=242
XMPT   tp   vbp  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=240    l=1   nf=24 ad=34.8  as=37.7  pd=247   ps=268   $ tail 200 uA, 20 units

* ------------------------------------------------------------------ tail current switch
* MSW hands the tail to the N pair as Y rises past VCM, so the pairs share
* one tail current. MPCL and MPCR return half the N pair current to each
* fold node, which keeps the summing branches at 20 uA over the input range.
* The N pair is sized to the P pair's gm/ID, so that the transconductance
* and the loop bandwidth stay close at both ends of the range.
XMSW   sw   VCM  tp   tp   sky130_fd_pr__pfet_01v8_lvt w=225    l=0.5 nf=25 ad=33.9  as=33.9  pd=242   ps=242   $ matches MP1
XMND   sw   sw   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=128    l=1   nf=16 ad=18.6  as=20.9  pd=133   ps=149   $ gm/ID 15 at L 1: 1.6 uA/um, Vdsat 0.10
XMNT   tn   sw   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=128    l=1   nf=16 ad=18.6  as=20.9  pd=133   ps=149
XMNC   cp   sw   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=128    l=1   nf=16 ad=18.6  as=20.9  pd=133   ps=149
XMPD   cp   cp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=120    l=1   nf=12 ad=17.4  as=20.3  pd=123   ps=144   $ 1.7 uA/um at 200 uA
XMPCL  fl   cp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=60     l=1   nf=6  ad=8.7   as=11.6  pd=61.7  ps=82.3  $ MPD / 2
XMPCR  fr   cp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=60     l=1   nf=6  ad=8.7   as=11.6  pd=61.7  ps=82.3  $ MPD / 2

* ------------------------------------------------------------------ summing folds
XMP5   fl   vbpf VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4      l=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 20 uA, Vdsat 0.3
XMP6   fr   vbpf VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4      l=1   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMP7   a1   vcp  fl   VDD  sky130_fd_pr__pfet_01v8_lvt w=27     l=0.5 nf=3  ad=5.22  as=5.22  pd=37.2  ps=37.2  $ gm/ID 12 at L 0.5: 0.75 uA/um
XMP8   a2   vcp  fr   VDD  sky130_fd_pr__pfet_01v8_lvt w=27     l=0.5 nf=3  ad=5.22  as=5.22  pd=37.2  ps=37.2
XMN5   gl   b1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20     l=2   nf=2  ad=2.9   as=5.8   pd=20.6  ps=41.2  $ 20 to 120 uA, Vdsat 0.24 at 108 uA, 40 um2 for offset
XMN6   gr   b1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20     l=2   nf=2  ad=2.9   as=5.8   pd=20.6  ps=41.2
XMN7   b1   vcn  gl   VSS  sky130_fd_pr__nfet_01v8_lvt w=6.4    l=0.5 nf=1  ad=1.86  as=1.86  pd=13.4  ps=13.4  $ gm/ID 15 at L 0.5: 3.2 uA/um
XMN8   b2   vcn  gr   VSS  sky130_fd_pr__nfet_01v8_lvt w=6.4    l=0.5 nf=1  ad=1.86  as=1.86  pd=13.4  ps=13.4

* ------------------------------------------------------------------ floating class-AB control
* MFP1 and MFN1 copy the control into the mirror branch. Floating PMOS
* devices sit in wells tied to their sources.
XMFP1  b1   vabp a1   a1   sky130_fd_pr__pfet_01v8_lvt w=16     l=0.5 nf=1  ad=4.64  as=4.64  pd=32.6  ps=32.6  $ 10 uA, 0.6 uA/um
XMFN1  a1   vabn b1   VSS  sky130_fd_pr__nfet_01v8_lvt w=3.2    l=0.5 nf=1  ad=0.928 as=0.928 pd=6.98  ps=6.98  $ 10 uA, gm/ID 15 at L 0.5
XMFP2  b2   vabp a2   a2   sky130_fd_pr__pfet_01v8_lvt w=16     l=0.5 nf=1  ad=4.64  as=4.64  pd=32.6  ps=32.6
XMFN2  a2   vabn b2   VSS  sky130_fd_pr__nfet_01v8_lvt w=3.2    l=0.5 nf=1  ad=0.928 as=0.928 pd=6.98  ps=6.98

* ------------------------------------------------------------------ push-pull X and Z outputs
* L 1 on both sides gives lambda of 0.13 to 0.19 /V (gm/ID over gm/gds in the
* L 1 rows), so the Z copy error moves little with the input CM. Z has 27
* fingers against 26 in X to cancel the typical current-gain error. The
* NMOS area (52 um2) is set by the Z offset current.
XMXP   X    a2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=156    l=1   nf=26 ad=22.6  as=24.4  pd=164   ps=176   $ J 150 uA: 0.96 uA/um, gm/ID 10 at L 1
XMXN   X    b2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=52     l=1   nf=26 ad=7.54  as=8.12  pd=59.5  ps=64.1  $ J 150 uA: 2.9 uA/um, gm/ID 12 at L 1
XMZP   zp   a2   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=162    l=1   nf=27 ad=24.4  as=24.4  pd=176   ps=176
XMZPC  Z    vzp  zp   VDD  sky130_fd_pr__pfet_01v8_lvt w=216    l=0.35 nf=27 ad=32.5  as=32.5  pd=232   ps=232   $ 1.3 uA/um at the 270 uA peak: Vdsat 0.11
XMZN   zn   b2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=54     l=1   nf=27 ad=8.12  as=8.12  pd=64.1  ps=64.1
XMZNC  Z    vzn  zn   VSS  sky130_fd_pr__nfet_01v8_lvt w=81     l=0.35 nf=27 ad=12.2  as=12.2  pd=92.1  ps=92.1  $ 3.3 uA/um at the peak: Vdsat 0.10

* ------------------------------------------------------------------ phase-lag compensation
* 0.97 pF and 3.6 kOhm on the PMOS gate, 0.65 pF and 3.0 kOhm on the NMOS
* gate. The lighter network on the NMOS side keeps the P pair path fast at
* low input CM, and the common-mode loop closes through CCM.
XRCA  a2   ca   VSS  sky130_fd_pr__res_high_po w=1 l=10
XCCA  ca   VDD  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRCB  b2   cb   VSS  sky130_fd_pr__res_high_po w=1 l=8
XCCB  cb   VSS  sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* wire estimates
cwa2  a2   VSS  15f
cwb2  b2   VSS  15f
cwx   X    VSS  10f

.ends conveyor
