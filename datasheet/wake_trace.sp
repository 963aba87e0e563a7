haucia wake trace at full-scale input, mid codes

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
.param vin=0.010

* enable and bridge excitation rise together at 1 us
vdd_src vdd_pin 0 {vdd}
ven en_pin 0 pwl(0 0 1u 0 1.01u {vdd})
vexc_src exc_drv 0 pwl(0 0 1u 0 1.01u {vexc})
rexc exc_drv exc 1

.control
save v(outp) v(outn) v(en) i(vdd_src)
tran 1n 5u 0 4n
let vout = v(outp) - v(outn)
let idd = -i(vdd_src)
let enable = v(en)
set wr_singlescale
set wr_vecnames
wrdata wake_trace.dat vout idd enable
.endc

.end
