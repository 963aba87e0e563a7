* test stand-in for the wake and sleep benches: first-order settling after EN, time constant by
* gain code 31 (G0), offset code 63 (O0) and a negative input
.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
btarget target 0 v=v(en) > 0.9 ? 40 * (v(inp) - v(inn)) : 0
bsettle 0 out i=(v(target) - v(out)) / (v(inp) < v(inn) ? tau_negative : v(g0) > 0.9 ? (v(o0) > 0.9 ? tau_top : tau_swing) : tau_mid) * 1p
cout out 0 1p
eoutp outp 0 out 0 0.5
eoutn outn 0 out 0 -0.5
bsupply vdd 0 i=v(en) > 0.9 ? idd_on : idd_off
.ends haucia
