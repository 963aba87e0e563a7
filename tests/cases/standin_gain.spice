* test stand-in for the bw, cmrr and noise benches: gain, one pole, common-mode leak, input resistor
* the pole falls by slow_0 at gain code 0 and by slow_31 at code 31, read from the code pins
.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
rin inp inq {input_r}
bamp mid 0 v=gain * (v(inq) - v(inn)) + cm_gain * ((v(inq) + v(inn)) / 2 - 0.95)
bcode code 0 v=u(v(g0) - 0.9) + 2 * u(v(g1) - 0.9) + 4 * u(v(g2) - 0.9) + 8 * u(v(g3) - 0.9) + 16 * u(v(g4) - 0.9)
bpole mid out i=v(mid, out) / (1k * (v(code) < 8 ? slow_0 : (v(code) > 24 ? slow_31 : 1)))
cpole out 0 {1 / (2 * 3.141592654 * 1k * pole)}
eoutp outp 0 out 0 0.5
eoutn outn 0 out 0 -0.5
.ends haucia
