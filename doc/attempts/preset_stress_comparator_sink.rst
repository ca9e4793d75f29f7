Preset device voltages: comparator sink and gc capacitance
==========================================================

On top of the kick driver, the coarse comparator's sink XMcs went from 0.5 um by 20 um (10 um2 of gate) to 0.15 um
by 6 um (0.9 um2, 61 nA at tt against 59), and 20 fF of cap_cmim was placed from gc to VSS. VBNA's dip of up to
53 mV at EN's rise no longer couples gc under VSS by more than 5 mV.

``signoff sim signoff/nutrec.toml preset_stress`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest (V)
     - Set by
   * - ff, 1.32 V, 105 C
     - 1.329
     - x 9.2 mV over VDD as EN falls and the clamp XMxoff lets go, XM2
   * - ss, 1.32 V, -40 C
     - 1.331
     - the run enable 10.7 mV over VDD as the bias's run gate falls, every device with its gate on EN

preset_settle stayed at 1.20 to 1.28 us. Kept.
