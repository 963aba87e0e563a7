* test stand-in for the start bench: the probed devices carry set currents
.subckt bias_standin
vrail rail 0 1.8
iib rail ib pwl(0 {ib_running} 100u {ib_running} 100.01u {ib_ramp} 125u {ib_ramp} 125.01u {ib_edge}
+ 136.1u {ib_edge} 136.11u {ib_pulse} 142u {ib_pulse} 142.01u {ib_late})
xm1 ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ikick rail kick pwl(0 0 100.01u 0 100.02u {kick_ramp} 125u {kick_ramp} 125.01u {kick_edge}
+ 136.1u {kick_edge} 136.11u {kick_pulse} 142u {kick_pulse} 142.01u {kick_late})
xkick kick kick 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_standin

.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
xbias bias_standin
routp outp 0 1k
routn outn 0 1k
.ends haucia
