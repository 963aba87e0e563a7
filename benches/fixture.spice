* pins, bridge and loads around xdut; the deck supplies vdd_pin, en_pin and exc
* the stimulus parameters come from defaults.spice, included ahead of signoff's header

.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* bridge arms, two moved by delta for a differential input of vin at any excitation
.param delta = {4 * vin / (vexc + sqrt(vexc * vexc + 4 * vin * vin))}
rtopp exc bp 5k noisy={bridge_noise}
rbotp bp 0 {5k * (1 + delta)} noisy={bridge_noise}
rtopn exc bn 5k noisy={bridge_noise}
rbotn bn 0 {5k * (1 - delta)} noisy={bridge_noise}

* signal sources in series with the bridge outputs
vsigp inp bp dc 0 ac {acp} sin(0 {sinamp / 2} {sinfreq} {sindelay})
vsign inn bn dc 0 ac {acn} sin(0 {-sinamp / 2} {sinfreq} {sindelay})

* off-chip reference
vref_src vref_drv 0 dc {vref} ac 0
rvref vref_drv vref 1k

* code pins
vg0 g0_drv 0 {vdd * bit(gcode, 0)}
vg1 g1_drv 0 {vdd * bit(gcode, 1)}
vg2 g2_drv 0 {vdd * bit(gcode, 2)}
vg3 g3_drv 0 {vdd * bit(gcode, 3)}
vg4 g4_drv 0 {vdd * bit(gcode, 4)}
rg0 g0_drv g0 1k
rg1 g1_drv g1 1k
rg2 g2_drv g2 1k
rg3 g3_drv g3 1k
rg4 g4_drv g4 1k
vo0 o0_drv 0 {vdd * bit(ocode, 0)}
vo1 o1_drv 0 {vdd * bit(ocode, 1)}
vo2 o2_drv 0 {vdd * bit(ocode, 2)}
vo3 o3_drv 0 {vdd * bit(ocode, 3)}
vo4 o4_drv 0 {vdd * bit(ocode, 4)}
vo5 o5_drv 0 {vdd * bit(ocode, 5)}
ro0 o0_drv o0 1k
ro1 o1_drv o1 1k
ro2 o2_drv o2 1k
ro3 o3_drv o3 1k
ro4 o4_drv o4 1k
ro5 o5_drv o5 1k

* supply and enable through their source impedances
rvdd vdd_pin vdd 1
ren en_pin en 1k

xdut vdd 0 en inp inn vref g0 g1 g2 g3 g4 o0 o1 o2 o3 o4 o5 outp outn haucia

* next stage
cloadp outp 0 2p
cloadn outn 0 2p
