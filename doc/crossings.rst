Crossings
=========

The sign-off corners put the slow process at low supply and -40 C and the fast process at high supply and 105 C. The crossings below take the other ends of the specification's ranges: the supply crossed with process and temperature, and the resistors and capacitors crossed with the transistors. ``make crossings`` runs the shortest bench of each block once at each crossing, outside CI, through the configuration crossings/crossings.toml, which adds these corners to the front end's own. The figures below come from one ``make crossings`` on the circuits and layout of commit 559ce79, with the extracted core and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
   * - fast_low_supply
     - ff
     - 1.62 V
     - 105 C
     - low
   * - slow_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - fast_high_passives
     - ff
     - 1.98 V
     - 105 C
     - high

Results
-------

The start bench covers the bias, the stab bench the conveyors, the buffers and the trim reference loop, the trimrange bench the ladders and the trim DAC at 27 C and 1.8 V, and the wake bench the whole front end.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_high_supply
     - fast_low_supply
     - slow_low_passives
     - fast_high_passives
   * - start: IB ratio, start-up share
     - 0.99999, 2e-9%
     - 1.00000, 7e-5%
     - 0.99998, 1e-9%
     - 1.00000, 1.4e-4%
   * - stab: conveyor, buffer, reference margin (deg)
     - 54.7, 75.5, 64.8
     - 54.8, 70.7, 69.6
     - 50.7, 68.2, 68.3
     - 56.2, 76.7, 67.4
   * - stab: differential X loop gain (dB)
     - 80.9
     - 70.9
     - 81.0
     - 70.8
   * - trimrange: gain steps (%)
     - -13.43, +12.54
     - -13.43, +12.54
     - -13.42, +12.52
     - -13.43, +12.55
   * - trimrange: offset range (mV)
     - -12.39, +12.79
     - -12.39, +12.79
     - -12.39, +12.79
     - -12.39, +12.79
   * - wake: settle (mV), output (V)
     - 0.022, 0.3964 to 0.3965
     - 0.0003, 0.3959 to 0.3960
     - 0.0002, 0.3962 to 0.3963
     - 0.032, 0.3960 to 0.3961
   * - wake: enabled supply current (uA)
     - 222
     - 417
     - 312
     - 286

Every block works at every crossing and meets every row that applies there. The enabled supply current is held by the specification at the typical corner only; the fast process at 105 C draws 417 uA at 1.62 V, which ``signoff sim`` prints as missed because it judges the row at whatever corner it runs. The thinnest margin is the conveyor's phase margin with slow transistors and low capacitors (50.7 degrees against 45), where the Miller and lead-lag capacitors are smallest. No block was changed after these runs, and no crossing is kept as a row.
