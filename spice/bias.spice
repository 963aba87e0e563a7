.subckt bias VDD VSS EN VDDA NB PB NCAS PCAS PBC

* enable inverter and header
xinverterp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long to cut leakage
xinvertern ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long to cut leakage
xheader1 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 120 um in all, under 15 mV at ss -40 C
xheader2 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader3 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader4 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader5 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader6 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader7 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader8 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader9 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader10 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader11 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xheader12 VDDA ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pull-downs while disabled
xdownnb NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, leaks under 20 pA at ff 105 C
xdownncas NCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the NB pull-down
* held low as well, so that PBC is not coupled up to VDDA when the header closes
xdownpbc PBC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the NB pull-down

* beta multiplier
xm1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit sink, sets NB
xm2a MIRROR NB DEGENERATE VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four units, ratio 4
xm2b MIRROR NB DEGENERATE VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c MIRROR NB DEGENERATE VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d MIRROR NB DEGENERATE VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbeta DEGENERATE VSS VSS sky130_fd_pr__res_high_po_0p35 l=7.75  $ 8.7 kohm, sets IB
xm3 NB MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source
xm4 MIRROR MIRROR VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit source

* start-up
xsensep SENSE NCAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off once NCAS is up
xsensen SENSE NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit sink, wins once NCAS is up
xkick MIRROR SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls MIRROR low to start
* NCAS restarts from VSS at every enable while PB and Ia come up at once, and with the
* cascodes off Ia drives X to VDDA, so a follower from SENSE lifts NCAS until the start-up
* lets go
xlift VDDA SENSE NCAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 2 pF of cascode gates on NCAS, off once SENSE falls

* pmos source line
* the PB load sits outside the multiplier loop, because inside it the loop took 800 ns to settle
* the header's edge couples PB up toward VDDA through about 8 pF of gates, and only the
* branch's sink pulls it back, so the branch runs at 2IB
xm5a PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two unit sinks
xm5b PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6a PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two unit sources, set PB
xm6b PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nmos cascode line
xm7a STACKN PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two units in series for IB/2
xm7b NCAS PB STACKN VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm8a NCAS NCAS REPLICAN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two cascodes in series at IB/2
xm8b REPLICAN NCAS CASCODEN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrncas CASCODEN VSS VSS sky130_fd_pr__res_high_po_0p35 l=59.38  $ 60 kohm, 0.3 V under the replica

* pmos cascode line
xrpbc VDDA CASCODEP VSS sky130_fd_pr__res_high_po_0p35 l=29.2  $ 30 kohm, 0.3 V over the replica
xm9 PBC PBC CASCODEP VDDA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ replica of the cascode
xm10 PBC NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit sink, full IB to settle in time

* m10 gate line
xm11a STACKF PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two units in series for IB/2
xm11b FOLD PB STACKF VDDA sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm12 PCAS PCAS FOLD FOLD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ m10 replica at 5 uA
xrpcas PCAS VSS VSS sky130_fd_pr__res_high_po_0p35 l=74.13  $ 75 kohm, FOLD near 1.0 V

* wire loads, metal1 at 0.085 ff/um over the route length beside each
CwENB ENB VSS 13f  $ 150 um
CwMIRROR MIRROR VSS 5.1f  $ 60 um
CwDEGENERATE DEGENERATE VSS 3.4f  $ 40 um
CwSENSE SENSE VSS 1.7f  $ 20 um
CwSTACKN STACKN VSS 0.85f  $ 10 um
CwREPLICAN REPLICAN VSS 0.85f  $ 10 um
CwCASCODEN CASCODEN VSS 2.6f  $ 30 um
CwCASCODEP CASCODEP VSS 2.6f  $ 30 um
CwSTACKF STACKF VSS 0.85f  $ 10 um
CwFOLD FOLD VSS 1.7f  $ 20 um

.ends bias
