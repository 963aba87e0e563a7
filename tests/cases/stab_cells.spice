* stab bench stand-ins: the cells around the loops

* stand-in fet, drain current gm times vgs and a gate resistance to the source
.subckt standin_fet d g s b gm=1m rgate=1g
gdrain d s g s {gm}
rgate g s {rgate}
.ends standin_fet

* RX unit
.subckt sky130_fd_pr__res_high_po_1p41 a b body l=1.69
r a b 667
.ends sky130_fd_pr__res_high_po_1p41

.subckt bias VDD VSS EN VDDA NB PB NCAS PCAS PBC
rvdda VDD VDDA 1
rnb NB VSS 1k
rpb PB VSS 1k
rncas NCAS VSS 1k
rpcas PCAS VSS 1k
rpbc PBC VSS 1k
.ends bias

.subckt rz_ladder Z VDDA VSS G0 G1 G2 G3 G4
rz Z VSS 80k
.ends rz_ladder
