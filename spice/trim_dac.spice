* unit sink: two long devices in series under a cascode, 0.9 % sigma at 100 nA
.subckt dac_unit D UNIT NCAS VSS
xcascode D NCAS drain VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide for vgs, sink drain near 0.45 v
xupper drain UNIT middle VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ strong inversion at 100 na
xlower middle UNIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ l=16 is the model's safe bound, so two in series

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwdrain drain VSS 0.26f  $ 3 um
Cwmiddle middle VSS 0.26f  $ 3 um

.ends dac_unit

.subckt dac_units2 D UNIT NCAS VSS
xfirst D UNIT NCAS VSS dac_unit
xsecond D UNIT NCAS VSS dac_unit
.ends dac_units2

.subckt dac_units4 D UNIT NCAS VSS
xfirst D UNIT NCAS VSS dac_units2
xsecond D UNIT NCAS VSS dac_units2
.ends dac_units4

.subckt dac_units8 D UNIT NCAS VSS
xfirst D UNIT NCAS VSS dac_units4
xsecond D UNIT NCAS VSS dac_units4
.ends dac_units8

.subckt dac_units16 D UNIT NCAS VSS
xfirst D UNIT NCAS VSS dac_units8
xsecond D UNIT NCAS VSS dac_units8
.ends dac_units16

.subckt dac_units32 D UNIT NCAS VSS
xfirst D UNIT NCAS VSS dac_units16
xsecond D UNIT NCAS VSS dac_units16
.ends dac_units32

* steering pair with its local inverters, high bit to ZSP
.subckt dac_steer BIT D ZSP ZSN VDDA VSS
xinvertn bitn BIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xinvertp bitn BIT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffern bitp bitn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufferp bitp bitn VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsteerp ZSP bitp D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ l=0.5 for low leakage when off
xsteern ZSN bitn D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwbitn bitn VSS 0.85f  $ 10 um
Cwbitp bitp VSS 0.85f  $ 10 um

.ends dac_steer

* strings of the unit resistor, the geometry of RZ and RX
.subckt dac_rstring2 A B VSS
xfirst A middle VSS sky130_fd_pr__res_high_po_1p41 l=1.69
xsecond middle B VSS sky130_fd_pr__res_high_po_1p41 l=1.69

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwmiddle middle VSS 0.26f  $ 3 um

.ends dac_rstring2

.subckt dac_rstring8 A B VSS
xfirst A middle1 VSS dac_rstring2
xsecond middle1 middle2 VSS dac_rstring2
xthird middle2 middle3 VSS dac_rstring2
xfourth middle3 B VSS dac_rstring2

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwmiddle1 middle1 VSS 0.51f  $ 6 um
Cwmiddle2 middle2 VSS 0.51f  $ 6 um
Cwmiddle3 middle3 VSS 0.51f  $ 6 um

.ends dac_rstring8

.subckt dac_rstring32 A B VSS
xfirst A middle1 VSS dac_rstring8
xsecond middle1 middle2 VSS dac_rstring8
xthird middle2 middle3 VSS dac_rstring8
xfourth middle3 B VSS dac_rstring8

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwmiddle1 middle1 VSS 1.7f  $ 20 um
Cwmiddle2 middle2 VSS 1.7f  $ 20 um
Cwmiddle3 middle3 VSS 1.7f  $ 20 um

.ends dac_rstring32

* tail bias stack of NB units
.subckt dac_stack2 D NB S VSS
xupper D NB middle VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ nb unit
xlower middle NB S VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwmiddle middle VSS 0.26f  $ 3 um

.ends dac_stack2

.subckt dac_stack8 D NB S VSS
xfirst D NB middle1 VSS dac_stack2
xsecond middle1 NB middle2 VSS dac_stack2
xthird middle2 NB middle3 VSS dac_stack2
xfourth middle3 NB S VSS dac_stack2

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwmiddle1 middle1 VSS 0.68f  $ 8 um
Cwmiddle2 middle2 VSS 0.68f  $ 8 um
Cwmiddle3 middle3 VSS 0.68f  $ 8 um

.ends dac_stack8

* replica diodes for the unit precharge
.subckt dac_replica4 D VSS
xfirst D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 13 1/3 unit squares, within 4 mv of the unit line
xsecond D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfourth D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_replica4

.subckt trim_dac VREF O0 O1 O2 O3 O4 O5 ZSP ZSN PPED VDDA VSS NB PB NCAS PBC

* amplifier bias, sixteen nb units in series for ib/16
xstackupper tailbias NB tailstack VSS dac_stack8
xstacklower tailstack NB VSS VSS dac_stack8
xbiasdiode1 tailbias tailbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gates keep this line fast
xbiasdiode2 tailbias tailbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference amplifier
* the amplifier drives PPED itself, because a pedestal diode above an nmos follower
* leaves no headroom for VREF at the slow corner (pfet vsg near 1.3 v)
xtail tail tailbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half a bias diode, about 0.3 ua
xinputa inleft VREF tail VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair, nwell on vdda for output swing
xinputb inright rref_top tail VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloada inleft inleft VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long l for low offset
xloadb inright inright VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorn turn inleft VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirrorp turn turn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate keeps the mirror pole high
xpullup PPED turn VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unity copies keep the margin at ss
xpulldown PPED inright VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pedestal unit into rref, 64 + 16 + 8 + 2 + 1 units and three in parallel
xpedestal pedestal PPED VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as the conveyor pedestal device
xpedcascode rref_top PBC pedestal VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pbc cascode matches its drain
xrrefa rref_top rref1 VSS sky130_fd_pr__res_high_po_1p41 l=1.69  $ 91 1/3 units give 8.2 ua
xrrefb rref_top rref1 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
xrrefc rref_top rref1 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
xrref32a rref1 rref2 VSS dac_rstring32
xrref32b rref2 rref3 VSS dac_rstring32
xrref16a rref3 rref4 VSS dac_rstring8
xrref16b rref4 rref5 VSS dac_rstring8
xrref8 rref5 rref6 VSS dac_rstring8
xrref2 rref6 rref7 VSS dac_rstring2
xrref1 rref7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.69

