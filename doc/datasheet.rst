NUTREC datasheet
================

NUTREC is a referenceless clock and data recovery receiver for a power-management chip in IHP SG13G2 (sg13_lv
devices). A host programs rails over one pin that carries clock-edge-modulated data. Every symbol starts with a
rising edge, and its falling edge sits at 25% of the symbol for a 0 and at 75% for a 1. The receiver recovers the
clock, the bits and a lock flag with no crystal, from 8 to 16 Mbit/s.

A charge-pump PLL locks a relaxation oscillator to the rising edges of the line. A phase-frequency detector on
rising edges only drives a current-steering pump into a second-order filter of rppd and cap_cmim, returned to VDD.
The VCO discharges one of two MIM capacitors from VDD with a switched 4 uA sink until a comparator finds it at the
control voltage, so its period is T = T0 (VDD - VCTRL) + 2 td. The recovered clock RCLK rises at each symbol
boundary and falls at mid-symbol, where a negative-edge flip-flop samples the line. A lock detector in synthesised
logic samples the pump requests on the falling edge of RCLK and raises LOCK after 32 quiet symbols.

.. image:: plot_lock.png

The lock transient above is cdr16 at tt_1v20_27C in the clean-clone ``.ci/run`` of commit 509f4ab (VCO extracted,
other blocks schematic): the filter starts at VSS, the preset pulls VCTRL to 0.90 V while EN is low, and LOCK rises
73.3 symbols after EN.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - DIN
     - input
     - clock-edge-modulated line, driven through the host's 1 kOhm with edges of 2 ns
   * - EN
     - input
     - Low holds VCTRL and the filter's R-C1 junction at the preset, stops the VCO with RCLK low, and clears the
       PFD and the lock detector. Keep it low for at least 2 us before a lock. With EN tied high at power-up, LOCK
       is undefined until the first symbol with a pump request. Where LOCK must be valid from power-up, hold EN low
       for at least 2 us.
   * - IBIAS
     - input
     - 5 uA into the pin from the supply, sunk by a diode-connected NMOS. Every current in the IP is mirrored from
       it.
   * - RCLK
     - output
     - recovered clock, rising at each symbol boundary and falling at mid-symbol
   * - RDATA
     - output
     - recovered bit, taken at the falling edge of RCLK. Bit k, sent in symbol k, is valid at the rising edge of
       RCLK that ends symbol k.
   * - LOCK
     - output
     - high after 32 consecutive symbols without a pump request, low from the first symbol with one and while EN
       is low

Each output was loaded in simulation by a kit buffer input (sg13g2_buf_2) and 20 fF of wire.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 105 C
   * - Bit rate
     - 8 to 16 Mbit/s (20 Mbit/s shown at tt only)
   * - Bias current
     - 5 uA
   * - EN low before lock
     - at least 2 us

Results
-------

