* test stand-in for the thd bench: gain with a square-law term until a given time
.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
bout out 0 v=gain * (v(inp) - v(inn)) + (time < square_until ? square : 0) * (v(inp) - v(inn)) ^ 2
eoutp outp 0 out 0 0.5
eoutn outn 0 out 0 -0.5
.ends haucia
