# Temtrim build

PYTHON ?= python3
JOBS ?= 2
BUILD := build
RTL := rtl/temtrim_cal.sv rtl/temtrim_serial.sv rtl/temtrim_code_latch.sv rtl/temtrim_logic.sv rtl/temtrim_cosim.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sizing rtl layout plot plots test configurations check channel crossings clean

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

# list the sign-off configurations, and fail where there is none
configurations:
	@test -n "$(CONFIGS)" || { echo "make: no sign-off configuration in signoff/" >&2; exit 1; }
	@echo "configurations: $(CONFIGS)"

# print the open items, then sign off every configuration
check: configurations test
	@echo "== signoff/pending"; grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config; done

channel: all
	signoff sim signoff/temtrim.toml channel --corner typical

# run each block's shortest benches at the crossings, outside CI, and record the table, misses too
CROSSING_CORNERS := slow_cold,slow_cold_high_supply,fast_hot_low_supply,slow_lowres_hot,slow_lowres_cold,fast_highres_cold,fast_highres_hot
CROSSING_BENCHES := trim startup comparator oscillator pm taps
crossings: all
	-signoff sim -j $(JOBS) --out $(BUILD)/crossings benches/crossings.toml $(CROSSING_BENCHES) \
		--corner $(CROSSING_CORNERS) --samples 0
	$(PYTHON) benches/crossings_table.py $(BUILD)/crossings/spec --out doc/crossings.md \
		--command "signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0"

clean:
	rm -rf $(BUILD)

# redraw the datasheet's curves from fresh runs, outside CI
plots: all
	signoff sim -j $(JOBS) --out $(BUILD)/plots signoff/temtrim.toml trim --samples 0 \
		--corner typical,slow_cold,fast_hot,slow_lowres_hot,fast_highres_cold
	signoff sim -j $(JOBS) --out $(BUILD)/plots_typical signoff/temtrim.toml channel settle taps \
		--corner typical --samples 0
	$(PYTHON) doc/plots.py --trim $(BUILD)/plots/spec/trim --channel $(BUILD)/plots_typical/spec/channel/typical \
		--settle $(BUILD)/plots_typical/spec/settle/typical --taps $(BUILD)/plots_typical/spec/taps/typical --out doc
