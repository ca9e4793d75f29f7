Crossing corners
================

The locked corners move the process, the supply, the temperature and the passives together. The slow corner
takes slow transistors at 1.08 V and -40 C with high-value (wcs) resistors and capacitors, and the fast corner takes
fast transistors at 1.32 V and 105 C with low-value (bcs) passives. The ranges of the specification also allow the
crossings below. Each block's shortest bench is run once at each of them, outside CI, from
``benches/crossings.toml``. That configuration includes the locked limits and adds the crossing corners. It is kept
out of ``signoff/`` because CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_1v32_m40C
     - ss
     - 1.32 V
     - -40 C
     - wcs, wcs, wcs
   * - ss_1v08_105C
     - ss
     - 1.08 V
     - 105 C
     - wcs, wcs, wcs
   * - ff_1v08_105C
     - ff
     - 1.08 V
     - 105 C
     - bcs, bcs, bcs
   * - ss_1v08_m40C_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs, bcs, wcs
   * - ff_1v32_105C_wcs
     - ff
     - 1.32 V
     - 105 C
     - wcs, wcs, bcs

``make crossings`` runs every bench at every crossing, two at a time, each into its own folder
``build/crossings/BENCH.CORNER``, and prints the first line of each log. It exits non-zero when a run fails or misses
a row.

Limits
------

A bench with a specification row is judged by that row. The others are judged by the design targets of the block
in the architecture (NUTREC architecture, Blocks), which the corner runs of ``benches/blocks.toml`` also use.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - From
   * - cp_amp
     - pm_deg
     - at least 60 deg
     - row cp_amp_pm
   * - vco_tune
     - fmin_mhz, fmax_mhz
     - at most 6.4 MHz, at least 20 MHz
     - rows vco_fmin, vco_fmax
   * - vco_run
     - periods
     - at least 60
     - row vco_runs_8us
   * - pfd
     - reset_pulse_ns, dead_zone_ps
     - 0.5 to 1 ns, 0 ps
     - design target
   * - cp_range
     - window_low_v, window_high_v, preset_settle_us
     - Icp within 10% from 0.45 V to VDD - 0.12 V, preset settled within 1.5 us
     - design target
   * - cmp_ramp
     - td_max_ns
     - at most 6 ns (4 ns applies at 1.2 V only)
     - design target
   * - samp
     - errors
     - 0
     - design target
   * - bias
     - vbn_v, vbp_v, unit_n_ua, unit_p_ua
     - none, printed for the mirrors
     -

Results
-------

Every figure comes from the schematic netlists with the estimated wire loads of each cell. No block is drawn yet,
so none comes from an extracted layout, and the VCO rows are held to the VCO schematic. Each run is the command in
its row, from the project's root.

