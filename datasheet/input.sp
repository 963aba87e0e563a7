haucia input capacitance and leakage of INP

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice

* enabled at dc; in the transient enabled from 1 us to 11 us, then disabled with the bridge
* still excited
vdd_src vdd_pin 0 {vdd}
ven en_pin 0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd} 11u {vdd} 11.01u 0)
vexc_src exc 0 {vexc}

.control
* an ac source on INP alone; the pin current flows through it
alter @vsigp[acmag] = 1
ac lin 1 100k 100k
let input_cap_pf = abs(imag(i(vsigp) / v(inp))) / (2 * pi * 100e3) * 1e12
set input_cap_pf = "$&input_cap_pf"

save i(vsigp)
tran 10n 21u 0 50n
meas tran leak_on avg i(vsigp) from=10u to=11u
meas tran leak_off avg i(vsigp) from=20u to=21u
let input_leakage_on_pa = -leak_on * 1e12
let input_leakage_off_pa = -leak_off * 1e12

echo "input_cap_pf = $input_cap_pf"
echo "input_leakage_on_pa = $&input_leakage_on_pa"
echo "input_leakage_off_pa = $&input_leakage_off_pa"
.endc

.end