* unit reference, 82 units set Iu near 100 na from one IPED copy
* the diode share is this large to bring the unit line time constant near 200 ns
xcopy unitcopy PPED VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as the pedestal unit
xcopycascode unit PBC unitcopy VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode32a unit unit NCAS VSS dac_units32
xdiode32b unit unit NCAS VSS dac_units32
xdiode16 unit unit NCAS VSS dac_units16
xdiode2 unit unit NCAS VSS dac_units2

* binary bits
xsteer0 O0 bit0 ZSP ZSN VDDA VSS dac_steer
xsinks0 bit0 unit NCAS VSS dac_unit
xsteer1 O1 bit1 ZSP ZSN VDDA VSS dac_steer
xsinks1 bit1 unit NCAS VSS dac_units2
xsteer2 O2 bit2 ZSP ZSN VDDA VSS dac_steer
xsinks2 bit2 unit NCAS VSS dac_units4
xsteer3 O3 bit3 ZSP ZSN VDDA VSS dac_steer
xsinks3 bit3 unit NCAS VSS dac_units8
xsteer4 O4 bit4 ZSP ZSN VDDA VSS dac_steer
xsinks4 bit4 unit NCAS VSS dac_units16
xsteer5 O5 bit5 ZSP ZSN VDDA VSS dac_steer
xsinks5 bit5 unit NCAS VSS dac_units32

* standing unit on ZSN, through a switch that matches the bit switches
xstanding ZSN VDDA standing VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinks6 standing unit NCAS VSS dac_unit

* start-up timer
* while NCAS is low the timer is cleared, then a PB copy charges the capacitor for about 300 ns
xsensehold sense VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ about 250 ff, sets the tie time
xtimer sense PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ib/16, no current once sense is at vdda
xrearmp rearm NCAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, ncas near 1 v leaves it barely on
xrearmn rearm NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear sense rearm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartp start sense VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, little crowbar on the slow edge
xstartn start sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pedestal tie
* within 60 mV of the final PPED at every corner, so the amplifier only trims the rest
xtiepedn PPED start PB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small charge on release
xtiepedp PPED sense PB VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unit line precharge, 60 ua from PB into 44 replica diodes
xfeed1 feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pb unit, 10 ua
xfeed2 feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeed3 feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeed4 feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeed5 feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeed6 feed PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeedswitch replica sense feed VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ below the copies, keeps their vsg
xreplica1 replica VSS dac_replica4
xreplica2 replica VSS dac_replica4
xreplica3 replica VSS dac_replica4
xreplica4 replica VSS dac_replica4
xreplica5 replica VSS dac_replica4
xreplica6 replica VSS dac_replica4
xreplica7 replica VSS dac_replica4
xreplica8 replica VSS dac_replica4
xreplica9 replica VSS dac_replica4
xreplica10 replica VSS dac_replica4
xreplica11 replica VSS dac_replica4
* an nmos tie only, so its gate sits 0.7 V under its source once released and leaks nothing into the unit line
xtieunit unit start replica VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, 12 pf in about 10 ns

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwunit unit VSS 40f  $ 470 um across every sink
Cwtailbias tailbias VSS 5.1f  $ 60 um
Cwtailstack tailstack VSS 0.43f  $ 5 um
Cwtail tail VSS 1.7f  $ 20 um
Cwinleft inleft VSS 2.6f  $ 30 um
Cwinright inright VSS 2.6f  $ 30 um
Cwturn turn VSS 1.7f  $ 20 um
Cwpedestal pedestal VSS 0.85f  $ 10 um
Cwrref_top rref_top VSS 3.4f  $ 40 um
Cwrref1 rref1 VSS 0.43f  $ 5 um
Cwrref2 rref2 VSS 0.85f  $ 10 um
Cwrref3 rref3 VSS 0.85f  $ 10 um
Cwrref4 rref4 VSS 0.43f  $ 5 um
Cwrref5 rref5 VSS 0.43f  $ 5 um
Cwrref6 rref6 VSS 0.43f  $ 5 um
Cwrref7 rref7 VSS 0.26f  $ 3 um
Cwunitcopy unitcopy VSS 0.85f  $ 10 um
Cwbit0 bit0 VSS 3.4f  $ 40 um
Cwbit1 bit1 VSS 3.4f  $ 40 um
Cwbit2 bit2 VSS 3.4f  $ 40 um
Cwbit3 bit3 VSS 3.4f  $ 40 um
Cwbit4 bit4 VSS 3.4f  $ 40 um
Cwbit5 bit5 VSS 3.4f  $ 40 um
Cwstanding standing VSS 0.85f  $ 10 um
Cwsense sense VSS 1.7f  $ 20 um
Cwrearm rearm VSS 0.85f  $ 10 um
Cwstart start VSS 3.4f  $ 40 um
Cwfeed feed VSS 2.6f  $ 30 um
Cwreplica replica VSS 5.1f  $ 60 um

.ends trim_dac
