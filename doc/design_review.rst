Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second
reading of the plan later added two cases, S1 and S2. Each row gives the failing case found in the plan, its
severity, the fix, and the test or run that covers it with its status. Unless a row says otherwise, a figure comes
from the schematic netlists (no layout exists yet) and from ``signoff sim signoff/nutrec.toml BENCH --corner CORNER``
at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - bit_errors read symbol k at the RCLK rising edge nearest boundary k, where RDATA still holds bit k-1, so a
       perfect receiver scored 64 errors in a PRBS7 period.
     - false failure of ber_8m, ber_16m and function_tt
     - Bit k is read at the rising edge nearest boundary k+1, a fixed latency of one symbol.
     - tests/test_cdr_measure.py: RDATA 0.3 ns after each falling edge gives 0 errors, the same shifted one
       symbol later or earlier gives 64. Passes in ``make test``.
   * - R2
     - The VCO reads VCTRL only at its crossings, after the proportional step across R has partly decayed, so
       the sampled-data margin at 8 Mbit/s was 40 degrees (tt) and 27 degrees (ff) against 58 to 66 from the
       continuous-time equations.
     - blocks pm_8m
     - Filter chosen with tau_p near T/2 at 8 Mbit/s (Icp 2 uA, R 80 kOhm, C1 30 pF, C2 0.85 pF), and loop_pm
       analyses the loop per symbol at the read instants.
     - Not built. loop_pm, its tests and the model's phase step are in signoff/pending.
   * - R3
     - LOCK rises once the phase error is below half a symbol, so with a slow filter the sampling point at
       flag + 32 reached 0.67 to 0.78 UI at ss, against 0.75 UI where a 1 falls.
     - risks ber_16m at ss
     - Design limit of 0.5 +/- 0.15 UI at flag + 32, which bounds R C1 to about 2.5 us.
     - cdr16 and cdr8 print sample_pos_ui: 0.589 and 0.505 UI at tt, 0.511 and 0.504 UI at
       ff. The slow corner gives no figure yet (its transients stop early). The model sweep is not built (model_lock in
       signoff/pending).
   * - R4
     - At ss, 1.08 V, the planned VCTRL window gave exactly the ratio that 6.4 to 20 MHz needs, and ramp-node
       parasitics pushed fmax below 20 MHz.
     - blocks vco_fmin, vco_fmax at ss
     - Window widened to 0.45 V through VDD - 0.12 V, and T0 near 250 ns/V including ramp-node parasitics.
     - vco_tune at ss: fmin 5.45 MHz, fmax 36.0 MHz, T0 270 ns/V, comparators working from 0.325 V to 1.06 V and
       the pump from 0.425 V to 1.00 V. The crossing runs are not run yet (crossings in signoff/pending).
   * - R5
     - An NMOS pair with a PMOS diode or mirror load stops about 0.25 V below VDD at ss, -40 C, which would cap
       fmax near 12.7 MHz.
     - blocks vco_fmax at ss
     - Comparator and pump amplifier inputs are NMOS pairs into PMOS current sources with folded cascodes.
     - ``signoff sim benches/blocks.toml cmp_ramp`` from 0.4 V to VDD - 0.05 V with the real ramp: td 3.36 to
       4.25 ns at ss, 2.36 to 3.49 ns at ff. cp_amp at both ends of the window: phase margin 75.8 and 74.7 degrees
       (tt), 82.0 and 79.9 (ss), 69.6 and 71.2 (ff).
   * - R6
     - The ramp falls at 8 mV/ns, so a weak-inversion pair and a rail-swing first stage need 7 to 10 ns against a
       td budget of 3 to 5 ns.
     - risks vco_fmax, model_lock_agree
     - First-stage swing clamped near the second stage's threshold. td at most 4 ns (tt) and 6 ns (ss), measured
       with the real ramp into the latch.
     - cmp_ramp: td at most 4.09 ns (tt) and 4.25 ns (ss). vco_tune's fitted td: 3.16 ns (tt), 3.10 ns (ss),
       2.86 ns (ff). model_lock with that td is not built.
   * - R7
     - vco_tune took fmin at the pump's lowest compliant VCTRL, where the comparators no longer switch, and
       printed 0 MHz, which passes a 6.4 MHz maximum.
     - a VCO that never reaches 6.4 MHz could pass
     - fmin at the higher of the two floors, and a run with no oscillation fails.
     - vco_tune sweeps VCTRL from 0.3 V to VDD, prints cmp_floor_v and pump_floor_v, and exits with an error
       when the VCO does not run at 0.7 V or at VDD. The measurement test with a clock that never toggles fails
       as it must (``make test``).
   * - R8
     - The preset reached only VCTRL, so C1 moved 13 to 33% of the way in 2 us, and lock after an idle line or
       at power-up took 308 to 331 symbols.
     - risks lock_16m
     - A preset driver forces VCTRL and the R-C1 junction while EN is low. The receiver decks start both nodes
       at a rail.
     - cdr16 starts at VSS and cdr8 at VDD at every corner. Both lock and recover every bit at tt and ff. At
       ss both lock and then stop early in ngspice (open). ``make rails`` adds cdr16 from VDD: at ss it locks
       and stops at 6.49 us in the same way. At tt it locks in 36.3 symbols with 0 bit errors, as from VSS,
       because the preset settles both nodes before EN rises. ``make idle`` was started once and stopped
       unfinished for lack of run time, so its result is not recorded (idle_run in signoff/pending).
   * - R9
     - The planted fault of swapped comparator inputs either stalls the VCO (no catch) or passes fmax, and a
       schematic patch never reaches the drawn VCO.
     - the faults check would fail
     - Each fault's outcome is worked out before its row is named, and a VCO fault goes into the layout script.
     - Not built. The four planted faults are in signoff/pending.
   * - S1
     - With EN tied high, VCTRL comes up at VDD with the filter. If both comparators then read as crossed the
       latch stops, the first DIN edge sets UP, and only an RCLK edge could clear it, so the receiver hangs.
     - hang at power-up
     - Each comparator is held untripped outside its own half-period, so the latch never sees both trips, and
       the VCO must run at every VCTRL up to VDD.
     - vco_tune ends with EN following the supply and VCTRL at VDD: 84.8 MHz (tt), 86.8 MHz (ss), 80.5 MHz
       (ff). cdr16_pwrup ramps the supply with EN tied to it (row power_up_en_high): at tt it locks in
       88.9 symbols and recovers all 127 bits.
   * - S2
     - loop_pm took R, C1 and C2 from the netlist, without passive corners or the capacitance of the comparator
       inputs, pump switches, amplifier input and wiring on VCTRL, so a margin below 50 degrees could pass.
     - pm_8m, pm_16m could pass while missed
     - R, C1 and C2 come from an AC run of the filter connected to the pump and the VCO at each corner.
     - Not built. The rule stands in the loop_pm entry of signoff/pending.
