Real-number model
=================

The real-number model (``model/nutrec_loop.sv``) is the receiver in SystemVerilog, event by event, with the same
blocks as the circuit: the PFD, the pump, the loop filter, the relaxation VCO, the negative-edge sampler and the
lock detector ``rtl/nutrec_lockdet.sv``, which is instantiated unchanged. It runs in Icarus Verilog
(``iverilog -g2012``) at a 1 ps resolution. Every analog quantity is a real number that is solved exactly between
events, so the model has no time step of its own.

Equations
---------

The pump current i is ``Iup`` while UP is high, less ``Idn`` while DN is high, and stays constant between events.
The filter (R in series with C1, in parallel with C2, both returned to VDD) then has two states. The charge Q = C2
(VCTRL - VDD) + C1 (VFILT - VDD) grows as i t, and the voltage u = VCTRL - VFILT across R relaxes to i tau_p / C2
with tau_p = R C1 C2 / (C1 + C2)::

    u(t)     = i tau_p / C2 + (u(0) - i tau_p / C2) exp(-t / tau_p)
    VCTRL(t) = VDD + (Q(0) + i t + C1 u(t)) / (C1 + C2)

The state is advanced by these expressions at every event that changes i, and VCTRL can be read between events
through the same expressions (``vctrl`` in the module holds it at the last event).

The VCO runs one ramp each half-period, starting at a clock edge. A ramp reaches VCTRL once the time since its
start equals T(x)/2 - td(x), with x = VDD - VCTRL read at that instant, and the latch toggles CK td(x) later. At a
constant VCTRL the half-period is T(x)/2, and T(x) is the period curve:

- a cubic through the 16 MHz point (x16, T0_16 x16 + 2 td_16) and the 8 MHz point (x8, T0_8 x8 + 2 td_8), whose
  slopes there are T0_16 and T0_8,
- straight lines of those slopes beyond the two points.

td and the pump currents are interpolated linearly in x between the two points and held beyond them, and the pump
current is taken at the VCTRL of the event that starts each interval. With equal values at both points the period
is the architecture's T = T0 (VDD - VCTRL) + 2 td exactly, with a ramp of slope 2/T0. The crossing of the ramp and
the moving VCTRL is solved by regula falsi to within 1 fs, and it is solved again whenever UP or DN changes before
it.

The PFD sets UP on each rising data edge and DN on each rising RCLK edge. Once both are high, both are cleared
``pfd_reset`` later, and edges that arrive while both are high are ignored. RDATA takes DIN on
each falling edge of RCLK. While EN is low, VCTRL and VFILT are held at ``vpreset``, UP and DN are cleared, and
RCLK is low. When EN rises, ramp B runs first, so the first RCLK edge is a rising one half a period later, as in
the transistor VCO's latch.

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
line each, with ``#`` starting a comment line. A missing name, a line that is not a name and a number, or a
value that is zero or negative (td may be zero) ends the run with ``$fatal``. ``model/params.py`` writes such a
file, params.txt, from block simulations at a corner.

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
   * - icp_up_16m_ua, icp_dn_16m_ua, icp_up_8m_ua, icp_dn_8m_ua
     - uA
     - pump currents at each point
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
and adds the margin of ``model/loop_margin.py`` with T0, td and the lower-margin pump current taken at the locked
VCTRL. ``step`` is the phase step below. The tests are ``tests/test_model.py``, ``tests/test_model_step.py``,
``tests/test_model_lock.py`` and ``tests/test_cem.py``.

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

Every figure below comes from the model, with parameters from the extracted VCO and from the schematic pump, PFD
and filter, unless it is named as a transistor figure. The parameter files were written by ``model/params.py`` at
each corner from the cells of commit 345062b (``signoff sim build/hb/x.toml params --corner CORNER --samples 0``,
run folders build/hb/params_tt, params_ss_1v08_m40C and params_ff_1v32_105C, copied to build/hb/params_tt.txt,
params_ss.txt and params_ff.txt). The tests use typed-in files (tests/cases/model_params_tt.txt, _ss and _ff)
taken from the figures of Loop phase margin, section With the drawn VCO, and from cp_range and pfd at each corner.
Both give the same figures to within a symbol. The lock times against the transistors below were also given,
unchanged, by model_lock in the clean-clone ``.ci/run`` of commit c9348bb.

