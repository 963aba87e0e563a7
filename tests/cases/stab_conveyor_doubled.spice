* conveyor stand-in whose X net reaches a second device, a sense stage off the loop

.subckt conveyor Y X ZS Z VDDA VSS NB PB NCAS PCAS PBC PPED
gsignal VSS first Y VSS 1m
xm2 first X VSS VSS standin_fet
xsense sense X VSS VSS standin_fet
rsense sense VSS 1k
rfirst first VSS {conv_a0 / 1m}
cfirst first VSS {1 / (2 * 3.141592654 * conv_a0 / 1m * conv_p1)}
rsecond first second 1
csecond second VSS {1 / (2 * 3.141592654 * conv_p2)}
edrive X VSS second VSS 1
bz Z VSS v=v(ZS)
.ends conveyor
