Preset device voltages: kick driver and va clamp
================================================

The kick capacitor XCkick was moved from en_b to its own node, kick, driven by a 1 um PMOS on EN for the rise and
by a 0.3 um switch on EN over a 0.3 um by 20 um NMOS with its gate on VDD for the fall (50 to 80 ns). A 4 um NMOS on
EN clamps va while EN is high. The comparator sink XMcs was still 0.5 um by 20 um.

``signoff sim signoff/nutrec.toml preset_stress`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest before (V)
     - Largest after (V)
     - Set by, after
   * - ff, 1.32 V, 105 C
     - 2.07
     - 1.360
     - gc 40 mV under VSS as EN rises, XMcmp and XMcoarse
   * - ss, 1.32 V, -40 C
     - 2.19
     - 1.374
     - gc 54 mV under VSS as EN rises, XMcmp and XMcoarse

va stayed within 13 mV of VSS against 0.76 to 0.90 V under it before. Kept.
