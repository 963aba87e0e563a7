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

Every figure below is from the schematic (ngspice 45, SKY130 models, junction areas and estimated wire loads), from one whole run of `signoff run signoff/haucia.toml` on the circuits of commit 0b99cd6. In that run every row was met but the model row, which has no bench yet. Corners: tt at 1.8 V and 27 C, slow at ss, 1.62 V and -40 C, fast at ff, 1.98 V and 105 C. Mismatch rows ran 20 fixed-seed samples at each corner.

| Row | Limit | tt | Worst over the corners | Status |
|---|---|---|---|---|
| function_tt: differential output at full scale, mid codes | 0.38 to 0.42 V | 0.3963 V | (tt only) | met |
| function: the same at input common modes 0.9 and 1.0 V | 0.36 to 0.44 V | 0.3963 V | 0.3960 V, fast at VEXC 2.0 V | met |
| settle: output error 3 us after enable, every enable of the wake bench | at most 0.8 mV | 0.0003 mV | 0.0036 mV, slow | met |
| gain: error after trim, codes held | within ±1% | -0.087% | -0.167%, fast | met |
| gain_mismatch (project row): the same under mismatch | within ±1% | -0.44 to +0.47% | -0.999%, slow sample 9 | met by 0.001% |
| offset: input offset after trim, under mismatch | within ±1 mV | -0.20 to +0.18 mV | -0.545 mV, slow sample 15 | met |
| gain_raw: gain before trim, mid codes, 27 C | none | 39.64 | 39.63 to 39.65 | measured |
| offset_raw: offset before trim, under mismatch | none | -3.66 to +5.18 mV | -3.83 to +5.50 mV | measured |
| bandwidth: -3 dB, differential, slow corner at -40 and 105 C | at least 1 MHz | (slow only) | 4.71 MHz, slow at -40 C | met |
| cmrr: dc, under mismatch | at least 70 dB | 74.1 dB | 71.7 dB, slow sample 10 | met |
| idd_on: enabled supply current | at most 400 uA | 274 uA | (tt only) | met |
| idd_off: disabled supply current | at most 500 nA | (fast only) | 3.17 nA, fast | met |
| conveyor_pm: X loop, worse of both modes | at least 45 deg | 56.1 deg | 52.7 deg, slow | met |
| buffer_pm: each buffer with 2 pF | at least 55 deg | 61.4 deg | 58.5 deg, fast | met |
| iref_pm: trim reference loop | at least 45 deg | 64.7 deg | 63.9 deg, slow | met |
| startup: IB 3 us after the worst of four starts, over running IB | 0.95 to 1.05 | 1.000 | 1.000 | met |
| startup_release: start-up branch 3 us after the worst start | at most 1% of IB | 1e-6% | 8e-5%, fast | met |
| gain_trim_low, gain_trim_high: gain codes 0 and 31 from 16 | at most -12%, at least +12% | -13.43%, +12.54% | -13.42%, +12.54% | met |
| offset_trim_low, offset_trim_high: offset codes 63 and 0 | at most -12 mV, at least +12 mV | -12.39 mV, +12.79 mV | -12.39 mV, +12.79 mV | met |
| model: model against transistors 3 us after enable | within ±0.5% of 0.8 V | not built | not built | pending |
| thd (stretch): 10 mV at 10 kHz | below -60 dB | -90.7 dB | -78.7 dB, fast | met |
| noise (stretch): input-referred, 10 Hz to 10 kHz | below 3 uVrms | 8.43 uVrms | 9.65 uVrms, fast | missed |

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

The project needs ngspice, Magic, tclsh and `signoff`, the project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make sim     # the whole front end waking at full-scale input at the typical corner
make test    # tests of the trim procedure and the benches, the core's layout, then signoff run on both configurations
```

Both targets first check for ngspice, Magic, signoff and the kit, install tclsh from Debian where it is missing, and build the core's layout from its script. `.ci/run` installs the Debian packages the project uses, runs `make test` and prints `signoff/pending`.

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
