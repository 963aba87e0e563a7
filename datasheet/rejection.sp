haucia common-mode and supply rejection against frequency

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice

vdd_src vdd_pin 0 dc {vdd} ac 0
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
* differential gain at the pins
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
ac dec 10 1 10meg
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))

* common mode, referred to the input difference at the pins
alter @vsign[acphase] = 0
ac dec 10 1 10meg
let error = (v(outp) - v(outn)) / ac1.gain - (v(inp) - v(inn))
let cmrr = db(abs((v(inp) + v(inn)) / 2) / abs(error))
meas ac cmrr_10k find cmrr at=10k
meas ac cmrr_100k find cmrr at=100k
meas ac cmrr_1meg find cmrr at=1meg
set cmrr_10k = "$&cmrr_10k"
set cmrr_100k = "$&cmrr_100k"
set cmrr_1meg = "$&cmrr_1meg"

* supply ripple at VDD, referred to the input
alter @vsigp[acmag] = 0
alter @vsign[acmag] = 0
alter @vdd_src[acmag] = 1
ac dec 10 1 10meg
let psrr = db(abs(v(vdd)) / abs((v(outp) - v(outn)) / ac1.gain))
meas ac psrr_dc find psrr at=1
meas ac psrr_100k find psrr at=100k

echo "cmrr_10k_db = $cmrr_10k"
echo "cmrr_100k_db = $cmrr_100k"
echo "cmrr_1meg_db = $cmrr_1meg"
echo "psrr_dc_db = $&psrr_dc"
echo "psrr_100k_db = $&psrr_100k"
.endc

.end
