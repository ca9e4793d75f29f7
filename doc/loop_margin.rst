Loop phase margin
=================

The receiver's loop is analysed per symbol, because the relaxation VCO reads VCTRL only where a ramp crosses it
(NUTREC architecture, section Loop). ``model/loop_margin.py`` evaluates that section's open loop L(z) on the unit
circle, finds the first frequency below half the symbol rate where its magnitude falls through 1 and gives the
phase of -L there as the margin. The continuous-time type-II margin with the same filter and a gain of Icp T0 / T^2
is printed beside it for comparison only. A small phase error turns on only one pump current, so the margin is
taken with the up and the down current in turn and the lower one is printed.

The specification's rows pm_8m and pm_16m hold this margin to at least 50 degrees at every corner. They are judged
on the loop_pm bench, whose inputs come from transistor runs at the same corner: the VCO from its extracted
layout, and the bias, pump, filter and PFD from their schematics with estimated wire loads. Every margin below is
therefore a model figure with gains from the extracted VCO and the schematic pump and filter.

The loop_pm bench
-----------------

loop_pm is a command bench with ``cell = "nutrec_vco"``, so signoff hands it the VCO as Magic extracted it from
the drawn layout. Its command, ``python3 model/loop_pm.py``, first runs ``model/params.py``, which measures the
loop's parameters at the corner and writes them to ``params.txt`` in the run folder. It then evaluates the loop at
each rate with that rate's own T0, td and pump currents, and with R, C1 and C2 as seen at VCTRL.

