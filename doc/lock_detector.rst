Lock detector
=============

The lock detector raises LOCK once the loop has gone 32 consecutive symbols without a pump request. It is
synthesisable SystemVerilog (``rtl/nutrec_lockdet.sv``). In the receiver's ngspice runs it is co-simulated through
d_cosim with Icarus, so it draws no simulated current. The kit's stock OpenROAD flow builds it from the kit's
standard cells, and its timing, routing and power are taken from that build.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - RCLK. Requests are sampled and the count advances on its falling edge.
   * - en
     - input
     - EN pin. Low clears the count and the flag at once, with no clock.
   * - up
     - input
     - Up request of the PFD.
   * - dn
     - input
     - Down request of the PFD.
   * - lock
     - output
     - Lock flag, high once 32 consecutive falling edges have found no request.

Operation
---------

At every falling edge of clk with en high, a request on up or dn clears the count and the flag. A quiet edge
advances the count while the flag is low, and the edge that takes the 32nd consecutive quiet sample raises the flag.
Once the flag is up the count holds, and the flag falls at the first falling edge that finds a request. In lock the
PFD's requests are short pulses at the rising edge of RCLK, so the falling edge in mid-symbol finds a request only
when the phase error exceeds about half a symbol.

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Contents
   * - quiet
     - 5
     - Consecutive quiet falling edges. It wraps to zero on the 32nd, as the flag rises, and then holds.
   * - lock
     - 1
     - The flag.

The clear is an internal signal set from en by ``always_comb``, because d_cosim starts its inputs at 0 without an
event and a clear taken straight from the port would not fire at time zero in simulation.

Timing constraints
------------------

The constraints are in ``flow/constraint.sdc``. RCLK runs fastest with VCTRL at VDD, at 75.1 MHz on the extracted
VCO and about 85 MHz (11.8 ns) in the architecture's estimate. The clock is constrained at 10 ns, 15% shorter than
the shorter of those periods, so the detector counts correctly wherever the VCO runs, including power-up with EN
tied high. Setup keeps 0.8 ns of uncertainty, the specification's 8% bound on the spread of recovered periods.
Every delay carries a 5% derate, early and late.

The requests start at data edges, which have no fixed phase to RCLK, so they are not timed against the clock. Every
register takes the OR of up and dn. A request that reaches only some registers at a sampling edge leaves the count
with a mix of cleared and advanced bits, which is never more than a quiet edge gives, so it cannot raise the flag
early. The path from up and dn to the registers is bounded at 2 ns instead, so that a request pulse at the rising
edge of RCLK has gone by the falling edge half a period later. en clears asynchronously. While en is low the VCO is
held with RCLK low, so RCLK rises half a period after en and falls a half period after that. Release is timed as
if en rose with RCLK, which checks recovery against half a period. LOCK is read by the host with no relation to RCLK
and is not timed. Its load is a kit buffer input and 20 fF of wire, as in the receiver's testbenches.

Benches
-------

Three command benches serve the rows of the specification. None has a corner: the two simulations are logic, and
the flow times the kit's slow and fast Liberty corners itself in one run. Each is run from the project root with
``signoff sim signoff/nutrec.toml BENCH --corner tt_1v20_27C --samples 0``.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
     - Rows
   * - lockdet_reset
     - ``benches/lockdet_reset.sv`` with the RTL in Icarus
     - unknown_outputs
     - lockdet_reset
   * - lockdet_tb
     - ``benches/lockdet_tb.sv`` with the real-number loop model and the RTL in Icarus
     - failures
     - lockdet_bench
   * - lockdet_flow
     - ``python3 flow/lockdet_flow.py``
     - setup_slack_ns, hold_slack_ns, violations, density_markers, power_typ_uw, flow_seconds
     - lockdet_setup_slack, lockdet_hold_slack, lockdet_route

Reset test
~~~~~~~~~~

