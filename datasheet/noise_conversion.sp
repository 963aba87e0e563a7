haucia input-referred noise of one conversion, 10 Hz to 100 MHz

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
* the bridge is the sensor, so its arms are kept out of the amplifier's noise
.param acp=1 bridge_noise=0

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
* differential gain from the pins at 10 Hz
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
ac lin 1 10 10
let gain_dc = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
set gain = "$&gain_dc"

* a conversion samples the output, so its noise is the output's over the whole band,
* divided by the gain
alter @vsign[acmag] = 0
alter @vsigp[acmag] = 1
noise v(outp, outn) vsigp dec 20 10 100meg
setplot noise2
let vn_conversion_uvrms = onoise_total / $gain * 1e6
echo "vn_conversion_uvrms = $&vn_conversion_uvrms"
.endc

.end
