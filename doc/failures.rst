Design failures
===============

Each entry gives the case that failed, its cause and the fix. Figures come from schematic simulations in ngspice with the SKY130 models.

Bias
----

Slow start with the kick into NB
   The first start-up injected current from the PMOS mirror gate into NB. Both diodes then sat in series across VDDA, and with a PMOS threshold near 1 V at the slow corner they could not carry IB, so a start took 2.5 us. The kick now pulls the PMOS mirror gate to VSS.

Slow sense node
   A 0.1 uA pull-up on the start-up sense node charged it too slowly for a 3 us wake. The pull-up is now a PMOS gated by NCAS, strong until the bias lines are up.

PB load inside the multiplier loop
   With the gate load of every PB copy inside the beta multiplier loop, IB took about 800 ns to reach 0.1% of its final value. PB is now made by its own branch outside the loop, and IB settles in about 200 ns at tt.

PBC coupled up at enable
   The PMOS cascode line was coupled toward VDDA when the header closed and was then pulled down at IB/2, which took 700 ns. PBC is now held low while disabled and its generator runs at IB.

Model bound at the slow corner
   A pfet_01v8 of W = 0.42 um and L = 20 um fails the BSIM parameter check at ss and -40 C (negative Pclm), which stops the run. No device in the project is longer than 15 um for that reason.

M10 gate line out of reach
   A pfet_01v8 of W = 4 um and L = 1 um at 5 uA with its source at 1.0 V needs a gate below VSS at tt (-0.35 V). M10 and its replica in the bias are pfet_01v8_lvt with the nwell tied to the source, which puts ZS between 0.92 and 1.10 V over the three corners.

Start bench operating point in the zero-current state
   With an undriven output node the operating point failed and the fallback transient operating point settled in the zero-current state of the beta multiplier (IB near 1e-27 A). The start bench checks that its running IB lies between 5 and 20 uA and stops otherwise.
