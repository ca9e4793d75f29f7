PYTHON ?= python3
BUILD := build
SIGNOFF ?= signoff
CORNER ?= tt_1v20_27C

STIMULI := $(BUILD)/stimulus/cem_16m.inc $(BUILD)/stimulus/cem_8m.inc $(BUILD)/stimulus/cem_20m.inc
LOCKDET := $(BUILD)/rtl/nutrec_lockdet.vvp

.PHONY: all tables stimulus rtl test check signoff cdr16 clean

all: tables stimulus rtl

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

rtl: $(LOCKDET)

$(LOCKDET): rtl/nutrec_lockdet.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

cdr16: all
	$(SIGNOFF) sim signoff/nutrec.toml cdr16 --corner $(CORNER) --samples 0

clean:
	rm -rf $(BUILD)
