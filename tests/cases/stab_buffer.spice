* buffer stand-in: T = a0 / ((1 + s/p1) (1 + s/p2)), with p2 at 100 MHz for each volt on IN
* The signal reaches the first node through a pole of its own, so the closed-loop
* response H differs from T / (1 + T).

.subckt buffer IN OUT VDDA VSS NB PB
esignal signal_drive VSS IN VSS 1
rsignal signal_drive signal 1
csignal signal VSS {1 / (2 * 3.141592654 * buf_signal_pole)}
gsignal VSS first signal VSS 1m
xmin first OUT VSS VSS standin_fet
rfirst first VSS {buf_a0 / 1m}
cfirst first VSS {1 / (2 * 3.141592654 * buf_a0 / 1m * buf_p1)}
* the input level terms of both sources cancel, since second equals first at dc
bcharge VSS second i=v(IN) * v(first)
bleak second VSS i=v(IN) * v(second)
csecond second VSS {1 / (2 * 3.141592654 * 100meg)}
edrive OUT VSS second VSS 1
.ends buffer
