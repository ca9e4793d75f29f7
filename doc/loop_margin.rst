Loop phase margin
=================

The receiver's loop is analysed per symbol, because the relaxation VCO reads VCTRL only where a ramp crosses it
(NUTREC architecture, section Loop). ``model/loop_margin.py`` evaluates that section's open loop L(z) on the unit
circle, finds the first frequency below half the symbol rate where its magnitude falls through 1 and gives the
phase of -L there as the margin. The continuous-time type-II margin with the same filter and a gain of Icp T0 / T^2
is printed beside it for comparison only. A small phase error turns on only one pump current, so the margin is
taken with the up and the down current in turn and the lower one is printed. Every figure below comes from the
model, with gains and filter values from schematic benches at the corner named. No layout exists, so none comes
from an extracted netlist.

Use
---

::

    python3 model/loop_margin.py margin --figures VCO_TUNE_LOG VCTRL_LOAD_LOG
    python3 model/loop_margin.py margin --t0-ns-per-v 250 --td-ns 3.2 --icp-up-ua 2 --icp-dn-ua 2 \
        --r-kohm 80 --c1-pf 30 --c2-pf 0.85 --load-pf 0.3

The first form reads the figures from the logs of ``signoff sim``. An option given on the command line takes the
place of a figure from a log. ``--load-pf`` is added to C2 and defaults to 0, since the C2 that vctrl_load prints
already contains the load. The command prints pm_8m_deg and pm_16m_deg with the pump current, crossover, integral
gain T0 Icp / (C1 + C2), proportional gain (T0 Icp / 2) B', rho and continuous-time margin behind each, and exits
with an error when a figure is missing, is not a positive number, or gives no crossover. The architecture's start
values give 57.7 degrees at 16 Mbit/s and 61.3 degrees at 8 Mbit/s. The tests in ``tests/test_loop_margin.py`` hold
the model to those values, to the continuous-time margin within 1 degree when T is far below tau_p, and to a
crossover that moves as the gain does when Icp is doubled.

Filter as seen at VCTRL
-----------------------

``benches/vctrl_load.sp`` (in benches/blocks.toml) connects the filter to the pump, with EN high and no pulse, and
to the VCO, with EN high, plus the top level's wires (20 fF on VCTRL, 7.5 fF on VFILT). It drives 1 A of ac current
into VCTRL from 1 kHz to 20 MHz and writes the admittance. A running VCO has no operating point, so the VCO is held
instead. VCTRL, both ramp nodes and the latch output are set at dc through 1 GH inductors and are free in ac. Four
states are solved: ramp A half-way down and ramp A at VCTRL, each with VCTRL at VDD - 0.22 V (16 MHz) and VDD -
0.47 V (8 MHz). The phase source carries only leakage (at most 19 nA, at ff), so the latch would keep every held
state. A second copy of the filter, with nothing attached, gives the filter's own values at the corner.

The post step, ``model/loop_margin.py filter``, fits Y = G + s C2 + s C1 / (1 + s R C1) to each admittance by
least squares. It prints R, C1 and C2 of the held state with the most capacitance on VCTRL, C2 of each state, the
filter's own values and the load, which is the difference in C2. The fit fails when it misses any point by more
than 5%. It missed by at most 1.2%. The held states differ by at most 0.004 pF, so the state and the level hardly
matter. The load is about 0.15 pF at every corner, half the 0.3 pF that the architecture assumed.

Measured figures
----------------

The figures are for the cells of commit 973e50f, which carry no wire-load estimates inside the blocks, with
nutrec_lf as committed there (C2 0.85 pF) and as now drawn (C2 0.65 pF). T0, td and the pump currents come from
``signoff sim signoff/nutrec.toml vco_tune --corner CORNER --samples 0``. R, C1 and C2 come from ``signoff sim
benches/blocks.toml vctrl_load --corner CORNER --samples 0``, run from a copy of that configuration whose cells
point at those versions. The runs are in build/s/loop (vco_tune.CORNER, head_before and head_after).

.. list-table::
   :header-rows: 1

   * - Corner
     - T0 (ns/V)
     - td (ns)
     - Icp up (uA)
     - Icp down (uA)
     - R (kOhm)
     - C1 (pF)
     - C2 with load, 0.85 pF drawn (pF)
     - C2 with load, 0.65 pF drawn (pF)
     - Load (pF)
   * - tt_1v20_27C
     - 244.14
     - 3.160
     - 2.047
     - 2.028
     - 80.24
     - 30.10
     - 1.023
     - 0.823
     - 0.148
   * - ss_1v08_m40C
     - 270.33
     - 3.098
     - 1.874
     - 1.862
     - 87.41
     - 33.09
     - 1.106
     - 0.885
     - 0.146
   * - ff_1v32_105C
     - 219.86
     - 2.860
     - 2.224
     - 2.182
     - 73.36
     - 27.11
     - 0.942
     - 0.761
     - 0.152

Margins
-------

