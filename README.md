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
| EN | input | low for at least 2 us presets the loop filter and puts the receiver in standby (everything off but the IBIAS diode, the preset and its reference, DIN gated); high runs the loop |
| IBIAS | input | 5 uA into the pin from the supply |
| RCLK | output | recovered clock, rising at each symbol boundary |
| RDATA | output | recovered bit, taken at the falling edge of RCLK; bit k is valid at the rising edge that ends symbol k+1 |
| LOCK | output | high after 32 symbols with no pump pulse, low on the first symbol with one and while EN is low |

## Results

The figures come from one `.ci/run` (`make check`) of commit e84e8a4 on a clean clone with an empty HOME, on eight
cores, read from its report and run folders. The VCO is simulated from its extracted layout, and every other block
from its schematic with estimated wire loads. That run met every row but model_lock_agree at ff (25.41% against 25),
which the model's run enable fixed in the next commit (model_lock by `signoff sim` at each corner: 9.59, 10.41 and
20.76%); the circuits have not changed since. The phase margins come from the per-symbol model with its parameters
from block runs at the same corner (Loop phase margin).

| Row | Limit | tt 1.20 V 27 C | ss 1.08 V -40 C | ff 1.32 V 105 C | Status |
|---|---|---|---|---|---|
| ber_8m (bits) | 0 | 0 | 0 | 0 | met |
| ber_16m (bits) | 0 | 0 | 0 | 0 | met |
| lock_16m (symbols) | at most 250 | 73.3 | 144.3 | 43.2 | met |
| period_pp_16m (% UI) | at most 8 | 0.326 | 0.317 | 0.161 | met |
| power_16m (uW) | at most 80 | 51.2 | | | met |
| function_tt (bits) | 0 | 0 | | | met |
| pm_8m (deg, model) | at least 50 | 63.80 | 65.58 | 59.98 | met |
| pm_16m (deg, model) | at least 50 | 63.92 | 61.92 | 65.24 | met |
| pm_min (deg, model, own row, 6.4 to 20 Mbit/s) | at least 50 | 58.73 | 58.90 | 52.14 | met |
| model_lock_agree (%, model against transistors) | at most 25 | 9.59 | 10.41 | 20.76 | met after the fix above |
| cp_amp_pm (deg, schematic, least of idle, UP held and DN held at three VCTRL) | at least 60 | 75.7 | 76.5 | 74.9 | met |
| cp_ceiling_current (uA, own row) | at least 0.3 | 0.539 | 0.533 | 0.523 | met |
| standby_current (uA, own row, IBIAS included) | at most 6 | 5.22 | 5.24 | 5.87 | met |
| standby_hold (mV, own row) | at most 10 | 3.0 | 3.6 | 6.7 | met |
| preset_settle (us, own row) | at most 1.5 | 1.20 | 1.22 | 1.27 | met |
| enable_first_period (%, own row) | at most 10 | 2.71 | 1.09 | 0.33 | met |
| power_up_en_high (bits, own row) | 0 | 0 | | | met |
| ber_20m_tt (bits, stretch) | 0 | 0 | | | met |
| power_16m_stretch (uW, stretch) | at most 40 | 51.2 | | | missed |

The other rows (vco_fmin, vco_fmax, vco_half_period, vco_runs_8us and the lock detector's) were met in the same run.
`signoff run signoff/nutrec_vco.toml` ended SIGNOFF PASS. The sampling point at flag + 32 and at the window's end
is 0.600, 0.512 (tt), 0.635, 0.520 (ss) and 0.525, 0.510 (ff) UI for cdr16, and within 0.503 to 0.508 for cdr8;
at ss it moved from 0.640 UI with the fixed pump to 0.635. cdr8 locks in 45.2, 45.3 and 48.3 symbols, cdr20 at tt
in 135.8 and cdr16_pwrup at tt in 150.9. The lock at 16 Mbit/s, ss, takes 144.3 symbols against 70.4 with the
fixed pump, because the new pump gives 1.07 uA there against 1.85. The whole receiver holds 306 PSP transistors
against 276 before the pump and standby changes. In that run `signoff run signoff/nutrec.toml` took 47 min 53 s
and `signoff/nutrec_vco.toml` 14 min 30 s beside it.

The drawn VCO's own configuration, `signoff run signoff/nutrec_vco.toml`, ends SIGNOFF PASS with zero DRC errors
and an LVS match. The layout is 205 um by 79.1 um.

![VCO layout](doc/nutrec_vco_layout.png)

The sampling point, as a fraction of the symbol after the data edge, is a design figure with a limit of 0.5 +/-
0.15 UI at flag + 32. It settles with a time constant near R C1, so it is given at flag + 32 and at the window's
end (same run):

| Bench | tt | ss | ff |
|---|---|---|---|
| cdr16 | 0.600, 0.512 | 0.635, 0.520 | 0.525, 0.510 |
| cdr8 | 0.503, 0.505 | 0.507, 0.508 | 0.504, 0.503 |
| cdr20 | 0.642, 0.520 | | |
| cdr16_pwrup | 0.421, 0.511 | | |

Five mismatch samples of cdr16 at tt (`make mismatch`) were last run on the cells of commit c9348bb (Mismatch in
the loop). The datasheet (doc/datasheet.rst) gives the pump's law, the supply steps, the rates beyond the range, the
random-jitter estimate, the comparators' input range, the sink's headroom, the filter over the corners and the
plots. Its results table and supply-current section still give the figures of commit c9348bb.

### Run time

Each whole-receiver transient runs at a 0.1 ns maximum step, reltol 1e-3 and trtol 7, and nearly all of its time
is the evaluation of 318 PSP transistors (306 in the receiver and 12 in the bench's loads). In the clean-clone run
of e84e8a4, `signoff run signoff/nutrec.toml` took 47 min 53 s (42.6 minutes of rows and 5.2 minutes of planted
faults) and `signoff run signoff/nutrec_vco.toml`, beside it on two cores, 14 min 30 s; the idle-line run of `make
idle` took 58 minutes at tt, outside CI. The table below gives each run's wall time in the earlier run of commit
c9348bb, with 312 PSP transistors; the run of e84e8a4 was not broken down by bench:

| Bench | tt | ss | ff |
|---|---|---|---|
| cdr16 | 25.0 min | 26.8 min | 24.9 min |
| cdr8 | 37.8 min | 34.6 min | 39.5 min |
| cdr20 | 18.7 min | | |
| cdr16_pwrup | 20.4 min | | |
| model_lock | 5.4 min | 8.0 min | 4.8 min |
| vco_tune | 9.5 min | 9.9 min | 7.8 min |
| vco_run | 3.4 min | 3.5 min | 3.3 min |
| loop_pm | 1.6 min | 1.5 min | 1.9 min |
| lockdet_flow | 1.6 min | | |

The budget of 25 minutes a run is missed by cdr8 at every corner and by cdr16 at ss. It is listed in
`signoff/pending` with the three attempts made (Design failures, Whole-receiver run time).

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
