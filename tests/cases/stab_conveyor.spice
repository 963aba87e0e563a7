* conveyor stand-in: T = a0 L / ((1 + s/p1) (1 + s/p2)), L the divider of rdrive into the X load
* In common mode the loop gain grows by 1 + share through PPED, which cancels in differential mode.
* A lag-lead pair (pole lagp, zero lagz) follows the first stage; equal values remove it.

.SUBCKT CONVEYOR Y X ZS Z VDDA VSS NB PB NCAS PCAS PBC PPED
gsignal VSS first Y VSS 1m
XM2 first x VSS VSS
+ standin_fet rgate={conv_rgate}
rfirst first VSS {conv_a0 / 1m}
cfirst first VSS {1 / (2 * 3.141592654 * conv_a0 / 1m * conv_p1)}
bshare VSS PPED i={conv_share} * v(first)
rshare PPED VSS 1
bsum sum VSS v=v(first) + v(PPED)
rlag sum lag {max(conv_lagz / conv_lagp - 1, 1e-6)}
rlead lag lead 1
clead lead VSS {1 / (2 * 3.141592654 * conv_lagz)}
elag lagged VSS lag VSS 1
rsecond lagged second 1
csecond second VSS {1 / (2 * 3.141592654 * conv_p2)}
edrive drive VSS second VSS 1
rdrive drive X {conv_rdrive}
bz Z VSS v=v(ZS)
.ENDS CONVEYOR
