PYTHON ?= python3
BUILD := build
SIGNOFF ?= signoff
CORNER ?= tt_1v20_27C
JOBS ?= $(shell nproc)

STIMULI := $(BUILD)/stimulus/cem_16m.inc $(BUILD)/stimulus/cem_8m.inc $(BUILD)/stimulus/cem_20m.inc \
	$(BUILD)/stimulus/cem_16m_idle.inc $(BUILD)/stimulus/cem_6m4.inc
LOCKDET := $(BUILD)/rtl/nutrec_lockdet.vvp

.PHONY: all tables stimulus rtl test check signoff cdr16 blocks rails idle rates supply clean

all: tables stimulus rtl layout

tables: $(BUILD)/tables/gmid_nmos.csv $(BUILD)/tables/delay_comparator.csv

$(BUILD)/tables/gmid_nmos.csv: tools/gmid.py tools/kit.py
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables

$(BUILD)/tables/delay_comparator.csv: tools/delay.py tools/kit.py
	$(PYTHON) tools/delay.py --out $(BUILD)/tables

stimulus: $(STIMULI)

# symbols: 2 us of preset, 250 to lock, 32 to settle and 127 to count, with a few to spare
$(BUILD)/stimulus/cem_16m.inc: tools/cem.py
	$(PYTHON) tools/cem.py --rate 16e6 --symbols 450 --out $@

$(BUILD)/stimulus/cem_8m.inc: tools/cem.py
	$(PYTHON) tools/cem.py --rate 8e6 --symbols 400 --out $@

$(BUILD)/stimulus/cem_20m.inc: tools/cem.py
	$(PYTHON) tools/cem.py --rate 20e6 --symbols 500 --out $@

$(BUILD)/stimulus/cem_6m4.inc: tools/cem.py
	$(PYTHON) tools/cem.py --rate 6.4e6 --symbols 440 --out $@

# 128 symbols to lock, 320 of idle line (20 us), 50 us of EN low, then the second lock and its window
$(BUILD)/stimulus/cem_16m_idle.inc: tools/cem.py
	$(PYTHON) tools/cem.py --rate 16e6 --symbols 1540 --idle-from 128 --idle-symbols 320 --out $@

rtl: $(LOCKDET)

$(LOCKDET): rtl/nutrec_lockdet.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# The other configurations (the drawn VCO's) run beside the receiver's on two cores of their
# own, because the receiver's run ends on a few long transients that leave cores idle.
MAIN_CONFIG := signoff/nutrec.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
SIDE_JOBS ?= 2

