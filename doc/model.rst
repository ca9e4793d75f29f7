Real-number model
=================

The real-number model (``model/nutrec_loop.sv``) is the receiver in SystemVerilog, event by event, with the same
blocks as the circuit: the PFD, the pump with its clamps and leakage, the loop filter, the relaxation VCO, the
negative-edge sampler and the lock detector ``rtl/nutrec_lockdet.sv``, which is instantiated unchanged. It runs in
Icarus Verilog (``iverilog -g2012``) at a 1 ps resolution. Every analog quantity is a real number that is solved
exactly between events, so the model has no time step of its own.

Equations
---------

The pump's current follows the depth of the ramp, Icp = (VDD - VCTRL) / Rg. The model takes it from the pump
table, the up and down currents that ``model/params.py`` measures with each request held, on a 20 mV grid of
VCTRL. At each event that changes UP or DN, each current is taken at that event's VCTRL, Ve, with the slope of the
table row that holds Ve. Beyond the table's ends it is held at the end row's value. The leakage is a straight line
through the idle current Iidle at the 16 MHz VCTRL, V16, falling with the shunt conductance G of the filter fit.
Between events the current into VCTRL is therefore affine in VCTRL::

    i(V)     = UP (Iup(Ve) + gup (V - Ve)) - DN (Idn(Ve) + gdn (V - Ve)) + Ileak(V)
    Ileak(V) = Iidle - G (V - V16)

with UP and DN taken as 1 while the request is high, and gup and gdn the slopes of the two rows. The filter, R in
series with C1 and in parallel with C2, has two states, VCTRL and VFILT at the junction of R and C1::

    C2 dVCTRL/dt = i(VCTRL) - (VCTRL - VFILT) / R
    C1 dVFILT/dt = (VCTRL - VFILT) / R

Between events this is linear with constant coefficients. Its solution is the sum of two exponentials with real
rates, a fast one near -1/tau_p, with tau_p = R C1 C2 / (C1 + C2), and a slow one near g / (C1 + C2), where g is
the slope of i(V). The model evaluates it in closed form from the state at the last event, so a long pulse follows
the pump law over its whole width, and VCTRL can be read at any instant between events.

VCTRL is held between the floor clamp at ``floor_v`` and the ceiling clamp at ``ceiling_v``. A free VCTRL that
reaches either level stays there, and VFILT settles towards the level with the time constant R C1 while the clamp
takes the current that the pump and R bring. The clamp lets go once that current would change sign. The slope of a
free VCTRL is a sum of two exponentials and changes sign at most once between events, so the time at which VCTRL
reaches a level is found by bisection on each monotonic span. The clamps are hard, so VCTRL stops at the level
with no knee. An interval between events holds at most eight pieces, free or held, and one that needs more ends
the run with ``$fatal``.

The VCO runs one ramp each half-period, starting at a clock edge. A ramp reaches VCTRL once the time since its
start equals T(x)/2 - td(x), with x = VDD - VCTRL read at that instant, and the latch toggles CK td(x) later. At a
constant VCTRL the half-period is T(x)/2, and T(x) is the period curve:

- a cubic through the 16 MHz point (x16, T0_16 x16 + 2 td_16) and the 8 MHz point (x8, T0_8 x8 + 2 td_8), whose
  slopes there are T0_16 and T0_8,
- straight lines of those slopes beyond the two points.

td is interpolated linearly in x between the two points and held beyond them. With equal values at both points
the period is the architecture's T = T0 (VDD - VCTRL) + 2 td exactly, with a ramp of slope 2/T0. The crossing of
the ramp and the moving VCTRL is solved by regula falsi to within 1 fs, and it is solved again whenever UP or DN
changes before it.

The PFD sets UP on each rising data edge and DN on each rising RCLK edge. Once both are high, both are cleared
``pfd_reset`` later, and edges that arrive while both are high are ignored. RDATA takes DIN on each falling edge of
RCLK. While EN is low, VCTRL and VFILT are held at ``vpreset``, UP and DN are cleared, and RCLK is low. When EN
rises, ramp B runs first, so the first RCLK edge is a rising one half a period later, as in the transistor VCO's
latch.

