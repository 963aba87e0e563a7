haucia first wake at both signs of full scale and both ends of the trim ranges

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice

* one enable of 6 us for each case, read 3 us after EN against its end
vdd_src vdd_pin 0 {vdd}
ven en_pin 0 pwl(0 0 1u 0 1.01u {vdd})
vexc_src exc_drv 0 pwl(0 0 1u 0 1.01u {vexc})
rexc exc_drv exc 1

.control
* mid codes at both signs, then each end of the gain range with the end of the offset range
* that keeps that sign inside the output range
set names = ( mid_positive_mv mid_negative_mv top_positive_mv low_positive_mv top_negative_mv low_negative_mv )
set gains = ( 16 16 31 0 31 0 )
set offsets = ( 32 32 63 63 0 0 )
set inputs = ( 0.010 -0.010 0.010 0.010 -0.010 -0.010 )
set index = 1
set worst = 0
foreach name $names
  alterparam gcode=$gains[$index]
  alterparam ocode=$offsets[$index]
  alterparam vin=$inputs[$index]
  reset
  save v(outp) v(outn)
  tran 1n 7u 0 4n
  let vout = v(outp) - v(outn)
  meas tran final avg vout from=6.5u to=7u
  meas tran early find vout at=4u
  let error_mv = abs(early - final) * 1e3
  echo "$name = $&error_mv"
  let worst_mv = max($worst, error_mv)
  set worst = "$&worst_mv"
  let next = $index + 1
  set index = "$&next"
end
echo "settle_mv = $worst"
.endc

.end
