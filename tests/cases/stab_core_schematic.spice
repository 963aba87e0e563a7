* core stand-in in the schematic form: two conveyor cells, RX as six units, two ladders

.subckt core INP INN ZSP ZSN ZP ZN VDDA VSS NB PB NCAS PCAS PBC PPED G0 G1 G2 G3 G4
xconvp INP xp ZSP ZP VDDA VSS NB PB NCAS PCAS PBC PPED conveyor
xconvn INN xn ZSN ZN VDDA VSS NB PB NCAS PCAS PBC PPED conveyor
XRX1 xp rx1 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
XRX2 rx1 rx2 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
XRX3 rx2 rx3 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
XRX4 rx3 rx4 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
XRX5 rx4 rx5 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
XRX6 rx5 xn VSS sky130_fd_pr__res_high_po_1p41 l=1.69
xladderp ZP VDDA VSS G0 G1 G2 G3 G4 rz_ladder
xladdern ZN VDDA VSS G0 G1 G2 G3 G4 rz_ladder
.ends core