.. list-table::
   :header-rows: 1
   :widths: 10 14 36 8 32

   * - Bench
     - Corner
     - Figures
     - Result
     - Command
   * - bias
     - ss_1v32_m40C
     - VBN 0.377 V, VBP 0.802 V, units 1.15 and 1.22 uA
     - no limit
     - ``signoff sim benches/crossings.toml bias --corner ss_1v32_m40C --samples 0 --out build/crossings/bias.ss_1v32_m40C``
   * - bias
     - ss_1v08_105C
     - VBN 0.302 V, VBP 0.627 V, units 1.11 and 1.15 uA
     - no limit
     - ``signoff sim benches/crossings.toml bias --corner ss_1v08_105C --samples 0 --out build/crossings/bias.ss_1v08_105C``
   * - bias
     - ff_1v08_105C
     - VBN 0.217 V, VBP 0.722 V, units 1.15 and 1.23 uA
     - no limit
     - ``signoff sim benches/crossings.toml bias --corner ff_1v08_105C --samples 0 --out build/crossings/bias.ff_1v08_105C``
   * - bias
     - ss_1v08_m40C_bcs
     - VBN 0.377 V, VBP 0.568 V, units 1.09 and 1.10 uA
     - no limit
     - ``signoff sim benches/crossings.toml bias --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/bias.ss_1v08_m40C_bcs``
   * - bias
     - ff_1v32_105C_wcs
     - VBN 0.217 V, VBP 0.956 V, units 1.20 and 1.32 uA
     - no limit
     - ``signoff sim benches/crossings.toml bias --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/bias.ff_1v32_105C_wcs``
   * - pfd
     - ss_1v32_m40C
     - reset pulse 0.62 ns, dead zone 0 ps
     - pass
     - ``signoff sim benches/crossings.toml pfd --corner ss_1v32_m40C --samples 0 --out build/crossings/pfd.ss_1v32_m40C``
   * - pfd
     - ss_1v08_105C
     - reset pulse 0.94 ns, dead zone 0 ps
     - pass
     - ``signoff sim benches/crossings.toml pfd --corner ss_1v08_105C --samples 0 --out build/crossings/pfd.ss_1v08_105C``
   * - pfd
     - ff_1v08_105C
     - reset pulse 0.67 ns, dead zone 0 ps
     - pass
     - ``signoff sim benches/crossings.toml pfd --corner ff_1v08_105C --samples 0 --out build/crossings/pfd.ff_1v08_105C``
   * - pfd
     - ss_1v08_m40C_bcs
     - reset pulse 0.83 ns, dead zone 0 ps
     - pass
     - ``signoff sim benches/crossings.toml pfd --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/pfd.ss_1v08_m40C_bcs``
   * - pfd
     - ff_1v32_105C_wcs
     - reset pulse 0.61 ns, dead zone 0 ps
     - pass
     - ``signoff sim benches/crossings.toml pfd --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/pfd.ff_1v32_105C_wcs``
   * - samp
     - ss_1v32_m40C
     - 0 errors, clock to Q 0.28 ns
     - pass
     - ``signoff sim benches/crossings.toml samp --corner ss_1v32_m40C --samples 0 --out build/crossings/samp.ss_1v32_m40C``
   * - samp
     - ss_1v08_105C
     - 0 errors, clock to Q 0.44 ns
     - pass
     - ``signoff sim benches/crossings.toml samp --corner ss_1v08_105C --samples 0 --out build/crossings/samp.ss_1v08_105C``
   * - samp
     - ff_1v08_105C
     - 0 errors, clock to Q 0.28 ns
     - pass
     - ``signoff sim benches/crossings.toml samp --corner ff_1v08_105C --samples 0 --out build/crossings/samp.ff_1v08_105C``
   * - samp
     - ss_1v08_m40C_bcs
     - 0 errors, clock to Q 0.44 ns
     - pass
     - ``signoff sim benches/crossings.toml samp --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/samp.ss_1v08_m40C_bcs``
   * - samp
     - ff_1v32_105C_wcs
     - 0 errors, clock to Q 0.20 ns
     - pass
     - ``signoff sim benches/crossings.toml samp --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/samp.ff_1v32_105C_wcs``
   * - cp_range
     - ss_1v32_m40C
     - Icp 1.91 up, 1.89 down uA, window 0.435 to 1.245 V, clamp 0.432 V, preset settles in 0.90 us
     - pass
     - ``signoff sim benches/crossings.toml cp_range --corner ss_1v32_m40C --samples 0 --out build/crossings/cp_range.ss_1v32_m40C``
   * - cp_range
     - ss_1v08_105C
     - Icp 2.09 up, 2.07 down uA, window 0.395 to 0.980 V, clamp 0.390 V, preset settles in 0.97 us
     - pass
     - ``signoff sim benches/crossings.toml cp_range --corner ss_1v08_105C --samples 0 --out build/crossings/cp_range.ss_1v08_105C``
   * - cp_range
     - ff_1v08_105C
     - Icp 2.20 up, 2.17 down uA, window 0.320 to 0.985 V, clamp 0.317 V, preset settles in 0.62 us
     - pass
     - ``signoff sim benches/crossings.toml cp_range --corner ff_1v08_105C --samples 0 --out build/crossings/cp_range.ff_1v08_105C``
   * - cp_range
     - ss_1v08_m40C_bcs
     - Icp 1.87 up, 1.86 down uA, window 0.425 to 1.010 V, clamp 0.422 V, preset settles in 0.72 us
     - pass
     - ``signoff sim benches/crossings.toml cp_range --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/cp_range.ss_1v08_m40C_bcs``
   * - cp_range
     - ff_1v32_105C_wcs
     - Icp 2.22 up, 2.18 down uA, window 0.330 to 1.220 V, clamp 0.325 V, preset settles in 0.91 us
     - pass
     - ``signoff sim benches/crossings.toml cp_range --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/cp_range.ff_1v32_105C_wcs``
   * - cmp_ramp
     - ss_1v32_m40C
     - td 3.75 to 4.97 ns, offset up to 21 mV
     - pass
     - ``signoff sim benches/crossings.toml cmp_ramp --corner ss_1v32_m40C --samples 0 --out build/crossings/cmp_ramp.ss_1v32_m40C``
   * - cmp_ramp
     - ss_1v08_105C
     - td 4.33 to 5.19 ns, offset up to 38 mV
     - pass
     - ``signoff sim benches/crossings.toml cmp_ramp --corner ss_1v08_105C --samples 0 --out build/crossings/cmp_ramp.ss_1v08_105C``
   * - cmp_ramp
     - ff_1v08_105C
     - td 2.71 to 3.54 ns, offset up to 51 mV
     - pass
     - ``signoff sim benches/crossings.toml cmp_ramp --corner ff_1v08_105C --samples 0 --out build/crossings/cmp_ramp.ff_1v08_105C``
   * - cmp_ramp
     - ss_1v08_m40C_bcs
     - td 3.52 to 4.69 ns, offset up to 26 mV
     - pass
     - ``signoff sim benches/crossings.toml cmp_ramp --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/cmp_ramp.ss_1v08_m40C_bcs``
   * - cmp_ramp
     - ff_1v32_105C_wcs
     - td 4.35 to 5.15 ns, offset up to 30 mV
     - pass
     - ``signoff sim benches/crossings.toml cmp_ramp --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/cmp_ramp.ff_1v32_105C_wcs``
   * - cp_amp
     - ss_1v32_m40C
     - 78.9 deg, unity gain at 4.27 MHz
     - pass
     - ``signoff sim benches/crossings.toml cp_amp --corner ss_1v32_m40C --samples 0 --out build/crossings/cp_amp.ss_1v32_m40C``
   * - cp_amp
     - ss_1v08_105C
     - 75.5 deg, unity gain at 2.67 MHz
     - pass
     - ``signoff sim benches/crossings.toml cp_amp --corner ss_1v08_105C --samples 0 --out build/crossings/cp_amp.ss_1v08_105C``
   * - cp_amp
     - ff_1v08_105C
     - 67.3 deg, unity gain at 3.56 MHz
     - pass
     - ``signoff sim benches/crossings.toml cp_amp --corner ff_1v08_105C --samples 0 --out build/crossings/cp_amp.ff_1v08_105C``
   * - cp_amp
     - ss_1v08_m40C_bcs
     - 72.6 deg, unity gain at 4.98 MHz
     - pass
     - ``signoff sim benches/crossings.toml cp_amp --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/cp_amp.ss_1v08_m40C_bcs``
   * - cp_amp
     - ff_1v32_105C_wcs
     - 74.2 deg, unity gain at 3.07 MHz
     - pass
     - ``signoff sim benches/crossings.toml cp_amp --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/cp_amp.ff_1v32_105C_wcs``
   * - vco_tune
     - ss_1v32_m40C
     - fmin 4.17 MHz, fmax 33.2 MHz, floors 0.350 V (comparators) and 0.450 V (pump), T0 266 ns/V, td 4.35 ns
     - pass
     - ``signoff sim benches/crossings.toml vco_tune --corner ss_1v32_m40C --samples 0 --out build/crossings/vco_tune.ss_1v32_m40C``
   * - vco_tune
     - ss_1v08_105C
     - fmin 5.21 MHz, fmax 27.5 MHz, floors 0.300 V (comparators) and 0.400 V (pump), T0 268 ns/V, td 4.86 ns
     - pass
     - ``signoff sim benches/crossings.toml vco_tune --corner ss_1v08_105C --samples 0 --out build/crossings/vco_tune.ss_1v08_105C``
   * - vco_tune
     - ff_1v08_105C
     - fmin 5.67 MHz, fmax 33.3 MHz, floors 0.300 V (comparators) and 0.325 V (pump), T0 222 ns/V, td 3.90 ns
     - pass
     - ``signoff sim benches/crossings.toml vco_tune --corner ff_1v08_105C --samples 0 --out build/crossings/vco_tune.ff_1v08_105C``
   * - vco_tune
     - ss_1v08_m40C_bcs
     - fmin 6.41 MHz, fmax 38.1 MHz, floors 0.325 V (comparators) and 0.425 V (pump), T0 225 ns/V, td 4.22 ns
     - miss (fmin)
     - ``signoff sim benches/crossings.toml vco_tune --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/vco_tune.ss_1v08_m40C_bcs``
   * - vco_tune
     - ff_1v32_105C_wcs
     - fmin 3.74 MHz, fmax 26.5 MHz, floors 0.350 V (comparators) and 0.350 V (pump), T0 264 ns/V, td 5.26 ns
     - pass
     - ``signoff sim benches/crossings.toml vco_tune --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/vco_tune.ff_1v32_105C_wcs``
   * - vco_run
     - ss_1v32_m40C
     - 63 periods in 8 us
     - pass
     - ``signoff sim benches/crossings.toml vco_run --corner ss_1v32_m40C --samples 0 --out build/crossings/vco_run.ss_1v32_m40C``
   * - vco_run
     - ss_1v08_105C
     - 124 periods in 8 us
     - pass
     - ``signoff sim benches/crossings.toml vco_run --corner ss_1v08_105C --samples 0 --out build/crossings/vco_run.ss_1v08_105C``
   * - vco_run
     - ff_1v08_105C
     - 150 periods in 8 us
     - pass
     - ``signoff sim benches/crossings.toml vco_run --corner ff_1v08_105C --samples 0 --out build/crossings/vco_run.ff_1v08_105C``
   * - vco_run
     - ss_1v08_m40C_bcs
     - 147 periods in 8 us
     - pass
     - ``signoff sim benches/crossings.toml vco_run --corner ss_1v08_m40C_bcs --samples 0 --out build/crossings/vco_run.ss_1v08_m40C_bcs``
   * - vco_run
     - ff_1v32_105C_wcs
     - 63 periods in 8 us
     - pass
     - ``signoff sim benches/crossings.toml vco_run --corner ff_1v32_105C_wcs --samples 0 --out build/crossings/vco_run.ff_1v32_105C_wcs``

