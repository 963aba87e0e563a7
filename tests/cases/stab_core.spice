* flat core stand-in, in the form of an extracted core: both X loops of the conveyor stand-in,
* the P side drawn as two fingers, RX as six units in any order with a dummy and a load
* hung on its midpoint

.subckt core INP INN ZSP ZSN ZP ZN VDDA VSS NB PB NCAS PCAS PBC PPED G0 G1 G2 G3 G4
G0 VSS xconvp_first INP VSS 1m
X3 xconvp_first xp VSS VSS standin_fet gm=0.5m rgate={2 * conv_rgate}
X4 xconvp_first xp VSS VSS standin_fet gm=0.5m rgate={2 * conv_rgate}
R1 xconvp_first VSS {conv_a0 / 1m}
C1 xconvp_first VSS {1 / (2 * 3.141592654 * conv_a0 / 1m * conv_p1)}
B1 xconvp_sum VSS v=v(xconvp_first) + v(share)
R2 xconvp_sum xconvp_second 1
C2 xconvp_second VSS {1 / (2 * 3.141592654 * conv_p2)}
E1 xconvp_drive VSS xconvp_second VSS 1
R3 xconvp_drive xp {conv_rdrive}
G1 VSS xconvn_first INN VSS 1m
X7 xconvn_first xn VSS VSS standin_fet rgate={conv_rgate}
R4 xconvn_first VSS {conv_a0 / 1m}
C3 xconvn_first VSS {1 / (2 * 3.141592654 * conv_a0 / 1m * conv_p1)}
B2 xconvn_sum VSS v=v(xconvn_first) + v(share)
R5 xconvn_sum xconvn_second 1
C4 xconvn_second VSS {1 / (2 * 3.141592654 * conv_p2)}
E2 xconvn_drive VSS xconvn_second VSS 1
R6 xconvn_drive xn {conv_rdrive}
B3 VSS share i={conv_share / 2} * (v(xconvp_first) + v(xconvn_first))
R7 share VSS 1
X20 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.69
X21 net_1 xp VSS sky130_fd_pr__res_high_po_1p41 l=1.69
X22 net_1 net_2 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
X23 net_3 net_2 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
X24 net_3 net_4 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
X25 net_4 net_5 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
X26 xn net_5 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
C5 net_3 VSS 1f
X27 net_3 net_6 VSS sky130_fd_pr__res_high_po_1p41 l=1.69
C6 net_6 VSS 1f
B4 ZP VSS v=v(ZSP)
B5 ZN VSS v=v(ZSN)
R9 ZP VSS 80k
R10 ZN VSS 80k
.ends core