Lock time against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

model_lock was run at each corner with the bench's own command, ``python3 model/model_lock.py``, which runs
``model/params.py`` afresh. The runs used a scratch configuration that includes the sign-off one (``signoff sim
build/hb/x.toml model_lock --corner CORNER --samples 0 --out build/hb/final_CORNER``). The transistor figure comes
from the whole receiver with the extracted VCO and the other blocks as schematics. An earlier run of the same
bench (build/hb/real_tt and so on), made before its log check took ngspice's error lines as well as its stops,
gave the same figures. The columns for the typed-in files come from the same bench with ``--params`` at tt and ss
(build/hb/model_lock_tt and model_lock_ss), and at ff from ``run_model.py lock`` against the transistor figure
above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (symbols)
     - Transistors (symbols)
     - lock_error_pct (%)
     - Model, typed-in file (symbols)
     - Error, typed-in file (%)
     - Transistor run (s)
   * - tt_1v20_27C
     - 43.29
     - 40.32
     - 7.37
     - 42.29
     - 4.89
     - 380
   * - ss_1v08_m40C
     - 73.32
     - 70.35
     - 4.22
     - 72.32
     - 2.80
     - 510
   * - ff_1v32_105C
     - 32.16
     - 32.17
     - 0.03
     - 32.16
     - 0.05
     - 353

The row's 25% is met at every corner with at least 17 points to spare. The transistor runs reach the flag at the
same time as cdr16 (40.3, 70.4 and 32.2 symbols), since the deck and its start are the same. The whole bench took
10 to 13 minutes a corner with two benches sharing the machine, of which params.py took about 3.5 minutes and the
model a few seconds.

The model locks at 8 Mbit/s in 46.2, 32.2 and 56.3 symbols at tt, ss and ff (``run_model.py lock --rate 8e6``),
against 46.2, 32.2 and 56.3 for cdr8 on the transistors (NUTREC, section Results). At 16 Mbit/s its sampling point
at flag + 32 is 0.591, 0.619 and 0.522 UI, against 0.605, 0.640 and 0.531 for cdr16.

Phase step after lock
~~~~~~~~~~~~~~~~~~~~~

The loop is locked for 600 symbols, then every edge of the line is moved 0.02 UI later, so that the first pump
pulses are DN pulses. The phase of each RCLK rising edge against its boundary, as a share of the step, is compared
symbol by symbol with the step response of the closed loop L/(1+L), where L is the per-symbol open loop of
``model/loop_margin.py`` with the same T0, td, down current and filter. The closed loop's response is computed
from L written as a ratio of polynomials in z^-1, and its test holds it to an inverse DFT of L/(1+L) on the unit
circle. ``tests/test_model_step.py`` requires the model's overshoot within 2 points of the closed loop's and every
symbol within 2% of the step, at each corner and both rates, and with the step in both directions at tt. Run by
``python3 model/run_model.py step --params build/hb/params_CORNER.txt --out build/hb/stepp_CORNER``:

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
     - 62.11
     - 19.87
     - 19.64
     - 14
     - 0.0036
   * - tt_1v20_27C
     - 16
     - 56.46
     - 13.86
     - 13.76
     - 5
     - 0.0017
   * - ss_1v08_m40C
     - 8
     - 65.55
     - 15.54
     - 15.40
     - 13
     - 0.0029
   * - ss_1v08_m40C
     - 16
     - 51.83
     - 17.61
     - 17.58
     - 5
     - 0.0031
   * - ff_1v32_105C
     - 8
     - 55.36
     - 26.01
     - 25.58
     - 15
     - 0.0061
   * - ff_1v32_105C
     - 16
     - 60.83
     - 10.97
     - 10.89
     - 6
     - 0.0017

The model, which reads VCTRL where its ramps cross it and carries the pump pulses' width, follows the
sampled-data loop within 0.6% of the step, so the margins that ``model/loop_margin.py`` prints are borne out in the
time domain. The overshoot does not follow the margin alone: 8 Mbit/s at ff has the largest (26%), because its
crossover lies closest to the filter's zero.

PRBS15 records
~~~~~~~~~~~~~~