The reset test starts with en high and every input unknown. It then sets clk, up and dn to 0, to 1 and to unknown
in turn. At each level it pulls en low for 20 ns, checks LOCK, releases en and checks LOCK 20 ns later. From the
first clear on, every change of LOCK to X or Z is counted as well. The bench prints ``unknown_outputs`` as the sum.
A compile or run failure exits non-zero. ``tests/test_lockdet_reset.py`` runs the bench on a copy of the detector
with the clear left out, which gives 6, on one whose output floats while en is low, which gives 5, and with the
detector's file missing, which must fail the run.

Self-checking bench
~~~~~~~~~~~~~~~~~~~

The bench drives the loop model ``nutrec_loop`` with its own clock-edge-modulated line: a rising edge at every symbol
boundary and a falling edge at 25% of the symbol for a 0 and 75% for a 1, with PRBS7 data from the all-ones state.
The model's parameters are read from the file given by ``+params=``, and the bench uses the typical-corner file in
tests/cases. The bench counts quiet symbols itself from up and dn at every falling edge of RCLK, independently of the
detector, and one picosecond after each edge compares LOCK with its own count. The run goes through five stages in
order, each at least 64 symbols past the flag.

.. list-table::
   :header-rows: 1

   * - Stage
     - Stimulus
   * - first lock
     - EN low for 2 us, then 16 Mbit/s
   * - phase step
     - the line delayed by 0.8 UI (a lag of 0.6 UI is pulled in before the falling edge and brings no request)
   * - enable cycle
     - EN low for 32 symbols while the line runs on
   * - idle line
     - line low for 20 us, then 16 Mbit/s again
   * - rate step
     - 16 Mbit/s to 8 Mbit/s

.. list-table::
   :header-rows: 1

   * - Check
     - Fails when
   * - flag rises after 32 quiet symbols
     - LOCK is low at an edge where the bench has counted 32 or more quiet symbols
   * - flag rises no sooner than 32 quiet symbols
     - LOCK is high at an edge where the bench has counted from 1 to 31
   * - flag falls on the first request
     - LOCK is high at an edge that found a request
   * - flag clears with en
     - LOCK is not low 1 ps after en falls
   * - flag stays clear while en is low
     - LOCK rises while en is low
   * - flag known
     - LOCK is X or Z at a falling edge
   * - flag rises, flag falls
     - the flag does not take the level that the stage expects within its limit: 325 symbols to rise, 8 to fall
       after a step, and by the end of the idle line

Each failed check is printed once for each stage, with the stage's name, and ``failures`` is their number. The run
takes about 89 us of simulated time and stops with an error at 1 ms. A missing parameter file, a garbled line in it,
or a symbol boundary that has already passed stops the run with a non-zero exit. Relock after the idle line is the
slowest stage, at 215 symbols with the typical parameters: during the idle line the pump's floor clamp holds VCTRL at
0.38 V, and the loop climbs back from there with EN high, which the preset does not help. The limit of 325 is that
figure with half again to spare.
``tests/test_lockdet_tb.py`` runs the bench on copies of the detector that raise the flag after 33 symbols, that keep
the flag up on a request, and that sample on the rising edge, and with the parameter file missing.

Flow
~~~~

``flow/lockdet_flow.py`` runs ``make finish`` and ``make drc`` of OpenROAD-flow-scripts in $FLOW_HOME for platform
ihp-sg13g2 with ``flow/config.mk``. The flow works in ``orfs`` under $SIGNOFF_DIR, or in build/flow/orfs when run by
hand (``--work`` names another folder), and the script empties its logs, objects, reports and results first. The
configuration sets:

- CORNERS = slow fast, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty files, and a
  hold margin of 0.1 ns;
- routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (``flow/make_tracks.tcl``) and a global
  routing layer adjustment of 0.3 (``flow/fastroute.tcl``);
- CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, since the kit's fanout limit of 8 binds the clock tree too;
- fill cells sg13g2_fill_1 and sg13g2_fill_2 only, without decap cells;
- TMPDIR=/tmp for Yosys's abc, set by the script;
- a core utilisation of 12%, which makes the core wide enough for the stock power grid's straps.

