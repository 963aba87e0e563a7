haucia core gain at mid codes, from full scale of both signs

.include spice/core.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include spice/buffer.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
alterparam vin=0.010
reset
op
let positive = v(xdut.zp) - v(xdut.zn)
set positive = "$&positive"
alterparam vin=-0.010
reset
op
let negative = v(xdut.zp) - v(xdut.zn)
let gain = ($positive - negative) / 0.020
echo "gain = $&gain"
.endc

.end
