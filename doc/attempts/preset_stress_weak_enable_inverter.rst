Preset device voltages: weak enable inverter and load on EN
===========================================================

On top of the kick driver and the comparator sink, the standard inverter Xenb was replaced by a 0.3 um by 1 um NMOS
and PMOS pair, and 54 fF of cap_cmim (6 um by 6 um) was placed from EN to VSS, to slow the edges on EN and en_b.

``signoff sim signoff/nutrec.toml preset_stress`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest (V)
     - Set by
   * - ff, 1.32 V, 105 C
     - 1.413
     - en_b 91 mV under VSS as EN falls, XMxoff and the new PMOS
   * - ss, 1.32 V, -40 C
     - 1.381
     - en_b 61 mV under VSS as EN falls, XMxoff and the new PMOS

EN's overshoot fell from 6 to 4 mV (ff) and from 11 to 8 mV (ss), but the weak inverter let its own output dip
further under VSS as its input fell. Not kept.
