haucia common-mode step of 50 mV with a 10 ns edge, 10 us after enable

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
* the balanced bridge's outputs move by half the excitation step, towards the middle of the
* input common-mode range
.param step = {vexc > 1.9 ? -0.1 : 0.1}

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 pwl(0 0 1u 0 1.01u {vdd})
vexc_src exc_drv 0 pwl(0 0 1u 0 1.01u {vexc} 11u {vexc} 11.01u {vexc + step})
rexc exc_drv exc 1

.control
save v(outp) v(outn) v(inp) v(inn)
tran 2n 16u 0 5n
let vout = v(outp) - v(outn)
let common = (v(inp) + v(inn)) / 2
meas tran before avg vout from=10.5u to=11u
meas tran after avg vout from=15.5u to=16u
meas tran common_before avg common from=10.5u to=11u
meas tran common_after avg common from=15.5u to=16u
let deviation = abs(vout - before)
meas tran peak max deviation from=11u to=16u
let cm_step_peak_mv = peak * 1e3
let cm_step_mv = (common_after - common_before) * 1e3
* a step that never moves the output by 0.1 mV has settled at once
let settled = abs(vout - after)
let cm_step_settle_us = 0
if peak > 0.1e-3
  meas tran last_out when settled = 0.1e-3 fall=last from=11u to=16u
  let cm_step_settle_us = (last_out - 11e-6) * 1e6
end

echo "cm_step_mv = $&cm_step_mv"
echo "cm_step_peak_mv = $&cm_step_peak_mv"
echo "cm_step_settle_us = $&cm_step_settle_us"
.endc

.end