The flow's own LVS target fails as installed and is not used. After the flow, the script times the final database
with the extracted parasitics (one OpenRCX extraction, at the kit's typical rules) at both corners in one OpenROAD
run, reading ``flow/constraint.sdc`` with its derate, and prints the worst setup and hold slack over both corners.
Recovery and removal of the clear count as setup and hold. ``violations`` adds the detailed router's last
violation count, the antenna net and pin violations of its last check, and the markers of the KLayout DRC run of
the flow. The DRC deck's global density and coverage rules judge a whole chip with its fill, and a block of 100 um
cannot meet them alone. Their markers are left out of ``violations`` and printed as ``density_markers``. The script
exits non-zero when the flow fails, a report is missing or unreadable, a corner has no timed path or its slack is
infinite.

The power figure is a second OpenROAD run at the typical Liberty corner (1.20 V, 25 C) with RCLK at 16 MHz and the
detector in lock. up and dn each make two transitions a symbol at a duty of 2%, the registers hold, and en is
static. The figure is added to the receiver's supply power in the datasheet.

``tests/test_lockdet_flow.py`` holds the script's readers to known answers from cases in tests/cases: the worst
slack over the corners in either order, the sign of a negative slack, the last route count, antenna nets and pins,
the split of DRC markers, and power in microwatts. A missing corner, an untimed corner, an infinite or unreadable
slack, a log without counts, a truncated DRC report, a marker of an unknown rule, a power report in other units or
without a total, and a missing flow must each fail.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
     - Run
   * - unknown_outputs
     - 0
     - RTL in Icarus
     - build/hc/sim_reset2
   * - failures
     - 0
     - RTL in Icarus with the real-number model, typical parameters
     - build/hc/sim_tb3
   * - setup_slack_ns
     - 0.718 (slow), 1.018 (fast)
     - routed netlist with extracted parasitics
     - build/hc/sim_flow3
   * - hold_slack_ns
     - 0.407 (slow), 0.139 (fast)
     - routed netlist with extracted parasitics
     - build/hc/sim_flow3
   * - violations
     - 0 (route 0, antenna 0, DRC 0)
     - routed layout
     - build/hc/sim_flow3
   * - density_markers
     - 15
     - routed layout
     - build/hc/sim_flow3
   * - power_typ_uw
     - 11.1
     - routed netlist with extracted parasitics, activity assumed as above
     - build/hc/sim_flow3

Each run is one ``signoff sim`` of the bench named by the folder. The worst setup path at both corners is the 2 ns
bound from up to a count register. The paths between registers have 7.95 ns of slack at the slow corner and 8.70 ns
at the fast one, and the recovery of the clear has 3.95 ns at the slow corner. The routed block holds 40 cells
(6 registers) in a 99.8 um square die, with 581 um2 of cell area. The flow took 106 s, 123 s and 218 s of wall time
in three runs of the same configuration on a shared machine (build/hc/sim_flow3, build/hc/sim_flow and
build/hc/sim_flow2), and the whole bench 1 min 49 s, 2 min 5 s and 3 min 41 s. The same slack and violations came out of
all three.

The clock dominates the power. With every input but the clock held static, the power run on the same layout
(build/hc/flow1) gives 7.7 uW, of which the registers' clock pins take 5.1 uW and the clock tree 2.5 uW. With
OpenSTA's propagated activity on the register outputs in place of held registers, the power run of build/hc/sim_flow
gave 16.7 uW.

The bench in a copy of the project with the planted fault (below) applied gave ``failures = 5``, one "flag rises no
sooner than 32 quiet symbols" for each stage (build/hc/fault/copy). The faults check of signoff with only that fault
reported it caught by spec:lockdet_bench at 5 (build/hc/faults_run). The reset test gives 0 with the fault, as it
should, since the clear is untouched.

Planted fault
-------------

``tests/faults/lockdet_count31.patch`` compares the count with 30 in place of 31, so the flag rises after 31 quiet
symbols. lockdet_tb catches it through row lockdet_bench. The benches compile the RTL themselves, so the fault needs
no build step.
