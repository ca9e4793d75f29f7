# NUTREC

NUTREC is a referenceless clock and data recovery receiver for a power-management chip, built in IHP SG13G2 with
sg13_lv devices. A host programs rails over one pin that carries clock-edge-modulated data: every symbol starts with a
rising edge, and the falling edge sits at 25% of the symbol for a 0 and at 75% for a 1. The receiver recovers the
clock, the bits and a lock flag with no crystal, from 8 to 16 Mbit/s, 1.08 to 1.32 V and -40 to 105 C.

A charge-pump PLL locks a relaxation oscillator to the rising edges of the line. The recovered clock RCLK rises at each
symbol boundary and falls at mid-symbol, where a negative-edge flip-flop samples the line. The oscillator discharges
one of two MIM capacitors from VDD with a switched current until it reaches the control voltage, so its period is
linear in VDD - VCTRL. The loop filter returns to VDD for the same reason, so VCTRL follows a slow supply change; a
60 mV step in 100 ns moves the period by at most 6.1% UI for a few symbols (doc/datasheet.rst, Supply steps). The
pump's current follows the depth of the ramp, Icp = (VDD - VCTRL) / Rg, so the loop's gain a symbol grows with the
period and the phase margin holds from 6.4 to 20 Mbit/s.

```
              +--------+ UP/UPB  +------+          +-----------------+
 DIN --buf--+-| PFD    |-------->| pump |--VCTRL--+| VCO (relaxation)|--+-- RCLK
            | | rising |-------->| +amp |    |     | 2 comparators,  |  |
            | | edges  | DN/DNB  +------+   [LF]   | SR latch        |  |
            | +--------+            ^       R,C1,C2+-----------------+  |
            |     ^  CK             | preset   to VDD        ^          |
            |     +-----------------|----------------------- | ---------+
            |  +---------+          EN                       EN         |
            +--| sampler |<-- CK (falling edge) ------------------------+
               +---------+--> RDATA
   UP, DN, CK --> lock detector (SystemVerilog) --> LOCK      IBIAS --> bias --> VBN, VBP
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| DIN | input | clock-edge-modulated line, through the host's 1 kOhm |
| EN | input | low for at least 2 us presets the loop filter and puts the receiver in standby (everything off but the IBIAS diode, the preset and its reference, DIN gated); high runs the loop. With EN tied high at power-up, LOCK is undefined until the first symbol with a pump request. Where LOCK must be valid from power-up, hold EN low for at least 2 us. |
| IBIAS | input | 5 uA into the pin from the supply |
| RCLK | output | recovered clock, rising at each symbol boundary |
| RDATA | output | recovered bit, taken at the falling edge of RCLK. Bit k, sent in symbol k, is valid at the rising edge of RCLK that ends symbol k. |
| LOCK | output | high after 32 symbols with no pump pulse, low on the first symbol with one and while EN is low |

## Results

The figures come from one `.ci/run` (`make check`) of commit 509f4ab on a clean clone with an empty HOME, on eight
cores, read from its report and run folders. The VCO is simulated from its extracted layout, and every other block
from its schematic with estimated wire loads. The phase margins come from the per-symbol model with its parameters
from block runs at the same corner (Loop phase margin). The run ended SIGNOFF OPEN: every row was met but the two
preset_stress rows, which stay listed in `signoff/pending`.

| Row | Limit | tt 1.20 V 27 C | ss 1.08 V -40 C | ff 1.32 V 105 C | Status |
|---|---|---|---|---|---|
| ber_8m (bits) | 0 | 0 | 0 | 0 | met |
| ber_16m (bits) | 0 | 0 | 0 | 0 | met |
| lock_16m (symbols) | at most 250 | 73.3 | 144.3 | 34.2 | met |
| period_pp_16m (% UI) | at most 8 | 0.361 | 0.323 | 0.183 | met |
| power_16m (uW) | at most 80 | 52.6 | | | met |
| function_tt (bits) | 0 | 0 | | | met |
| vco_fmin (MHz, extracted VCO) | at most 6.4 | 4.55 | 5.24 | 4.15 | met |
| vco_fmax (MHz, extracted VCO) | at least 20 | 25.5 | 20.7 | 28.1 | met |
| vco_half_period (% of period, mean +/- 3 sigma of 30 samples) | -10 to 10 | -5.19 to 5.28 | | | met |
| pm_8m (deg, model) | at least 50 | 63.80 | 65.58 | 59.98 | met |
| pm_16m (deg, model) | at least 50 | 63.92 | 61.93 | 65.25 | met |
| pm_min (deg, model, own row, 6.4 to 20 Mbit/s) | at least 50 | 58.73 | 58.91 | 52.14 | met |
| model_lock_agree (%, model against transistors) | at most 25 | 9.59 | 10.42 | 0.05 | met |
| cp_amp_pm (deg, schematic, least of idle, UP held and DN held at three VCTRL) | at least 60 | 75.7 | 76.5 | 74.9 | met |
| cp_ceiling_current (uA, own row) | at least 0.3 | 0.538 | 0.534 | 0.523 | met |
| vco_runs_8us (periods, own row) | at least 60 | 88 | 80 | 96 | met |
| standby_current (uA, own row, IBIAS included) | at most 6 | 5.22 | 5.24 | 5.91 | met |
| standby_hold (mV, own row) | at most 10 | 3.0 | 3.6 | 7.0 | met |
| preset_settle (us, own row) | at most 1.5 | 1.20 | 1.21 | 1.28 | met |
| enable_first_period (%, own row) | at most 10 | 1.74 | 0.06 | 0.68 | met |
| preset_stress (V, own row, schematic) | at most 1.32 | 1.209 | 1.098 | 1.329 | missed at ff |
| preset_stress_ss_1v32 (V, own row, ss at 1.32 V, -40 C) | at most 1.32 | | 1.331 | | missed |
| power_up_en_high (bits, own row) | 0 | 0 | | | met |
| ber_20m_tt (bits, stretch) | 0 | 0 | | | met |
| power_16m_stretch (uW, stretch) | at most 40 | 52.6 | | | missed |

The lock detector's rows were met in the same run: no bench failure, no unknown output after reset, setup and hold
slack of 0.718 and 0.139 ns, and no routing, antenna or DRC violation. cdr8 locks in 44.2, 40.2 and 49.3 symbols, cdr20 at tt in 134.7 and cdr16_pwrup at tt in 150.9. The
lock at 16 Mbit/s, ss, takes 144.3 symbols against 70.4 with the fixed pump, because the new pump gives 1.07 uA
there against 1.85. The whole receiver holds 311 PSP transistors.

preset_stress is missed only where the supply is 1.32 V, by 9 to 11 mV. There a logic edge pushes the nodes it
drives more than 5 mV past a rail for under a nanosecond: x as its clamp lets go (ff), and the run enable from the
bias's run gate (ss at 1.32 V). The kick node va stays within 13 mV of VSS (datasheet, Device voltages).

power_up_en_high counts bit errors after a supply ramp with EN tied to VDD. With EN tied high the lock detector gets
no clear, so LOCK is undefined until the first symbol with a pump request. In this deck the logic bridge's fixed
threshold clears the detector while the supply ramps, which silicon does not do, so the row says nothing about LOCK
after such a power-up (EN, Ports).

The drawn VCO's own configuration, `signoff run signoff/nutrec_vco.toml`, ends SIGNOFF PASS with zero DRC errors
and an LVS match. The layout is 205 um by 79.1 um.

![VCO layout](doc/nutrec_vco_layout.png)

The sampling point, as a fraction of the symbol after the data edge, is a design figure with a limit of 0.5 +/-
0.15 UI at flag + 32. It settles with a time constant near R C1, so it is given at flag + 32 and at the window's
end (same run):

| Bench | tt | ss | ff |
|---|---|---|---|
| cdr16 | 0.598, 0.512 | 0.636, 0.519 | 0.531, 0.510 |
| cdr8 | 0.503, 0.505 | 0.503, 0.508 | 0.504, 0.503 |
| cdr20 | 0.639, 0.519 | | |
| cdr16_pwrup | 0.422, 0.510 | | |

Five mismatch samples of cdr16 at tt (`make mismatch`) were last run on the cells of commit c9348bb (Mismatch in
the loop) and have not been run on the present circuits. The datasheet (doc/datasheet.rst) gives the pump's law,
the supply steps, the rates beyond the range, the random-jitter estimate, the comparators' input range, the sink's
headroom, the filter over the corners, the device voltages and the plots.

### Run time

Each whole-receiver transient runs at a 0.1 ns maximum step, reltol 1e-3 and trtol 7, and nearly all of its time
is the evaluation of 323 PSP transistors (311 in the receiver and 12 in the bench's loads). In the clean-clone run
of 509f4ab, `.ci/run` took 48 min in all, `signoff run signoff/nutrec.toml` 44 min 5 s (39.4 minutes of rows and
4.7 minutes of planted faults) and `signoff run signoff/nutrec_vco.toml`, beside it on two cores, 12 min 33 s. The
table gives each run's wall time in that run, from the times of its run folder's first and last files:

| Bench | tt | ss | ff |
|---|---|---|---|
| cdr16 | 17.0 min | 21.4 min | 15.4 min |
| cdr8 | 23.4 min | 23.1 min | 23.9 min |
| cdr20 | 14.5 min | | |
| cdr16_pwrup | 17.6 min | | |
| model_lock | 5.3 min | 8.7 min | 3.4 min |
| vco_tune | 6.3 min | 6.2 min | 6.0 min |
| vco_run | 2.0 min | 1.9 min | 1.9 min |
| enable | 3.6 min | 3.4 min | 3.6 min |
| preset_stress | 1.6 min | 1.6 min, 1.8 min at 1.32 V | 1.7 min |
| loop_pm | 1.5 min | 1.4 min | 1.4 min |

Every run stayed within the budget of 25 minutes, cdr8 at ff with 1.1 minutes to spare. The clean-clone run of
9f75fd9, with the same circuits on the same machine, took 41 min in all, and its longest whole-receiver run was
cdr8 at tt in 19.1 minutes. The times depend on the machine: in the run of commit c9348bb on another machine cdr8
took 34.6 to 39.5 minutes (Design failures, Whole-receiver run time). The idle-line run of `make idle` took 58
minutes at tt, outside CI, on an earlier circuit.

## Running it

On a fresh machine with the tools below, from a clone:

    make cdr16        # the whole receiver at 16 Mbit/s, typical corner (about 25 min): lock time, bit errors, period spread, power
    .ci/run           # installs the Python packages, builds, runs the tests and the sign-off (make check)

`make test` runs the measurement and model tests alone, and `make layout` writes the VCO's GDS. The targets below
are kept out of CI for their run time. doc/ records the idle-line, rate, supply-step and margin runs (crossings and
mismatch) on the present cells; `make blocks`, `make rails`, `make mismatch` and the crossings of the benches other
than loop_pm were last run on the cells of commit c9348bb.

| Target | Runs |
|---|---|
| make blocks | the block benches of benches/blocks.toml at the three corners |
| make crossings | each block's shortest bench at five crossings of supply, temperature and passives (Crossing corners) |
| make mismatch | cdr16 at tt with five mismatch samples |
| make rails | cdr16 started from each rail at tt and ss |
| make idle | a lock after 20 us of idle line and 50 us of EN low, with its whole 127-symbol window |
| make rates | the whole receiver at 6.4 and 20 Mbit/s at ss and ff |
| make supply | VDD stepped by +60 and -60 mV at 16 Mbit/s after lock, at tt and ss |
| make mismatch-margin | loop_pm with five mismatch samples at tt and ss |
| make prbs | the real-number model with PRBS15 at 8 and 16 Mbit/s at each corner (Real-number model) |
| make sweep | the real-number model from 6.4 to 20 Mbit/s at each corner |
| make datasheet | the comparator's noise, the sink's headroom and the ramp-driven comparator at the three corners |
| make plots | the datasheet's plots from a sign-off run's folder (needs matplotlib) |

## Tools

The project needs ngspice 45 with OSDI, Icarus Verilog 13, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts
under `$FLOW_HOME`, Python 3 with NumPy and gdstk (matplotlib for the plots), the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off tool that judges every figure against the specification's limits in
`signoff/nutrec.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending` with its reason, and that list is printed by CI.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level nutrec_top |
| layout/ | the VCO's layout script |
| model/ | the loop's parameters from block runs, the per-symbol loop margin, the real-number model and its runs |
| rtl/ | the lock detector |
| flow/ | the lock detector's run through the kit's stock OpenROAD flow |
| benches/ | ngspice decks and their measurement scripts |
| tools/ | gm/ID, threshold and delay tables from kit sweeps, and the line stimulus |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement and model code, and the planted faults |
| doc/ | datasheet, design review, design failures, loop margin, real-number model, lock detector, crossings, mismatch, logic cells, plots |
