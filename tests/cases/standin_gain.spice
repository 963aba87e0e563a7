* test stand-in for the bw, cmrr and noise benches: gain, one pole, common-mode leak, input resistor
.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
rin inp inq {input_r}
bamp mid 0 v=gain * (v(inq) - v(inn)) + cm_gain * ((v(inq) + v(inn)) / 2 - 0.95)
rpole mid out 1k noisy=0
cpole out 0 {1 / (2 * 3.141592654 * 1k * pole)}
eoutp outp 0 out 0 0.5
eoutn outn 0 out 0 -0.5
.ends haucia
