.subckt haucia VDD VSS EN INP INN VREF G0 G1 G2 G3 G4 O0 O1 O2 O3 O4 O5 OUTP OUTN

xbias VDD VSS EN VDDA NB PB NCAS PCAS PBC bias

xcore INP INN ZSP ZSN ZP ZN VDDA VSS NB PB NCAS PCAS PBC PPED G0 G1 G2 G3 G4 core

xdac VREF O0 O1 O2 O3 O4 O5 ZSP ZSN PPED VDDA VSS NB PB NCAS PBC trim_dac

xbufp ZP OUTP VDDA VSS NB PB buffer
xbufn ZN OUTN VDDA VSS NB PB buffer

* routing between blocks
CwVDDA VDDA VSS 50f
CwNB NB VSS 40f
CwPB PB VSS 40f
CwNCAS NCAS VSS 30f
CwPBC PBC VSS 30f
CwPCAS PCAS VSS 20f
CwPPED PPED VSS 20f
CwZSP ZSP VSS 15f
CwZSN ZSN VSS 15f
CwZP ZP VSS 15f
CwZN ZN VSS 15f
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f

.ends haucia
