.subckt conveyor Y X ZS Z VDDA VSS NB PB NCAS PCAS PBC PPED

* error amplifier
XM1 drain1 Y tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 120 um2 for offset, weak inversion
XM2 drain2 X tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=3 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matches M1
XM3 mirror shield drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ short, low drain cap
XM4 amp shield drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches M3
XML1 mirror mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ lvt for headroom at ss
XML2 amp mirror VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches ML1

* self-cascoded tail
* Each sink shares its gate with an lvt cascode, which holds the sink drain near the
* threshold difference (0.14 to 0.19 V) and leaves 0.17 V across the cascode at ss,
* -40 C and Y = 0.9 V, where a cascoded NB unit has no room. The load mismatch turns
* any tail current that follows Y into an offset that follows Y.
XMT1 sink1 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the nb unit width for a low drain voltage
XMTC1 tail tailbias sink1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, saturated on 0.1 V
XMT2 sink2 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTC2 tail tailbias sink2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3 sink3 tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ returns the shift branch
XMTC3 tail tailbias sink3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail replica
XMTB tailbias PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source
XMTD tailbias tailbias replica VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches MTC1
XMTR replica tailbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches MT1

* cascode gate tracks the tail
* The shift branch holds M1 and M2 at about 0.2 V drain-source over the whole
* input range, because a fixed cascode gate has no window at ss, 1.6 V and Y = 1.0 V.
XMSB shield PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source
XMSD shield shield shift VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica of M3
xrs shift tail VSS sky130_fd_pr__res_high_po_0p35 l=19.15  $ 20 kohm, 0.2 V over the tail

* lead-lag at the amplifier output
* The open X node in common mode is an integrator of its own, so the first
* stage must look resistive (10 kohm) above a few MHz. CZ returns to the
* mirror node, which sits at the output level, so it starts without charge.
xrz amp lag VSS sky130_fd_pr__res_high_po_0p35 l=9.09  $ 10 kohm, lead-lag zero
XCZ1 lag mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ zero well below the differential crossing
XCZ2 lag mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ3 lag mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ4 lag mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ5 lag mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCZ6 lag mirror sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gain stage
XM9 gate amp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ same density as ML2, no systematic offset
* ID takes no cascode on NCAS, because NCAS rises about 0.5 us after NB at enable and
* a cut-off ID lets M9 wind the M7 gate up to the rail before the X loop closes.
XMID gate NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ID, unit sink

* miller capacitor across M7 with nulling resistor
* rc sits above 1/gm7 (about 10 kohm at ss) so that the miller zero stays in the left
* half plane and lifts the common-mode phase that the larger M7 gate takes away.
xrc gate miller VSS sky130_fd_pr__res_high_po_0p35 l=11.6  $ 12.5 kohm, left-half-plane miller zero
XCC miller X sky130_fd_pr__cap_mim_m3_1 w=24 l=24  $ sets the common-mode crossing, 15 MHz at ff

* X sink and its copy
* M7 and M8 are nfet_01v8, whose threshold mismatch is 0.6 of the lvt device's for the
* same area. Their ratio is trimmed at 27 C, and what is left drifts with gm/Id, so the
* area is set for that drift, and L stays short to keep the gate load of the X loop low.
XM7 drain7 gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 80 um2 in weak inversion, sixteen fingers of 5 um
XM5 X NCAS drain7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode
XM8 drain8 gate VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ matches M7
XM6 ZS NCAS drain8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches M5
XMIA source PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ia, unit source
XMIC X PBC source VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit cascode

* fold source and output cascode
XMFB fold PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ Ia, unit source
XMFP fold PPED VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ IPED, unit source
XMFC1 ZS PBC fold VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two cascodes for two units
XMFC2 ZS PBC fold VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M10 is lvt with its nwell on ZS, because a pfet_01v8 would need PCAS below VSS.
XM10 Z PCAS ZS ZS sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica size in bias

.ends conveyor