signoff: all
	@mkdir -p $(BUILD)/logs
	@for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); rm -f $(BUILD)/logs/$$name.rc; \
	    ( start=$$(date +%s); \
	      $(SIGNOFF) run $$config -j $(SIDE_JOBS) > $(BUILD)/logs/$$name.log 2>&1; \
	      echo $$? > $(BUILD)/logs/$$name.rc; took=$$(( $$(date +%s) - start )); \
	      echo "wall time of $$config: $$(( took / 60 )) min $$(( took % 60 )) s" >> $(BUILD)/logs/$$name.log ) & \
	done; \
	status=0; start=$$(date +%s); \
	$(SIGNOFF) run $(MAIN_CONFIG) -j $(JOBS) || status=1; took=$$(( $$(date +%s) - start )); \
	echo "wall time of $(MAIN_CONFIG): $$(( took / 60 )) min $$(( took % 60 )) s"; \
	wait; \
	for config in $(SIDE_CONFIGS); do \
	    name=$$(basename $$config .toml); cat $(BUILD)/logs/$$name.log; \
	    [ "$$(cat $(BUILD)/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

cdr16: stimulus rtl layout
	$(SIGNOFF) sim signoff/nutrec.toml cdr16 --corner $(CORNER) --samples 0

# block benches without rows, at the three corners
BLOCK_BENCHES := bias pfd samp lockdet_cosim cp_range cmp_ramp
CORNERS := tt_1v20_27C ss_1v08_m40C ff_1v32_105C

blocks: all
	@mkdir -p $(BUILD)/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    $(SIGNOFF) sim benches/blocks.toml $$bench --corner $$corner --samples 0 \
	        --out $(BUILD)/blocks/$$bench.$$corner > $(BUILD)/blocks/$$bench.$$corner.log; \
	    head -n 1 $(BUILD)/blocks/$$bench.$$corner.log; \
	done; done

# whole-receiver runs outside CI, each corner in its own folder
rails: all
	@mkdir -p $(BUILD)/runs
	@for bench in cdr16 cdr16_vdd; do for corner in tt_1v20_27C ss_1v08_m40C; do \
	    $(SIGNOFF) sim benches/runs.toml $$bench --corner $$corner --samples 0 \
	        --out $(BUILD)/runs/$$bench.$$corner > $(BUILD)/runs/$$bench.$$corner.log & \
	done; done; wait; head -q -n 1 $(BUILD)/runs/cdr16*.log

idle: all
	@mkdir -p $(BUILD)/runs
	@$(SIGNOFF) sim benches/runs.toml cdr16_idle --corner $(CORNER) --samples 0 \
	    --out $(BUILD)/runs/cdr16_idle.$(CORNER) > $(BUILD)/runs/cdr16_idle.$(CORNER).log; \
	    head -n 1 $(BUILD)/runs/cdr16_idle.$(CORNER).log

# 6.4 and 20 Mbit/s at the slow and fast corners, four runs at once
rates: all
	@mkdir -p $(BUILD)/runs
	@for bench in cdr6m4 cdr20; do for corner in ss_1v08_m40C ff_1v32_105C; do \
	    $(SIGNOFF) sim benches/runs.toml $$bench --corner $$corner --samples 0 \
	        --out $(BUILD)/runs/$$bench.$$corner > $(BUILD)/runs/$$bench.$$corner.log 2>&1 & \
	done; done; wait; head -q -n 1 $(BUILD)/runs/cdr6m4.*.log $(BUILD)/runs/cdr20.*.log

# VDD stepped by +60 and -60 mV after lock at 16 Mbit/s, at the typical and slow corners, four runs at once
supply: all
	@mkdir -p $(BUILD)/runs
	@for bench in cdr16_step_up cdr16_step_down; do for corner in tt_1v20_27C ss_1v08_m40C; do \
	    $(SIGNOFF) sim benches/runs.toml $$bench --corner $$corner --samples 0 \
	        --out $(BUILD)/runs/$$bench.$$corner > $(BUILD)/runs/$$bench.$$corner.log 2>&1 & \
	done; done; wait; head -q -n 1 $(BUILD)/runs/cdr16_step_*.log

# VCO layout, with its rhigh taken from the kit's PCell
KLAYOUT_TECH = $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout

.PHONY: layout
layout: $(BUILD)/gds/nutrec_vco.gds

$(BUILD)/gds/nutrec_vco.gds: layout/nutrec_vco.py $(BUILD)/layout/rhigh.gds
	$(PYTHON) layout/nutrec_vco.py --rhigh $(BUILD)/layout/rhigh.gds --out $@

$(BUILD)/layout/rhigh.gds: layout/pcell.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -n sg13g2 -r layout/pcell.py -rd device=rhigh -rd params="w=0.5u l=60u" -rd out=$@

# cdr16 with five mismatch samples at the typical corner, outside CI
.PHONY: mismatch
mismatch: all
	@mkdir -p $(BUILD)/runs
	$(SIGNOFF) sim benches/mismatch.toml cdr16 --corner tt_1v20_27C --samples 5 -j 6 \
	    --out $(BUILD)/runs/mismatch > $(BUILD)/runs/mismatch.log 2>&1; \
	    status=$$?; grep "^row mismatch_" $(BUILD)/runs/mismatch.log; exit $$status

# loop_pm with five mismatch samples at the typical and slow corners, outside CI
.PHONY: mismatch-margin
mismatch-margin: all
	@mkdir -p $(BUILD)/runs
	@status=0; for corner in tt_1v20_27C ss_1v08_m40C; do \
	    $(SIGNOFF) sim benches/mismatch.toml loop_pm --corner $$corner --samples 5 -j 5 \
	        --out $(BUILD)/runs/mismatch_margin.$$corner > $(BUILD)/runs/mismatch_margin.$$corner.log 2>&1 || status=1; \
	    grep "^row mismatch_pm" $(BUILD)/runs/mismatch_margin.$$corner.log; \
	done; exit $$status

# block benches at the crossings of the supply, temperature and passive ranges, outside CI,
# two at a time, longest first; each log gives the figures, the rows judged and, last, the
# cells run as schematics
CROSSING_BENCHES := vco_tune loop_pm vco_run cmp_ramp cp_range cp_amp pfd samp bias
CROSSINGS := ss_1v32_m40C ss_1v08_105C ff_1v08_105C ss_1v08_m40C_bcs ff_1v32_105C_wcs

.PHONY: crossings
crossings: layout
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	    xargs -n 2 -P 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 --samples 0 \
	        --out $(BUILD)/crossings/$$0.$$1 > $(BUILD)/crossings/$$0.$$1.log 2>&1' || status=1; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	    cat $(BUILD)/crossings/$$bench.$$corner.log; \
	done; done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# real-number model: PRBS15 records and a rate sweep at each corner, outside CI; each log ends with the
# run's figures, and a run that fails leaves its error there
MODEL_CORNERS := tt ss ff
MODEL_PARAMS ?= tests/cases/model_params_
MODEL_RUNS := $(BUILD)/model

.PHONY: prbs sweep
prbs:
	@mkdir -p $(MODEL_RUNS)
	@status=0; \
	for corner in $(MODEL_CORNERS); do for rate in 8e6 16e6; do echo $$corner $$rate; done; done | \
	    xargs -n 2 -P 2 sh -c '$(PYTHON) model/run_model.py record --rate $$1 --prbs 15 \
	        --params $(MODEL_PARAMS)$$0.txt --out $(MODEL_RUNS)/prbs_$$0_$$1 \
	        > $(MODEL_RUNS)/prbs_$$0_$$1.log 2>&1' || status=1; \
	for corner in $(MODEL_CORNERS); do for rate in 8e6 16e6; do \
	    echo "prbs $$corner $$rate:"; cat $(MODEL_RUNS)/prbs_$${corner}_$$rate.log; \
	done; done; \
	exit $$status

sweep:
	@mkdir -p $(MODEL_RUNS)
	@status=0; \
	echo $(MODEL_CORNERS) | tr ' ' '\n' | \
	    xargs -n 1 -P 2 sh -c '$(PYTHON) model/run_model.py sweep --params $(MODEL_PARAMS)$$0.txt \
	        --out $(MODEL_RUNS)/sweep_$$0 > $(MODEL_RUNS)/sweep_$$0.log 2>&1' || status=1; \
	for corner in $(MODEL_CORNERS); do echo "sweep $$corner:"; cat $(MODEL_RUNS)/sweep_$$corner.log; done; \
	exit $$status

# benches behind the datasheet's explanations, at the three corners, outside CI
.PHONY: datasheet
datasheet: all
	@mkdir -p $(BUILD)/datasheet
	@for corner in $(CORNERS); do \
	    for bench in cmp_noise sink_headroom; do \
	        $(SIGNOFF) sim benches/datasheet.toml $$bench --corner $$corner --samples 0 \
	            --out $(BUILD)/datasheet/$$bench.$$corner > $(BUILD)/datasheet/$$bench.$$corner.log || exit 1; \
	        head -n 1 $(BUILD)/datasheet/$$bench.$$corner.log; \
	    done; \
	    $(SIGNOFF) sim benches/blocks.toml cmp_ramp --corner $$corner --samples 0 \
	        --out $(BUILD)/datasheet/cmp_ramp.$$corner > $(BUILD)/datasheet/cmp_ramp.$$corner.log || exit 1; \
	    head -n 1 $(BUILD)/datasheet/cmp_ramp.$$corner.log; \
	done

# the datasheet's plots, from the folder of a whole sign-off run
SPEC ?= $(BUILD)/signoff/nutrec/spec
.PHONY: plots
plots:
	$(PYTHON) tools/plots.py --spec $(SPEC) --out doc
