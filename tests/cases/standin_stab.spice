* test stand-in for the stab bench: every loop with its own second pole

.subckt core_standin inp inn
bydm ydm 0 v=(v(inp) - v(inn)) / 2
bycm ycm 0 v=(v(inp) + v(inn)) / 2
xdm ydm xdm loop_standin p2={dm_p2}
xcm ycm xcm loop_standin p2={cm_p2}
bxp xp 0 v=v(xcm) + v(xdm)
bxn xn 0 v=v(xcm) - v(xdm)
.ends core_standin

.subckt dac_standin vref
xloop vref rref_top loop_standin p2={iref_p2}
.ends dac_standin

.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN
xcore inp inn core_standin
bzp zp 0 v=0.4 + 20 * (v(inp) - v(inn))
bzn zn 0 v=0.4 - 20 * (v(inp) - v(inn))
xbufp zp outp loop_standin p2={bufp_p2}
xbufn zn outn loop_standin p2={bufn_p2}
xdac vref dac_standin
.ends haucia