The margins come from ``python3 model/loop_margin.py margin --figures VCO_TUNE_LOG VCTRL_LOAD_LOG`` with the logs
of the same corner. The continuous-time figures are those of the present filter.

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_8m, C2 0.85 pF (deg)
     - pm_16m, C2 0.85 pF (deg)
     - pm_8m, C2 0.65 pF (deg)
     - pm_16m, C2 0.65 pF (deg)
     - Continuous time, 8 and 16 Mbit/s (deg)
   * - tt_1v20_27C
     - 62.16
     - 53.98
     - 61.04
     - 58.22
     - 71.47, 58.01
   * - ss_1v08_m40C
     - 64.78
     - 49.18
     - 65.26
     - 53.66
     - 71.17, 53.37
   * - ff_1v32_105C
     - 56.31
     - 58.65
     - 53.42
     - 62.30
     - 70.38, 62.53

With C2 drawn at 0.85 pF the loop missed the specification's 50 degrees at 16 Mbit/s, ss, where T0 and tau_p are
largest and the crossover lies closest to the filter's pole. With 0.65 pF the worst cases are 53.42 degrees
(8 Mbit/s, ff) and 53.66 degrees (16 Mbit/s, ss). At ff R C1 is shortest (1.99 us), so at 8 Mbit/s the crossover
lies closest to the zero.

With the block wire-load estimates added to the cells, vco_tune at ss gives T0 = 270.5 ns/V and td = 4.31 ns, the
load on VCTRL grows by 6 fF, and pm_16m at ss becomes 53.24 degrees. The other corners were not run in that state.

Choice of the filter
--------------------

The search used the Loop class of the model over R from 40 to 120 kOhm, C1 from 20 to 50 pF and drawn C2 from 0.2
to 1.6 pF, with R C1 at most 2.5 us at the typical corner. At each corner R, C1 and C2 were scaled by that corner's
filter-alone fit, the rppd's share of C2 was scaled with R, and the measured load was added to C2. The pump
currents were those measured. The search was evaluated once in Python and is not kept as a command. Its results
were:

- The best filter under these bounds gives 54.0 degrees at the worst case (R 75 kOhm, C1 33.3 pF, C2 0.75 pF, R C1
  2.5 us).
- With R 80 kOhm and C1 30 pF kept, C2 of 0.65 pF gives 53.4 degrees, close to where 8 Mbit/s ff and 16 Mbit/s ss
  meet. Less C2 lowers the first and more C2 lowers the second, by about 2.5 degrees for each 0.1 pF.
- The worst case is bounded by R C1. With a bound of 2.75, 3.0 and 3.5 us the best filter gives 55.0, 56.0 and 57.9
  degrees.
- A different pump current does not raise that bound. Scaling Icp by k acts like scaling the filter's impedance by
  k, which leaves R C1 unchanged and is already in the search. With the former C2 of 0.85 pF, an Icp of 1.6 uA
  (0.8 times the present) would give 53.2 degrees, no better than the new C2 at 2 uA.

R 80 kOhm and C1 30 pF were kept, since the best filters add only 0.4 to 0.5 degrees and all of them put R C1 at
its 2.5 us bound. The settling that the whole-receiver runs showed with R C1 = 2.4 us therefore still applies. C2
is now 0.65 pF (cap_cmim, 20.8 um square), and the filter holds 20,400 um2 of cap_cmim (20 units of 998.6 um2 for
C1 and 433 um2 for C2), 130 um2 less than before. The margins that the rerun of vctrl_load gives agree with those
the search predicted (53.4 and 53.7 degrees).

The margin is thin. At the measured gains the filter holds 50 degrees with 3.4 degrees to spare, which no fixed
filter within the R C1 bound can raise beyond about 4 degrees. The model, with the present filter, gives:

- 49.9 degrees (8 Mbit/s, ff) with every pump current 0.8 times the measured one,
- 49.1 degrees (16 Mbit/s, ss) with 1.25 times the measured current,
- 51.3 degrees (16 Mbit/s, ss) with another 0.1 pF on VCTRL, for wiring that the layout may add.

A gain spread of 0.8 to 1.25 (the one the settling limit is set for) therefore takes this filter below 50
degrees. A loop gain that follows the rate is the remedy that the architecture names, and it is a
change of the architecture.

The planted fault of C2 entered ten times too large (6.5 pF) gives pm_16m of 20 to 27 degrees over the corners in
the model, so it is still caught.

With the drawn VCO
------------------

The extracted VCO runs slower for the same VCTRL than the schematic did, because its ramp nodes carry 45 fF of
wiring against the 10 fF estimated. ``signoff sim signoff/nutrec.toml vco_tune`` on the extracted VCO (commit
a30bf41) gives T0 265.37, 291.82 and 241.06 ns/V and td 3.507, 3.545 and 3.095 ns at tt, ss and ff, with the pump
currents unchanged. With these and the filter values of the table above (C2 0.65 pF with load), the model gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - pm_8m (deg)
     - pm_16m (deg)
   * - tt_1v20_27C
     - 61.95
     - 56.59
   * - ss_1v08_m40C
     - 65.59
     - 52.00
   * - ff_1v32_105C
     - 54.89
     - 60.90

The higher gain moves the worst case to 16 Mbit/s at ss, 52.0 degrees. vctrl_load still holds the VCO schematic,
whose extraction adds about 15 fF of wiring on VCTRL, so C2 is about 0.015 pF low in these figures, which lowers
pm_16m at ss by under half a degree.

What was not run
----------------

The margins are not yet a row of the sign-off, and vctrl_load was not run with the extracted VCO. The crossing
corners were not run through the model.
