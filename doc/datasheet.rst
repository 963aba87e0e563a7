HAUCIA
======

HAUCIA is a duty-cycled front end for a resistive pressure or strain bridge on SKY130. It is a current-mode instrumentation amplifier with a differential gain of 40 V/V, built on two CCII+ current conveyors. The bridge difference is copied onto the X nodes of the two conveyors and so appears across the gain resistor RX. Each conveyor conveys the RX current into its own RZ ladder, and a unity-gain Miller buffer drives each Z node out to its pin with a 2 pF load. The differential gain is 2 RZ / RX.

Gain and offset are trimmed in production through a 5-bit gain code G and a 6-bit offset code O. While EN is low the header cuts the internal rail VDDA and the front end draws only leakage. After EN rises the output settles within 3 us.

.. code-block:: text

     VEXC ─┤bridge├─ INP ──► Y                         Y ◄── INN ─┤bridge├
                            conveyor P ─ X ─ RX ─ X ─ conveyor N
                 ZSP ◄── trim_dac (O0..O5, VREF) ──► ZSN
                            Z                         Z
                            │ rz_ladder P (G0..G4)    │ rz_ladder N (G0..G4)
                            └► buffer P ─► OUTP       └► buffer N ─► OUTN
     VDD ─ bias (EN, header, beta multiplier) ─ VDDA, NB, PB, NCAS, PCAS, PBC ─► every block

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 25 48

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - Unswitched supply and ground
   * - EN
     - input
     - CMOS
     - High enables the front end. Low cuts VDDA through the header.
   * - INP, INN
     - input
     - 0.9 to 1.0 V common mode
     - Bridge outputs, ±10 mV differential full scale
   * - VREF
     - input
     - 0.5 V
     - Trim reference from an off-chip reference. It drives a gate only.
   * - G0 to G4
     - input
     - CMOS
     - Gain code, binary, 16 is nominal
   * - O0 to O5
     - input
     - CMOS
     - Offset code, offset binary, 32 is zero correction
   * - OUTP, OUTN
     - output
     - 0.12 to 0.68 V
     - Buffered Z nodes, 2 pF each, ±0.2 V each at full scale

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Input common mode
     - 0.9
     - 0.95
     - 1.0
     - V
   * - Differential input, full scale
     - -10
     -
     - 10
     - mV
   * - VREF
     -
     - 0.5
     -
     - V
   * - Load on OUTP and on OUTN
     -
     - 2
     -
     - pF
   * - Bridge excitation VEXC, from its own rail
     - 1.8
     - 1.9
     - 2.0
     - V

Electrical characteristics
--------------------------

The figures come from ngspice with the SKY130 models at three corners. Rows with mismatch run 20 fixed-seed samples at each corner, and their minimum and maximum are taken over every sample. The typical figure is the median of the tt values.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - VEXC
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - 1.9 V
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
     - 1.8 V
   * - fast
     - ff
     - 1.98 V
     - 105 C
     - low
     - 2.0 V

The bridge has four arms of 5 kohm, and VREF and every code pin are driven through 1 kohm. In the front end's configuration the core (both conveyors, RX and both RZ ladders) is simulated as its extracted layout with capacitance, while the bias, the trim DAC and the buffers are schematics with junction areas and estimated wire loads. Note that the sign-off table labels that netlist "schematic". The core_function row comes from the core's own configuration, in which the extracted core is surrounded by the schematic blocks. Limits are the specification's. A stretch row is printed and gates nothing.

.. include:: datasheet/characteristics.rst

The noise stretch row is missed at every corner. Flicker noise of the devices that carry the signal current makes almost all of it, and no device has been resized for noise alone. The review of the first cut set two aims beyond the specification. The conveyor margin of 50 degrees in both modes and the trimmed gain within ±0.7% under mismatch are reached. The CMRR aim of 76 dB under mismatch is not reached at the slow corner, although the specification's 70 dB is met.

The enabled supply current is specified at tt only. The wake curves below show about 445 uA at the fast corner.

.. include:: datasheet/corners.rst

Production trim
---------------

The trim is done at 27 C and 1.8 V from single-ended readings of OUTP and OUTN. The procedure is scripted in trim/trim.tcl.

1. The zero reading is taken at the mid codes (G = 16, O = 32) with zero differential input.
2. The full-scale reading is taken at the same codes with a 10 mV input of the sign that opposes the offset seen in the zero reading. Both outputs then stay inside 0.10 to 0.70 V for an offset up to ±12.5 mV.
3. The script computes the measured gain A and the input-referred offset V\ :sub:`os` from the two readings and returns the new codes.
4. A second pass of both readings is taken at the codes of the first pass, and its codes are the ones kept. The second pass removes the step errors of the DAC.

RZ holds 103 + G unit resistors, so the gain is proportional to 103 + G. The offset step is 0.4 mV referred to the input. The codes are computed as follows.

.. code-block:: text

   G_new = round(40 * (103 + G) / A - 103)
   O_new = O + round(Vos / 0.4 mV)

The script refuses a missing, unreadable or out-of-window reading, readings taken at different codes, and a code outside 0 to 31 or 0 to 63. Each line of the readings file is one reading.