The figures come from ``signoff run signoff/nutrec.toml`` in the clean-clone ``.ci/run`` of commit 509f4ab, which
ended SIGNOFF OPEN with every row met but the two preset_stress rows (Device voltages). The VCO is simulated from
its extracted layout and every other block from its schematic with estimated wire loads. The margins come from the
loop_pm bench (the per-symbol model with its parameters from block runs at the corner), the model's lock time from
model_lock, and the lock detector's figures from its three benches. The model's figures are marked.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt 1.20 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 105 C
     - Source
   * - Bit errors, 16 Mbit/s, 127 symbols from flag + 32
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted VCO
   * - Bit errors, 8 Mbit/s
     - 0
     - 0
     - 0
     - 0
     - transistors, extracted VCO
   * - Lock time, 16 Mbit/s (symbols from EN)
     - at most 250
     - 73.3
     - 144.3
     - 34.2
     - transistors, extracted VCO
   * - Lock time, 8 Mbit/s (symbols)
     -
     - 44.2
     - 40.2
     - 49.3
     - transistors, extracted VCO
   * - Recovered-period deviation, peak to peak, 16 Mbit/s (% UI)
     - at most 8
     - 0.361
     - 0.323
     - 0.183
     - transistors, extracted VCO
   * - Sampling point at flag + 32 and at the window's end, 16 Mbit/s (UI)
     - 0.5 +/- 0.15 (design limit)
     - 0.598, 0.512
     - 0.636, 0.519
     - 0.531, 0.510
     - transistors, extracted VCO
   * - VCO frequency at the lowest working VCTRL (MHz)
     - at most 6.4
     - 4.55
     - 5.24
     - 4.15
     - extracted VCO
   * - VCO frequency at the highest working VCTRL (MHz)
     - at least 20
     - 25.5
     - 20.7
     - 28.1
     - extracted VCO
   * - Half-period difference at 16 MHz, mean +/- 3 sigma of 30 mismatch runs (% of period)
     - -10 to 10
     - -5.19 to 5.28
     -
     -
     - extracted VCO
   * - Loop phase margin, 8 Mbit/s (deg)
     - at least 50
     - 63.80
     - 65.58
     - 59.98
     - model, gains from the extracted VCO and the schematic pump and filter
   * - Loop phase margin, 16 Mbit/s (deg)
     - at least 50
     - 63.92
     - 61.93
     - 65.25
     - model, as above
   * - Model lock time against the transistors, 16 Mbit/s (%)
     - at most 25
     - 9.59
     - 10.42
     - 0.05
     - model and transistors
   * - Pump amplifier phase margin, least of no request, UP held and DN held at 0.45 V, the 16 Mbit/s point and VDD - 0.12 V (deg)
     - at least 60
     - 75.7
     - 76.5
     - 74.9
     - schematic
   * - Supply power, 16 Mbit/s, 5 uA bias counted at VDD (uW)
     - at most 80 (40 stretch)
     - 52.6
     -
     -
     - transistors, extracted VCO; without the lock detector
   * - Bit errors, 20 Mbit/s (stretch)
     - 0
     - 0
     -
     -
     - transistors, extracted VCO
   * - Lock detector: bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - Icarus, around the model
   * - Lock detector routed: worst setup and hold slack at the kit's slow and fast corners, 5% derate (ns)
     - at least 0
     - 0.718, 0.139
     -
     -
     - OpenROAD flow, 10 ns clock
   * - Lock detector routed: routing, antenna and DRC violations
     - 0
     - 0
     -
     -
     - OpenROAD flow and the kit's DRC deck

The lock detector's violations count routing, antenna and DRC errors. The kit's DRC deck also reports 15
chip-level density and coverage markers on the 99.8 um block, which only the chip's fill can meet. lockdet_flow
prints them as density_markers, and they are not counted (Lock detector).

The power row misses the stretch goal of 40 uW. The VCO alone draws 25.1 uW at 16 MHz against its budget of
16 uW, and this stays listed in signoff/pending.

Supply current
--------------

The running figures are the mean supply current over the 127-symbol window of the cdr16 and cdr8 runs above, with
the 5 uA bias included. The standby figure is the standby bench's: the mean over 5 to 10 us after a supply ramp with
EN low and the line toggling.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt 1.20 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 105 C
   * - Running, 16 Mbit/s (uA)
     - 43.9
     - 39.3
     - 51.8
   * - Running, 8 Mbit/s (uA)
     - 43.8
     - 39.0
     - 50.8
   * - EN low, standby (uA)
     - 5.22
     - 5.24
     - 5.91

With EN low everything is off but the IBIAS diode, the preset and its reference, and DIN is gated, so the 5 uA
bias is nearly all of the standby current. The lock detector draws no simulated current, because it runs in
d_cosim. Its routed netlist draws 11.1 uW at the kit's typical Liberty corner at 16 MHz in lock (OpenSTA, requests
toggling twice a symbol at 2% duty, registers holding), 5.8 uW of it in the registers and 2.5 uW in the clock
tree (lockdet_flow in the same run). Added to the receiver, this gives about 64 uW at 16 Mbit/s, tt.

Device voltages
---------------

