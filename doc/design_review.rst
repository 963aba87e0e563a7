Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and reviewed again later against the specification. Each finding below was worked as a concrete case through the plan. The table keeps the failing case, its severity, the fix and the run that covers it. Where no run covers a finding yet, the pending item that keeps it open is named. Figures of the first and second reviews are from the schematic, from the whole sign-off run of the circuits of commit 0b99cd6, except where a block's own run during design is named. Figures of the review of the first cut say where they come from.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Balanced bridge at tt. In common mode X is loaded only by the Ia source and the M5 cascode, so the X loop gains a second integrator and crosses unity with no phase left.
     - fatal
     - The X loop is compensated for an open X node: a MIM Miller capacitor with a nulling resistor across M7, and a lead-lag network at the error amplifier output.
     - stab bench, both modes, row conveyor_pm (worst 52.7 degrees, slow)
   * - R2
     - Gain code 31 against 16 with 240 ohm of switches gives +11.8%, short of +12%.
     - serious
     - The ladder is built from one unit resistor (RX 6 units, base 103, segments 1 to 16 units), and the four switches closed at code 16 stay below 150 ohm.
     - trimrange bench, rows gain_trim_low and gain_trim_high (-13.43% and +12.54%); the four code-16 switches measured 48 to 72 ohm in the ladder's own runs
   * - R3
     - Gain held from 27 C to 105 C. The contact heads of res_high_po have no temperature coefficient and weigh 7.5% of RX but 0.75% of RZ.
     - serious
     - RX, every RZ part and RREF are strings of one unit device of a single width and length.
     - trim bench at every corner, row gain (worst -0.17%, fast)
   * - R4
     - Gain held across corners with an X loop gain of 55 dB. The RX current error of 2/T changes by 0.18% from 27 C to the fast corner.
     - serious
     - Differential X loop gain of at least 66 dB at every corner, with M9 as a gain stage.
     - trim bench, row gain; the stab bench prints conv_loop_db (73 dB at tt; the conveyor's own runs gave 67.4 dB at ff and 105 C, the lowest)
   * - R5
     - Gain held at the temperature ends. A plain PMOS fold source of about 1 Mohm beside M10 takes 0.85% of the signal current.
     - serious
     - The fold source is cascoded.
     - trim bench at every corner, row gain
   * - R6
     - Wake at gain code 31, slow corner, full scale. Z reaches 0.62 V where the buffer's input range ends near 0.63 V.
     - serious
     - The buffer's pfet_01v8_lvt input pair has its nwell tied to its common source.
     - wake bench, second run at gain 31 and offset 63, rows settle and function; the buffer's own runs reach 0.80 V at the slow corner with 4.8 MHz of unity gain against 5 MHz planned
   * - R7
     - Trim readings at mid codes with an untrimmed offset above +2.5 mV. A full-scale reading clips one output, and at +8 mV the gain is set 8% high.
     - serious
     - Single-ended readings, the zero reading first, the full-scale reading of the opposing sign, a window of 0.10 to 0.70 V, and a second pass.
     - trim tests (two-pass 8 mV case, clipped reading), trim bench, rows gain and offset
   * - R8
     - Wake prints out_v for both runs, so the code-31 run breaks the function rows. Offset code 32 never exercises IREF settling.
     - serious
     - out_v and idd_on_ua come from the mid-code run only. The second run uses gain 31 and offset 63, and settle_mv is the worse of the two.
     - wake bench, rows settle, function and function_tt
   * - R9
     - A ratio of two starts through the same start-up branch passes a branch that never lets go, or a multiplier that never starts.
     - serious
     - Four starts, the worst IB ratio, and a row holding the start-up branch below 1% of IB.
     - start bench, rows startup and startup_release, planted fault startup_open, which the faults check catches
   * - R10
     - CMRR under mismatch with kit resistors in the bridge reads about 50 dB whatever the amplifier does, and clipped outputs read as infinite CMRR.
     - serious
     - The bridge is plain resistors. CMRR is referred to the input difference at the pins, and no figure is printed when the step gain lies outside 36 to 44.
     - cmrr bench, row cmrr (worst 71.7 dB, slow); bench test cmrr-clipped
   * - R11
     - Trim near code 32 under mismatch. Units of 100 nA in weak inversion give a 0.15 mV sigma step error at the major carry.
     - serious
     - DAC units in strong inversion, sized for sigma below 1%, and a second trim pass.
     - trim bench under mismatch, row offset (worst -0.55 mV, slow); unit sigma 0.89% in the DAC's own 300-instance run at tt

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A re-enable on a charged VDDA where the start-up does not fire. IB stays at leakage, so IB at 3 us over IB at the end reads 1.00 and passes.
     - serious
     - The start bench divides by the running IB from a separate operating point, which must lie between 5 and 20 uA, and a start that ends below half of it prints its ratio and fails the row.
     - start bench, row startup; bench test start-dead
   * - S2
     - A repeat conversion at -40 C after 20 us off. PB has drifted toward VDDA, so the PMOS sources start late and the output misses 0.8 mV at 3 us while every row passes.
     - serious
     - The wake bench re-enables after 2 us and after 20 us off, each following a full conversion, and settle_mv takes the worst error of every enable.
     - wake bench, row settle (worst 0.0036 mV, slow)
   * - S3
     - Mismatch between M7 and M8 near weak inversion shifts the trimmed gain by about 0.3% per sigma when cold, while the gain row runs without mismatch.
     - serious
     - A project row holds the trimmed gain within 1% over 20 mismatch samples at each corner.
     - trim bench under mismatch, project row gain_mismatch, met with no margin (-0.999% at slow). M5 to M8 keep W = 20 um, L = 1 um. A larger M7 and M8 in stronger inversion would match better but, by estimate only, cost 6 to 9 dB of X loop gain, which the fast corner (67.4 dB) cannot spare under R4. This was not simulated, and the sizes are open.

Review of the first cut
-----------------------

The landed first cut was reviewed against the specification with its loops broken. The findings were repaired on the schematic first and then checked again on the extracted core, where the core takes part. Unless a row says otherwise, the figures below come from the whole ``.ci/run`` on a clean clone of commit 6ff8f4c, on the extracted core with 20 fixed-seed mismatch samples where the row has samples.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Buffer with 2 pF, loop broken at the gate of its inverting input: 37.6, 42.4 and 32.8 degrees at tt, slow and fast by double injection, while the closed-loop stab bench read 58.5 to 62.8 degrees.
     - serious
     - The stab bench breaks every loop where its feedback returns to a gate, in a copy of the signed-off netlist with a 0 V probe, and combines a voltage and a current injection (Middlebrook). The buffer's input pair is 14/2, its mirror and output devices 40/1, the nulling resistor 6.9 kohm and the Miller capacitor about 1.2 pF.
     - stab bench and its tests (tests/stab.test), row buffer_pm: 73.4, 74.5 and 71.4 degrees at tt, slow and fast
   * - C2
     - Conveyor X loop in common mode at slow: 57.1 degrees broken against 65.4 read from the closed loop.
     - moderate
     - The same loop-broken bench measures both conveyors in differential mode (opposite injections) and in common mode (equal injections), and prints the worse.
     - stab bench, row conveyor_pm: 53.8, 50.8 and 57.1 degrees at tt, slow and fast
   * - C3
     - Trimmed gain under mismatch at slow: -0.999%, because the M7 to M8 threshold mismatch drifts with gm/Id between 27 C and the corner.
     - serious
     - M7 and M8 are nfet_01v8 of 80 um2 (sixteen fingers of 5 um by 1 um), whose threshold mismatch is about 0.6 of the lvt device's for the same area. The X loop compensation follows (CC of 24 um by 24 um, rc of 12.5 kohm, six lead-lag units of 30 um by 30 um). Two larger sizes were tried before (M7 and M8 of W = 48, L = 3 and W = 40, L = 2), and both missed the settle row at slow after a re-enable.
     - trim bench under mismatch, project row gain_mismatch: -0.30% to +0.32% at tt, -0.28% to +0.50% at slow, -0.42% to +0.36% at fast
   * - C4
     - CMRR under mismatch at slow: 71.7 dB. The tail current rose 187 nA per 100 mV of common mode, and the mismatch of ML1 and ML2 turned the tail change into an offset change (-24.5 uV of the -26.0 uV error).
     - serious
     - The tail is three self-cascoded sinks biased from a local replica, so it no longer follows Y. The body effect of M1 and M2 is the remaining path, and the aim of 76 dB is not reached: 74.6 dB at slow (77.2 at tt, 78.9 at fast). Three designs were run against the aim, each on 20 samples at slow: the self-cascoded tail with the first-cut M7 and M8 gave 73.2 dB (schematic), the tail with M7 and M8 of 144 um2 gave 76.5 dB (schematic) but missed the settle row and was withdrawn, and the tail with M7 and M8 of 80 um2 gives 74.3 dB on the schematic and 74.6 dB on the extracted core, which is the best figure that stands. A larger ML pair or M1 and M2 with their body on the tail in an isolated p-well are the next steps, and neither was built.
     - cmrr bench under mismatch, row cmrr: met, 74.6 dB worst
   * - C5
     - The bw bench ran at gain code 16 only, while code 31 has the lowest Z pole.
     - moderate
     - f3db_mhz is the worst of gain codes 0, 16 and 31.
     - bw bench and its tests bw-code31-worse and bw-code0-worse, row bandwidth: 1.97 MHz at slow and -40 C
   * - C6
     - Noise 7.6 to 9.7 uVrms against the stretch row's 3, with no breakdown.
     - moderate
     - A contributor table at tt in the noise document, with RX shown making its thermal noise. No size was changed for noise alone.
     - noise document, stretch row noise
