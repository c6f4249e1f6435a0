# Temtrim build

PYTHON ?= python3
JOBS ?= 2
BUILD := build
RTL := rtl/temtrim_cal.sv rtl/temtrim_code_latch.sv rtl/temtrim_logic.sv rtl/temtrim_cosim.sv

.PHONY: all sizing rtl layout plot test check channel clean

all: sizing rtl layout

sizing: $(BUILD)/sizing/mos.csv $(BUILD)/sizing/delay.csv

$(BUILD)/sizing/mos.csv: sizing/mos_sweep.py sizing/kit.py signoff/temtrim.limits.toml
	$(PYTHON) sizing/mos_sweep.py --out $@ --jobs $(JOBS)

$(BUILD)/sizing/delay.csv: sizing/delay_sweep.py sizing/kit.py signoff/temtrim.limits.toml
	$(PYTHON) sizing/delay_sweep.py --out $@ --jobs $(JOBS)

rtl: $(BUILD)/rtl/temtrim_cosim.vvp

$(BUILD)/rtl/temtrim_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s temtrim_cosim $(RTL)

layout: $(BUILD)/gds/temtrim_splitter.gds

$(BUILD)/gds/temtrim_splitter.gds: layout/splitter.py layout/unit_device.py
	$(PYTHON) layout/splitter.py --out $@

# redraw the layout picture in doc/
plot: layout
	klayout -zz -rd gds=$(BUILD)/gds/temtrim_splitter.gds -rd png=doc/splitter_layout.png -r layout/plot.py

test: all
	$(PYTHON) -m pytest -q tests

# print the open items, then sign off every configuration
check: test
	@echo "== signoff/pending"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; signoff run $$config; done

channel: all
	signoff sim signoff/temtrim.toml channel --corner typical

clean:
	rm -rf $(BUILD)