.. code-block:: text

   input=-0.010 outp=0.2572 outn=0.5428 gain=16 offset=32

The command prints the gain code and the offset code.

.. code-block:: text

   tclsh trim/trim.tcl readings.txt

The codes are set at 27 C for each part and are then held over temperature and supply. The gain, gain_mismatch and offset rows above are taken that way. The trim bench runs the same procedure on the transistors through two passes and then reads the part at the corner's temperature and supply.

Duty-cycled operation
---------------------

EN and the bridge excitation are raised together, and the outputs are sampled 3 us later. While EN is low the header cuts VDDA and the supply current falls to the idd_off figure. At enable, a start-up circuit restarts the beta multiplier, and a timer in the trim DAC precharges its unit gate line for about 300 ns before the reference amplifier takes over.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time from EN rising
     - Event
   * - 0
     - EN and VEXC rise together
   * - 0 to 3 us
     - Bias start, DAC precharge and settling of the conveyors and buffers
   * - 3 us
     - Output within 0.8 mV of its final value (settle row), and ready to sample
   * - after the sample
     - EN and VEXC fall, and the supply current drops to idd_off

The settle row is the worst error of every enable of the wake bench. That bench runs conversions of 10 us with three enables at full-scale input and mid codes: the first enable after power-up, a re-enable after 2 us off and a re-enable after 20 us off. A second run at the top of both trim ranges (G = 31, O = 63) covers the largest Z swing and the full DAC current. The shortest off time covered is therefore 2 us.

Typical curves
--------------

.. include:: datasheet/wake.rst

.. include:: datasheet/response.rst

The response peaks by about 3 dB near 1.3 MHz at every gain code. The bandwidth row holds the -3 dB point at the slow corner.

.. include:: datasheet/noise.rst

ngspice has no periodic noise analysis, so the noise of the duty-cycled front end is an estimate from ``.noise`` of the circuit while it is enabled. The deck runs the same analysis as the noise bench, and the noise row gives the integrated figure at each corner.

.. include:: datasheet/mismatch.rst

.. include:: datasheet/gain_code.rst

.. include:: datasheet/offset_code.rst

.. figure:: core_layout.png

   The core (both conveyors, RX and both RZ ladders) as drawn by layout/core.tcl. The picture is drawn from build/layout/core.gds by ``make plots`` and is not a simulation result.

Real-number model
-----------------

model/haucia.sv is a real-number SystemVerilog model of the front end. It covers the gain at each gain code, the offset correction at each offset code, the bandwidth and the wake-up after EN rises. Its parameters are written by benches/model.tcl from block runs at each corner, and the typical-corner file model/haucia_tt.params is committed. The model row of the table holds the model's output 3 us after enable within ±0.5% of 0.8 V of the transistors, at the mid codes and at gain code 31 with offset code 63, both at +10 mV.

The static outputs follow from the parameters below. The differential gain is 2 RZ(G) alpha beta / RX times the buffer gain. The DAC sinks O Iu from ZSP and (64 - O) Iu from ZSN, so the correction at the input is about (O - 32) Iu RX, and Iu and the pedestal scale with VREF. The core and each buffer add one real pole, and the output starts to rise a wake delay after EN, with the wake time constant.

.. include:: datasheet/model_parameters.rst

The core's response peaks by about 3 dB near 1.3 MHz, which the two real poles do not reproduce, and neither do they reproduce the overshoot of the wake curves. The wake delay comes from the DAC's own run and is shorter than that of the transistors at the slow corner (650 ns in the table above, against about 1 us in the wake curves). Neither affects the output 3 us after enable, which the model row compares.

``make sweeps`` runs the model at every gain code and offset code and at inputs across full scale, and records every result, failures included. The gain and offset curves above draw the model's sweeps, and the results are listed below.

.. include:: datasheet/sweeps.rst

The model is linear apart from the clamps of its outputs to the supply, so its linearity sweep shows that no output clips from -12 to +12 mV, and says nothing of the transistors' distortion, which the thd row gives. The bar of 0.1% of 0.8 V on the linearity checks is the settle row's share and is not a limit of the specification.

How this datasheet is made
--------------------------

The tables and curves in doc/datasheet/ are generated and are not edited by hand. ``make datasheet`` runs the three datasheet decks (wake_trace at every corner, response and noise_density at tt) through ``signoff sim`` on datasheet/datasheet.toml. That configuration includes the front end's own, so the decks use the same corners, the same extracted core and the same fixture as the sign-off rows. The target runs ``make sweeps`` when build/sweeps is missing, and then writes the tables with datasheet/tables.py and the curves with datasheet/plots.py. Both scripts stop on a missing input or an unreadable line. The plots use matplotlib from Debian's python3-matplotlib with /usr/bin/python3, which the target installs when it is missing. The sign-off tables and their run label are given on the command line.

.. code-block:: text

   make datasheet VALUES=build/signoff/haucia/spec/values.csv \
       CORE_VALUES=build/signoff/core/spec/values.csv RUN="signoff run of commit 4400e86"

``python3 datasheet/test_tables.py`` tests the table generator on the inputs in tests/cases/.
