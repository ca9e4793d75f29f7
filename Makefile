PYTHON ?= python3
BUILD := build

.PHONY: all tables test clean

all: tables

tables: $(BUILD)/tables/gmid_nmos.csv $(BUILD)/tables/delay_comparator.csv

$(BUILD)/tables/gmid_nmos.csv: tools/gmid.py tools/kit.py
	$(PYTHON) tools/gmid.py --out $(BUILD)/tables

$(BUILD)/tables/delay_comparator.csv: tools/delay.py tools/kit.py
	$(PYTHON) tools/delay.py --out $(BUILD)/tables

clean:
	rm -rf $(BUILD)
