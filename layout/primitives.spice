* ----------------------------------------------------------------------------
* primitives.spice  test cell of the layout primitives
* ----------------------------------------------------------------------------
* W is the total of all fingers, 2 um a finger.

.subckt primitives D1 G1 S1 D2 G2 S2 B2 D3 G3 S3 W3 D4 G4 S4 VSS

XM1  D1  G1  S1  VSS  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2  D2  G2  S2  B2   sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* isolated p-well on its source, and W3 on the deep n-well ring alone
XM3  D3  G3  S3  S3   sky130_fd_pr__nfet_01v8     w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* n-well of its own on its source
XM4  D4  G4  S4  S4   sky130_fd_pr__pfet_01v8     w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends primitives
