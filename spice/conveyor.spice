.subckt conveyor Y X ZS Z VDDA VSS NB PB NCAS PCAS PBC PPED

* error amplifier
XM1 drain1 Y tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 120 um2 for offset, weak inversion
XM2 drain2 X tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matches M1
XM3 mirror shield drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ short, low drain cap
XM4 amp shield drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches M3
XML1 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt for headroom at ss
XML2 amp mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches ML1

* self-cascoded tail
* each sink shares its gate with an lvt cascode, which holds the sink drain near the
* threshold difference (0.14 to 0.19 V) and leaves 0.17 V across the cascode at ss,
* -40 C and Y = 0.9 V, where a cascoded NB unit has no room
XMT1 sink1 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the nb unit width for a low drain voltage
XMTC1 tail tailbias sink1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, saturated on 0.1 V
XMT2 sink2 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTC2 tail tailbias sink2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail replica
XMTB tailbias PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source
XMTD tailbias tailbias replica VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches MTC1
XMTR replica tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches MT1

* input follower
* the cascode gates and CO hang off a copy of Y rather than the tail, so they move with
* the input but not with X, and the X loop has no path around M2 through them
XMF VDDA Y follow VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ copy of M1, so follow sits at the tail
XMT3 sink3 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ returns the shift branch
XMTC3 follow tailbias sink3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT4 sink4 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a full unit, because a weaker follower lags the wiring load of the shield line
XMTC4 follow tailbias sink4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate
* the shift branch holds M1 and M2 at 0.20 V drain-source at tt and 0.14 V at ss, -40 C,
* because a fixed cascode gate has no window at ss, 1.6 V and Y = 1.0 V
XMSB shield PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source
XMSD shield shield shift VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica of M3
xrs shift follow VSS sky130_fd_pr__res_high_po_0p35 l=19.15  $ 20 kohm, 0.2 V over the follower

* outer miller capacitor
* in common mode X has no load but the current sources, so amp and the M7 gate would both
* integrate
* CO returns X to the mirror side of the amplifier through M3, which holds amp resistive
* and leaves one integrator in either mode
* drain1 follows Y, so a common-mode step moves both plates and draws no charge through M7
XCO1 X drain1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 7.2 pF in four units, sets both crossings, 2.8 and 4.0 MHz at tt
XCO2 X drain1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO3 X drain1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCO4 X drain1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* lead-lag at the amplifier output
* CZ returns to the supplies, since on the mirror node it would put a 1 MHz pole inside the
* loop that CO closes around M9 and M7
* lag starts wherever the header's edge divides CZ, and the amplifier slews it from there
* at 2IB, so four units on VDDA and two on VSS start it near two thirds of VDDA, within
* about 0.3 V of amp's level at every corner, where all six on VDDA started it 0.6 to 0.9 V
* high
xrz amp lag VSS sky130_fd_pr__res_high_po_0p35 l=9.09  $ 10 kohm, bounds the amplifier gain above the crossing
XCZ1 lag VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 10.8 pF in six units, damps the common-mode step
XCZ2 lag VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ3 lag VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ4 lag VDDA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ5 lag VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ6 lag VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gain stage
XM9 gate amp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same density as ML2, no systematic offset
* ID takes no cascode on NCAS, because NCAS rises about 0.5 us after NB at enable and
* a cut-off ID lets M9 wind the M7 gate up to the rail before the X loop closes
XMID gate NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ID, unit sink

* inner miller capacitor across M7 with nulling resistor
xrc gate miller VSS sky130_fd_pr__res_high_po_0p35 l=5.8  $ 6.7 kohm, above 1/gm7 for a left-half-plane zero
XCC miller X sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ merges the M7 gate and X into one integrator in common mode

* X sink and its copy
* M7 and M8 are nfet_01v8, whose threshold mismatch is 0.6 of the lvt device's for the
* same area
* their ratio is trimmed at 27 C and what is left drifts with gm/Id, so the area is set for
* that drift, and L stays short to keep the gate load of the X loop low
* Ia is two units, so full scale moves each M7 by an eighth and the two conveyors answer
* a common-mode step alike
XM7 drain7 gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 80 um2 in weak inversion, sixteen fingers of 5 um
XM5 X NCAS drain7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode
XM8 drain8 gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ matches M7
XM6 ZS NCAS drain8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches M5
XMIA1 source PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ia, two unit sources
XMIA2 source PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIC1 X PBC source VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit cascodes
XMIC2 X PBC source VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fold source and output cascode
XMFB1 fold PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ia, two unit sources
XMFB2 fold PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFP fold PPED VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ IPED, unit source
XMFC1 ZS PBC fold VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ one cascode a unit
XMFC2 ZS PBC fold VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFC3 ZS PBC fold VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M10 is lvt with its nwell on ZS, because a pfet_01v8 would need PCAS below VSS
XM10 Z PCAS ZS ZS sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica size in bias

.ends conveyor
