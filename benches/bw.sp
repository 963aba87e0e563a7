haucia differential bandwidth

.include spice/core.spice
.include spice/haucia.spice
.include benches/fixture.spice
.param acp=0.5 acn=-0.5

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
ac dec 40 1k 1g
let gain = mag(v(outp) - v(outn))
let target = gain[0] / sqrt(2)
meas ac f3db when gain=target fall=1
let f3db_mhz = f3db / 1e6
echo "f3db_mhz = $&f3db_mhz"
.endc

.end