``make prbs MODEL_PARAMS=build/hb/params_ BUILD=build/hb/pp`` runs 33,367 or more symbols of PRBS15 at
8 and 16 Mbit/s at each corner, from EN low for 2 us as in the decks, and counts bit errors from 32 symbols after
the flag to the record's end. The spread of the sampling point is given over the same span and over the record's
last 32,767 symbols. Run in build/hb/pp/model:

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
     - 46.2
     - 33,272
     - 0
     - 0.4999 to 0.5004
     - 0.4999 to 0.4999
   * - tt_1v20_27C
     - 16
     - 43.3
     - 33,260
     - 0
     - 0.5001 to 0.5909
     - 0.5001 to 0.5001
   * - ss_1v08_m40C
     - 8
     - 32.2
     - 33,286
     - 0
     - 0.4952 to 0.4999
     - 0.4999 to 0.4999
   * - ss_1v08_m40C
     - 16
     - 73.3
     - 33,230
     - 0
     - 0.5002 to 0.6191
     - 0.5002 to 0.5003
   * - ff_1v32_105C
     - 8
     - 56.3
     - 33,262
     - 0
     - 0.4993 to 0.5000
     - 0.4999 to 0.4999
   * - ff_1v32_105C
     - 16
     - 32.2
     - 33,271
     - 0
     - 0.5000 to 0.5223
     - 0.5000 to 0.5000

No record has a bit error. The whole-span spread is the settling after the flag. Once settled, the sampling point
moves by less than 0.0001 UI over a PRBS15 period, because the PFD sees one rising edge in every symbol whatever
the bits. The model has no noise, so these spreads are deterministic. The same records with the typed-in files
(``make prbs BUILD=build/hb``, build/hb/model) give the same counts and spreads to within 0.001 UI.

Rate sweep
~~~~~~~~~~

``make sweep MODEL_PARAMS=build/hb/params_ BUILD=build/hb/pp`` locks the model at 6.4 to 20 Mbit/s from the preset
and prints the lock time, the sampling point at flag + 32 and the margin at the locked VCTRL. Every run recovers all
127 bits of its window. Run in build/hb/pp/model:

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
     - 59.3
     - 0.498
     - 51.9
     - 48.3
     - 0.501
     - 59.2
     - 68.4
     - 0.496
     - 42.3
   * - 8
     - 46.2
     - 0.500
     - 62.1
     - 32.2
     - 0.495
     - 65.6
     - 56.3
     - 0.499
     - 55.4
   * - 10
     - 33.4
     - 0.494
     - 66.0
     - 32.6
     - 0.533
     - 65.6
     - 43.4
     - 0.499
     - 63.7
   * - 12
     - 31.7
     - 0.505
     - 64.6
     - 39.9
     - 0.575
     - 61.9
     - 31.6
     - 0.488
     - 65.6
   * - 14
     - 32.0
     - 0.563
     - 60.9
     - 56.1
     - 0.598
     - 56.9
     - 31.9
     - 0.497
     - 64.0
   * - 16
     - 43.3
     - 0.591
     - 56.5
     - 73.3
     - 0.619
     - 51.8
     - 32.2
     - 0.522
     - 60.8
   * - 18
     - 54.5
     - 0.610
     - 52.0
     - 90.5
     - 0.640
     - 47.1
     - 32.4
     - 0.570
     - 57.0
   * - 20
     - 66.7
     - 0.626
     - 47.7
     - 111.8
     - 0.656
     - 43.0
     - 39.7
     - 0.595
     - 53.1

Outside 8 to 16 Mbit/s the period curve is extrapolated along the slope measured at the nearer point, and T0, td and
the pump currents are held at that point's values, so these figures are an estimate there. At ss the sampling point
at flag + 32 passes the design limit of 0.65 UI above 18 Mbit/s (0.656 UI at 20 Mbit/s), and the margin falls below
50 degrees at 18 and 20 Mbit/s at ss, at 20 Mbit/s at tt and at 6.4 Mbit/s at ff. All of these lie outside the
specified 8 to 16 Mbit/s.

What was not run
----------------

model_lock ran through ``signoff sim`` with a scratch configuration, not yet through ``signoff run``. The model
has no pump compliance, VCTRL clamp or leakage, so an idle line, which pulls VCTRL to the clamp, is not modelled,
and no record here contains one. The records carry no noise and no mismatch. The crossing corners were not run
through the model. The make rules were run from a copy of their text read beside the Makefile
(``make -f Makefile -f RULES ...``) before they were added to it.
