Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second
reading of the plan later added two cases, S1 and S2, and the work on the slow corner and the drawn VCO added L1 to
L4. The review of the second phase added M1 to M5, a check of the preset's device voltages M6, and the pump amplifier's states M7. Each row gives the failing case, its severity, the fix, and the test or run that covers it with its status.
Unless a row says otherwise, a figure in rows R1 to L4 comes from ``signoff run signoff/nutrec.toml`` in one ``.ci/run`` of commit
c9348bb, which ended SIGNOFF PASS, at the corner named, with the VCO simulated from its extracted layout and the other blocks from their
schematics with estimated wire loads. Figures in rows M1 to M5 come from the clean-clone ``.ci/run`` of commit e84e8a4
with the same views, unless the row names another run.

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
     - Filter chosen with tau_p near T/2 at 8 Mbit/s (Icp 2 uA, R 80 kOhm, C1 30 pF), then C2 lowered from 0.85
       to 0.65 pF once the load on VCTRL was measured, and the loop analysed per symbol at the read instants.
     - loop_pm (command bench, model with T0, td and the pump currents from the extracted VCO and the schematic
       pump at each rate's own VCTRL, and R, C1 and C2 from the filter as loaded): pm_8m 62.11, 65.55 and 55.36
       degrees and pm_16m 56.46, 51.83 and 60.83 degrees at tt, ss and ff (Loop phase margin). Met at every
       corner, with 1.83 degrees to spare at 16 Mbit/s, ss. The real-number model's phase step after lock agrees
       with the sampled closed loop within 0.5 points of overshoot at both rates and every corner
       (tests/test_model_step.py, Real-number model). C2 entered at ten times its
       value is caught by pm_16m (fault lf_c2_tenfold).
   * - R3
     - LOCK rises once the phase error is below half a symbol, so with a slow filter the sampling point at
       flag + 32 reached 0.67 to 0.78 UI at ss, against 0.75 UI where a 1 falls.
     - risks ber_16m at ss
     - Design limit of 0.5 +/- 0.15 UI at flag + 32, which bounds R C1 to about 2.5 us.
     - cdr16 and cdr8 print sample_pos_ui at flag + 32 and sample_pos_end_ui at the window's end. cdr16: 0.605
       and 0.513 UI (tt), 0.640 and 0.523 (ss), 0.531 and 0.512 (ff). cdr8: 0.506 and 0.505 (tt), 0.502 and
       0.508 (ss), 0.504 and 0.505 (ff). Met at every corner, with 0.01 UI to spare at ss. Five mismatch samples of cdr16 at tt
       give 0.597 to 0.608 UI at flag + 32 (Mismatch in the loop).
   * - R4
     - At ss, 1.08 V, the planned VCTRL window gave exactly the ratio that 6.4 to 20 MHz needs, and ramp-node
       parasitics pushed fmax below 20 MHz.
     - blocks vco_fmin, vco_fmax at ss
     - Window widened to 0.45 V through VDD - 0.12 V, and T0 near 250 ns/V including ramp-node parasitics.
     - vco_tune on the extracted VCO: fmin 4.55, 5.04 and 4.15 MHz and fmax 29.9, 33.0 and 33.1 MHz at tt, ss
       and ff, T0 265, 292 and 241 ns/V. At ss the comparators work from 0.35 V to 1.06 V and the pump from
       0.425 V to 1.00 V. At the five crossings (``make crossings``, Crossing corners) fmin is at most 5.93 MHz
       (ss, 1.08 V, -40 C, bcs passives) and fmax at least 26.8 MHz (ff, 1.32 V, 105 C, wcs passives).
   * - R5
     - An NMOS pair with a PMOS diode or mirror load stops about 0.25 V below VDD at ss, -40 C, which would cap
       fmax near 12.7 MHz.
     - blocks vco_fmax at ss
     - Comparator and pump amplifier inputs are NMOS pairs into PMOS current sources with folded cascodes.
     - ``signoff sim benches/blocks.toml cmp_ramp`` (schematic comparator) from 0.4 V to VDD - 0.05 V with the
       real ramp: td 3.04 to 4.09 ns at tt, 3.36 to 4.25 ns at ss, 2.36 to 3.49 ns at ff. cp_amp at both ends of
       the window: phase margin 74.3 and 73.3 degrees (tt), 80.9 and 78.6 (ss), 67.7 and 69.8 (ff).
   * - R6
     - The ramp falls at 8 mV/ns, so a weak-inversion pair and a rail-swing first stage need 7 to 10 ns against a
       td budget of 3 to 5 ns.
     - risks vco_fmax, model_lock_agree
     - First-stage swing clamped near the second stage's threshold. td at most 4 ns (tt) and 6 ns (ss), measured
       with the real ramp into the latch.
     - vco_tune's fitted td on the extracted VCO: 3.51 ns (tt), 3.55 ns (ss), 3.09 ns (ff). The schematic
       comparator alone in cmp_ramp reaches 4.09 ns at tt at 0.45 V, the bottom of the VCTRL window, and 3.1 to 3.5 ns
       over the 0.75 to 0.99 V that the loop uses at tt. model_lock, with td
       and T0 from the extracted VCO at each rate's own VCTRL: the model's lock time is within 7.37, 4.22 and 0.03%
       of the transistors' at tt, ss and ff.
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
     - cdr16 starts at VSS and cdr8 at VDD, and both lock and recover every bit at every corner (lock in 40.3,
       70.4 and 32.2 symbols for cdr16, 46.2, 32.2 and 56.3 for cdr8, at tt, ss and ff).
       ``make idle`` (tt) now runs 20 us of idle line, 50 us of EN low and the whole 127-symbol window after the
       second flag. On the circuits of ad841ef the receiver locks again in 75.7 symbols from EN with no bit
       errors, and the sampling point is 0.600 UI at flag + 32 and 0.512 UI at the window's end. The time the
       bias takes to recover after the long standby is inside that lock time. Met.
   * - R9
     - The planted fault of swapped comparator inputs either stalls the VCO (no catch) or passes fmax, and a
       schematic patch never reaches the drawn VCO.
     - the faults check would fail
     - Each fault's outcome is worked out before its row is named, and a VCO fault goes into the layout script.
     - Two faults are built. The pump amplifier's compensation capacitor at a tenth of its size gives cp_amp_pm of
       -4.4, 3.4 and -9.6 degrees at tt, ss and ff, caught by that row. One ramp capacitor unit drawn without its
       vias leaves its top plate floating, caught by LVS (53 nets against 52). C2 entered as 6.5 pF in place of
       0.65 pF gives pm_16m of 22.49, 19.84 and 25.70 degrees at tt, ss and ff, caught by that row through the
       model. A lock count of 31 in place of 32 gives 5 failures in lockdet_tb, caught by lockdet_bench.
   * - S1
     - With EN tied high, VCTRL comes up at VDD with the filter. If both comparators then read as crossed the
       latch stops, the first DIN edge sets UP, and only an RCLK edge could clear it, so the receiver hangs.
     - hang at power-up
     - Each comparator is held untripped outside its own half-period, so the latch never sees both trips, and
       the VCO must run at every VCTRL up to VDD.
     - vco_tune ends with EN following the supply and VCTRL at VDD: 75.1 MHz (tt), 74.4 MHz (ss), 73.3 MHz (ff)
       on the extracted VCO. cdr16_pwrup ramps the supply with EN tied to it (row power_up_en_high): at tt it locks in
       79.9 symbols and recovers all 127 bits.
   * - S2
     - loop_pm took R, C1 and C2 from the netlist, without passive corners or the capacitance of the comparator
       inputs, pump switches, amplifier input and wiring on VCTRL, so a margin below 50 degrees could pass.
     - pm_8m, pm_16m could pass while missed
     - R, C1 and C2 come from an AC run of the filter connected to the pump and the VCO at each corner.
     - loop_pm's parameter runs fit R, C1 and C2 to an AC run of the filter with the pump and the extracted VCO
       at each corner (load on VCTRL 0.162 to 0.168 pF), and the rows pm_8m and pm_16m are met (R2).
   * - L1
     - The slow corner's whole-receiver transients stopped with 'timestep too small' after lock, which was put down
       to the co-simulated lock detector. ngspice restarts Newton from a diverged iterate on the kit's OSDI models,
       and a 1 ns step could cross a latch transition.
     - no figure at ss for four binding rows
     - Maximum step of 0.1 ns in the receiver decks and the print step or less elsewhere (Design failures, Newton
       restarted from a diverged iterate).
     - vco_run (VCO and bias, 8 us, own row vco_runs_8us): 86, 79 and 95 periods at tt, ss and ff. kit_latch_1ns
       (kit devices alone) stops at 11.84 us at ss, and kit_latch at 0.2 ns runs 40 us. cdr16 and cdr8 run to
       their end at every corner.
   * - L2
     - A whole-receiver run took up to 104 minutes, so CI could not hold the slow corner and the extracted VCO.
     - CI over its budget
     - Tolerances chosen against a reltol 1e-4, trtol 1 reference, fewer transistors in the detector and
       sampler, and the drawn VCO's configuration run beside the receiver's.
     - In the ``.ci/run`` of c9348bb (52.0 minutes in all) cdr8 took 34.6 to 39.5 minutes and cdr16 24.9 to
       26.8 minutes, against 25. In the clean-clone ``.ci/run`` of 509f4ab (48 minutes in all, on a
       different machine) cdr8 took at most 23.9 minutes and cdr16 21.4 (README, Run time). Met.
   * - L3
     - After lock the recovered clock settles with a time constant near R C1 (about 46 symbols), so the sampling
       point moves from 0.59 to 0.51 UI within the counted window, and a figure at flag + 32 alone hides it.
     - sampling margin misread
     - The measurement prints the sampling point at flag + 32 and at the window's end, and the filter keeps R C1
       at 2.4 us.
     - tests/test_cdr_measure.py holds both figures to known answers. The figures are in R3.
   * - L4
     - The co-simulated lock detector answered 10 ps after its input, so d_cosim cut the analog step back to its
       output. ngspice could land short of it, and Icarus was then asked to step back in time. The 'Error' line
       that this prints made signoff drop cdr16 and cdr8 at tt, although the runs went on to their end.
     - no figure at tt for binding rows
     - The detector answers 300 ps after its input, longer than the 0.1 ns maximum step (Design failures,
       Co-simulation asked to step back).
     - The first 4.8 us of cdr16 at tt prints the message with 10 ps and not with 300 ps. No run of the
       ``.ci/run`` of b0f495f, of ``make mismatch`` or of ``make idle`` prints it.
   * - M1
     - With a pump current Imin + (VDD - VCTRL) / Rg, VCTRL at VDD (power-up with EN high, a line that holds UP)
       leaves only Imin, and with Imin = 0 the loop never leaves VDD. A floor current costs margin at 16 Mbit/s,
       ss.
     - hang at power-up, pm_16m
     - Imin = 0 and a ceiling clamp about 0.1 V under VDD, off down to VDD - 0.14 V; Rg for about 1.3 uA at
       16 Mbit/s, tt.
     - cp_ceiling (row cp_ceiling_current, every corner): 0.539, 0.533 and 0.523 uA at tt, ss and ff with UP held from VCTRL at VDD. The fault
       cp_no_ceiling leaves the clamp out and is caught by that row. cdr16_pwrup (row power_up_en_high at tt in
       CI, ss and ff run once outside it on the circuits of ad841ef): lock in 150.9, 172.9 and 135.9
       symbols, no bit errors. loop_pm from 6.4 to 20 Mbit/s at every corner and crossing: at least 59.29
       degrees at 8 and 16 Mbit/s and 51.07 over the range (Loop phase margin). Met.
   * - M2
     - A preset burst timed from EN's falling edge never fires at power-up with EN low, nor in a deck that starts
       from an operating point, so a filter at a rail would be pulled back by the hold alone.
     - lock_16m, the 2 us minimum EN-low time
     - A class-AB follower with a dead band, whose output current grows with its error, on a reference that stays
       biased while EN is high; no timer.
     - preset (row preset_settle, every corner): 1.20, 1.22 and 1.27 us at most at tt, ss and ff from the floor, the 16 Mbit/s point and
       the ceiling after EN falls, and from either rail with EN low. standby (rows standby_current and
       standby_hold, every corner, a supply ramp with EN low): 5.22, 5.24 and 5.87 uA and 3.0, 3.6 and 6.7 mV. cdr16 starts from VSS
       and cdr8 from VDD at every corner, and lock within the limit. Met.
   * - M3
     - The lock-time target would be judged at trim code 8, where the new pump is slower at ss, and no lock bench
       uses the trim.
     - lock target at ss
     - A command bench that trims as a tester would and then runs the receiver; the locked rows stay at code 8.
     - Not built. The trim is the next step of the second phase. cdr16 at ss locks in 144.3 symbols at code
       8 on the new pump (70.4 with the fixed pump of 7b99f6e). Open.
   * - M4
     - Sixteen steps of 3% span only the nominal corners, a code chosen where it is judged hides the drift after
       a one-point trim, and the preset sink without a cascode moves Ipre by about 8% over the supply range.
     - trim target at crossings
     - Steps of about 4.5% (x0.64 to x1.32), a cascoded preset sink, the code chosen at 1.2 V and 27 C.
     - The trim is not built. The preset's sink units are cascoded (Design failures, Preset sink cascode). Open.
   * - M5
     - The PFD and sampler, now the project's own transistor netlists with their dead-zone fixes, would be placed
       as kit flip-flops, and drawing splits fingers while cdr8 is over its run-time budget.
     - drawn receiver, run time
     - The PFD and sampler are drawn from their own netlists, each block with no more transistor instances than
       its schematic, and run time measured before and after each swap.
     - Not built: only the VCO is drawn. The receiver's transient now holds 306 PSP transistors (318 with the bench's loads) against 276 (288)
       before the pump and standby changes (README, Run time). Open.
   * - M6
     - Kick capacitor on en_b drove va 0.9 V under VSS at each enable, 2.2 V across XMpa.
     - device life
     - Own slow-falling kick driver, va clamped on EN.
     - preset_stress (signoff sim): 1.209 V at tt, 1.331 V at 1.32 V. Open.
   * - M7
     - cp_amp broke the amplifier idle only, and with UP held near the top its margin was 12 degrees (ss).
     - cp_amp_pm
     - A VBP unit into the output stage.
     - cp_amp (signoff sim), three states at three levels: 74.9 degrees least. Met.
