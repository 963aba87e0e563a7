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

Every figure below is from `signoff run` on both configurations at commit 4400e86, which ended SIGNOFF PASS for signoff/haucia.toml (every row met, both planted circuit faults caught) and SIGNOFF PASS for signoff/core.toml. The Source column says what was simulated: "extracted core" means the core (both conveyors, RX and both ladders) as its extracted layout with capacitance, with the bias, the trim DAC and the buffers as schematics with junction areas and estimated wire loads; "core alone" is the extracted core in its own configuration; "model" is the real-number model against the same transistors. ngspice 45 with the SKY130 models. Corners: tt at 1.8 V and 27 C, slow at ss, 1.62 V and -40 C with high resistors and capacitors, fast at ff, 1.98 V and 105 C with low ones. Mismatch rows ran 20 fixed-seed samples at each corner. The datasheet, doc/datasheet.rst, gives each figure with its minimum, typical and maximum.

| Row | Limit | tt | Worst over the corners | Status | Source |
|---|---|---|---|---|---|
| function_tt: differential output at full scale, mid codes | 0.38 to 0.42 V | 0.3964 V | (tt only) | met | extracted core |
| function: the same at input common modes 0.9 and 1.0 V | 0.36 to 0.44 V | 0.3963 to 0.3964 V | 0.3961 V, fast at VEXC 2.0 V | met | extracted core |
| core_function (core configuration): Z output of the extracted core | 0.36 to 0.44 V | 0.3967 V | 0.3965 V, fast | met | core alone |
| settle: output error 3 us after enable, every enable of the wake bench | at most 0.8 mV | 0.0054 mV | 0.239 mV, slow | met | extracted core |
| gain: error after trim, codes held | within ±1% | -0.071% | -0.145%, fast | met | extracted core |
| gain_mismatch (project row): the same under mismatch | within ±1% | -0.30 to +0.32% | +0.50%, slow sample 7 | met | extracted core |
| offset: input offset after trim, under mismatch | within ±1 mV | -0.18 to +0.19 mV | +0.49 mV, slow sample 12 | met | extracted core |
| gain_raw: gain before trim, mid codes, 27 C | none | 39.64 | 39.64 to 39.65 | measured | extracted core |
| offset_raw: offset before trim, under mismatch | none | -3.84 to +2.68 mV | -4.07 to +3.03 mV | measured | extracted core |
| bandwidth: -3 dB, differential, worst of gain codes 0, 16 and 31, slow corner at -40 and 105 C | at least 1 MHz | (slow only) | 1.97 MHz, slow at -40 C | met | extracted core |
| cmrr: dc, under mismatch | at least 70 dB | 77.2 dB | 74.6 dB, slow sample 12 | met | extracted core |
| idd_on: enabled supply current | at most 400 uA | 299 uA | (tt only) | met | extracted core |
| idd_off: disabled supply current | at most 500 nA | (fast only) | 3.2 nA, fast | met | extracted core |
| conveyor_pm: X loop broken at M2, worse of both modes | at least 45 deg | 53.8 deg | 50.8 deg, slow | met | extracted core |
| buffer_pm: each buffer with 2 pF, loop broken at its input device | at least 55 deg | 73.4 deg | 71.4 deg, fast | met | extracted core |
| iref_pm: trim reference loop, broken | at least 45 deg | 67.7 deg | 66.8 deg, slow | met | extracted core |
| startup: IB 3 us after the worst of four starts, over running IB | 0.95 to 1.05 | 1.000 | 1.000 | met | extracted core |
| startup_release: start-up branch 3 us after the worst start | at most 1% of IB | 1e-6% | 8e-5%, fast | met | extracted core |
| gain_trim_low, gain_trim_high: gain codes 0 and 31 from 16 | at most -12%, at least +12% | -13.43%, +12.54% | -13.42%, +12.53% | met | extracted core |
| offset_trim_low, offset_trim_high: offset codes 63 and 0 | at most -12 mV, at least +12 mV | -12.39 mV, +12.79 mV | -12.39 mV, +12.79 mV | met | extracted core |
| model: model against transistors 3 us after enable, mid codes and gain 31 with offset 63 | within ±0.5% of 0.8 V | -0.049% | -0.052%, fast | met | model |
| thd (stretch): 10 mV at 10 kHz | below -60 dB | -91.8 dB | -78.5 dB, fast | met | extracted core |
| noise (stretch): input-referred, 10 Hz to 10 kHz | below 3 uVrms | 10.3 uVrms | 11.8 uVrms, fast | missed | extracted core |

Of the aims the review of the first cut set, the conveyor's margin of 50 degrees in both modes and the trimmed gain within ±0.7% are reached on the extracted core, and CMRR of 76 dB is not (74.6 dB at slow). The review's findings and the runs that cover them are in doc/design_review.rst, the crossings in doc/crossings.rst and the noise contributors in doc/noise.rst. The noise stretch row, the one item not met, is listed in `signoff/pending`, which CI prints.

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

The project needs ngspice, Magic, Icarus Verilog, tclsh and `signoff`, the project's sign-off command, with the SKY130 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` means signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

```
make sim     # the whole front end waking at full-scale input at the typical corner
make test    # unit tests, the model's testbench, the core's layout, then signoff run on both configurations
```

