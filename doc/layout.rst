Core layout
===========

The core holds both conveyors, the gain resistor RX and both RZ ladders with their switches. It is one layout, drawn by layout/core.tcl in Magic from the kit's device generators, with every wire drawn by the script. ``make layout`` builds build/layout/core.gds, which is never committed. The core measures 998.6 um by 149.6 um.

Floorplan
---------

The resistor array, the cell core_resistors drawn by layout/resistors.tcl, sits at the centre with RX's centroid at x = 0. Conveyor P, the cell drawn by layout/conveyor.tcl, is placed on the left with its inner edge 10 um from the array, and conveyor N is the same cell mirrored about the vertical through RX's centroid. Each conveyor has an nmos row at the bottom, two channels of metal3 net tracks (one for each row) and a pmos row above them. The MIM capacitors of the X loop stand in six columns at the outer end of the cell, over no device, so that no matched group lies partly under a plate. Every device terminal reaches its net's track on metal2, and the capacitor plates reach the channels on metal4. The two capacitors of a column drop their lower plates at the same x, so each column serves one net: the third column holds the two units of CZ that return to VSS, on a VSS track at the top of the pmos channel.

The lines that both conveyors share cross the array on metal3 at the height of their tracks. The switch bank of each ladder lies below the array, and the gain bits and the supplies of the bank leave the array at its lower edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - INP, INN
     - metal3
     - outer edge of conveyor P and N, on the Y track
   * - ZSP, ZSN
     - metal3
     - outer edges, on the ZS track
   * - ZP, ZN
     - metal3
     - over the sense line of each ladder's Z end, at the left and right edge of the array
   * - VSS, NB, NCAS, VDDA, PB, PCAS, PBC, PPED
     - metal3
     - x = 0, on the shared lines across the array
   * - G0 to G4, VDDA, VSS
     - metal3
     - lower edge of the array

Matching patterns
-----------------

Every matched group is split into equal units placed in a common-centroid pattern, with a dummy at each end of a row of MOS units.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Pattern
   * - M1, M2
     - four of nfet_01v8_lvt W = 10 um, L = 3 um each
     - ABBAABBA
   * - M7, M8
     - four of four fingers, nfet_01v8 W = 5 um, L = 1 um
     - ABBAABBA
   * - M5, M6
     - four of nfet_01v8_lvt W = 5 um, L = 1 um
     - ABBAABBA
   * - ML1, ML2
     - two of pfet_01v8_lvt W = 5 um, L = 2 um
     - ABBA
   * - PMOS sources MSB, MIA, MFB, MFP, MTB
     - two of pfet_01v8 W = 8 um, L = 2 um each for MSB, MFP and MTB, four each for MIA and MFB
     - SIFPIFTTFIPFIS
   * - RX
     - six of res_high_po_1p41, L = 1.69 um
     - one row in the band at the array's centre, a dummy at each end
   * - ladders P and N
     - 134 of the same unit each
     - checkerboard of two blocks of four rows, P on the even columns of the upper block and the odd columns of the lower block

Each ladder leaves a spare unit at its Z end and one at its VSS end, placed point-symmetrically, so RX, ladder P and ladder N share one centroid. Ladder N and its switches are the mirror image of ladder P and its switches. The segments of a ladder follow its wiring from the Z end (base of 103 units, then 16, 8, 4, 2 and 1), so segments 8 to 1 lie at the VSS end in the lower block. At gain code 16 those 15 units are shorted, and the units that carry the current lie 2.93 um in x and 2.21 um in y off RX's centroid (P to the right, N to the left), 5.86 um apart.

Kelvin connections
------------------

RX and each ladder are held at their end pads, so that no wire lies between the resistors' terminals and the points that the loops and the buffers hold.

At X, M2's gates have their own track in the conveyor's nmos channel (Xsense), apart from the X track that the drains of M5 and MIC use. The two leave the conveyor side by side and meet only on the lower pad of RX's end unit. The force strap is metal2 1.145 um wide, turning down from the X track through two via2 cuts, and lands four via1 cuts on the outer part of the pad. The sense line is metal2 0.4 um wide and lands two via1 cuts on the part of the pad next to the resistor body, so it carries no current up to the pad.

