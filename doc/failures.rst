Design failures
===============

Each entry is a cut that did not work, with its cause and the fix that replaced it.
All were seen in ngspice at the corner named, on the schematic unless the entry names the drawn VCO or its extraction.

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

Leakage at VCTRL
   The fixed-current pump leaked 38.9 nS at VCTRL (ff, 105 C), nearly all of it
   gate tunnelling in the floor clamp's sense device (4 um2 of gate at VGS = VCTRL, 7.6 nA
   at 1.09 V). The rate-following pump's sense device has 1.44 um2 of gate, which keeps
   the clamp at 0.38, 0.44 and 0.32 V (tt, ss, ff), and the loop_pm fit reads 18.9 nS.
   A smaller gate spreads the clamp level further over the corners.

Up mirror at the top of the window
   With 2 um long PMOS units the up current fell 4% below the down current at
   VDD - 0.12 V (ss), from channel-length modulation between the diode's drain at VSG
   and the source's at 0.12 V. Units of W = 10 um, L = 4 um keep the mismatch within 3.7%.

V-to-I offset
   With the V-to-I's mirror at L = 2 um, VCTRL - sense reached 18 mV at the floor (ff),
   because GATE sits 0.1 to 0.5 V above the mirror's diode. At L = 6 um it is 2 to 8 mV.

V-to-I compensation
   A capacitor from the sense node to the fold node gave 3 to 48 degrees: at 0.3 uA the
   cascode's source is not a low impedance. Miller compensation with a zero resistor gives
   63 degrees or more. A 150 kOhm rhigh zero resistor cost 25 degrees at ss, where rhigh is
   high, so it is 130 kOhm with 0.38 pF.

Ceiling clamp oscillation
   A ceiling clamp that pulled VCTRL down through a pull-down on a copy of the V-to-I
   current oscillated between 0.85 and 1.11 V with UP held (tt). Its loop crossed over at
   a few MHz through R and C2, near the V-to-I's own unity gain. The clamp now draws a
   defined current from VFILT, where C1 sets the crossover near 0.15 MHz.

Ceiling clamp leakage
   An NMOS pull-down of L = 1 um leaked 12 nA into VCTRL (ff, 105 C), and an NMOS diode
   with its mirror on VFILT drew 20 nA at the 16 Mbit/s point, with 158 nS of slope,
   because the copy cannot pull the diode's gate below about 90 mV. The diode and mirror
   are now PMOS with their sources on VFILT and their gates held near VDD while the clamp
   is off.

Ceiling clamp reference
   A reference of one long NMOS on VBN (W = 1.5 um, L = 7.5 um) put the ceiling at 0.145 V
   below VDD at ss and 0.097 V at ff, and W = 0.6 um, L = 2 um the other way round. W = 0.8
   um, L = 3.6 um gives 0.100 to 0.110 V at the three corners.

Ceiling clamp at EN rising
   After standby the clamp's reference came up before the V-to-I and pbias, so the clamp
   drew 74 mV off the preset (tt). A 1 pF capacitor on the clamp's node holds it off for
   about 2 us, and the preset moves by 1 mV.

Amplifier loop gain from the follower's response
   Taken as H / (1 - H) from VCTRL, the dump amplifier's phase margin read 7 to 9 degrees
   low at the top of the window and 15 to 18 degrees high at the bottom against a break,
   because its two inputs reach the output by different paths. The pump is now a core and
   the amplifier, so cp_amp breaks the amplifier's own feedback input.

Amplifier bench operating point at ss
   With the pump's core in cp_amp the operating point at ss failed and fell back to a
   transient one with the amplifier railed. Node sets on the bias lines, pbias, GATE, the
   sense node and the driver's gate give the operating point directly.