Both targets first check for ngspice, Magic, Icarus, Python, signoff and the kit, install tclsh from Debian where it is missing, and build the core's layout from its script. `.ci/run` installs the Debian packages the project uses, runs `make test` and prints `signoff/pending`.

The datasheet, doc/datasheet.rst, gives the electrical characteristics with the source and run of every figure, the trim procedure, the duty-cycled timing and the typical curves. It is made by `make datasheet` from the sign-off tables and the datasheet decks.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | builds build/layout/core.gds from layout/core.tcl in Magic; the layout is never committed |
| `make model-test` | the model's self-checking testbench in Icarus, and the model stopping on a missing or bad parameter file |
| `make model-params` | runs the model bench at tt and copies the parameter file it writes to model/haucia_tt.params |
| `make sweeps` | every gain and offset code and the input from -12 to +12 mV on the model, results in build/sweeps/ (recorded in the datasheet) |
| `make datasheet` | the datasheet's curves and tables from a sign-off run's values.csv, the datasheet decks and the sweeps; installs Debian's python3-matplotlib where missing |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, logs in build/crossings/ (results in doc/crossings.rst) |
| `make plots` | doc/core_layout.png from the built layout, by layout/plot.py with the klayout module of `$PYTHON_EXE` |

## Configurations

signoff/haucia.toml (kind models) holds every locked row of the front end, with bias, trim_dac and buffer as schematics and the core as its extracted layout. signoff/core.toml (kind analog) holds the core alone to zero DRC errors in both rule decks, an LVS match and its own row core_function, which the bench benches/core.sp prints as the Z output at full-scale input with the bias, trim DAC and buffers around the core. Each includes an exact copy of its locked limits file.

| Planted fault | Configuration | Caught by |
|---|---|---|
| tests/faults/startup_open.patch: the start-up kick left unconnected | haucia | row startup |
| tests/faults/dac_outputs_swapped.patch: the trim DAC's outputs connected to ZSN and ZSP the wrong way round, so the correction takes the wrong sign while the DAC's own run is unchanged | haucia | row model |
| tests/faults/core_strap_sign.patch: conveyor N strapped to the P side of the array | core | LVS |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block: bias, conveyor, rz_ladder, trim_dac, buffer; core and haucia are the levels above |
| benches/ | ngspice decks wake, sleep, trimrange, bw, cmrr, start, thd, noise and core, their shared fixture, and the command benches trim, stab and model in Tcl |
| model/ | the real-number SystemVerilog model haucia.sv, its testbench, the runner the model bench uses, the committed typical-corner parameters and the make rules for model-test and sweeps |
| datasheet/ | the datasheet decks, their configuration, the table and plot generators with their tests, and the make rules for the datasheet |
| layout/ | the core drawn in Magic Tcl: core.tcl places conveyor.tcl's cell twice, mirrored, either side of resistors.tcl's array; plot.py draws its picture |
| trim/trim.tcl | the production trim procedure |
| tests/ | tests of the trim procedure, of every bench measurement and of the model bench's readings, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, their locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by `make crossings` only |
| doc/ | the datasheet with its generated curves and tables, the design review table, the log of design failures, the noise contributors, the crossings and the core's layout picture |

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

## Real-number model

model/haucia.sv is a timed real-number SystemVerilog model of the front end with the pins of the IP, for the chip's own simulations. It updates its state every nanosecond. The differential gain is 2 RZ(G) alpha beta / RX times the buffer gain, the offset correction is the DAC current (2 O - 64) Iu steered between the Z nodes, so about (O - 32) Iu RX at the input, and Iu and the pedestal scale with VREF. The response is one pole for the core and one for each buffer, and the wake-up is a delay after EN rises followed by a first-order rise. While EN is low, or VDD lies outside 1.62 to 1.98 V, the outputs fall to 0 V. The model never drives X, Z or NaN.

The parameters come from block runs that the model bench, benches/model.tcl, makes at each corner on the signed-off netlist:

| Block run | Parameters |
|---|---|
| trim DAC and bias, ZSP and ZSN held at 1.0 V, codes 0, 32 and 63, then a wake at code 32 | Iu, the ZSP minus ZSN current at code 32, PPED for the core run, the wake delay (half the sink current) and its time constant (50% to 90%) |
| core with every conveyor current off, a current forced through RX and through each ladder at every gain code | RX, RZ at each gain code |
| bias, core and both buffers, the DAC replaced by its measured mid-code sink currents and PPED, at 0 and ±10 mV, with ±2.5 uA injected into the X nodes, then an ac run | beta (X over Y), alpha (Z over X current), the input offset, the pedestal, the buffer gain and offset, the core and buffer poles |

The bench writes haucia.params into its run folder, runs the model in Icarus and compares it with a transistor run of the whole front end waking at +10 mV full scale, at the mid codes and at gain 31 with offset 63 (offset 0 would drive ZP to its rail). It prints the worse difference 3 us after enable as err_pct, in percent of 0.8 V. model/haucia_tt.params is the typical corner's file, copied by `make model-params`, so that a chip simulation needs no ngspice.

The model has no path for the 3 dB peaking of the conveyors near 1.3 MHz or for the overshoot of the wake-up, and its wake delay comes from the DAC's run alone, which is shorter than the transistors' at the slow corner. Neither moves the output 3 us after enable.
