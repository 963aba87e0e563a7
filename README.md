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

Every figure below is from one whole `.ci/run` on a clean clone of commit 6ff8f4c, in which `signoff run signoff/haucia.toml` ended SIGNOFF OPEN with every row met but the model row, and `signoff run signoff/core.toml` ended SIGNOFF PASS. The core (both conveyors, RX and both ladders) is simulated as its extracted layout with capacitance; the bias, the trim DAC and the buffers are schematics with junction areas and estimated wire loads. ngspice 45 with the SKY130 models. Corners: tt at 1.8 V and 27 C, slow at ss, 1.62 V and -40 C with high resistors and capacitors, fast at ff, 1.98 V and 105 C with low ones. Mismatch rows ran 20 fixed-seed samples at each corner.

| Row | Limit | tt | Worst over the corners | Status |
|---|---|---|---|---|
| function_tt: differential output at full scale, mid codes | 0.38 to 0.42 V | 0.3964 V | (tt only) | met |
| function: the same at input common modes 0.9 and 1.0 V | 0.36 to 0.44 V | 0.3963 to 0.3964 V | 0.3961 V, fast at VEXC 2.0 V | met |
| core_function (core configuration): Z output of the extracted core | 0.36 to 0.44 V | 0.3967 V | 0.3965 V, fast | met |
| settle: output error 3 us after enable, every enable of the wake bench | at most 0.8 mV | 0.0054 mV | 0.239 mV, slow | met |
| gain: error after trim, codes held | within ±1% | -0.071% | -0.145%, fast | met |
| gain_mismatch (project row): the same under mismatch | within ±1% | -0.30 to +0.32% | +0.50%, slow sample 7 | met |
| offset: input offset after trim, under mismatch | within ±1 mV | -0.18 to +0.19 mV | +0.49 mV, slow sample 12 | met |
| gain_raw: gain before trim, mid codes, 27 C | none | 39.64 | 39.64 to 39.65 | measured |
| offset_raw: offset before trim, under mismatch | none | -3.84 to +2.68 mV | -4.07 to +3.03 mV | measured |
| bandwidth: -3 dB, differential, worst of gain codes 0, 16 and 31, slow corner at -40 and 105 C | at least 1 MHz | (slow only) | 1.97 MHz, slow at -40 C | met |
| cmrr: dc, under mismatch | at least 70 dB | 77.2 dB | 74.6 dB, slow sample 12 | met |
| idd_on: enabled supply current | at most 400 uA | 299 uA | (tt only) | met |
| idd_off: disabled supply current | at most 500 nA | (fast only) | 3.2 nA, fast | met |
| conveyor_pm: X loop broken at M2, worse of both modes | at least 45 deg | 53.8 deg | 50.8 deg, slow | met |
| buffer_pm: each buffer with 2 pF, loop broken at its input device | at least 55 deg | 73.4 deg | 71.4 deg, fast | met |
| iref_pm: trim reference loop, broken | at least 45 deg | 67.7 deg | 66.8 deg, slow | met |
| startup: IB 3 us after the worst of four starts, over running IB | 0.95 to 1.05 | 1.000 | 1.000 | met |
| startup_release: start-up branch 3 us after the worst start | at most 1% of IB | 1e-6% | 8e-5%, fast | met |
| gain_trim_low, gain_trim_high: gain codes 0 and 31 from 16 | at most -12%, at least +12% | -13.43%, +12.54% | -13.42%, +12.53% | met |
| offset_trim_low, offset_trim_high: offset codes 63 and 0 | at most -12 mV, at least +12 mV | -12.39 mV, +12.79 mV | -12.39 mV, +12.79 mV | met |
| model: model against transistors 3 us after enable | within ±0.5% of 0.8 V | not built | not built | pending |
| thd (stretch): 10 mV at 10 kHz | below -60 dB | -91.8 dB | -78.5 dB, fast | met |
| noise (stretch): input-referred, 10 Hz to 10 kHz | below 3 uVrms | 10.3 uVrms | 11.8 uVrms, fast | missed |