The preset's devices are sg13_lv, rated for the 1.32 V of the highest supply across any two terminals. The
preset_stress bench powers up the bias, the pump with its preset and the filter with EN low, raises EN at 1 us,
lowers it at 4 us and raises it again at 6.5 us, and gives the largest voltage between two terminals of any preset
device over the run, on the schematic. The figures at the three corners and at ss, 1.32 V, -40 C come from the
CI run of commit 509f4ab, and those at the other crossings of supply, temperature and passives (Crossing corners)
from ``signoff sim`` of the same circuits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest (V)
     - Set by
     - va, lowest (mV)
   * - tt, 1.20 V, 27 C
     - 1.209
     - EN 8.6 mV over VDD as EN falls
     - -2.3
   * - ss, 1.08 V, -40 C
     - 1.098
     - gd 18 mV under VSS as EN rises
     - -10.4
   * - ff, 1.32 V, 105 C
     - 1.329
     - x 9.2 mV over VDD as EN falls
     - -2.6
   * - ss, 1.32 V, -40 C
     - 1.331
     - EN 10.7 mV over VDD as EN falls
     - -3.3
   * - ss, 1.08 V, 105 C
     - 1.088
     - x 8.4 mV over VDD as EN falls
     - -2.3
   * - ff, 1.08 V, 105 C
     - 1.088
     - x 7.7 mV over VDD as EN falls
     - -1.9
   * - ss, 1.08 V, -40 C, bcs passives
     - 1.094
     - kick 14 mV under VSS as EN falls
     - -12.6
   * - ff, 1.32 V, 105 C, wcs passives
     - 1.329
     - x 9.1 mV over VDD as EN falls
     - -2.5

At 1.08 and 1.20 V every device holds less than 1.32 V. At 1.32 V the limit is missed by up to 11 mV, for under
1 ns beyond 5 mV. A logic edge couples through its gate-drain capacitance and pushes the nodes it drives past a rail
before they settle, so these two rows stay listed in signoff/pending. The kick node va, which the kick capacitor
drives, stays within 13 mV of VSS.

Charge pump
-----------

The pump's up and down currents are mirrored from one V-to-I, which forces VCTRL across Rg, an rppd resistor of
1 um by 155 um (about 160 kOhm at tt, twice the filter's R in the same rppd width, so that it follows R over the
corners). The current follows the depth of the ramp, Icp = (VDD - VCTRL) / Rg, with no constant term, so the loop
gain a symbol is (T - 2 td) / (2 Rg) and grows with the period. A ceiling clamp holds VCTRL about 0.1 V under VDD,
so a current still flows where VCTRL would otherwise sit at VDD (power-up with EN high, a line that holds UP), and a
floor clamp holds it above the comparators' lowest input. The figures come from the pump sweeps of loop_pm with the
circuits of commit ad841ef (schematic pump, filter and bias, extracted VCO):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.20 V 27 C
     - ss 1.08 V -40 C
     - ff 1.32 V 105 C
   * - Icp at the 16 Mbit/s point, up and down (uA)
     - 1.267, 1.281
     - 1.050, 1.070
     - 1.550, 1.556
   * - Icp at the 8 Mbit/s point, up and down (uA)
     - 2.757, 2.751
     - 2.287, 2.295
     - 3.355, 3.332
   * - (VDD - VCTRL) / Icp over the window (kOhm)
     - 161 to 165
     - 176 to 179
     - 147 to 150
   * - Up against down, 6.4 to 20 Mbit/s points (%)
     - at most 1.6
     - at most 2.5
     - at most 1.4
   * - Ceiling and floor clamps (V)
     - 1.108, 0.380
     - 0.982, 0.439
     - 1.233, 0.320
   * - Current into VCTRL with no request, 16 Mbit/s point (nA)
     - -0.34
     - -0.06
     - -0.54

The up and down currents match within 2.6% between the 6.4 and 20 Mbit/s points at the three corners and at the
five crossings (make crossings, same circuits). Within 80 mV of a clamp they part further: up to 7% under the
ceiling at tt, where both are near 0.5 uA, and up to 20% at the floor at ff, where the down current leaves
compliance near 6.5 uA. At the floor the pump, its amplifier and the floor clamp carry about 8 uA at ff.

