Crossing corners
================

The locked corners move the process, the supply, the temperature and the passives together. The slow corner takes
slow transistors at 1.08 V and -40 C with high-value (wcs) resistors and capacitors, and the fast corner takes fast
transistors at 1.32 V and 105 C with low-value (bcs) passives. The ranges of the specification also allow the
crossings below, and each block's shortest bench is run at each of them outside CI. The configuration,
``benches/crossings.toml``, includes the sign-off configuration, so it takes that configuration's cells, VCO layout,
solver options, rows and benches (vco_tune, vco_run, cp_amp), and adds these corners and the block benches without
rows. It is kept out of ``signoff/`` because CI runs every configuration there.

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

``make crossings`` builds the VCO layout and runs every bench at every crossing, two at a time, as
``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 --out build/crossings/BENCH.CORNER``. It prints
each log (the figures, the rows judged and the cells run as schematics) and exits non-zero when a run fails or misses
a row. The run below took 42 minutes of wall time on a machine shared with other runs.

Limits
------

A bench with a row is judged by that row. The others are judged by the block targets of the architecture (NUTREC
architecture, Blocks).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - From
   * - cp_amp
     - pm_deg
     - at least 60 deg
     - specification row cp_amp_pm
   * - vco_tune
     - fmin_mhz, fmax_mhz
     - at most 6.4 MHz, at least 20 MHz
     - specification rows vco_fmin, vco_fmax
   * - vco_run
     - periods
     - at least 60 in 8 us at VCTRL = VDD - 0.32 V
     - row vco_runs_8us of the sign-off configuration
   * - pfd
     - reset_pulse_ns, dead_zone_ps
     - 0.5 to 1 ns, 0 ps
     - block target
   * - cp_range
     - window_low_v, window_high_v, preset_settle_us
     - Icp within 10% from 0.45 V to VDD - 0.12 V, preset settled within 1.5 us
     - block target
   * - cmp_ramp
     - td_max_ns
     - at most 6 ns (4 ns applies at 1.2 V only)
     - block target
   * - samp
     - errors
     - 0
     - block target
   * - bias
     - vbn_v, vbp_v, unit_n_ua, unit_p_ua
     - none, printed for the mirrors
     -

Results
-------

vco_tune and vco_run simulate the VCO extracted by Magic from the drawn layout, with the bias, the pump, the filter
and the clock-load buffers as schematics. Every other figure comes from schematics with their estimated wire loads,
the PFD and the sampler among them at transistor level. The comparator and latch of cmp_ramp carry no wire loads,
because the drawn VCO holds their wiring. Mismatch was not run.