Amplifier margin with UP held
   cp_amp broke the amplifier with UP and DN low only. With UP held the up current goes
   to VCTRL and DUMP carries the down current alone, so the driver carried only the
   loads' excess of half a pump current, 0.34 uA at ss and VDD - 0.12 V. Its gm and the
   output pole fell to the crossover, and the margin read 24.8, 12.1 and 45.7 degrees
   at tt, ss and ff there against 68.2 to 68.8 idle. A VBP unit into the output keeps
   about 1.1 uA in the driver in every state, and cp_amp now breaks the amplifier with no
   request, UP held and DN held at the bottom of the window, the 16 Mbit/s point and
   VDD - 0.12 V: 74.9 degrees or more at the corners and 67.7 or more at the crossings
   (ss, 1.08 V, -40 C with bcs passives).
   With the states swept, the operating point held only with the node sets on DUMP, INN
   and the sense node at the driven VCTRL, so each case is reset with its own level, and
   a case whose DUMP settles more than 20 mV from VCTRL gives no figure.

PFD
---

Reset pulse spread
   An inverter-chain reset delay gave pulses of 0.38, 0.62 and 0.28 ns (tt, ss, ff)
   against a 0.5 to 1 ns window, because gate delays spread 2.2 to 1 over the
   corners. A plain RC into an inverter spread 3.7 to 1. The delay is now an rppd
   resistor into an NMOS gate capacitor read by a skewed inverter, whose spread
   runs against that of the gates, and the outputs are gated by the reset so the
   flip-flops' slow reset-to-output path drops out (0.66, 0.85, 0.63 ns).

Reset pulse with wire loads
   With wire-load estimates on the PFD's nets, the reset pulse reached 1.05 ns at
   ss, 1.08 V and 105 C, where the gates of the reset path are slowest. A 13 um
   delay resistor in place of 20 um gave 0.57 to 0.94 ns over the three corners and
   the crossings. With the transistor-level edge cells below it is 10 um (0.55 to
   0.94 ns).

Reset request read from the set nodes
   In the transistor-level edge cells, a reset gate reading the set nodes directly
   kicked back into the later cell's set node and delayed it by 10 to 26 ps, a dead
   zone of 13.7 ps at tt. The request now reads the buffered set outputs.

Keepers of the edge cells
   With L = 0.5 um keepers, the set node's slow tail at ss let one cell's timing move
   the other's edge, a dead zone of 3.1 ps. The keepers are L = 1 um.

Shared reset line
   With one reset line for both edge cells, the first cell's UP edge coupled into it
   and moved the second cell's edge by up to 1.4 ps (ss). Each cell has its own reset
   line, with the NOR's reset device at the rail.

UPB from an inverter
   Taking UPB as the inverse of UP made it lag by up to 180 ps (ss). UPB is a NAND of
   the set output and the reset.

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