Of the aims the review of the first cut set, the conveyor's margin of 50 degrees in both modes and the trimmed gain within ±0.7% are reached on the extracted core, and CMRR of 76 dB is not (74.6 dB at slow). The review's findings and the runs that cover them are in doc/design_review.rst, the crossings in doc/crossings.rst and the noise contributors in doc/noise.rst. Items of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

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

The project needs ngspice, Magic, tclsh and `signoff`, the project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make sim     # the whole front end waking at full-scale input at the typical corner
make test    # tests of the trim procedure and the benches, the core's layout, then signoff run on both configurations
```

Both targets first check for ngspice, Magic, signoff and the kit, install tclsh from Debian where it is missing, and build the core's layout from its script. `.ci/run` installs the Debian packages the project uses, runs `make test` and prints `signoff/pending`. One whole `.ci/run` on a clean clone of commit 6ff8f4c, with an empty HOME, took 23 min of wall time on the 8-core machine used here, while other simulations shared the machine.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | builds build/layout/core.gds from layout/core.tcl in Magic; the layout is never committed |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, logs in build/crossings/ (results in doc/crossings.rst) |
| `make plots` | doc/core_layout.png from the built layout, by layout/plot.py with the klayout module of `$PYTHON_EXE` |

## Configurations

signoff/haucia.toml (kind models) holds every locked row of the front end, with bias, trim_dac and buffer as schematics and the core as its extracted layout. signoff/core.toml (kind analog) holds the core alone to zero DRC errors in both rule decks, an LVS match and its own row core_function, which the bench benches/core.sp prints as the Z output at full-scale input with the bias, trim DAC and buffers around the core. Each includes an exact copy of its locked limits file.

| Planted fault | Configuration | Caught by |
|---|---|---|
| tests/faults/startup_open.patch: the start-up kick left unconnected | haucia | row startup |
| tests/faults/core_strap_sign.patch: conveyor N strapped to the P side of the array | core | LVS |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, conveyor, rz_ladder, trim_dac, buffer; core and haucia are the levels above |
| benches/ | ngspice decks wake, sleep, trimrange, bw, cmrr, start, thd, noise and core, their shared fixture, and the command benches trim and stab in Tcl |
| layout/ | the core drawn in Magic Tcl: core.tcl places conveyor.tcl's cell twice, mirrored, either side of resistors.tcl's array; plot.py draws its picture |
| trim/trim.tcl | the production trim procedure |
| tests/ | tests of the trim procedure and of every bench measurement, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` only |
| doc/ | the design review table, the log of design failures, the noise contributors, the crossings and the core's layout picture |

## Core layout

The two conveyors, RX and both RZ ladders with their switches are one layout, drawn by layout/core.tcl from the kit's device generators with every wire drawn by the script. The units of RX sit in a band at the centre of one array of the unit resistor, between two blocks in which the units of ladder P and ladder N alternate in a checkerboard, so RX and both ladders share one centroid, with dummy units at the row ends. Each conveyor has an nmos row and a pmos row, each with its own channel of metal3 net tracks. M1 and M2, M7 and M8, and M5 and M6 are split into units placed ABBAABBA with dummies, ML1 and ML2 ABBA, and the PMOS sources of a conveyor form one array. Conveyor N is the mirror image of conveyor P about the array's axis. The MIM capacitors sit over both device rows.

![core layout](doc/core_layout.png)

doc/core_layout.png is generated by `make plots` from the layout that `make layout` builds.

## Production trim

The trim is done at 27 C and 1.8 V with single-ended readings of OUTP and OUTN. The zero reading is taken first at the mid codes (gain 16, offset 32). The full-scale reading is then taken with the sign that opposes the offset the zero reading shows, so both outputs stay inside 0.10 to 0.70 V for an offset up to ±12.5 mV. `trim/trim.tcl` takes both readings with the applied input and the codes they were taken at, and returns the gain code and the offset code. It refuses a missing, unreadable or out-of-window reading. A second pass at the first pass's codes removes the step errors of the DAC.

```
tclsh trim/trim.tcl readings.txt
```

Each line of the readings file is one reading, for example `input=-0.010 outp=0.2572 outn=0.5428 gain=16 offset=32`.

The codes are set at 27 C for each process corner and mismatch sample, then held at the corner's temperature and supply. The trim bench runs the same procedure on the transistors through two passes.
