haucia output swing and output resistance

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
.param gcode=31

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}
* a test current into OUTP for its resistance
iout 0 outp dc 0 ac 1

.control
* each output driven to its limits by 100 mV of input at the highest gain code
alterparam vin = 0.1
reset
op
let high_p = v(outp)
set high_p = "$&high_p"
let low_n = v(outn)
set low_n = "$&low_n"
alterparam vin = -0.1
reset
op
let out_high_v = ($high_p + v(outn)) / 2
let out_low_v = ($low_n + v(outp)) / 2
set out_high_v = "$&out_high_v"
set out_low_v = "$&out_low_v"

* mid codes and zero input
alterparam vin = 0
alterparam gcode = 16
reset
ac lin 1 10 10
let out_resistance_ohm = abs(v(outp))

echo "out_high_v = $out_high_v"
echo "out_low_v = $out_low_v"
echo "out_resistance_ohm = $&out_resistance_ohm"
.endc

.end
