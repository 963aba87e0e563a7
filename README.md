# HAUCIA

HAUCIA is a duty-cycled front end for a resistive pressure or strain bridge on SKY130. It is a current-mode instrumentation amplifier with a differential gain of 40 V/V, built on two CCII+ current conveyors of the wideband kind that has no PMOS mirror in its current-following path. Gain and offset are trimmed in production through pins. The whole front end draws leakage only while EN is low and is meant to be settled 3 us after EN rises.

The bridge difference is copied onto the X nodes of the two conveyors and so appears across the gain resistor RX. Each conveyor conveys the RX current into its own RZ, and a unity-gain Miller buffer drives each output into 2 pF. The differential gain is 2 RZ / RX, 39.7 at the mid gain code with RX = 4.0 kohm and RZ = 79.4 kohm. The conveyor adapts section 2.5 of Ismail and Soliman, "CMOS-CCII realizations based on the differential amplifier: a review".

```
  VEXC ─┤bridge├─ INP ──► Y                         Y ◄── INN ─┤bridge├
                         conveyor P ─ X ─ RX ─ X ─ conveyor N
              ZSP ◄── trim_dac (O0..O5, VREF) ──► ZSN
                         Z                         Z
                         │ rz_ladder P (G0..G4)    │ rz_ladder N (G0..G4)
                         └► buffer P ─► OUTP       └► buffer N ─► OUTN
  VDD ─ bias (EN, header, beta multiplier) ─ VDDA, NB, PB, NCAS, PCAS, PBC ─► every block
```

## Results

Every figure below is from the schematic (ngspice 45, SKY130 models, junction areas and estimated wire loads), from one whole run of `signoff run signoff/haucia.toml` on this repository. Corners: tt at 1.8 V and 27 C, slow at ss, 1.62 V and -40 C, fast at ff, 1.98 V and 105 C. Mismatch rows ran 20 fixed-seed samples at each corner.

RESULTS_TABLE

Items of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | unswitched supply and ground |
| EN | input | CMOS | high enables; low cuts VDDA through the header |
| INP, INN | input | 0.9 to 1.0 V common mode | bridge outputs, ±10 mV differential full scale |
| VREF | input | 0.5 V | trim reference from an off-chip reference; drives a gate only |
| G0 to G4 | input | CMOS | gain code, binary, 16 is nominal |
| O0 to O5 | input | CMOS | offset code, offset binary, 32 is zero correction |
| OUTP, OUTN | output | 0.12 to 0.68 V | buffered Z nodes, 2 pF each, ±0.2 V each at full scale |

The bias block makes the lines NB (unit NMOS sink, nfet_01v8 W = 4 um, L = 2 um at IB = 10 uA), PB (unit PMOS source, pfet_01v8 W = 16 um, L = 2 um), NCAS and PBC (their cascode gates) and PCAS (the gate of each M10, a pfet_01v8_lvt with its nwell on its source). The trim DAC makes PPED, the gate of the pedestal source in each conveyor.

## Getting started

The project needs ngspice, tclsh and `signoff`, the project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make sim     # the whole front end waking at full-scale input at the typical corner
make test    # trim and bench tests, then signoff run on signoff/haucia.toml
```

`.ci/run` installs the Debian packages the project uses, checks for ngspice, tclsh and signoff, runs `make test` and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, conveyor, rz_ladder, trim_dac, buffer; core and haucia are the levels above |
| benches/ | ngspice decks wake, sleep, trimrange, bw, cmrr, stab, start, thd, noise, their shared fixture, and the trim bench in Tcl |
| trim/trim.tcl | the production trim procedure |
| tests/ | tests of the trim procedure and of every bench measurement, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the log of design failures |

## Production trim

The trim is done at 27 C and 1.8 V with single-ended readings of OUTP and OUTN. The zero reading is taken first at the mid codes (gain 16, offset 32). The full-scale reading is then taken with the sign that opposes the offset the zero reading shows, so both outputs stay inside 0.10 to 0.70 V for an offset up to ±12.5 mV. `trim/trim.tcl` takes both readings with the applied input and the codes they were taken at, and returns the gain code and the offset code. It refuses a missing, unreadable or out-of-window reading. A second pass at the first pass's codes removes the step errors of the DAC.

```
tclsh trim/trim.tcl readings.txt
```

Each line of the readings file is one reading, for example `input=-0.010 outp=0.2572 outn=0.5428 gain=16 offset=32`.

The codes are set at 27 C for each process corner and mismatch sample, then held at the corner's temperature and supply. The trim bench runs the same procedure on the transistors through two passes.