Comparator delay with wire loads
   About 12 fF of wire per comparator raised td at VCTRL = 0.7 V from 3.06 to 4.30 ns
   at tt, over the 4 ns budget, so vco_tune rejected the VCO there. The second-stage
   output (4.5 fF, 1.55 ns) and the clamped first stage (1.5 fF, 0.75 ns) account for
   most of it. The drawn VCO places each comparator against the latch, and its
   extracted netlist gives td = 3.51 ns at tt, 3.55 ns at ss and 3.09 ns at ff
   (vco_tune_drawn, signoff run of the drawn VCO's configuration).

Lowest frequency with bcs capacitors
   At ss, 1.08 V and -40 C with bcs capacitors (a crossing), the VCO schematic with
   wire estimates gave fmin = 6.41 MHz against at most 6.4, because T0 fell to
   225 ns/V while the floor clamp held the pump's floor at 0.425 V. A 4 um clamp sense
   device would have lowered the floor to 0.395 V, but would have put the clamp at
   0.26 V at ff, below the comparators' known range. The drawn VCO carries more
   ramp-node capacitance than was estimated, and its extraction gives T0 = 247 ns/V
   and fmin = 5.93 MHz there (Crossing corners).

Fixed control level in vco_run
   vco_run held VCTRL at 0.88 V from ground. At 1.32 V with wcs capacitors (a
   crossing) the VCO then ran at about 7.5 MHz and counted 59 periods against the
   row's 60, although it never stopped. The period follows VDD - VCTRL, so the bench
   now holds VCTRL 0.32 V under VDD, which is 0.88 V at 1.2 V as before.

VCO layout
----------

First floorplan
   With the comparators beside the capacitor array, their first-stage and output
   nets carried 14 and 28 fF, and the extracted td was 8.2 ns at tt. Each comparator
   now sits against the latch with its output on short Metal3 tracks (2.7 and 2.3 fF).

Ramp coupling
   The ramp net of A ran beside the latch's run input of B over its length, with
   20 fF between them, which moved B's trip point with A's ramp. The two bands are now
   separated by supply-shielded tracks.

Net-name slips
   A rename joined the first-stage nets of comparators A and B, and the rhigh riser
   was labelled with the wrong net. LVS found both as a net-count mismatch.

Spacing and area rules
   The first drawing broke the Metal3 end-of-line spacing (M3.e) and the Metal2
   minimum area (M2.d) at the comparator outputs. The tracks were widened and
   extended.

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

Newton restarted from a diverged iterate
   The whole-receiver transients stopped with 'timestep too small' after lock at the
   slow corner (cdr16 at 6.18 us, cdr8 at 17.7 us), and the VCO with its bias alone
   stopped at 0.55 to 4.9 us at ss and at tt with a 1 ns maximum step. This was first
   put down to the co-simulated lock detector's bridges, wrongly: the deck stops without
   them too, and the node that ngspice names (ibias) is only the first in the netlist.
   ngspice evaluates the kit's PSP and r3_cmc models through OSDI, which have no voltage
   limiting, and after a rejected step it restarts Newton from the last iterate, not
   from a prediction based on accepted points. A 1 ns step could cross a whole latch or
   flip-flop transition, Newton diverged, every retry started from the diverged point,
   and a PSP instance of the VCO latch returned NaN at terminal voltages near -10^7 V,
   after which no step converged. An ngspice 45 build that reports NaN residuals and
   Newton iterates beyond 5 V, made for this analysis and not part of the project,
   counted 6525 such iterates before the stop in 4.9 us of the VCO-and-bias deck (ss,
   27 C). The kit devices alone show it: the kit_latch_1ns bench (two kit inverters, an
   rppd, a cap_cmim and a NAND latch) stops at 11.84 us at ss and 27 C, and the same
   deck with a 0.2 ns maximum step runs its 40 us. The maximum step of every transient
   is now the print step or less, and the whole-receiver decks use 0.1 ns (see the run
   time below). The vco_run bench keeps the VCO and its bias running for 8 us at every
   corner as a row of the project's own.

Whole-receiver run time
   CI took 104 minutes, most of it one whole-receiver run, because the decks ran at
   reltol 1e-4 with trtol 1 (forced by the XSPICE devices of the lock detector). The
   device models cost nearly all of the time (PSP evaluation is about 80% of a run),
   so the cost is the number of Newton iterations. The options were compared on
   cdr16 at tt with the cells as first committed, each run to the end of its window:

   ================================  ==========  =========  =======  ==============
   maximum step, reltol, trtol       iterations  lock       errors   sampling point
   ================================  ==========  =========  =======  ==============
   0.2 ns, 1e-4, 1 (reference)       843,138     36.280     0        0.589, 0.512
   0.1 ns, 1e-3, 7 (chosen)          440,724     36.279     0        0.590, 0.512
   0.2 ns, 1e-3, 7                   325,746     36.276     0        0.585, 0.510
   ================================  ==========  =========  =======  ==============

   The sampling point is given at the window's start and end, in UI. The period
   spread rises from 0.22% to 0.44% UI with the looser tolerance, against a limit of
   8%. A 0.2 ns step with the loose tolerance is cheaper, but the instrumented ngspice
   counted 1005 Newton iterates beyond 5 V (up to 379 V) in the first 3 us after EN at
   tt and 1299 in the first 5.2 us at ss, mostly in the kit's flip-flops at RCLK
   edges, against 24 (up to 50 V) and 8 (up to 13 V, in 6 us) at 0.1 ns. reltol 3e-3
   at 0.1 ns gave 275 in the first 2.8 us after EN. The
   whole-receiver decks therefore run at 0.1 ns, reltol 1e-3 and trtol 7 (set with
   xtrtol). The block benches keep reltol 1e-4.

   Even so, cdr8 took 41 to 46 minutes and cdr16 25 to 29 minutes in a signoff run of
   commit a30bf41 with six runs sharing eight cores, and 44 to 50 and 32 to 35
   minutes in the .ci/run of commit b0f495f with ten, against a budget of 25 minutes
   a run. ngspice's own count
   (rusage) for the first 5 us of cdr16 at tt gives 412 of 471 s in device loading,
   for 312 PSP instances, so only fewer iterations or fewer devices can shorten a run.
   The detector's edge cells and the sampler were rebuilt with 46 and 20 fewer
   transistors (Logic cells at transistor level). A 0.2 ns step at the loose
   tolerance would save another 26% of the iterations and keeps the figures, but it
   brings back the diverging Newton iterates that stopped the runs (1005 beyond 5 V
   in 3 us at tt, against 24 at 0.1 ns), so it was not taken. The extraction keeps
   the drawn VCO's split fingers as separate devices (113 against 92 distinct ones).
   The budget is therefore still missed and is listed as pending.

vco_tune run time
   vco_tune held the pump, its bias and its filter (about 110 transistors) in every
   transient of its sweep, although only its operating points read them, so each
   transient evaluated twice the VCO's devices. The pump is now read into the deck by
   alterparam and reset after the transients.

Co-simulation asked to step back
   cdr16 and cdr8 at tt, the idle-line run and four of five mismatch samples printed
   'Error: time reversal ... in Icarus Shim VPI' at the instant LOCK rose (4.520 us in
   cdr16), and signoff took no figure from them. The run itself went on to its end.
   The detector's output came 10 ps after its input, less than a step, so d_cosim cut
   the step back to the output with a breakpoint 3.3 ps after it. ngspice landed 2.9
   ps short of the output, and d_cosim then moved the co-simulator's target back in
   time, which Icarus cannot follow. The detector now answers 300 ps after its input,
   longer than the 0.1 ns maximum step, so its output is scheduled in the step that
   produced it and no step is cut. The first 4.8 us of cdr16 at tt shows the message
   with 10 ps and not with 300 ps, and LOCK rises 0.29 ns later.

Operating point from the rail at ss
   With the .ic at VSS the slow corner's operating point failed with the default
   solver. The KLU solver finds it, so every configuration runs with KLU.

Amplifier bench operating point at a crossing
   At ff, 1.08 V and 105 C the KLU solver settled cp_amp's operating point with VBN
   at -2e14 V, so the loop gain read -137 dB. Node sets on VBN and the pump's PMOS bias
   give 67.3 degrees, the figure without KLU.

Amplifier bench after reset
   With the KLU solver, cp_amp at ss read a loop gain of -160 dB at the top of
   the VCTRL window, where the bench moved its input by alterparam and reset.
   It now alters the input source in place, which gives 79.9 degrees there.

Lock run stopped short of its own flag
   The first transistor run of model_lock at ss ended at the deck's stop level for
   LOCK, 0.5 V, and the measurement, which reads LOCK at VDD / 2 (0.54 V at ss), found
   no flag. cdr16 never showed it, because it runs on after the stop. benches/cdr16_lock.sp
   now runs 20 ns past the stop, so LOCK is at the rail when the run ends.

First periods after EN in vco_tune
   vco_tune took its period from the first rising edge after EN. With the bias gated
   by EN, VBN is at VSS until EN rises and recovers over about 100 ns, and the VCO
   runs two periods of about 17 ns meanwhile (tt), so every step read 52 MHz and the
   bench stopped with 'the VCO does not work at VCTRL = 0.7 V' in both the receiver's
   and the drawn VCO's configuration. EN now rises at 100 ns and the period is taken
   from 300 ns. vco_duty read its first two rising edges the same way and stopped with
   'the period does not move with VCTRL'; it now reads every edge from 300 ns on.

Quiet count across an enable cycle
   lockdet_tb counted the RCLK edge that falls with EN when the VCO halts with CK
   high. The detector is cleared by EN and does not count it, so with the fast
   corner's model parameters the bench expected the flag one symbol early in its
   enable-cycle stage. The bench no longer counts an edge while EN is low.

Model pump current held between events
   The first model of the pump whose current follows VDD - VCTRL took each current at
   the last event and held it. A DN pulse moves VCTRL by about Icp R within tau_p, so
   the current was a third low within the first period of a long pulse and VCTRL
   strayed 26 mV from the circuit's path within 0.12 us (tt). The current is now affine
   in VCTRL between events, with the slope of its table row, and the filter is solved
   exactly with it.

Model relock after an idle line
   The model had no floor clamp, so VCTRL ran to -0.41 V during 20 us of idle line and
   the lock detector's bench allowed 600 symbols to relock. With the floor clamp VCTRL
   stops at 0.38 V (tt) and relock takes 215 symbols, which the fixed 2 uA pump needs
   to carry the filter's 31 pF back over 0.6 V. The transistor figure of 42.7 symbols
   (make idle) comes from a run with 2 us of EN low after the idle line, where the
   preset sets the start, so it does not compare with the bench's relock with EN high.

Supply step in the settling tail
   The supply-step benches first stepped VDD at 10 us. With the pump that follows the
   rate, cdr16 locks in about 69 symbols at tt and the sampling point was still
   settling from the lock through the step (0.567 UI at 9.5 us, 0.512 UI at 18 us, R C1
   2.4 us), so it never came back within 0.01 UI of its mean over the 20 symbols before
   the step, and the measurement stopped at all four runs of make supply. The step now
   comes at 20 us and the run ends at 28 us. The window of 127 symbols after flag + 32
   then ends before the step, so the measurement counts the bit errors from the step
   to the run's end as well.

Model started on EN, not on the run enable
   After the run enable was added, model_lock at ff_1v32_105C gave 32.2 symbols against
   the transistors' 43.2, 25.4% apart against the row's 25%, in the clean-clone run of
   e84e8a4. The model started its VCO and PFD on EN, about 2 symbols before the circuit,
   which sets the first phase error differently. params.py now reads ENR's delay from
   the VCO deck (enr_delay_ns), and the model starts its VCO, PFD and lock detector
   that long after EN: model_lock then gave 9.6, 10.4 and 20.8% at tt, ss and ff.

Preset and standby
------------------

Preset sink cascode
   The preset's sink unit, cascoded on its own gate by a 1 um by 0.5 um device, lost
   44% of its current at ss, because the short cascode's higher threshold left the
   unit in triode. A 4 um by 1 um cascode keeps the unit within 2% for drains from 0.2
   to 0.45 V at every corner; the two-unit sink now has an 8 um by 1 um one.

Reference kicked by the detector
   A pull-down detector and replica of 30 um2 each coupled VFILT's slew into their
   shared gate and from there into REF, which moved by 70 mV and recovered over
   microseconds through Rpre. With the reference always biased the same held for a
   detector of 12 um2 and a pair of 8 um2 on REF: REF fell 67 mV as VFILT came down from
   VDD and took 3 us to return (tt), and the filter followed it. The detector is now
   0.5 um2, the replica five of its fingers and the pair 0.5 um2 a side, and REF moves
   by a few mV.

Pull-down conducting at rest at ff
   With a single short diode and output device, the pull-down drew about 100 nA at
   rest at ff. The bleed leaves its node a few Ut above VSS, where a short NMOS already
   conducts at 105 C, and the output's 1 V of drain lowers its threshold further. Both
   are stacks of three devices.

Pull-up conducting at rest at ff
   The same holds for the pull-up: the bleed leaves x about 2 Ut under VDD, and a
   single 20 um output at l 0.2 um conducted about 200 nA there at 105 C, pushing the
   rest point to the pull-down's edge, where both outputs then drew 100 to 150 nA. The
   pull-up's diode and output are stacks of three, and a fourth switch on EN in the
   output stack halves its leakage into VFILT while EN is high (4.5 nA at ff).

Mirror ratio of a narrow diode
   The pull-up's 0.15 um diode mirrored into the 10 um output at 30 times at ff and 190
   times at ss against 67 drawn. The diodes and outputs are now fingers of one unit
   (40 of the PMOS stack, 50 of the NMOS stack), and every ratio of the dead band
   (7/6 in the pull-up, five replica fingers to one detector finger against two sink
   units) is made of fingers or instances of one device. A W ratio at 0.5 um read 5.6,
   6.5 and 9.1 over the corners for 6 drawn; fingers read 6.00.

Copy mirror at ff
   A first cut set the bleed and the tail from a copy of the replica's finger current
   into an NMOS diode. At 105 C a long NMOS diode carrying 20 nA sits at 20 to 40 mV,
   under the 4 Ut that saturates it, so its mirrors carried 2.2 times the current meant
   and the pull-down's edge moved 40 mV over REF. The bleed and the tail are VBNA units,
   whose gate is set by the 1 uA diodes.

Boost mirror at rest at ff
   At the few nA the boost's copy carries at rest, its short diode sits at 20 mV and
   its mirror gains about six at 105 C, which moved the pull-up's edge over REF. A
   threshold device on va cured that but slowed the end of every pull-up by 1 us. The
   tail boost stays, with 0.15 um fingers that leak 5 nA into the tail at ff, and the
   rest point is set by the stacks.

Pull-up too weak at ss
   With matched fingers the pull-up reached 10 to 12 uA at ss, where the PMOS stack is
   slow, and needed 2.4 us from VSS. A follower from VDD onto VFILT now carries the large
   step: it turns on while the pull-up's diode carries more than a unit and stops at
   VDD less an NMOS threshold, 30 to 250 mV under REF over the corners, so it cannot
   overshoot. The tail is a wide long device whose current rises 40% at ss.

Pull-up start after EN falls
   While EN is high x is held at VDD, and after EN fell from the floor the tail alone
   took 0.5 us to bring x to the level where the pull-up conducts (ss 2.1 us to settle).
   A 0.1 pF capacitor from en_b lifts the boost node as EN falls; below REF the charge
   comes from x, above REF from the pair's other side, which holds x at VDD.

Kick capacitor on the run enable's rise
   The kick capacitor hung from en_b, so en_b's fall as the run enable rose drove va
   0.76 to 0.90 V under VSS, where only XMna's drain junction held it, and va came back
   by leakage over microseconds. XMpa then held 2.04 to 2.19 V and XMta up to 1.63 V
   (preset_stress at tt, ff and ss at 1.32 V, -40 C). An NMOS clamp on va alone left the
   edge itself at -0.4 to -0.5 V. The capacitor now has its own driver, which falls
   through a long device on a static gate in 50 to 80 ns while the clamp on EN holds va
   within 13 mV of VSS. Two cuts of that driver failed: a 10 um long switch coupled its
   own gate's edge into kick and took va 0.46 V under VSS, and a clamp gated after the
   driver dumped its channel charge into va (-59 mV). The driver is now wide, so kick is
   already rising when EN releases the clamp.

Comparator node coupled under VSS
   VBNA dips by up to 53 mV as the bias's pass device joins VBN to it at EN's rise. The
   coarse comparator's sink had a 10 um2 gate in triode, which coupled that dip into gc,
   a node of a few fF, and held it 40 to 54 mV under VSS for about 40 ns. The sink is
   now 0.15 um by 6 um (61 nA at tt against 59) with 20 fF on gc, and gc stays within
   5 mV of VSS.

Logic edges past the rails
   At the 1.32 V supply the preset_stress rows stay at 1.329 to 1.331 V. A gate's input
   edge couples through its gate-drain capacitance and pushes the output past its rail
   before it switches. The run enable from the bias's run gate overshoots VDD by 11 mV
   as EN falls, and x by 9 mV as its clamp lets go. A weaker inverter for en_b with
   54 fF on EN cut EN's overshoot from 11 to 8 mV but let en_b dip 61 to 91 mV under
   VSS, so it was not kept.

Pair and mirrors slow to recover
   A 52 um2 pull-up mirror (six and seven fingers of 1 um by 4 um) took 1 us to return
   from the coarse follower's fast step at ff and held the pull-up off; the mirror is
   now fingers of 0.5 um by 1 um.

Standby leakage of VBN units
   A VBN unit with its gate at VSS and 1.3 V of drain leaks 15 to 25 nA at ff (long
   lv NMOS: 15.5 nA/um at l 2 um, 25 at 0.5 um, 3.7 at 0.13 um). The run-enable timer's
   sink and snap device stand on en_b, which is at VDD in standby, and the VBP branch's
   unit on a 5 um switch on EN. Standing the unit on en_b as well cost the branch 2% of
   its current through the inverter's 1 kOhm.

VBP pulled to VDD
   VBP is pulled to VDD while EN is low, which cuts the pump's standby current at ff
   from 97 to 52 nA. The kick capacitor then has to carry VBP from VDD; sized for tt
   (0.6 pF) it left VBP 0.2 V under its level at ff, where the pump's floor clamp pushed
   VCTRL 90 mV up during the run enable's delay. At 0.38 pF VBP lands within 30 mV at
   ff and 60 to 130 mV over its level at tt and ss, and is within 3 to 13% of its swing
   when ENR rises.

Operating point without rshunt
   The preset and bias are defined in standby: their operating point with EN low
   converges at ss from either rail. The pump's does not: with VBN at VSS and VBP at
   VDD its amplifier (tail, fold nodes, mirror, drive, DUMP), its V-to-I (tail, fold
   nodes, mirror, master_mid) and its sources (PBIAS, up_drain, down_drain, down_mid,
   copy_mid, clamp_gate) rest on off devices only, and any two of the three groups with
   1 GOhm to ground converge. With EN high the preset's off follower fails the same way
   at -40 C. The preset, standby and run-enable benches therefore power up from a
   supply ramp, which needs no operating point, and the preset bench holds each filter
   at its starting level through bench switches until 5 us.

Short periods while the bias recovers
   With VBN gated by EN, the VCO started as EN rose while VBN was still recovering,
   and ran two periods of about 17 ns at tt (First periods after EN in vco_tune), which
   the PFD would have compared with the line and the pump acted on. The bias now gives
   a run enable, ENR, which rises once a VBN unit has discharged a timer capacitor, 115
   to 147 ns after EN over the three corners; the input gate, the PFD, the pump, the
   VCO and the lock detector start on ENR. The enable bench holds the first RCLK period
   to its own row.

Floating stacks in a dc sweep
   With EN high the preset's off output stacks leave ten internal nodes (xmid, xtop,
   psrc, ptop, pen, dsrc, zmid, zlow, nmid, nlow) joined only to off devices. loop_pm's
   params_load sweep at ss_1v08_m40C then stopped ('Timestep too small ... trouble with
   node ibias'), and the clean-clone run of the merged preset also lost vco_fmax_drawn
   at ff_1v32_105C, 9 ns after EN rose in vco_tune. Cut down to bias, pump, filter, a
   held VCO and the preset in one dc sweep, the deck stopped with the preset and ran
   without it or with the earlier one. Every configuration now sets rshunt=1e12, 1 TOhm
   from each node to ground (1.3 pA at VDD): the cut deck and both benches run, and
   1e13 still stops the cut deck.

Two receivers in one deck
   Only one co-simulated lock detector can run in an ngspice process ('This VVP
   simulation has already run and can not be reused'), so a standby deck with one
   receiver from each rail stopped at its operating point. The standby deck holds one
   receiver, and the preset bench covers the starts from each rail.

Preset reference settling
   Rpre was 4.9 MOhm of rppd with about 0.9 pF along it, a time constant near 2 us, and
   the reference was off while EN was high, so after EN fell from operation the preset
   took 6.6 to 8.2 us. The reference now stays biased with EN high (190 nA, 0.2 uW), so
   it is settled when EN falls. Rpre is 2.4 MOhm (4.7 mm at 0.5 um) on two sink units,
   which keeps the earlier level at every corner; 2 mm would need about 0.29 uA, and
   the standby current at ff then leaves no 100 nA to spare. After a supply ramp with
   EN low the filter is within 10 mV 2.6 to 3.9 us after VDD is up, set by Rpre's own
   time constant near 1 us.