Ports and parameters
--------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - din
     - input
     - clock-edge-modulated line
   * - en
     - input
     - low holds the preset and halts the VCO
   * - rclk
     - output
     - recovered clock
   * - rdata
     - output
     - retimed data, taken on the falling edge of rclk
   * - up, dn
     - output
     - PFD requests, as driven into the pump and the lock detector
   * - lock
     - output
     - lock flag of ``rtl/nutrec_lockdet.sv``

The parameters are read at time zero from the file named by the plusarg ``+params=FILE``, one ``name = value``
line each, with ``#`` starting a comment line. ``model/params.py`` writes such a file, params.txt, from block
simulations at a corner. The run ends with ``$fatal`` when a name is missing, when a line is not a name and a
number, or when a value is zero or negative, except that td may be zero and the pump currents, shunt_ns and
idle_16m_na may take either sign. It also ends when the table's VCTRL does not rise, when the table has fewer than
two rows, or when the clamps do not lie in floor_v < ceiling_v <= vdd_v.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - vdd_v
     - V
     - supply
   * - vctrl_16m_v, vctrl_8m_v
     - V
     - VCTRL of the extracted VCO at 16 and 8 MHz
   * - t0_16m_ns_per_v, td_16m_ns, t0_8m_ns_per_v, td_8m_ns
     - ns/V, ns
     - slope and intercept of T = T0 (VDD - VCTRL) + 2 td near each point
   * - pump_K_vctrl_v, pump_K_up_ua, pump_K_dn_ua (K = 1, 2, ...)
     - V, uA
     - pump table in rising VCTRL: the up current into VCTRL and the down current out of it with the request
       held, each less the idle current, from the grid point below the floor clamp to the one above the ceiling
   * - ceiling_v, floor_v
     - V
     - levels at which the ceiling and floor clamps hold VCTRL
   * - shunt_ns
     - nS
     - shunt conductance at VCTRL, from the filter fit, by which the leakage falls as VCTRL rises
   * - idle_16m_na
     - nA
     - current into VCTRL with neither request, at vctrl_16m_v
   * - r_kohm, c1_pf, c2_pf
     - kOhm, pF
     - filter, with every load on VCTRL counted in C2
   * - vpreset_v
     - V
     - VCTRL and VFILT while EN is low
   * - pfd_reset_ns
     - ns
     - time for which UP and DN are both high when D and CK rise together

Running it
----------

