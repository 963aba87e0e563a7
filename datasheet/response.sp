haucia differential response at gain codes 0, 16 and 31

.include spice/core.spice
.include spice/haucia.spice
.include benches/defaults.spice
.include benches/fixture.spice
.param acp=0.5 acn=-0.5

vdd_src vdd_pin 0 {vdd}
ven en_pin 0 {vdd}
vexc_src exc 0 {vexc}

.control
set wr_singlescale
set wr_vecnames
foreach code 0 16 31
  alterparam gcode=$code
  reset
  ac dec 20 1k 100meg
  let gain = mag(v(outp) - v(outn))
  let phase = cph(v(outp) - v(outn)) * 180 / pi
  set file = response_{$code}.dat
  wrdata $file gain phase
end
.endc

.end
