.subckt buffer IN OUT VDDA VSS NB PB

* input pair
* each nwell is tied to the common source, so the input range reaches 0.8 V at the slow corner
XMT tail PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one pb unit, 10 ua
XMIN mirror OUT tail tail sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ w/l 7 sets vsg for 0.12 v at ff and 0.8 v at ss
XMIP first IN tail tail sky130_fd_pr__pfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 112 um2 for a few mv of offset

* mirror load
XML1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide lvt keeps the pair drains low
XML2 first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches XML1

* output stage
XMO1 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ six load units for 30 ua
XMO2 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMO3 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMO4 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMO5 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMO6 OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP1 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ three pb units
XMP2 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 OUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* miller compensation
xrz first nulling VSS sky130_fd_pr__res_high_po_0p35 l=3.72 $ 4.7 kohm, zero in the left half plane
XCC nulling OUT sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, 60 degrees into 2 pf

.ends buffer
