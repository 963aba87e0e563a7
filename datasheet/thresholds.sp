haucia input thresholds of EN and of the code pins

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
.param gcode=0 ocode=0

* EN rises over 20 us, then G4 and O5 in turn; dc sweeps of these pins need gmin stepping
* at every point and did not finish
vdd_src vdd_pin 0 {vdd}
ven en_pin 0 pwl(0 0 20u {vdd})
vexc_src exc 0 {vexc}

.control
op
let top = v(vdd_pin)
set top = "$&top"

* every gain pin drives the same local inverter, and every offset pin too, so G4 and O5,
* the largest steps, stand for them
alter @vg4[pwl] = [ 0 0 25u 0 45u $top ]
alter @vo5[pwl] = [ 0 0 45u 0 65u $top ]
save v(xdut.xbias.enb) v(en) v(g4) v(o5) v(outp)
tran 20n 65u 0 50n

* EN: VIL where its inverter's output is still at 90% of VDD, VIH where it has fallen to 10%
let enable_b = v(xdut.xbias.enb)
let high_mark = $top * 0.9
let low_mark = $top * 0.1
meas tran en_low_time when enable_b = high_mark fall=1
meas tran en_high_time when enable_b = low_mark fall=1
meas tran en_vil find v(en) at=en_low_time
meas tran en_vih find v(en) at=en_high_time

* code pins: VIL and VIH at 10% and 90% of the output's step
meas tran g_first find v(outp) at=25u
meas tran g_last find v(outp) at=45u
let g_low_mark = g_first + 0.1 * (g_last - g_first)
let g_high_mark = g_first + 0.9 * (g_last - g_first)
meas tran g_low_time when v(outp) = g_low_mark cross=1 from=25u to=45u
meas tran g_high_time when v(outp) = g_high_mark cross=1 from=25u to=45u
meas tran g_vil find v(g4) at=g_low_time
meas tran g_vih find v(g4) at=g_high_time

meas tran o_first find v(outp) at=45u
meas tran o_last find v(outp) at=65u
let o_low_mark = o_first + 0.1 * (o_last - o_first)
let o_high_mark = o_first + 0.9 * (o_last - o_first)
meas tran o_low_time when v(outp) = o_low_mark cross=1 from=45u to=65u
meas tran o_high_time when v(outp) = o_high_mark cross=1 from=45u to=65u
meas tran o_vil find v(o5) at=o_low_time
meas tran o_vih find v(o5) at=o_high_time

echo "en_vil_v = $&en_vil"
echo "en_vih_v = $&en_vih"
echo "g_vil_v = $&g_vil"
echo "g_vih_v = $&g_vih"
echo "o_vil_v = $&o_vil"
echo "o_vih_v = $&o_vih"
.endc

.end