Misses and mends
----------------

The crossings found three failures. Two were mended and one is listed.

PFD reset pulse at ss, 1.08 V, 105 C
   The pulse was 1.05 ns against at most 1 ns. The gate delays of the reset path are longest there, and the wire
   loads of the cell had lengthened the pulse by 0.06 to 0.12 ns at the locked corners. The delay resistor is now
   13 um long in place of 20 um, which gives 0.61 to 0.94 ns at the crossings and 0.64 ns (tt), 0.86 ns (ss) and
   0.57 ns (ff) at the locked corners (``signoff sim benches/blocks.toml pfd --corner CORNER --samples 0``).

Pump amplifier bench at ff, 1.08 V, 105 C
   The bench printed no phase margin, because the KLU solver settled its operating point with VBN at -2e14 V and
   the loop gain read -137 dB at the bottom of the window. Without KLU the same deck gives 67.3 degrees. The bench
   now sets VBN and the amplifier's PMOS bias as node sets for the operating point, and gives 67.3 degrees there.
   The locked corners are unchanged by it: 73.3 (tt), 78.6 (ss) and 67.7 degrees (ff)
   (``signoff sim signoff/nutrec.toml cp_amp --corner CORNER --samples 0``).

VCO lowest frequency at ss, 1.08 V, -40 C with bcs passives
   fmin is 6.41 MHz against at most 6.4 MHz, and is listed as unmet at this crossing. The bcs capacitors give
   T0 = 225 ns/V, against 270 ns/V with the wcs capacitors of the slow corner, and the pump's floor at -40 C
   (0.425 V, set by the floor clamp) leaves 0.655 V of ramp at 1.08 V. In cp_range, a 4 um clamp sense device in
   place of 8 um lowers that floor to 0.395 V at this crossing, which by T = T0 (VDD - VCTRL) + 2 td would give
   about 6.2 MHz (vco_tune was not run with it). The same device puts the clamp at 0.26 V at the fast corner, below
   the lowest control voltage at which the comparators have been shown to work (0.3 V). The remedy therefore lies
   in the VCO's ramp capacitance, whose wiring estimate the extracted layout will replace.
