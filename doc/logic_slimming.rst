Logic cells at transistor level
===============================

The two edge cells of the phase-frequency detector and the sampler's flip-flop are built from sg13_lv devices in
place of the kit flip-flops (sg13g2_dfrbp_1 and sg13g2_dfrbpq_1), and the pump's eight preset sink units are one
instance with m=8. The whole-receiver transient spends most of its time in the PSP model, which is evaluated once
for each MOS instance at every Newton iteration, so its cost follows the instance count. Ports, functions and the
rest of each block are unchanged.

.. list-table:: MOS instances, counted through the kit's standard-cell netlists (an instance with m counts once)
   :header-rows: 1

   * - Block
     - Kit flip-flops
     - Transistor cells
   * - nutrec_pfd
     - 105
     - 59
   * - nutrec_samp
     - 34
     - 14
   * - nutrec_cp, with its amplifier (18)
     - 74
     - 67
   * - nutrec_top, the whole receiver
     - 338
     - 265

Phase-frequency detector
------------------------

Each edge cell is a static master-slave flip-flop with its data input tied high. The arm node is the master. It is
pulled high through two series PMOS while the cell's input (D or CK) is low and the reset is released, and it is
pulled low by the reset. The set node is the slave. It falls through two series NMOS when the input rises on an armed
cell, and it is pulled high by a PMOS once the reset has disarmed the cell. After a reset the arm node stays low until
the input falls, so an input that is still high cannot set the cell again.

Both nodes are held by keepers of W = 0.15 um and L = 1 um. UP or DN can stay high for a whole symbol at 8 Mbit/s
(125 ns) during acquisition, so a floating node would have to hold its level that long at 105 C. A true
single-phase cell was not used for that reason, since its storage nodes float while the clock is high. The arm keeper is driven by the set
node, which is the arm node's complement whenever the input is high, and its NMOS returns through the input's own
device, so it never fights the arming path. A static NAND-based edge cell would need two cross-coupled NAND2 pairs a
side (16 MOS) for the same storage, against 12 here.

The outputs are gated by the reset. UP is a NOR of the set node and the reset, and UPB a NAND of the
set output and reset_b, so each pulse ends as the reset is asserted and UPB follows UP within 50 ps. The reset request
is a NAND of the two set outputs followed by a NAND with EN, so EN low holds the request, the cells reset and both
outputs low. The delay is unchanged in kind (an rppd into an NMOS gate capacitor read by a skewed inverter), with the
resistor shortened from 13 um to 10 um for the new gate delays. Each cell has its own reset inverter and reset_b
inverter, both driven from the sense node.

Four choices follow from failures seen on the schematic in the pfd bench:

- With the reset request read directly from the two set nodes (an OAI21 with EN), its output swing kicked back into
  the set node of the later cell and delayed it by 10 to 26 ps, depending on which input came last. The dead zone read
  13.7 ps (tt). The request now reads the buffered set outputs.
- With keepers of L = 0.5 um, the set node's fall at ss had a slow tail that the other cell's timing could move, and
  the dead zone read 3.1 ps (ss). The keepers are now L = 1 um.
- With one reset line for both cells and the reset PMOS of each NOR next to the output, the first cell's UP edge
  coupled into the reset line and moved the second cell's edge by up to 1.4 ps, which read as a dead zone of 1.0 ps
  (ss). The reset PMOS now sits at the rail, and each cell has its own reset line.
- With UPB taken from UP through an inverter, UPB lagged UP by up to 180 ps (ss), against 51 ps for the kit cells.
  UPB is now a NAND of the set output and reset_b.

Sampler
-------

The sampler is a transmission-gate master-slave flip-flop with one clock inverter and no reset. The master is
transparent while CK is high and the slave while CK is low, so the bit is taken on the falling edge. Each latch holds
through a weak inverter (W = 0.15 um, L = 1 um) rather than a clocked one, which keeps the bit static for a whole
symbol. The output inverter has the size of the kit flip-flop's output stage and drives the same sg13g2_buf_2 and
20 fF. The line rises at the same instant as CK, so the master opens as its input changes. Q still holds through
every rising edge with the line moved up to 0.3 ns either side of CK (ss_1v08_m40C and ff_1v32_105C).

Pump preset
-----------

The preset sink XMpre is one instance with m=8, with the width, length and junctions of one unit. The units only set
the preset current, and the kit scales the mismatch of an instance by 1/sqrt(m).

Results
-------

Every figure comes from the schematic netlists with their estimated wire loads. No block here is drawn, so none comes
from an extracted layout. The columns before are the kit-cell netlists, run with the same commands just before the
change. Mismatch was not run (``--samples 0``), and no whole-receiver run was made with the new cells.

