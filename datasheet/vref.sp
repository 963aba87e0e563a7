haucia VREF range and load

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
* the offset correction of code 63 against 32 at both ends of the VREF range; each reset
* restores the sources, so VREF is set after it
alterparam ocode = 32
reset
alter vref_src dc = 0.475
op
let middle = v(outp)
set middle = "$&middle"
let middle_n = v(outn)
set middle_n = "$&middle_n"
alterparam ocode = 63
reset
alter vref_src dc = 0.475
op
let step_low = v(outp) - v(outn) - ($middle - $middle_n)
set step_low = "$&step_low"
alterparam ocode = 32
reset
alter vref_src dc = 0.525
op
let middle = v(outp)
set middle = "$&middle"
let middle_n = v(outn)
set middle_n = "$&middle_n"
alterparam ocode = 63
reset
alter vref_src dc = 0.525
op
let step_high = v(outp) - v(outn) - ($middle - $middle_n)
let vref_tracking_pct = ((step_high / $step_low) / (0.525 / 0.475) - 1) * 100
set vref_tracking_pct = "$&vref_tracking_pct"

* the highest output at the top of the range, the lowest at its bottom, at full scale
alterparam ocode = 32
alterparam vin = 0.010
alterparam gcode = 31
reset
alter vref_src dc = 0.525
op
let vref_out_high_v = v(outp)
set vref_out_high_v = "$&vref_out_high_v"
alterparam gcode = 0
reset
alter vref_src dc = 0.475
op
let vref_out_low_v = v(outn)
set vref_out_low_v = "$&vref_out_low_v"

* the pin's load at 0.5 V, current at dc and capacitance at 100 kHz
alterparam gcode = 16
alterparam vin = 0
reset
alter @vref_src[acmag] = 1
op
let vref_current_na = -i(vref_src) * 1e9
set vref_current_na = "$&vref_current_na"
ac lin 1 100k 100k
let vref_cap_pf = abs(imag(i(vref_src) / v(vref))) / (2 * pi * 100e3) * 1e12

echo "vref_tracking_pct = $vref_tracking_pct"
echo "vref_out_high_v = $vref_out_high_v"
echo "vref_out_low_v = $vref_out_low_v"
echo "vref_current_na = $vref_current_na"
echo "vref_cap_pf = $&vref_cap_pf"
.endc

.end
