* test stand-in for the trimrange bench: ladder gain and DAC correction from the code pins
.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
bgain gain 0 v=40 * (103 + (v(g0) > 0.9) + 2 * (v(g1) > 0.9) + 4 * (v(g2) > 0.9)
+ + 8 * (v(g3) > 0.9) + 16 * (v(g4) > 0.9)) / 119
bcode code 0 v=(v(o0) > 0.9) + 2 * (v(o1) > 0.9) + 4 * (v(o2) > 0.9) + 8 * (v(o3) > 0.9)
+ + 16 * (v(o4) > 0.9) + 32 * (v(o5) > 0.9)
bout out 0 v=v(gain) * (v(inp) - v(inn) - (v(code) - 32) * 0.4m)
eoutp outp 0 out 0 0.5
eoutn outn 0 out 0 -0.5
.ends haucia
