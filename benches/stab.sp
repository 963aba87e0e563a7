haucia loop stability from closed-loop responses

.include spice/core.spice
.include spice/haucia.spice
.include benches/fixture.spice
.param acp=0.5 acn=-0.5

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
* differential drive: conveyors and buffers
ac dec 40 1k 2g
let conv_diff = (v(xdut.xcore.xp) - v(xdut.xcore.xn)) / (v(inp) - v(inn))
let buf_p = v(outp) / v(xdut.zp)
let buf_n = v(outn) / v(xdut.zn)

* common-mode drive: X sees only its own source and cascode
alter @vsigp[acmag]=0.5
alter @vsign[acmag]=0.5
ac dec 40 1k 2g
let conv_cm = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / (v(inp) + v(inn))

* trim reference loop
alter @vsigp[acmag]=0
alter @vsign[acmag]=0
alter @vref_src[acmag]=1
ac dec 40 1k 2g
let iref = v(xdut.xdac.rref_top) / v(vref)

* each loop follows its input with unity feedback, so T = H / (1 - H)
let margins = vector(5)
let index = 0
foreach loop ac1.conv_diff ac2.conv_cm ac1.buf_p ac1.buf_n ac3.iref
  let t = $loop / (1 - $loop)
  let t_mag = mag(t)
  let t_phase = cph(t) * 180 / pi
  meas ac crossing when t_mag=1 fall=1
  meas ac phase find t_phase at=crossing
  let margins[index] = 180 + phase
  let index = index + 1
end
let conv_loop_db = db(ac1.conv_diff[0] / (1 - ac1.conv_diff[0]))

let conv_pm_deg = min(margins[0], margins[1])
let buf_pm_deg = min(margins[2], margins[3])
let iref_pm_deg = margins[4]
echo "conv_pm_deg = $&conv_pm_deg"
echo "conv_loop_db = $&conv_loop_db"
echo "buf_pm_deg = $&buf_pm_deg"
echo "iref_pm_deg = $&iref_pm_deg"
.endc

.end
