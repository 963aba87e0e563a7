* trim DAC stand-in: reference loop T = a0 / ((1 + s/p1) (1 + s/p2)), and the ZS levels
* that set the second poles of the buffer stand-ins

.subckt trim_dac VREF O0 O1 O2 O3 O4 O5 ZSP ZSN PPED VDDA VSS NB PB NCAS PBC
gsignal VSS first VREF VSS 1m
xinputb first rref_top VSS VSS standin_fet
rfirst first VSS {iref_a0 / 1m}
cfirst first VSS {1 / (2 * 3.141592654 * iref_a0 / 1m * iref_p1)}
ebuffer buffered VSS first VSS 1
rsecond buffered rref_top 1
csecond rref_top VSS {1 / (2 * 3.141592654 * iref_p2)}
vzsp ZSP VSS {bufp_p2 / 100meg}
vzsn ZSN VSS {bufn_p2 / 100meg}
.ends trim_dac
