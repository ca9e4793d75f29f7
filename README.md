# NUTREC

NUTREC is a referenceless clock and data recovery receiver for a power-management chip, built in IHP SG13G2 with
sg13_lv devices. A host programs rails over one pin that carries clock-edge-modulated data: every symbol starts with a
rising edge, and the falling edge sits at 25% of the symbol for a 0 and at 75% for a 1. The receiver recovers the
clock, the bits and a lock flag with no crystal, from 8 to 16 Mbit/s, 1.08 to 1.32 V and -40 to 105 C.

A charge-pump PLL locks a relaxation oscillator to the rising edges of the line. The recovered clock RCLK rises at each
symbol boundary and falls at mid-symbol, where a negative-edge flip-flop samples the line. The oscillator discharges
one of two MIM capacitors from VDD with a switched current until it reaches the control voltage, so its period is
linear in VDD - VCTRL. The loop filter returns to VDD for the same reason, so a supply step leaves the period unchanged.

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
| EN | input | low for at least 2 us presets the loop filter; high runs the loop |
| IBIAS | input | 5 uA into the pin from the supply |
| RCLK | output | recovered clock, rising at each symbol boundary |
| RDATA | output | recovered bit, taken at the falling edge of RCLK; bit k is valid at the rising edge that ends symbol k+1 |
| LOCK | output | high after 32 symbols with no pump pulse, low on the first symbol with one and while EN is low |

## Results

The figures below come from `signoff sim signoff/nutrec.toml BENCH --corner CORNER`, one run for each bench and
corner on 2026-12-21, on the schematic netlists with estimated wire loads (no block is drawn yet, so no figure is from
an extracted layout). CI runs the same benches through `signoff run` and prints its own table. Rows that the
specification judges on the extracted VCO are held to the schematic until the VCO is drawn.

| Row | Limit | tt 1.20 V 27 C | ss 1.08 V -40 C | ff 1.32 V 105 C | Status |
|---|---|---|---|---|---|
| ber_8m (bits) | 0 | 0 | no figure | 0 | open at ss |
| ber_16m (bits) | 0 | 0 | no figure | 0 | open at ss |
| lock_16m (symbols) | at most 250 | 36.3 | no figure | 32.1 | open at ss |
| period_pp_16m (% UI) | at most 8 | 0.218 | no figure | 0.037 | open at ss |
| power_16m (uW) | at most 80 | 48.1 | | | met |
| function_tt (bits) | 0 | 0 | | | met |
| vco_fmin (MHz) | at most 6.4 | 4.95 | 5.45 | 4.55 | met on the schematic |
| vco_fmax (MHz) | at least 20 | 32.5 | 36.0 | 36.0 | met on the schematic |
| vco_half_period (% of period, 3 sigma of 30) | -10 to 10 | 3.98 | | | met on the schematic |
| cp_amp_pm (deg) | at least 60 | 74.7 | 79.9 | 69.6 | met |
| power_up_en_high (bits, own row) | 0 | 0 | | | met |
| ber_20m_tt (bits, stretch) | 0 | 0 | | | met |
| power_16m_stretch (uW, stretch) | at most 40 | 48.1 | | | missed |
| pm_8m, pm_16m, model_lock_agree | | | | | not built |
| lockdet_bench, lockdet_reset, lockdet slack and route | | | | | not built |

At the slow corner ngspice stops both whole-receiver transients with 'timestep too small' after LOCK has risen, so
those rows have no figure yet. The sampling position at flag + 32 is 0.589 UI (cdr16) and 0.505 UI (cdr8) at tt,
0.511 UI (cdr16) and 0.504 UI (cdr8) at ff, and 0.643 UI (cdr20) at tt. The 8 Mbit/s receiver locks in 54.2
symbols at tt and 65.3 at ff.

## Running it

On a fresh machine with the tools below, from a clone:

    make cdr16        # the whole receiver at 16 Mbit/s, typical corner (about 30 min): lock time, bit errors, period spread, power
    .ci/run           # installs the Python packages, builds, runs the tests and the sign-off (make check)

A whole `signoff run` takes about 105 minutes on 8 cores, against an aim of 30 minutes, because the whole-receiver
transients run at reltol = 1e-4 (see the design failures). `make test` runs the measurement tests alone. `make blocks` runs the block benches of `benches/blocks.toml` at the
three corners, `make rails` runs the 16 Mbit/s receiver from each rail at the typical and slow corners, and
`make idle` runs a lock after 20 us of idle line and 2 us of EN low. These three are kept out of CI for their run time.

## Tools

The project needs ngspice 45 with OSDI, Icarus Verilog 13, Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off tool that judges every figure against the specification's limits in
`signoff/nutrec.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending` with its reason, and that list is printed by CI.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top level nutrec_top |
| rtl/ | the lock detector |
| benches/ | ngspice decks and their measurement scripts |
| tools/ | gm/ID, threshold and delay tables from kit sweeps, and the line stimulus |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design review and design failures |