.. list-table::
   :header-rows: 1
   :widths: 10 16 58 16

   * - Bench
     - Corner
     - Figures
     - Result
   * - bias
     - ss_1v32_m40C
     - VBN 0.377 V, VBP 0.802 V, units 1.15 and 1.22 uA
     - no limit
   * - bias
     - ss_1v08_105C
     - VBN 0.302 V, VBP 0.627 V, units 1.11 and 1.15 uA
     - no limit
   * - bias
     - ff_1v08_105C
     - VBN 0.217 V, VBP 0.722 V, units 1.15 and 1.23 uA
     - no limit
   * - bias
     - ss_1v08_m40C_bcs
     - VBN 0.377 V, VBP 0.568 V, units 1.09 and 1.10 uA
     - no limit
   * - bias
     - ff_1v32_105C_wcs
     - VBN 0.217 V, VBP 0.956 V, units 1.20 and 1.32 uA
     - no limit
   * - pfd
     - ss_1v32_m40C
     - reset pulse 0.603 ns, dead zone 0 ps
     - pass
   * - pfd
     - ss_1v08_105C
     - reset pulse 0.941 ns, dead zone 0 ps
     - pass
   * - pfd
     - ff_1v08_105C
     - reset pulse 0.663 ns, dead zone 0.12 ps
     - miss (dead zone)
   * - pfd
     - ss_1v08_m40C_bcs
     - reset pulse 0.821 ns, dead zone 0 ps
     - pass
   * - pfd
     - ff_1v32_105C_wcs
     - reset pulse 0.586 ns, dead zone 0 ps
     - pass
   * - samp
     - ss_1v32_m40C
     - 0 errors, clock to Q 0.226 ns
     - pass
   * - samp
     - ss_1v08_105C
     - 0 errors, clock to Q 0.325 ns
     - pass
   * - samp
     - ff_1v08_105C
     - 0 errors, clock to Q 0.212 ns
     - pass
   * - samp
     - ss_1v08_m40C_bcs
     - 0 errors, clock to Q 0.358 ns
     - pass
   * - samp
     - ff_1v32_105C_wcs
     - 0 errors, clock to Q 0.157 ns
     - pass
   * - cp_range
     - ss_1v32_m40C
     - Icp 1.91 up, 1.89 down uA, window 0.435 to 1.245 V, clamp 0.432 V, preset settles in 0.89 us, leakage
       0.32 nA
     - pass
   * - cp_range
     - ss_1v08_105C
     - Icp 2.09 up, 2.07 down uA, window 0.395 to 0.980 V, clamp 0.390 V, preset settles in 0.97 us, leakage
       0.28 nA
     - pass
   * - cp_range
     - ff_1v08_105C
     - Icp 2.20 up, 2.17 down uA, window 0.320 to 0.985 V, clamp 0.317 V, preset settles in 0.62 us, leakage
       3.3 nA
     - pass
   * - cp_range
     - ss_1v08_m40C_bcs
     - Icp 1.87 up, 1.86 down uA, window 0.425 to 1.010 V, clamp 0.422 V, preset settles in 0.72 us, leakage
       0.09 nA
     - pass
   * - cp_range
     - ff_1v32_105C_wcs
     - Icp 2.22 up, 2.18 down uA, window 0.330 to 1.220 V, clamp 0.325 V, preset settles in 0.91 us, leakage
       12.0 nA
     - pass
   * - cmp_ramp
     - ss_1v32_m40C
     - td 3.26 to 4.45 ns, offset up to 21 mV
     - pass
   * - cmp_ramp
     - ss_1v08_105C
     - td 3.64 to 4.47 ns, offset up to 38 mV
     - pass
   * - cmp_ramp
     - ff_1v08_105C
     - td 2.13 to 2.94 ns, offset up to 52 mV
     - pass
   * - cmp_ramp
     - ss_1v08_m40C_bcs
     - td 2.98 to 4.11 ns, offset up to 27 mV
     - pass
   * - cmp_ramp
     - ff_1v32_105C_wcs
     - td 3.76 to 4.54 ns, offset up to 30 mV
     - pass
   * - cp_amp
     - ss_1v32_m40C
     - 78.9 deg, unity gain at 4.27 MHz
     - pass
   * - cp_amp
     - ss_1v08_105C
     - 75.5 deg, unity gain at 2.67 MHz
     - pass
   * - cp_amp
     - ff_1v08_105C
     - 67.3 deg, unity gain at 3.56 MHz
     - pass
   * - cp_amp
     - ss_1v08_m40C_bcs
     - 72.6 deg, unity gain at 4.98 MHz
     - pass
   * - cp_amp
     - ff_1v32_105C_wcs
     - 74.2 deg, unity gain at 3.07 MHz
     - pass
   * - vco_tune
     - ss_1v32_m40C
     - fmin 3.89 MHz, fmax 33.3 MHz, floors 0.350 V (comparators) and 0.450 V (pump), T0 287 ns/V, td 3.54 ns
     - pass
   * - vco_tune
     - ss_1v08_105C
     - fmin 4.88 MHz, fmax 27.3 MHz, floors 0.300 V (comparators) and 0.400 V (pump), T0 289 ns/V, td 3.92 ns
     - pass
   * - vco_tune
     - ff_1v08_105C
     - fmin 5.25 MHz, fmax 33.4 MHz, floors 0.300 V (comparators) and 0.325 V (pump), T0 244 ns/V, td 2.86 ns
     - pass
   * - vco_tune
     - ss_1v08_m40C_bcs
     - fmin 5.93 MHz, fmax 37.9 MHz, floors 0.350 V (comparators) and 0.425 V (pump), T0 247 ns/V, td 3.47 ns
     - pass
   * - vco_tune
     - ff_1v32_105C_wcs
     - fmin 3.50 MHz, fmax 26.8 MHz, floors 0.300 V (comparators) and 0.350 V (pump), T0 285 ns/V, td 4.18 ns
     - pass
   * - vco_run
     - ss_1v32_m40C
     - 80 periods in 8 us
     - pass
   * - vco_run
     - ss_1v08_105C
     - 79 periods in 8 us
     - pass
   * - vco_run
     - ff_1v08_105C
     - 94 periods in 8 us
     - pass
   * - vco_run
     - ss_1v08_m40C_bcs
     - 92 periods in 8 us
     - pass
   * - vco_run
     - ff_1v32_105C_wcs
     - 79 periods in 8 us
     - pass

The lowest frequency at ss, 1.08 V and -40 C with bcs passives was 6.41 MHz on the VCO schematic with wire-load
estimates (T0 225 ns/V). On the extracted VCO T0 is 247 ns/V there, and with the pump's floor unchanged at 0.425 V
the VCO runs at 5.93 MHz, which meets the specification's 6.4 MHz.

The vco_run figures come from a rerun of that bench alone at the five crossings, ``signoff sim
benches/crossings.toml vco_run --corner CORNER --samples 0``, after the change described below.

Misses
------

VCO periods at ff, 1.32 V, 105 C with wcs passives
   The first run counted 59 periods against at least 60, with the transient running its full 8 us, so the VCO did
   not stop. The bench held VCTRL at 0.88 V from ground, which leaves 0.44 V of ramp at 1.32 V, and the wcs
   capacitors give T0 = 285 ns/V, so the VCO ran at about 7.5 MHz. The period follows VDD - VCTRL, so the bench now
   holds VCTRL 0.32 V under VDD (0.88 V at 1.2 V, as before), and the crossing counts 79 periods.

PFD dead zone at ff, 1.08 V, 105 C
   The bench reads a dead zone of 0.12 ps against none, and 0.08 ps at tt. The net pump time lies within 0.35 ps of
   the phase error at every point from -0.5 to +0.5 ns, and the largest error is at +0.5 ns, not near zero. The
   reading is therefore most likely the spread of the interpolated crossing times at the bench's 20 ps maximum step
   rather than a dead zone, but the bench cannot show that, so the miss is listed as pending
   (crossing_pfd_dead_zone).
