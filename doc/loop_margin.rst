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

Besides the parameters, the bench prints for each rate (``8m``, ``16m``):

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

tau_p_ns, r_c1_us and c2_total_pf follow. The bench exits with an error when a simulation stops or reports an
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
     - icp_up_16m_ua, icp_dn_16m_ua, icp_up_8m_ua, icp_dn_8m_ua, r_kohm, c1_pf, c2_pf, vpreset_v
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
1 GH and free in ac), at vctrl_16m_v and then vctrl_8m_v. At each level the pump's up and down currents are the
changes of the dc current into VCTRL when UP or DN is held high, against neither. An ac run in four held states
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

The figures come from ``signoff sim CONFIG loop_pm --corner CORNER --samples 0`` with a configuration that includes
``signoff/nutrec.toml`` and adds the loop_pm bench, on the working tree based on commit 345062b (run folders
build/ha/pm_tt, pm_ss and pm_ff). The clean-clone ``.ci/run`` of commit c9348bb gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27C
     - ss_1v08_m40C
     - ff_1v32_105C
   * - vctrl_16m_v (V)
     - 0.9920
     - 0.8910
     - 1.0881
   * - vctrl_8m_v (V)
     - 0.7550
     - 0.6757
     - 0.8260
   * - t0_16m_ns_per_v
     - 263.35
     - 289.58
     - 239.35
   * - td_16m_ns
     - 3.865
     - 3.880
     - 3.496
   * - t0_8m_ns_per_v
     - 264.25
     - 292.24
     - 238.30
   * - td_8m_ns
     - 3.698
     - 3.424
     - 3.635
   * - icp_up_16m_ua, icp_dn_16m_ua
     - 2.013, 2.029
     - 1.832, 1.864
     - 2.189, 2.185
   * - icp_up_8m_ua, icp_dn_8m_ua
     - 2.053, 2.027
     - 1.877, 1.862
     - 2.223, 2.181
   * - r_kohm
     - 80.24
     - 87.41
     - 73.36
   * - c1_pf
     - 30.10
     - 33.09
     - 27.11
   * - c2_pf (with load)
     - 0.839
     - 0.901
     - 0.777
   * - C2 of the filter alone (pF)
     - 0.674
     - 0.739
     - 0.610
   * - load on VCTRL (pF)
     - 0.165
     - 0.162
     - 0.168
   * - vpreset_v
     - 0.898
     - 0.730
     - 1.059
   * - pfd_reset_ns
     - 0.637
     - 0.875
     - 0.555

The filter fits missed the admittance by at most 1.2% (ff). The held states differ by at most 0.003 pF. The load
on VCTRL is about 15 fF more than the 0.15 pF that vctrl_load gives with the VCO schematic, which is the
extracted VCO's wiring on VCTRL.

Margins
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_8m (deg)
     - pm_16m (deg)
     - Continuous time, 8 and 16 Mbit/s (deg)
     - Crossover, 8 and 16 Mbit/s (MHz)
   * - tt_1v20_27C
     - 62.11
     - 56.46
     - 71.26, 56.44
     - 0.292, 1.283
   * - ss_1v08_m40C
     - 65.55
     - 51.83
     - 70.60, 51.82
     - 0.333, 1.372
   * - ff_1v32_105C
     - 55.36
     - 60.83
     - 70.59, 61.08
     - 0.255, 1.155

Both rows are met at every corner. The worst case is 16 Mbit/s at ss with 1.83 degrees to spare, where T0 and
tau_p are largest and the crossover lies closest to the filter's pole. At 8 Mbit/s the worst case is ff, where
R C1 is shortest (1.99 us) and the crossover lies closest to the zero. These agree within 0.5 degrees with the
52.0 and 54.9 degrees that the model gave before from vco_tune's window fit and vctrl_load with the VCO schematic.

Filter pole and zero
--------------------

The filter's zero is at 1/(2 pi R C1) and its pole at 1/(2 pi tau_p), with tau_p = R C1 C2 / (C1 + C2). The values
below use R, C1 and C2 as the loop sees them (C2 with its load) from the runs above. The filter alone puts the
pole 22 to 27% higher.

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

Margin against gain spread
--------------------------

The margin is thin at 16 Mbit/s, ss. The Loop class of ``model/loop_margin.py`` was evaluated in Python on the
params.txt of each run with the pump currents scaled, and with 0.1 pF added to C2 for wiring that a drawn filter
may add. This was not kept as a command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Icp x 0.8, 8 and 16 Mbit/s (deg)
     - Icp x 1.25 (deg)
     - C2 + 0.1 pF (deg)
   * - tt_1v20_27C
     - 59.89, 60.40
     - 63.49, 52.00
     - 62.62, 54.27
   * - ss_1v08_m40C
     - 64.64, 56.23
     - 65.50, 47.16
     - 65.28, 49.74
   * - ff_1v32_105C
     - 52.09, 63.89
     - 58.11, 57.01
     - 56.93, 58.71

A gain 1.25 times the measured one, or 0.1 pF more on VCTRL, takes 16 Mbit/s at ss below 50 degrees. A loop gain
that follows the rate is the remedy that the architecture names, and it is a change of the architecture.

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

so pm_16m catches it at every corner.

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

The crossing corners and mismatch were not run through loop_pm. The margins have not yet been compared with the
overshoot of a phase step in the real-number model.
