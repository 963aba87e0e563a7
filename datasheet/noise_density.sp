haucia input-referred noise density, 10 Hz to 10 kHz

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
noise v(outp, outn) vsigp dec 20 10 10k
setplot noise1
let density = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat density
setplot noise2
let total_uvrms = inoise_total * 1e6
echo "integrated input noise: $&total_uvrms uVrms"
.endc

.end