``model/nutrec_loop_tb.sv`` drives din from an edge list (one edge a line, its time in ps and the level it goes
to), holds en low until 2.001 us (the middle of the decks' EN edge) and writes a trace of every edge of din, en,
rclk, rdata, lock, up and dn, with VCTRL at each rising edge of rclk. ``+after_flag_ps`` or ``+stop_ps`` end the
run early. ``tools/cem.py --edges FILE`` writes the edge list of the decks' stimulus (``--prbs 15`` for PRBS15), and
``model/run_model.py`` compiles the model, writes the edge list, runs it and measures the trace::

    python3 model/run_model.py lock --rate 16e6 --params PARAMS --out FOLDER
    python3 model/run_model.py record --rate 16e6 --prbs 15 --params PARAMS --out FOLDER
    python3 model/run_model.py sweep --params PARAMS --out FOLDER
    python3 model/run_model.py step --params PARAMS --out FOLDER

``lock`` turns the trace into the columns of a whole-receiver run and measures it with ``benches/cdr_measure.py``,
so lock_symbols, bit_errors and sample_pos_ui have the decks' definitions. ``record`` counts bit errors with the
same one-symbol latency over the whole record from 32 symbols after the flag, and gives the spread of the sampling
point over that span and over the record's last full sequence period. ``sweep`` runs ``lock`` at 6.4 to 20 Mbit/s
and adds the lower of the two pumps' margins of ``model/loop_margin.py`` at the locked VCTRL, with T0 and td
interpolated as in the model and each current from the pump table. ``step`` is the phase step below.
``make prbs`` and ``make sweep`` run ``record`` at 8 and 16 Mbit/s and ``sweep`` at the three corners, two at a
time, from the files ``$(MODEL_PARAMS)tt.txt``, ``ss.txt`` and ``ff.txt``. The tests are ``tests/test_model.py``,
``tests/test_model_step.py``, ``tests/test_model_lock.py`` and ``tests/test_cem.py``.

The model_lock bench
--------------------

model_lock is a command bench on the cell nutrec_vco. At its corner it runs ``model/params.py`` afresh, runs the
model at 16 Mbit/s from the decks' start (EN low for 2 us with VCTRL at the preset, then EN high), and runs the
transistor receiver to its flag with ``benches/cdr16_lock.sp``. That deck is cdr16 with the extracted VCO from
``$SIGNOFF_NETLIST`` and the other cells, the top level and the bench of ``benches/cdr_bench.inc`` from the project,
started with VCTRL and VFILT at VSS and stopped 20 ns after LOCK rises. It prints model_lock_symbols,
transistor_lock_symbols and lock_error_pct = 100 abs(model - transistors) / transistors, which the specification's
row model_lock_agree holds to 25% at each corner. A failed or stopped simulation, or a receiver that does not lock
within 250 symbols, makes it exit with an error.

Results
-------

The figures below come from the model, unless they are named as transistor figures. Those of the PRBS15 records,
the rate sweep, the phase step and the lock detector's bench were run with parameters from loop_pm at commit
ad841ef: the params.txt that ``model/params.py`` wrote in each corner's loop_pm run, from the extracted VCO and the
schematic pump, PFD and filter, copied to /work/runs/model2/params_tt.txt, params_ss.txt and params_ff.txt. The
model itself is that of commit e84e8a4, which changed nothing in ``model/`` since ad841ef. At tt the up current in
these files is 2.76 uA at the 8 MHz VCTRL and 1.27 uA at the 16 MHz one, and the clamps lie at:

.. list-table::
   :header-rows: 1

   * - Corner
     - floor_v (V)
     - ceiling_v (V)
     - VDD - ceiling_v (V)
   * - tt_1v20_27C
     - 0.380
     - 1.108
     - 0.092
   * - ss_1v08_m40C
     - 0.439
     - 0.982
     - 0.098
   * - ff_1v32_105C
     - 0.320
     - 1.233
     - 0.087

The tests read other files. tests/cases/model_params_tt.txt, _ss and _ff were written by ``model/params.py`` in
loop_pm on the cells of commit c0382ff, and tests/cases/model_params_law_tt.txt, _ss and _ff are derived from them
by ``tests/cases/pump_law.py`` with the pump following (VDD - VCTRL) / Rg and the ceiling clamp at VDD - 0.1 V.

PRBS15 records
~~~~~~~~~~~~~~

``make prbs MODEL_PARAMS=/work/runs/model2/params_ MODEL_RUNS=/work/runs/model2/model`` runs 33,367 symbols of
PRBS15 at 8 and 16 Mbit/s at each corner, from EN low for 2 us as in the decks, and counts bit errors from 32
symbols after the flag to the record's end. The spread of the sampling point is given over the same span and over
the record's last 32,767 symbols. Model, with parameters from loop_pm at commit ad841ef, run in
/work/runs/model2/model:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate (Mbit/s)
     - Lock (symbols)
     - Symbols counted
     - Bit errors
     - Sampling point, whole span (UI)
     - Sampling point, last period (UI)
   * - tt_1v20_27C
     - 8
     - 37.2
     - 33,281
     - 0
     - 0.4980 to 0.5000
     - 0.5000 to 0.5000
   * - tt_1v20_27C
     - 16
     - 63.3
     - 33,240
     - 0
     - 0.5004 to 0.5891
     - 0.5004 to 0.5004
   * - ss_1v08_m40C
     - 8
     - 32.3
     - 33,286
     - 0
     - 0.4980 to 0.5000
     - 0.5000 to 0.5000
   * - ss_1v08_m40C
     - 16
     - 127.3
     - 33,176
     - 0
     - 0.5003 to 0.6154
     - 0.5003 to 0.5003
   * - ff_1v32_105C
     - 8
     - 42.3
     - 33,276
     - 0
     - 0.4987 to 0.4988
     - 0.4987 to 0.4987
   * - ff_1v32_105C
     - 16
     - 32.2
     - 33,271
     - 0
     - 0.5004 to 0.5418
     - 0.5004 to 0.5004

No record has a bit error. The whole-span spread is the settling after the flag. Once settled, the sampling point
moves by less than 0.0001 UI over a PRBS15 period, because the PFD sees one rising edge in every symbol whatever
the bits. It settles off 0.5 UI by the phase error whose pump pulses return, each symbol, the charge of the
leakage and of the difference between the up and down currents over the reset overlap. That offset is 0.0013 UI
early at ff and 8 Mbit/s, where the leakage brings 4.7 nA into VCTRL, and 0.0003 to 0.0004 UI late at 16 Mbit/s,
within 0.0001 UI of the figure that the table, idle_16m_na, shunt_ns and pfd_reset_ns give. The model has no noise,
so these spreads are deterministic.

Rate sweep
~~~~~~~~~~

``make sweep MODEL_PARAMS=/work/runs/model2/params_ MODEL_RUNS=/work/runs/model2/model`` locks the model at 6.4 to
20 Mbit/s from the preset and prints the lock time, the sampling point at flag + 32 and the margin at the locked
VCTRL. Every run recovers all 127 bits of its window. Model, with parameters from loop_pm at commit ad841ef, run in
/work/runs/model2/model:

.. list-table::
   :header-rows: 1

   * - Rate (Mbit/s)
     - Lock, tt (symbols)
     - Sampling point, tt (UI)
     - Margin, tt (deg)
     - Lock, ss (symbols)
     - Sampling point, ss (UI)
     - Margin, ss (deg)
     - Lock, ff (symbols)
     - Sampling point, ff (UI)
     - Margin, ff (deg)
   * - 6.4
     - 41.3
     - 0.500
     - 58.7
     - 34.3
     - 0.499
     - 62.8
     - 45.3
     - 0.498
     - 52.1
   * - 8
     - 37.2
     - 0.498
     - 63.8
     - 32.3
     - 0.498
     - 65.6
     - 42.3
     - 0.499
     - 60.0
   * - 10
     - 32.4
     - 0.495
     - 65.8
     - 32.6
     - 0.551
     - 65.9
     - 38.4
     - 0.496
     - 64.3
   * - 12
     - 31.7
     - 0.508
     - 65.9
     - 55.9
     - 0.574
     - 65.0
     - 31.6
     - 0.487
     - 65.7
   * - 14
     - 38.1
     - 0.575
     - 65.1
     - 87.1
     - 0.594
     - 63.6
     - 31.9
     - 0.496
     - 65.8
   * - 16
     - 63.3
     - 0.589
     - 64.0
     - 127.3
     - 0.615
     - 62.1
     - 32.2
     - 0.542
     - 65.3
   * - 18
     - 93.5
     - 0.606
     - 62.8
     - 167.5
     - 0.635
     - 60.6
     - 46.5
     - 0.578
     - 64.5
   * - 20
     - 123.7
     - 0.624
     - 61.6
     - 213.8
     - 0.655
     - 59.1
     - 65.7
     - 0.593
     - 63.5

The margins lie within 0.25 degree of those that loop_pm printed from the same parameters (Loop phase margin),
which take T0 and td at the nearer measured point and VCTRL from its line instead of at the locked VCTRL. The least
is 52.1 degrees, at 6.4 Mbit/s and ff. Outside 8 to 16 Mbit/s the period curve is extrapolated along the slope
measured at the nearer point and td is held at that point's value, so these figures are an estimate there. The
pump currents come from the table at every rate, since every locked VCTRL lies inside it. At ss the sampling point
at flag + 32 passes the design limit of 0.65 UI at 20 Mbit/s (0.655 UI), outside the specified 8 to 16 Mbit/s.

Phase step after lock
~~~~~~~~~~~~~~~~~~~~~

The loop is locked for 600 symbols, then every edge of the line is moved 0.02 UI later, so that the first pump
pulses are DN pulses. The phase of each RCLK rising edge against its boundary, as a share of the step, is compared
symbol by symbol with the step response of the closed loop L/(1+L), where L is the per-symbol open loop of
``model/loop_margin.py`` with the same T0, td and filter and the down current at the rate's VCTRL. The closed
loop's response is computed from L written as a ratio of polynomials in z^-1, and its test holds it to an inverse
DFT of L/(1+L) on the unit circle. ``tests/test_model_step.py`` requires the model's overshoot within 2 points of
the closed loop's and every symbol within 2% of the step. It runs the files of tests/cases and the law files at
each corner and both rates, the step in both directions at tt, and the typical law file at 6.4 and 20 Mbit/s.

Model, with parameters from loop_pm at commit ad841ef, run by ``python3 model/run_model.py step --params
/work/runs/model2/params_CORNER.txt --out /work/runs/model2/model/step_CORNER``. The margin is the one that loop_pm
printed:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rate (Mbit/s)
     - Margin (deg)
     - Overshoot, closed loop (%)
     - Overshoot, model (%)
     - Peak (symbols after the step)
     - Largest difference (share of the step)
   * - tt_1v20_27C
     - 8
     - 63.80
     - 16.85
     - 16.82
     - 11
     - 0.0073
   * - tt_1v20_27C
     - 16
     - 63.92
     - 9.44
     - 9.48
     - 9
     - 0.0045
   * - ss_1v08_m40C
     - 8
     - 65.58
     - 13.78
     - 13.83
     - 11
     - 0.0066
   * - ss_1v08_m40C
     - 16
     - 61.92
     - 10.05
     - 10.16
     - 8
     - 0.0036
   * - ff_1v32_105C
     - 8
     - 59.98
     - 21.13
     - 20.98
     - 11
     - 0.0089
   * - ff_1v32_105C
     - 16
     - 65.24
     - 10.10
     - 10.08
     - 10
     - 0.0039

The model, which reads VCTRL where its ramps cross it, carries the pump pulses' width and moves the pump current
with VCTRL, follows the sampled-data loop within 0.9% of the step, so the margins that ``model/loop_margin.py``
prints are borne out in the time domain. The overshoot does not follow the margin alone. 8 Mbit/s at ff has the
largest (21%), because its crossover lies closest to the filter's zero, at 4.6 times its frequency against 5.9 at
tt and 7.4 at ss (crossover_8m_mhz and r_c1_us of loop_pm).

Lock detector bench
~~~~~~~~~~~~~~~~~~~

The lock detector's self-checking bench (Lock detector, Self-checking bench) was compiled as its command compiles
it and run with vvp on each corner's file, in /work/runs/model2/lockdet. Model, with parameters from loop_pm at
commit ad841ef. The flag rises after:

.. list-table::
   :header-rows: 1

   * - Stage
     - tt (symbols)
     - ss (symbols)
     - ff (symbols)
   * - first lock
     - 67
     - 129
     - 34
   * - phase step
     - 32
     - 33
     - 33
   * - enable cycle
     - 64
     - 128
     - 33
   * - idle line
     - 219
     - 230
     - 194
   * - rate step
     - 48
     - 51
     - 46

Every run ends with no failure. During the idle line the floor clamp holds VCTRL, and the loop climbs back from it
with EN high, so relock is the slowest stage at every corner. The bench in CI reads tests/cases/model_params_tt.txt,
with which the same run gives 215 symbols for relock, against the bench's limit of 325.

Lock time against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from model_lock in the clean-clone ``.ci/run`` of commit 509f4ab. The transistor figures
come from the whole receiver with the extracted VCO and the other blocks as schematics, and the model's parameters
from block runs at the same corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (symbols)
     - Transistors (symbols)
     - lock_error_pct (%)
   * - tt_1v20_27C
     - 66.28
     - 73.31
     - 9.59
   * - ss_1v08_m40C
     - 129.31
     - 144.35
     - 10.42
   * - ff_1v32_105C
     - 34.21
     - 34.19
     - 0.05

The model locks 7 to 15 symbols early at tt and ss and agrees within 0.02 symbols at ff. The row model_lock_agree
holds each error to 25%.

What was not run
----------------

The crossing corners were not run through the model.

The pump is modelled by its dc currents with the request held. Its switching (charge injection, the settling of
its current after a request starts, the edges of UP and DN) is not modelled, and the clamps are hard levels with no
knee. The leakage is the straight line through the idle current at the 16 MHz VCTRL, and the idle current that
params.py measures at 8 MHz is not used. The model has no supply, so supply steps are not modelled. The records
carry no noise and no mismatch. An idle line is modelled, through the floor clamp, and run only in the lock
detector's bench. No PRBS15 record or sweep contains one.
