haucia duty-cycled conversions: supply current, energy and shortest off time

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
.param vin=0.010

* a first enable of 10 us, then conversions of 3.2 us after 2000, 1000, 500, 200, 100, 50
* and 20 ns off, each read 3 us after EN rises; the bridge is excited with EN
vdd_src vdd_pin 0 {vdd}
ven en_pin 0 pwl(0 0 1u 0 1.01u {vdd} 11u {vdd} 11.01u 0 13u 0 13.01u {vdd} 16.2u {vdd} 16.21u 0
+ 17.2u 0 17.21u {vdd} 20.4u {vdd} 20.41u 0 20.9u 0 20.91u {vdd} 24.1u {vdd}
+ 24.11u 0 24.3u 0 24.31u {vdd} 27.5u {vdd} 27.51u 0 27.6u 0 27.61u {vdd}
+ 30.8u {vdd} 30.81u 0 30.85u 0 30.86u {vdd} 34.05u {vdd} 34.06u 0 34.07u 0
+ 34.08u {vdd})
vexc_src exc_drv 0 pwl(0 0 1u 0 1.01u {vexc} 11u {vexc} 11.01u 0 13u 0 13.01u {vexc} 16.2u {vexc}
+ 16.21u 0 17.2u 0 17.21u {vexc} 20.4u {vexc} 20.41u 0 20.9u 0 20.91u {vexc}
+ 24.1u {vexc} 24.11u 0 24.3u 0 24.31u {vexc} 27.5u {vexc} 27.51u 0 27.6u 0
+ 27.61u {vexc} 30.8u {vexc} 30.81u 0 30.85u 0 30.86u {vexc} 34.05u {vexc}
+ 34.06u 0 34.07u 0 34.08u {vexc})
rexc exc_drv exc 1

.control
save v(outp) v(outn) v(vdd_pin) i(vdd_src)
tran 1n 37.27u 0 4n
let vout = v(outp) - v(outn)
let power = -i(vdd_src) * v(vdd_pin)
meas tran final avg vout from=10.5u to=11u
meas tran idd avg i(vdd_src) from=10.5u to=11u
meas tran energy integ power from=1u to=4u
meas tran off2000 find vout at=16u
meas tran off1000 find vout at=20.2u
meas tran off500 find vout at=23.9u
meas tran off200 find vout at=27.3u
meas tran off100 find vout at=30.6u
meas tran off50 find vout at=33.85u
meas tran off20 find vout at=37.07u
let idd_on_ua = -idd * 1e6
let energy_nj = energy * 1e9
let error_off2000_mv = abs(off2000 - final) * 1e3
let error_off1000_mv = abs(off1000 - final) * 1e3
let error_off500_mv = abs(off500 - final) * 1e3
let error_off200_mv = abs(off200 - final) * 1e3
let error_off100_mv = abs(off100 - final) * 1e3
let error_off50_mv = abs(off50 - final) * 1e3
let error_off20_mv = abs(off20 - final) * 1e3
echo "idd_on_ua = $&idd_on_ua"
echo "energy_nj = $&energy_nj"
echo "error_off2000_mv = $&error_off2000_mv"
echo "error_off1000_mv = $&error_off1000_mv"
echo "error_off500_mv = $&error_off500_mv"
echo "error_off200_mv = $&error_off200_mv"
echo "error_off100_mv = $&error_off100_mv"
echo "error_off50_mv = $&error_off50_mv"
echo "error_off20_mv = $&error_off20_mv"
.endc

.end
