* buffer stand-in whose feedback returns through a sense net, so no gate is on OUT

.subckt buffer IN OUT VDDA VSS NB PB
gsignal VSS first IN VSS 1m
xmin first sense VSS VSS standin_fet
rsense OUT sense 1
rfirst first VSS {buf_a0 / 1m}
cfirst first VSS {1 / (2 * 3.141592654 * buf_a0 / 1m * buf_p1)}
edrive OUT VSS first VSS 1
.ends buffer