.. list-table:: pfd bench: ``signoff sim benches/blocks.toml pfd --corner CORNER --samples 0`` for the first three
                corners and ``signoff sim benches/crossings.toml pfd --corner CORNER --samples 0`` for the others
   :header-rows: 1

   * - Corner
     - Reset pulse (ns)
     - Dead zone (ps)
     - Gain (ns/ns)
     - Complement skew (ps)
   * - tt_1v20_27C
     - 0.637, 0.625
     - 0, 0.08
     - 1.004, 1.000
     - 30.9, 25.1
   * - ss_1v08_m40C
     - 0.864, 0.850
     - 0, 0
     - 1.008, 1.000
     - 51.5, 48.7
   * - ff_1v32_105C
     - 0.568, 0.549
     - 0, 0
     - 1.002, 1.000
     - 23.9, 20.6
   * - ss_1v32_m40C
     - 0.616, 0.603
     - 0, 0
     - 1.004, 1.000
     - 31.1, 23.6
   * - ss_1v08_105C
     - 0.940, 0.941
     - 0, 0
     - 1.006, 1.000
     - 50.5, 43.9
   * - ff_1v08_105C
     - 0.671, 0.663
     - 0, 0.12
     - 1.003, 1.000
     - 33.4, 31.5
   * - ss_1v08_m40C_bcs
     - 0.830, 0.821
     - 0, 0
     - 1.008, 1.000
     - 51.4, 48.7
   * - ff_1v32_105C_wcs
     - 0.615, 0.586
     - 0, 0
     - 1.002, 1.000
     - 24.0, 20.6

Each cell gives the kit-cell figure first and the transistor-cell figure second. The reset pulse stays within 0.5
to 1 ns at every corner and crossing, and every pulse reaches the supply (reset_swing_pct 100.6 to 102.2).

.. list-table:: Net pump time (UP width minus DN width, ns) at each phase error, pfd bench as above
   :header-rows: 1

   * - Corner
     - -0.5 ns
     - -0.2 ns
     - 0
     - +0.2 ns
     - +0.5 ns
   * - tt_1v20_27C
     - -0.5005, -0.5001
     - -0.2020, -0.2001
     - 0.0005, 0.0000
     - 0.2049, 0.1999
     - 0.5033, 0.4998
   * - ss_1v08_m40C
     - -0.5020, -0.5001
     - -0.2012, -0.2002
     - 0.0004, 0.0000
     - 0.2048, 0.2002
     - 0.5059, 0.4998
   * - ff_1v32_105C
     - -0.5000, -0.4999
     - -0.2005, -0.2008
     - 0.0004, 0.0000
     - 0.2028, 0.2005
     - 0.5022, 0.4996

The transistor cells put every point within 0.3 ps of the phase error. The kit cells gave the later edge 2 to 5 ps
of extra delay, a small gain step at zero, so their dead zone read 0. At tt and at ff_1v08_105C the bench now prints
0.08 and 0.12 ps, which is the spread of the points at the bench's 20 ps maximum step, not a loss of gain near zero.

.. list-table:: samp bench: ``signoff sim benches/blocks.toml samp --corner CORNER --samples 0``, and
                ``benches/crossings.toml`` for the crossings
   :header-rows: 1

   * - Corner
     - Bit errors
     - Clock to Q (ns)
   * - tt_1v20_27C
     - 0, 0
     - 0.288, 0.227
   * - ss_1v08_m40C
     - 0, 0
     - 0.443, 0.358
   * - ff_1v32_105C
     - 0, 0
     - 0.201, 0.157
   * - ss_1v32_m40C
     - 0, 0
     - 0.281, 0.226
   * - ss_1v08_105C
     - 0, 0
     - 0.436, 0.325
   * - ff_1v08_105C
     - 0, 0
     - 0.275, 0.212
   * - ss_1v08_m40C_bcs
     - 0, 0
     - 0.443, 0.358
   * - ff_1v32_105C_wcs
     - 0, 0
     - 0.201, 0.157

The cp_range bench (``signoff sim benches/blocks.toml cp_range --corner CORNER --samples 0``) gives the same pump
currents, window, clamp level, preset level, idle current and leakage with the single preset instance at tt, ss and
ff. Only the preset settling time moves, by less than the bench's 10 ns print step: 0.751 and 0.754 us (tt), 1.071 and
1.073 us (ss), 0.641 and 0.635 us (ff), against 1.5 us.

Hold and power
--------------

The hold cases are not in the project's benches and were run from decks kept outside it, through ``signoff sim`` at
the corner named. With UP and then DN held for 120 to 140 ns across a falling input and a second rising edge, both
outputs stayed within 2 mV of VDD, and both stayed below 3 mV while the input was still high after the reset (tt_1v20_27C,
ss_1v08_m40C, ff_1v32_105C, ss_1v08_105C, ff_1v08_105C). With EN low, both outputs stayed below 0.1 mV through input
edges. The sampler held every bit at 8 Mbit/s from 2 ns after its falling edge to the next (tt_1v20_27C,
ss_1v08_m40C, ff_1v32_105C, ss_1v08_105C, ff_1v08_105C), and also with the line's rising edge 0.1 and 0.3 ns before
and after CK (ss_1v08_m40C, ff_1v32_105C).

Copies of the pfd and samp decks with the supply current averaged from 100 to 600 ns (tt_1v20_27C, not kept in the
project) give 6.22 uW for the detector against 7.36 uW with the kit cells, and 0.60 uW for the sampler with its
buffer load against 1.13 uW.