At Z, M10's drain reaches the upper pad of the ladder's first unit (the top unit of the outer column) on a metal2 strap 1.18 um wide with four via1 cuts. The port ZP (ZN) leaves the same pad on its own sense line, two via1 cuts beside the body, and rises through two via2 cuts to the metal3 pin. The buffer therefore reads the ladder's terminal, not the end of M10's strap.

X and Xsense, and the Z strap and the port, are one net each in the schematic, and LVS sees them joined on the pads.

Vias
----

Every contact on the path of RX and of the ladders, and every via of the core's X and Z straps, has at least two cuts.

.. list-table::
   :header-rows: 1

   * - Place
     - Cuts
   * - force landing on RX's and each ladder's end pad
     - four via1
   * - sense landing on the same pads
     - two via1
   * - X and Z straps at their turn from metal3, Z ports
     - two via2
   * - bridges between neighbouring units of RX
     - nine via1 on each pad
   * - ends of the straps between ladder columns on the inner track
     - nine via1 (six in the bottom zone)
   * - straps between ladder columns on the outer track
     - none, metal1 throughout
   * - drop from the top zone to column 32 of ladder P (column 1 of ladder N)
     - nine via1
   * - taps top2 to top4 at their levels
     - four via1
   * - switch stripes
     - a via1 strip over each half finger
   * - node lines, balance terminals, bit buses and supply rails of the bank
     - two via1
   * - ladder's VSS end
     - two mcon, and a metal1 bridge to node line 0 so that the current stays out of the tap's local interconnect

The straps between ladder columns run in the four zones above and below the blocks, one track for each ladder. A strap on the inner track passes over the other ladder's stubs in metal2 1.0 um wide (0.5 um in the bottom zone). A strap on the outer track crosses nothing and is a metal1 band 1.2 um wide (1.0 um in the bottom zone) without vias. Two outer straps of ladder P stay metal2, the one from column 0, which crosses ladder N's way across the band, and the one to column 33, which passes over ladder N's top0 and top1 taps.

In the switch bank the path of a closed switch stays on metal2. The bars of neighbouring slices are joined at each node line, top3 and top4 come straight down from their levels, and node line 0 goes straight down to a VSS rail 2.4 um wide, so the node lines and their vias carry only the segments' small share of the current.

RX's units are joined by metal2 bridges, which give RX the same wire resistance per unit as a ladder at gain code 16 (see the next section). Single mcon cuts remain only at the gate contacts inside the kit's generated devices of the switch bank and at the corners of the substrate ring.

Wire resistance
---------------

Sign-off extracts capacitance only, so wire resistance inside a precision path is invisible to every row. ``make layout-rc`` extracts the core once with resistance and capacitance (layout/rc.toml, ``parasitics = "rc"``) and once with capacitance only, and runs the core bench (benches/core.sp) and the gain from full scale of both signs (benches/core_gain.sp) at tt on each. In every figure the core is the extracted layout and the blocks around it are schematics. The aim is a gain difference below 0.05%.

.. list-table::
   :header-rows: 1

   * - Layout
     - Run
     - Gain, capacitance only
     - Gain, with wire resistance
     - Difference
   * - before the Kelvin connections
     - both extractions of the scripts of commit 272900c
     - 39.665
     - 39.41
     - -0.64%
   * - Kelvin connections, two via1 cuts at each strap end
     - ``make layout-rc`` on scripts that were not committed
     - not recorded
     - not recorded
     - +0.49%
   * - Kelvin connections, four via1 cuts at each strap end
     - ``make layout-rc`` on the scripts of commit aba2324
     - 39.665
     - 39.827
     - +0.41%
   * - the layout described here
     - ``make layout-rc`` on the scripts described here
     - 39.665
     - 39.715
     - +0.126%

In the last run core_function reads 0.39665 V with capacitance only and 0.39714 V with wire resistance (+0.12%). The run took 168 s wall time and 262 s of CPU time.

The remaining +0.126% comes mostly from the way Magic's resistance extraction treats the poly heads of the units, not from the wiring. Each head adds about 10.7 ohm in Magic's network, which the kit's model already counts in its end resistance. The contact between head and metal, about 9.8 ohm of that, is counted for some heads and left out for others, depending on where Magic's walk of each net starts rather than on the geometry. Two identical pairs of linked units drawn 20 um apart in one cell extract as 21.36 ohm and 11.55 ohm, and a net that carries a port always counts both of its heads. In the core, the two X ends and the two junctions on RX's lower pads lose the contact, 4 of RX's 12 heads, while about 69 of each ladder's 238 heads lose it, most of them in the links inside the columns. RX therefore reads short against the ladders, which raises the difference by about 0.12%. The same effect made the X end of the previous layout read 0.77 ohm from sense to pad against 10.5 ohm at Z. With every head counted, both ends read the head alone (10.6 ohm and 10.5 ohm).

