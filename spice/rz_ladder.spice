* strings of the unit device, so RZ, RX and RREF share one geometry
.subckt rz_string2 A B VSS
xfirst A middle VSS sky130_fd_pr__res_high_po_1p41 l=1.69
xsecond middle B VSS sky130_fd_pr__res_high_po_1p41 l=1.69
.ends rz_string2

.subckt rz_string4 A B VSS
xfirst A middle VSS rz_string2
xsecond middle B VSS rz_string2
.ends rz_string4

.subckt rz_string8 A B VSS
xfirst A middle VSS rz_string4
xsecond middle B VSS rz_string4
.ends rz_string8

.subckt rz_string16 A B VSS
xfirst A middle VSS rz_string8
xsecond middle B VSS rz_string8
.ends rz_string16

.subckt rz_string32 A B VSS
xfirst A middle VSS rz_string16
xsecond middle B VSS rz_string16
.ends rz_string32

.subckt rz_string64 A B VSS
xfirst A middle VSS rz_string32
xsecond middle B VSS rz_string32
.ends rz_string64

.subckt rz_ladder Z VDDA VSS G0 G1 G2 G3 G4

* base, 103 units
xbase64 Z base1 VSS rz_string64
xbase32 base1 base2 VSS rz_string32
xbase4 base2 base3 VSS rz_string4
xbase2 base3 base4 VSS rz_string2
xbase1 base4 top4 VSS sky130_fd_pr__res_high_po_1p41 l=1.69

* binary segments, largest next to the base
xsegment16 top4 top3 VSS rz_string16
xsegment8 top3 top2 VSS rz_string8
xsegment4 top2 top1 VSS rz_string4
xsegment2 top1 top0 VSS rz_string2
xsegment1 top0 VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.69

* segment shorts, closed while the bit is low
* the shorts sit at the VSS end below 0.2 V, where the nfet carries the
* conduction, so the pfet is kept small and only balances the gate charge
XMN4 top4 short4 top3 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ four in series below 150 ohm at ss 105 C
XMP4 top4 G4 top3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charge balance
XMN3 top3 short3 top2 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ four in series below 150 ohm at ss 105 C
XMP3 top3 G3 top2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charge balance
XMN2 top2 short2 top1 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ four in series below 150 ohm at ss 105 C
XMP2 top2 G2 top1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charge balance
XMN1 top1 short1 top0 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ four in series below 150 ohm at ss 105 C
XMP1 top1 G1 top0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charge balance
XMN0 top0 short0 VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ four in series below 150 ohm at ss 105 C
XMP0 top0 G0 VSS VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ charge balance

* local inverters
XMIN4 short4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMIP4 short4 G4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice for balance
XMIN3 short3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMIP3 short3 G3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice for balance
XMIN2 short2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMIP2 short2 G2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice for balance
XMIN1 short1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMIP1 short1 G1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice for balance
XMIN0 short0 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XMIP0 short0 G0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice for balance

.ends rz_ladder