Besides the parameters, the bench prints for each rate (``6m4``, ``8m``, ``10m``, ``12m``, ``16m``, ``20m``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - pm_RATE_deg
     - sampled-data phase margin, the lower of the two pump currents
   * - pm_RATE_icp_ua
     - the pump current that gave it
   * - kvco_RATE_mhz_per_v
     - VCO gain f^2 T0 at that rate
   * - crossover_RATE_mhz, crossover_RATE_rad_per_symbol
     - unity-gain frequency of L
   * - integral_gain_RATE
     - T0 Icp / (C1 + C2), the integral gain a symbol
   * - proportional_gain_RATE
     - (T0 Icp / 2) B'
   * - rho_RATE
     - exp(-T / (2 tau_p))
   * - pm_ct_RATE_deg
     - continuous-time margin, for comparison

pm_min_deg and pm_min_rate_mbps give the lowest of the six margins and its rate, which the project's row pm_min
holds to at least 50 degrees. tau_p_ns, r_c1_us and c2_total_pf follow. The bench exits with an error when a simulation stops or reports an
error, when a waveform or a figure is missing or garbled, or when the loop gain has no crossover.

Parameter runs
--------------

``model/params.py`` writes three decks into the run folder from the templates ``model/params_vco.sp``,
``model/params_load.sp`` and ``model/params_pfd.sp`` and runs each in ngspice on one thread. Each bench that calls
it runs them afresh, and nothing is kept between benches.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Figures
   * - params_vco
     - extracted VCO with its bias, VCTRL through 10 kOhm with 1 pF to VDD, clock loads as in vco_tune
     - vctrl_16m_v, vctrl_8m_v, t0_16m_ns_per_v, td_16m_ns, t0_8m_ns_per_v, td_8m_ns
   * - params_load
     - bias, pump, filter and extracted VCO with the top level's wires on VCTRL and VFILT
     - the pump's table against VCTRL, ceiling_v, floor_v, idle_16m_na, r_kohm, c1_pf, c2_pf, vpreset_v
   * - params_pfd
     - PFD fed through kit buffers (sg13g2_buf_2), loaded by the pump and filter
     - pfd_reset_ns

The VCO deck is one transient at a 0.1 ns maximum step. VCTRL is stepped to 0.17, 0.26, 0.38 and 0.52 V below
VDD, which places the 16 MHz point between the first two levels and the 8 MHz point between the last two at every
corner. Each level lasts five periods of a generous estimate (320 ns/V times VDD - VCTRL plus 10 ns). The first
two rising edges of CK after a step are dropped, because the step lands part-way down a ramp, and the mean of the
remaining periods is taken, at least two of them. The line T = T0 (VDD - VCTRL) + 2 td through the two levels of
each rate gives that rate's T0 and td, and the VCTRL at which the line gives 62.5 or 125 ns. The script fails if
that point lies more than half the levels' spacing outside them.

The load deck holds the VCO as ``vctrl_load`` does (VCTRL, both ramps and the latch output set at dc through
1 GH and free in ac), at vctrl_16m_v and then vctrl_8m_v. Three dc sweeps of VCTRL on a 20 mV grid that ends at VDD, with neither
request, with UP held and with DN held, give the pump's up and down currents as the changes against the idle
current, the clamps as the levels where a held request's net current is zero, and the idle current with the
leakage. The rows of the table from below the floor to above the ceiling go into params.txt, and the margin at a
rate takes the current at that rate's own VCTRL from them. An ac run in four held states
(ramp A half-way down, ramp A at VCTRL with the latch turned) gives the admittance at VCTRL. A second copy of the
filter with nothing attached gives the filter's own values. ``model/loop_margin.py filter`` fits
Y = G + s C2 + s C1 / (1 + s R C1) to each and reports the state with the most capacitance on VCTRL, so c2_pf
contains the load of the pump, the VCO and the wires. Finally EN is taken low and every hold is released through
1 TOhm, and the operating point gives vpreset_v.

The PFD deck ramps the supply from zero, raises EN at 30 ns and drives D and CK from equal sources through 1 kOhm
and a kit buffer each, with three rising edges together, 20 ns apart. pfd_reset_ns is the mean time for which UP
and DN are both above VDD/2.

The parameters that ``params.txt`` holds, which the real-number model reads by these names:

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
   * - vdd_v
     - supply at the corner
   * - vctrl_16m_v, vctrl_8m_v
     - VCTRL at which the extracted VCO runs at 16 and 8 MHz
   * - t0_16m_ns_per_v, td_16m_ns, t0_8m_ns_per_v, td_8m_ns
     - slope and delay of T = T0 (VDD - VCTRL) + 2 td near each point
   * - icp_up_16m_ua, icp_dn_16m_ua, icp_up_8m_ua, icp_dn_8m_ua
     - pump currents at each point
   * - r_kohm, c1_pf, c2_pf
     - the filter as seen at VCTRL, C2 with its load
   * - vpreset_v
     - VCTRL held by the preset while EN is low
   * - pfd_reset_ns
     - overlap of UP and DN when D and CK rise together

In the runs below the three decks took 110 to 124 s, 12 to 13 s and 20 to 22 s of one core, and the whole bench
about 2.5 minutes a corner including signoff's extraction of the VCO.

Measured parameters
-------------------

The pump's current follows the depth of the ramp, Icp = (VDD - VCTRL) / Rg (datasheet, Charge pump), so the loop
gain a symbol is (T - 2 td) / (2 Rg) and grows with the period instead of with the VCO's gain. The figures come from
``signoff sim signoff/nutrec.toml loop_pm --corner CORNER --samples 0`` on the tree of commit ad841ef (run folders
/work/runs/lead2/pm_CORNER, outside the repository). They are model figures, with parameters from the extracted
VCO and the schematic bias, pump, PFD and filter.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27C
     - ss_1v08_m40C
     - ff_1v32_105C
   * - vctrl_16m_v, vctrl_8m_v (V)
     - 0.9920, 0.7549
     - 0.8909, 0.6756
     - 1.0881, 0.8260
   * - t0_16m_ns_per_v, t0_8m_ns_per_v
     - 263.35, 264.24
     - 289.55, 292.26
     - 239.36, 238.35
   * - td_16m_ns, td_8m_ns
     - 3.863, 3.700
     - 3.880, 3.412
     - 3.497, 3.629
   * - icp_up_16m_ua, icp_dn_16m_ua
     - 1.267, 1.281
     - 1.050, 1.070
     - 1.550, 1.556
   * - icp_up_8m_ua, icp_dn_8m_ua
     - 2.757, 2.751
     - 2.287, 2.295
     - 3.355, 3.332
   * - ceiling_v, floor_v (V)
     - 1.108, 0.380
     - 0.982, 0.439
     - 1.233, 0.320
   * - idle_16m_na
     - -0.34
     - -0.06
     - -0.54
   * - r_kohm, c1_pf
     - 80.43, 30.12
     - 87.64, 33.11
     - 73.54, 27.12
   * - c2_pf (with load)
     - 0.834
     - 0.899
     - 0.770
   * - vpreset_v
     - 0.896
     - 0.711
     - 1.059
   * - pfd_reset_ns
     - 0.635
     - 0.870
     - 0.554

The pump gives 1.27 uA at the 16 Mbit/s point at tt, as planned, and about 2.2 times that at 8 Mbit/s, where the
ramp is twice as deep. The up and down currents differ by at most 1.9% at these points (ss, 16 Mbit/s). The load on
VCTRL is 0.16 pF, which now holds the V-to-I's input.

Margins
-------

Margins in degrees, the lower of the up and the down current at each rate, from the runs above:

.. list-table::
   :header-rows: 1

   * - Corner
     - 6.4
     - 8
     - 10
     - 12
     - 16
     - 20 Mbit/s
     - pm_min
   * - tt_1v20_27C
     - 58.73
     - 63.80
     - 65.82
     - 65.86
     - 63.92
     - 61.41
     - 58.73
   * - ss_1v08_m40C
     - 62.85
     - 65.58
     - 65.86
     - 64.93
     - 61.92
     - 58.90
     - 58.90
   * - ff_1v32_105C
     - 52.14
     - 59.98
     - 64.32
     - 65.70
     - 65.24
     - 63.43
     - 52.14

With the fixed 2 uA pump of commit 7b99f6e (the same bench in its clean-clone ``.ci/run``) pm_8m and pm_16m were
62.11 and 56.46 at tt, 65.55 and 51.83 at ss and 55.36 and 60.83 at ff. The margin at 16 Mbit/s, ss, rises from
51.83 to 61.92 degrees, and every corner holds at least 59.98 degrees at 8 and 16 Mbit/s. The lowest margins now lie
at the ends of the range: 6.4 Mbit/s at ff, where R C1 is shortest and the crossover lies closest to the zero, and
20 Mbit/s at ss. The crossover at 16 Mbit/s lies at 0.85 to 0.86 MHz at every corner (0.34 rad a symbol), against 1.16 to 1.37
MHz with the fixed pump.

.. image:: plot_margin.png

Crossing corners
----------------

``make crossings`` runs loop_pm at the five crossings of supply, temperature and passives (Crossing corners). The
runs below were made one at a time with the command of that target, ``signoff sim benches/crossings.toml loop_pm
--corner CORNER --samples 0``, with the circuits of commit ad841ef (run folders
build/crossings/loop_pm.CORNER). The last two columns are the figures of commit 7b99f6e.

.. list-table::
   :header-rows: 1

   * - Crossing
     - 6.4
     - 8
     - 10
     - 12
     - 16
     - 20 Mbit/s
     - pm_8m, pm_16m at 7b99f6e
   * - ss_1v32_m40C
     - 62.89
     - 65.63
     - 65.93
     - 65.00
     - 62.01
     - 59.02
     - 65.6 to 65.9, 51.99
   * - ss_1v08_105C
     - 63.39
     - 65.80
     - 65.90
     - 64.84
     - 61.79
     - 58.82
     - 65.6 to 65.9, 48.69
   * - ff_1v08_105C
     - 52.02
     - 59.88
     - 64.22
     - 65.60
     - 65.09
     - 63.20
     - 55.24, 60.72
   * - ss_1v08_m40C_bcs
     - 51.07
     - 59.29
     - 63.99
     - 65.68
     - 65.44
     - 63.76
     - 52.04, 63.46
   * - ff_1v32_105C_wcs
     - 63.48
     - 65.85
     - 65.95
     - 64.91
     - 61.94
     - 59.06
     - 65.6 to 65.9, 47.80

The two crossings that missed 50 degrees at 16 Mbit/s with the fixed pump (ss_1v08_105C and ff_1v32_105C_wcs) now
give 61.8 and 61.9. The design target of at least 58 degrees at 8 and 16 Mbit/s holds at every corner and crossing
run, the lowest being 59.29 at 8 Mbit/s, ss_1v08_m40C_bcs. Below it lie only the 6.4 Mbit/s figures at ff,
ff_1v08_105C and ss_1v08_m40C_bcs (52.14, 52.02 and 51.07), outside the specified rates and above the row's 50.

Mismatch
--------

``make mismatch-margin`` runs loop_pm with five fixed-seed mismatch samples at tt and ss. At tt, on the pump of
commit d379dcd with the earlier preset, it gave pm_8m of 63.60 to 63.97, pm_16m of 63.17 to 64.50 and pm_min of
58.37 to 59.03 degrees (model, parameters from the extracted VCO and schematic pump and filter with mismatch). The
ss samples and the tt samples on the present preset have not been run; the preset does not enter the loop while EN
is high.

Filter pole and zero
--------------------

The filter's zero is at 1/(2 pi R C1) and its pole at 1/(2 pi tau_p), with tau_p = R C1 C2 / (C1 + C2). The values
below use R, C1 and C2 as the loop sees them (C2 with its load) from loop_pm runs of commit 345062b, with the fixed
pump. The present runs give R C1 of 2.423, 2.902 and 1.994 us and C2 with its load of 0.834, 0.899 and 0.770 pF,
within 0.7% of these. The filter alone puts the pole 22 to 27% higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - R C1 (us)
     - Zero (kHz)
     - tau_p (ns)
     - Pole (MHz)
     - Pole over zero
     - Pole of the filter alone (MHz)
   * - tt_1v20_27C
     - 2.416
     - 65.9
     - 65.5
     - 2.43
     - 36.9
     - 3.01
   * - ss_1v08_m40C
     - 2.893
     - 55.0
     - 76.7
     - 2.08
     - 37.7
     - 2.52
   * - ff_1v32_105C
     - 1.988
     - 80.0
     - 55.4
     - 2.87
     - 35.9
     - 3.64

Against the typical corner the zero moves by -16% (ss) and +21% (ff) and the pole by -15% and +18%. rppd and
cap_cmim go to their wcs and bcs corners together, so both move the same way and their ratio stays within 36 to
38. The pole moves a little less because the transistor load in C2 does not follow the capacitor corner. The filter holds 20,404 um2 of cap_cmim: C1 is 20 units
of 31.6 um square (19,971 um2) and C2 one of 20.8 um square (433 um2).

Margin against wiring on VCTRL
------------------------------

A drawn filter and pump may add wiring to C2. ``python3 model/loop_margin.py margin --figures PARAMS --load-pf
0.1`` on the params.txt of each run above gives, with 0.1 pF more on VCTRL:

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_8m, pm_16m (deg)
     - pm_min (deg), at
   * - tt_1v20_27C
     - 63.73, 62.07
     - 59.33, 20 Mbit/s
   * - ss_1v08_m40C
     - 64.93, 60.01
     - 56.85, 20 Mbit/s
   * - ff_1v32_105C
     - 60.80, 63.55
     - 54.39, 6.4 Mbit/s
   * - ss_1v08_m40C_bcs
     - 60.25, 63.79
     - 53.48, 6.4 Mbit/s
   * - ff_1v32_105C_wcs
     - 65.11, 60.03
     - 57.03, 20 Mbit/s
   * - ss_1v08_105C
     - 65.07, 59.88
     - 56.77, 20 Mbit/s
   * - ff_1v08_105C
     - 60.70, 63.38
     - 54.28, 6.4 Mbit/s
   * - ss_1v32_m40C
     - 64.99, 60.10
     - 56.97, 20 Mbit/s

The extra capacitance costs about 2 degrees at 16 Mbit/s and gains about 2 at 6.4 Mbit/s, and every figure stays
above 53 degrees. With the fixed pump the same 0.1 pF took 16 Mbit/s at ss to 49.74 degrees.

Choice of the filter
--------------------

R 80 kOhm, C1 30 pF and C2 0.65 pF were chosen with the VCO schematic of commit 973e50f. A search with the Loop
class over R from 40 to 120 kOhm, C1 from 20 to 50 pF and drawn C2 from 0.2 to 1.6 pF, with R C1 at most 2.5 us
at the typical corner, scaled each filter by each corner's fit and added the measured load. The best filter gave
54.0 degrees at the worst case (R 75 kOhm, C1 33.3 pF, C2 0.75 pF). With R and C1 kept, 0.65 pF balances 8 Mbit/s
at ff, which loses about 2.5 degrees for each 0.1 pF less, against 16 Mbit/s at ss, which loses as much for each
0.1 pF more. The worst case is bounded by R C1, which the settling at flag + 32 holds near 2.5 us, and scaling
Icp acts like scaling the filter's impedance, so it cannot raise that bound. The search was evaluated once in
Python and is not kept as a command.

Planted fault
-------------

``tests/faults/lf_c2_tenfold.patch`` enters C2 at ten times its area (65.8 um square, 6.5 pF). With it applied to a
copy of the project, loop_pm gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_8m (deg)
     - pm_16m (deg)
   * - tt_1v20_27C
     - 38.09
     - 22.49
   * - ss_1v08_m40C
     - 35.15
     - 19.84
   * - ff_1v32_105C
     - 40.56
     - 25.70

so pm_16m catches it at every corner. These figures were taken with the fixed pump of commit c9348bb. On the
present pump the faults check of ``signoff run`` applies the patch again and judges it by pm_16m.

Use by hand
-----------

::

    python3 model/loop_margin.py margin --figures PARAMS_TXT
    python3 model/loop_margin.py margin --t0-ns-per-v 250 --td-ns 3.2 --icp-up-ua 2 --icp-dn-ua 2 \
        --r-kohm 80 --c1-pf 30 --c2-pf 0.85 --load-pf 0.3

The first form reads a params.txt, or any log of ``name = number`` lines, in which a rate's own figures
(t0_16m_ns_per_v and so on) take the place of the common ones. An option on the command line replaces a figure
from a file for both rates. ``--load-pf`` is added to C2 and defaults to 0. The architecture's start values give
57.7 degrees at 16 Mbit/s and 61.3 degrees at 8 Mbit/s.

The block bench ``vctrl_load`` in benches/blocks.toml still holds the VCO schematic and runs
``model/loop_margin.py filter`` as its post step. It is kept for the filter and load at the schematic level, and
loop_pm does not use it.

What was not run
----------------

The margins have not been compared with the overshoot of a phase step in the real-number model. The ``Choice of
the filter`` search was made with the fixed pump, and the filter was kept when the pump changed.
