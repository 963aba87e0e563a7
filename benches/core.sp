haucia core at full-scale input, mid codes

.include spice/core.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include spice/buffer.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
.param vin=0.010

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
op
let out_v = v(xdut.zp) - v(xdut.zn)
echo "out_v = $&out_v"
.endc

.end
