.subckt buffer IN OUT VDDA VSS NB PB

* input pair
* each nwell is tied to the common source, so the input range reaches 0.8 V at the slow corner
* the pair is kept small because Z is a high-impedance node and, near the crossing, the gate
* capacitance of XMIP ties IN to the tail (at 112 um2 it cost the loop 20 degrees)
XMT tail PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one pb unit, 10 ua
XMIN mirror OUT tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ w/l 7 sets vsg for 0.12 v at ff and 0.8 v at ss
XMIP first IN tail tail sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 28 um2, its offset is trimmed with the core's

* mirror load
XML1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ w/l 40 keeps the pair drains low at ff
XML2 first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XML1

* output stage
XMO1 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ six load units for 30 ua, 240 um2 on the first node
XMO2 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO3 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO4 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO5 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMO6 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three pb units
XMP2 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* miller compensation
xrz first nulling VSS sky130_fd_pr__res_high_po_0p35 l=6 $ 6.9 kohm, zero in the left half plane
XCC nulling OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ about 1.2 pf, 68 degrees into 2 pf at ff

* wire loads, metal1 at 0.085 ff/um over the route length beside each
Cwtail tail VSS 3.4f  $ 40 um
Cwmirror mirror VSS 3.4f  $ 40 um
Cwfirst first VSS 6.8f  $ 80 um
Cwnulling nulling VSS 1.7f  $ 20 um

.ends buffer
