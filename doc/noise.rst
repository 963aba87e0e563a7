Noise
=====

The input-referred noise of the enabled front end is taken from ``.noise`` over 10 Hz to 10 kHz, with the bridge arms kept silent because the bridge is the sensor. It is 10.29 uVrms at tt on the extracted core in the whole run of ``.ci/run`` on commit 6ff8f4c (9.14 at slow, 11.83 at fast), against the stretch row's 3 uVrms. The row is printed and gates nothing. With the X loop recompensated (the outer Miller capacitor, the input follower and the doubled Ia) the sign-off run at commit 914934c gives 15.3 uVrms at tt, 13.4 at slow and 17.7 at fast on the extracted core. The contributor table below was made before that change and has not been made again, so it does not show what the follower and the doubled Ia sources add.

Contributors
------------

The table comes from one ngspice run of the noise bench deck that ``signoff sim signoff/haucia.toml noise --corner tt --schematic`` wrote at commit 559ce79, run again with a per-generator summary (``noise v(outp, outn) vsigp dec 20 10 10k 1``) and ``print all`` of the integrated plot. Each generator's integrated output noise was squared, summed per device and divided by the gain of 39.65. It is the schematic of the core, so that the device names read as in spice/, and it gives 10.36 uVrms in all. The rows below make 92% of the noise power.

.. list-table::
   :header-rows: 1

   * - Device (each conveyor)
     - Share of the noise power, both conveyors
     - 1/f share
     - Input-referred, one device
   * - M7, M8 (X sink and its copy, nfet_01v8, 80 um2)
     - 46.4%
     - 45.7%
     - 3.53 uVrms
   * - M1, M2 (error amplifier pair, nfet_01v8_lvt, 120 um2)
     - 26.4%
     - 21.2%
     - 2.66 uVrms
   * - ML1, ML2 (error amplifier loads, pfet_01v8_lvt, 20 um2)
     - 19.2%
     - 17.9%
     - 2.27 uVrms
   * - MFB, MIA, MFP (Ia, fold and pedestal sources)
     - 6.9%
     - 6.6%
     - 1.04 to 1.14 uVrms
   * - RX (six units of res_high_po_1p41)
     - 0.62%
     - 0
     - 0.81 uVrms

RX makes 0.81 uVrms of thermal noise, the 4kTR figure of 4 kohm over 10 kHz, so the poly resistors are not silent in ngspice. Flicker noise of the devices that carry the signal current makes almost all the rest. M7 and M8 were enlarged and changed to nfet_01v8 for the trimmed gain drift under mismatch, and that raised their share from 19% to 46% and the total from 8.4 to 10.4 uVrms. No device was resized for noise alone, because the candidates (a larger ML pair, longer M1 and M2) cost phase margin or headroom that binding rows need. A chopped variant is the remedy for the 1/f region.