The leakage that holds VCTRL with no request was 38.9 nS at ff with the first cut of the floor clamp. It was the
gate tunnelling of that clamp's sense device, which is now 0.3 um by 4.8 um, and loop_pm's hold figure
(phase_hold_na, the current into VCTRL with the VCO's phase held) is 0.21 nA at tt and 18.7 nA at ff. With this leakage counted,
the preset holds VCTRL within 3.0, 3.6 and 7.0 mV of its level after 10 us of standby at tt, ss and ff (row
standby_hold in the CI run of commit 509f4ab).

Supply steps
------------

The filter returns to VDD, so VCTRL follows a slow supply change and the period follows VDD - VCTRL. A fast step
still moves the period for a few symbols, through the comparators' delay and the ramp's start at VDD. ``make
supply`` steps VDD by +60 and -60 mV with a 100 ns edge at 20 us, after the sampling point has settled, at
16 Mbit/s, and runs 8 us on. The figures are the largest deviation after the step against the mean over the 20
symbols before it, and the time until the sampling point stays within 0.01 UI of that mean (transistors, extracted
VCO, commit 8c85791, run folders build/runs/cdr16_step_*):

.. list-table::
   :header-rows: 1

   * - Step, corner
     - Bit errors from the step on
     - Period deviation (% UI)
     - Sampling point deviation (UI)
     - Recovery (us)
   * - +60 mV, tt
     - 0
     - 4.18
     - 0.061
     - 0.35
   * - -60 mV, tt
     - 0
     - 4.61
     - 0.061
     - 0.29
   * - +60 mV, ss
     - 0
     - 5.19
     - 0.081
     - 0.54
   * - -60 mV, ss
     - 0
     - 6.13
     - 0.085
     - 1.85

A 60 mV step therefore costs at most 6.1% UI of period and 0.085 UI of sampling point, against the 0.15 UI that the
sampling point may move, and no bits. The sampling point before the step was 0.511 UI at tt and 0.524 to 0.525 UI
at ss.

Bit rates beyond the range
--------------------------

``make rates`` runs the whole receiver at 6.4 and 20 Mbit/s at ss and ff (transistors, extracted VCO, circuits of
commit ad841ef, run folders build/runs/cdr6m4.* and build/runs/cdr20.*):

.. list-table::
   :header-rows: 1

   * - Rate, corner
     - Lock (symbols)
     - Bit errors
     - Period spread (% UI)
     - Sampling point at flag + 32, at the window's end (UI)
   * - 6.4 Mbit/s, ss
     - 44.3
     - 0
     - 0.068
     - 0.505, 0.506
   * - 6.4 Mbit/s, ff
     - 52.3
     - 0
     - 0.038
     - 0.502, 0.502
   * - 20 Mbit/s, ss
     - 234.8
     - 0
     - 0.334
     - 0.682, 0.533
   * - 20 Mbit/s, ff
     - 68.7
     - 0
     - 0.351
     - 0.602, 0.515

At 20 Mbit/s, ss, the VCO starts near 8.7 MHz from the preset and the receiver needs 234.8 symbols, and the sampling
point at flag + 32 lies 0.03 UI outside the 0.5 +/- 0.15 UI that holds within the specified rates. Both rates
recover every bit.

Random jitter
-------------

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the random period jitter
is an estimate. ``benches/cmp_noise.sp`` holds one comparator at its trip point with a servo whose pole lies near
1e-10 Hz, and runs .noise on the schematic comparator without KLU, which breaks .noise. Its output noise, integrated
from 1 MHz (above the loop's crossover, whose lower noise the loop tracks) to 100 GHz and divided by the gain at
1 Hz, gives the input-referred noise in the comparator's own bandwidth. Divided by the ramp's slope, 2 / T0, it
gives the timing noise of one crossing. A period holds two crossings on different comparators, taken as
uncorrelated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - Bandwidth (MHz)
     - Input noise from 1 MHz (uV rms)
     - T0 (ns/V)
     - One crossing (ps rms)
     - Period, 16 Mbit/s (ps rms, % UI)
   * - tt_1v20_27C
     - 248
     - 4.27
     - 307
     - 264.8
     - 40.6
     - 57.5, 0.092
   * - ss_1v08_m40C
     - 338
     - 4.07
     - 251
     - 291.2
     - 36.5
     - 51.7, 0.083
   * - ff_1v32_105C
     - 170
     - 4.07
     - 400
     - 240.5
     - 48.1
     - 68.0, 0.109

Integrated from 1 Hz, the input noise is 401, 339 and 513 uV at tt, ss and ff, about 30% more. The estimate leaves
out the noise of the 4 uA sink integrated on the ramp, the capacitors' reset noise (kT/C is 91 uV on 0.5 pF) and
the latch. The runs are ``make datasheet`` (``signoff sim benches/datasheet.toml cmp_noise``) on the present
commit, and T0 is vco_tune's from the CI run of commit 509f4ab. Even at ten times the estimate the random jitter would stay
far below the 8% UI that the specification allows for the deterministic deviation.

Comparator input range near VCTRL
---------------------------------

The ramp falls to VCTRL, which runs from about 0.45 V at 8 Mbit/s, ss, to VDD - 0.12 V at the top of the range, so
each comparator must decide over that whole common mode. Its input pair is NMOS with long channels, whose threshold
near 0.2 V reaches the floor, and the pair works into PMOS current sources with a folded NMOS cascode, so its loads
stay within 0.15 V of VDD and the pair still steers its tail with its inputs at VDD - 0.05 V. A diode or mirror load
would stop the pair about 0.25 V below VDD at ss, -40 C. The first stage's swing is clamped about 0.1 V above the
second stage's threshold, so the slow ramp (8 mV/ns) does not have to slew it across the rail.

``benches/cmp_ramp.sp`` drives the schematic comparator into the latch with the real ramp at 8 mV/ns and at a tenth
of it, which separates the delay from the offset. ``make datasheet`` ran it at the three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode swept (V)
     - Delay into the latch (ns)
     - Offset (mV)
   * - tt_1v20_27C
     - 0.40 to 1.15
     - 2.92 to 4.26
     - -20.3 to -28.3
   * - ss_1v08_m40C
     - 0.40 to 1.00
     - 3.32 to 4.43
     - -17.8 to -24.4
   * - ff_1v32_105C
     - 0.40 to 1.25
     - 2.29 to 3.65
     - -31.9 to -48.9

The delay is longest at the bottom of the sweep. At ss and ff it stays within the budgets of 6 ns and 4 ns over
the whole sweep. At tt it reaches 4.09 ns at 0.45 V, the bottom of the VCTRL window, against the 4 ns budget, but
the loop at tt holds VCTRL between 0.75 V (8 Mbit/s) and 0.99 V (16 Mbit/s), where the delay is 3.1 to 3.5 ns. The
offset is systematic and
designed: the first-stage sink is sized so that the trip leads the crossing by 20 to 50 mV, which cancels most of
the pair's lag on the slow ramp. It enters the period as part of td, which vco_tune measures on the extracted VCO
(3.69, 3.70 and 3.32 ns at tt, ss and ff in the CI run of commit 509f4ab). At VCTRL = VDD the comparators can no longer see a crossing, and each is
held untripped outside its own half-period, so the VCO still runs (75.1, 74.4 and 73.3 MHz at tt, ss and ff in
vco_tune).

.. image:: plot_tuning.png

The tuning curves above are vco_tune on the extracted VCO in the same CI run. The working range at each corner
lies between the higher of the comparators' and the pump's floors (0.40, 0.45 and 0.35 V at tt, ss and ff) and
the pump's top (1.08, 0.94 and 1.20 V).

Sink headroom at the slow and cold corner
-----------------------------------------

The 4 uA ramp sink is four VBN units at L = 2 um under a cascode whose gate sits one gate-source voltage above VBN,
so the units keep the drain voltage of the VBN diode at every corner. The ramp node must stay above the sink's
saturation voltage plus the cascode's and the steering switch's drop. At ss, -40 C, the thresholds are highest,
and this is where headroom runs out first.

``benches/sink_headroom.sp`` holds the VCO (schematic) in phase A, forces ramp A from a source and sweeps it, and
reads the ramp current. ``make datasheet`` gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Current at VDD - 0.1 V (uA)
     - Current at 0.45 V (uA)
     - Ramp voltage at 98% of the current (V)
     - Ramp voltage at 90% (V)
   * - tt_1v20_27C
     - 4.070
     - 4.046
     - 0.34
     - 0.17
   * - ss_1v08_m40C
     - 4.021
     - 3.985
     - 0.40
     - 0.24
   * - ff_1v32_105C
     - 4.109
     - 4.064
     - 0.31
     - 0.16

At ss the current stays within 1% down to the bottom of the VCTRL window (0.45 V) and within 2% down to 0.40 V,
below the pump's floor of 0.425 V, where the loop's VCTRL cannot go. Below about 0.35 V the apparent delay in
vco_tune at ss rises (4.48 ns at 0.35 V, 9.27 ns at 0.30 V), as the sink leaves saturation and the comparator
approaches its floor. The comparators' floor of 0.35 V and the pump's clamp keep the loop out of that region.

Loop filter
-----------

The filter is R = 80 kOhm of rppd in series with C1 = 30 pF, in parallel with C2 = 0.65 pF, both of cap_cmim and
both returned to VDD. It holds 20,404 um2 of cap_cmim (C1 as 20 units of 31.6 um square, C2 as one of 20.8 um
square), the largest area in the IP. loop_pm fits R, C1 and C2 at each corner to an AC run of the filter with the
pump and the extracted VCO attached, so the passive corners and the 0.16 pF load on VCTRL are counted:

.. list-table::
   :header-rows: 1

   * - Corner
     - R (kOhm)
     - C1 (pF)
     - C2 with load (pF)
     - Zero 1 / (2 pi R C1) (kHz)
     - Pole 1 / (2 pi tau_p) (MHz)
     - Pole over zero
   * - tt_1v20_27C
     - 80.24
     - 30.10
     - 0.839
     - 65.9
     - 2.43
     - 36.9
   * - ss_1v08_m40C
     - 87.41
     - 33.09
     - 0.901
     - 55.0
     - 2.08
     - 37.7
   * - ff_1v32_105C
     - 73.36
     - 27.11
     - 0.777
     - 80.0
     - 2.87
     - 35.9

The zero and the pole move together by about 45% over the corners, because R and the MIM capacitance move with the
passive corners, while their ratio stays within 5%. The VCO's gain per symbol, T0, moves by 20% against them.
With the pump that follows the rate the margin is least at 6.4 Mbit/s, ff, where R C1 is shortest and the
crossover lies closest to the zero, and at 20 Mbit/s, ss.

.. image:: plot_margin.png

The margin above is the per-symbol model of loop_pm against the bit rate, from the loop_pm runs of the CI run of
commit 509f4ab, with the pump current at each rate's own VCTRL. It stays above 52.1 degrees from 6.4 to
20 Mbit/s at every corner, the lowest at 6.4 Mbit/s, ff (Loop phase margin).

Mismatch
--------

.. image:: plot_half_period.png

The half-period difference of the extracted VCO at 16 MHz over the 30 mismatch samples of vco_duty in the CI run
of commit 509f4ab has a mean +/- 3 sigma of -5.19 to 5.28% of the period, against 10%. Five mismatch samples of the
whole receiver at tt (``make mismatch``, Mismatch in the loop) were last run on the cells of commit c9348bb, whose
fixed pump and preset have since been replaced, and have not been run on the present circuits.

Layout
------

.. image:: nutrec_vco_layout.png

The VCO is the drawn core: 205 um by 79.1 um, with interleaved ramp capacitors and matched comparators. Its own
configuration, ``signoff run signoff/nutrec_vco.toml``, reports no DRC error and an LVS match, and its extracted
netlist is what every whole-receiver row above simulates. The routed lock detector is 40 cells on a 99.8 um square
die. The other blocks are not drawn.

Plots
-----

The plots are written by ``tools/plots.py`` (``make plots SPEC=...``) from the run folder of a whole sign-off run.
Those in this document come from the folder of the CI run above.
