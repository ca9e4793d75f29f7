Design failures
===============

Each entry is a cut that did not work, with its cause and the fix that replaced it.
All were seen in ngspice on the schematic at the corner named.

Bias and mirrors
----------------

Wide PMOS in weak inversion
   A 40 um wide PMOS load carried 0.1 uA where 2.5 uA was intended, and the pump
   amplifier's phase margin fell to 11 degrees (tt). In the kit's model the
   weak-inversion current of a single PMOS instance falls once W exceeds about
   16 um. Every PMOS is now split into instances of 10 um or less.

Bias unit accuracy
   A VBN unit carries 1.09 to 1.20 uA with its drain at mid-rail, and a VBP unit
   1.10 to 1.32 uA, against 1 uA at the diode's own drain voltage (gm/gds about 41
   at L = 2 um). The VCO sink and the pump's down sink therefore have cascodes that
   hold the unit at the diode's drain voltage. Open for the remaining mirrors.

Charge pump
-----------

Down sink compliance
   A plain VBN-mirrored sink moved 22% across the VCTRL window (tt). Each sink is
   now a VBN unit under a wide device on the same gate, which holds it to about 2%.

Up and down mismatch
   A half-width (0.85 um) sink feeding the pump's local PMOS bias gave 16% up/down
   mismatch at ss, from the narrow-width effect. The bias branch now uses the same
   full-width sink as the down sink, at 1 uA.

Preset switch leakage
   With EN high the preset node sat at VDD, and its switches leaked 47 nA into the
   filter at ff. The top of Rpre is now switched off and the preset node is parked
   on the dump node.

Slow preset at ss
   97 uA of preset current put the preset node at 0.57 V, where the transmission
   gates are weak, and settling took 2.35 us (ss). With 70 uA, 4.3 kOhm and a wider
   PMOS half it takes 1.08 us.

Dump node tracking at ff
   With UP held, the dump node sat 20 to 55 mV below VCTRL (ff), because the wide
   output driver's low gate voltage pushed the amplifier's mirror out of
   saturation. The driver is now W = 2 um, L = 1 um, and the zero resistor was
   doubled to 41 kOhm to keep the phase margin.

Floor clamp level
   With a 4 um sense device the clamp held VCTRL at 0.39 V at ss. An 8 um device
   holds it at 0.42 V.

PFD
---

Reset pulse spread
   An inverter-chain reset delay gave pulses of 0.38, 0.62 and 0.28 ns (tt, ss, ff)
   against a 0.5 to 1 ns window, because gate delays spread 2.2 to 1 over the
   corners. A plain RC into an inverter spread 3.7 to 1. The delay is now an rppd
   resistor into an NMOS gate capacitor read by a skewed inverter, whose spread
   runs against that of the gates, and the outputs are gated by the reset so the
   flip-flops' slow reset-to-output path drops out (0.66, 0.85, 0.63 ns).

Lock detector
-------------

Asynchronous clear in co-simulation
   With ``always_ff @(negedge clk or negedge en)`` the count stayed unknown in
   d_cosim and LOCK never rose, because the co-simulation sets its inputs to 0
   before Icarus starts and passes only later changes, so the falling edge of en
   was never seen. The clear is now a variable set by ``always_comb``, which runs
   at time zero.

Time unit
   With a 1 ns time unit d_cosim rounded every event to 1 ns. The unit is 1 ps.

VCO
---

Comparator fold bias
   A self-cascode bias left the fold sources near triode, so the comparator
   tripped 150 mV late and td was 25 to 36 ns (tt). A diode with an rhigh drop now
   sets the cascode gate.

Unclamped first stage
   The comparator's first stage idled at VDD, so td was 8 to 11 ns (tt). A PMOS
   clamp whose level comes from a replica of the second stage holds it about
   0.1 V above the second stage's threshold.

Fold cascode length
   An L = 1 um cascode put about 20 fF on the fold node and cost 2.4 ns. It is now
   L = 0.2 um.

Sink variation over the ramp
   An uncascoded Iref sink changed by 37% over the ramp. A first cascode bias put
   the sink in triode at ss (Iref -13%, T0 +23%). The cascode gate is now VBN plus
   the cascode's own gate voltage.

Comparator recovery at ss
   Above VCTRL = 0.925 V at ss the latch ran away at GHz rates, because the
   comparator output recovered too slowly. Phase-reset devices now hold each
   comparator untripped outside its own half-period.

Latch held at mid-rail
   At VCTRL = 0.7 V (tt, default tolerance) the VCO stopped for good with
   comparator B tripped and the SR latch at q = 0.60 V, qb = 0.90 V. The set input
   was gated by the latch's own inverted output, which closes a negative loop of
   three inversions around the latch, and a slowly rising trip let the circuit
   settle on a mid-rail equilibrium. The trips now drive a plain NAND latch, and a
   comparator is released only by a run signal that lags the steering by a
   delay cell, so the latch has regenerated before its input goes away.

Both comparators crossed at the top of the range
   With VCTRL at VDD both ramps start at or below VCTRL, so a latch that reads
   both trips at once stops the clock. The pump can then hold VCTRL at VDD for
   good, because only an RCLK edge clears UP. Each comparator is now held
   untripped outside its own half-period, and vco_tune ends with a power-up at
   VCTRL = VDD that fails when the VCO does not run.

Whole receiver and testbenches
------------------------------

adc_bridge and timestep
   With the lock detector's bridges on the raw logic edges, the whole-receiver
   transient stopped with 'timestep too small' at a data edge (tt, 2.23 us). The
   bridges now read their inputs through a 100 ps low-pass.

Run timer
   A behavioural current source that started integrating when LOCK rose, used to
   end the run after the measurement window, stopped the transient with
   'timestep too small' at the flag. The deck now stops where LOCK rises and
   resumes with a stop time that it computes.

Pump window read at zero supply
   vco_tune read the pump's compliance from operating points, and these saw the
   bench's supply ramp at t = 0, so the pump read -154 uA. The pump now has its
   own steady supply and bias in that bench.

Tolerance with the lock detector in the loop
   At the default reltol the whole-receiver transient stopped with 'timestep too
   small' at a VCO transition (tt, 3.55 us; 2.50 us at reltol = 3e-4; 4.17 us
   with the trapezoidal method). The same deck without the co-simulated lock
   detector ran through its first 6 us. Bridge delays of 1 ns, bridge thresholds
   of 0.45 and 0.55 VDD, an XSPICE flip-flop model in place of d_cosim and no
   output bridge all failed the same way, so the event-driven bridges on the
   inputs are the common factor. At reltol = 1e-4 the typical corner ran, but the
   slow corner failed its operating point from the .ic at VSS and stopped with
   'timestep too small' at 2.86 us from VDD. The KLU solver finds that operating
   point, so every configuration runs with KLU and reltol = 1e-4. The slow corner
   still stops after LOCK has risen (cdr16 at 6.18 us, cdr8 at 17.7 us), also
   with maxord = 2 and with one transient in place of the stop and resume at
   the flag (6.77 us), and is open. A 1 ns input filter in front of the bridges
   did not help either (tt at the default tolerance, 2.56 us; ss with KLU and
   reltol = 1e-4, 8.39 us).

Amplifier bench after reset
   With the KLU solver, cp_amp at ss read a loop gain of -160 dB at the top of
   the VCTRL window, where the bench moved its input by alterparam and reset.
   It now alters the input source in place, which gives 79.9 degrees there.