The wiring's own part was found by solving Magic's network of the same extraction once more with a port on one head of every net, so that every head is counted, with each unit at its nominal 667.1 ohm and each closed switch finger at 50.3 ohm (nfet_01v8, W = 15 um, at tt). The network was driven from M10's drains and read at the Z ports, and driven from the drains of M5 and MIC and read at M2's gates. The share of each wire follows from the force current and the current of the reverse reading. This was computed outside the make target, on extractions of the same GDS files made with the commands that signoff's rc extraction uses, which give the same network as signoff's own.

.. list-table::
   :header-rows: 1

   * - Figure, every head counted
     - Layout of commit aba2324
     - Layout described here
   * - gain difference from the network
     - +0.29%
     - +0.004%
   * - wire resistance of RX per unit
     - 21.2 ohm
     - 22.1 ohm
   * - wire resistance of each ladder per unit, gain code 16
     - 23.2 ohm
     - 22.2 ohm
   * - straps between columns, each ladder
     - 139 ohm
     - 40 ohm
   * - switch path from top3 to VSS, each ladder
     - 92 ohm
     - 50 ohm
   * - way across the band, each ladder
     - 4.0 ohm
     - 1.5 ohm

Both figures per unit contain the two heads of each unit (about 21.4 ohm). The rest of the ladder's wiring, about 92 ohm at gain code 16, lies in the straps between columns and in the switch path, much of which is the extracted source and drain contacts of the four closed switches. RX's bridges add 5.5 ohm, which is the same wire resistance per unit, so RZ / RX no longer depends on the wiring at 27 C and follows it only weakly with temperature. No layout change found here sets which heads Magic counts, so the figure of ``make layout-rc`` stays near +0.1% until the extraction counts every head.

How the layout is checked
-------------------------

signoff/core.toml holds the core to zero errors in both DRC decks, an LVS match, the row core_function on the extracted core and two rows on the matching bench. The bench, benches/matching.py, reads the built GDS with the klayout module. It finds each unit by its instance name, which the layout scripts give each unit as they place it (m11 to m14 for M1, ladderp1 to ladderp134 along ladder P from its Z end, rx1 to rx6). It fails on a missing or extra unit, an unreadable GDS, or an extracted netlist whose unit resistors do not number as the array's.

.. list-table::
   :header-rows: 1

   * - Figure
     - What it is
     - Row
   * - centroid_um
     - worst centroid offset between the partners of a matched group, in both conveyors, and between RX, ladder P and ladder N in full
     - matching_centroid, at most 0.01 um
   * - mirror_um
     - worst distance between a unit of conveyor P or ladder P and the mirror image of its partner in conveyor N or ladder N
     - matching_mirror, at most 0.01 um
   * - code16_um
     - worst centroid offset between RX and each ladder and between the ladders, with the ladders at gain code 16
     - none, measured
   * - mim_spread_pct
     - worst spread, within any matched group, of the part of each unit's diffusion or poly that lies under a MIM plate
     - none, measured

A common-centroid pattern gives zero on the 5 nm grid. The smallest change of pattern, a unit of ladder P exchanged with its neighbour of ladder N, moves each ladder's centroid by 1.89 um / 134 = 0.014 um, and an exchanged pair of M1 and M2 units moves them 2.6 um apart, so 0.01 um passes rounding only. The planted fault tests/faults/core_pair_pattern.patch places M1 and M2 AAAABBBB, which LVS matches and which gives centroid_um = 20.8 um.

On the core built from the layout described here, the bench gives centroid_um = 0, mirror_um = 0, code16_um = 5.86 um and mim_spread_pct = 0 (every matched group lies wholly clear of the capacitors). Before the capacitors were moved to their own columns, the spread was 100%: the plates over the device rows covered one M2 unit to 19% where the other M1 and M2 units were covered wholly, left one MFB unit uncovered and covered one MFP unit to 93%.
