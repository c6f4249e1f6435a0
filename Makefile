# Temtrim build

PYTHON ?= python3
JOBS ?= 2
BUILD := build
RTL := rtl/temtrim_cal.sv rtl/temtrim_code_latch.sv rtl/temtrim_logic.sv rtl/temtrim_cosim.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sizing rtl test configurations check channel clean

all: sizing rtl

sizing: $(BUILD)/sizing/mos.csv $(BUILD)/sizing/delay.csv

$(BUILD)/sizing/mos.csv: sizing/mos_sweep.py sizing/kit.py signoff/temtrim.limits.toml
	$(PYTHON) sizing/mos_sweep.py --out $@ --jobs $(JOBS)

$(BUILD)/sizing/delay.csv: sizing/delay_sweep.py sizing/kit.py signoff/temtrim.limits.toml
	$(PYTHON) sizing/delay_sweep.py --out $@ --jobs $(JOBS)

rtl: $(BUILD)/rtl/temtrim_cosim.vvp

$(BUILD)/rtl/temtrim_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s temtrim_cosim $(RTL)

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

clean:
	rm -rf $(BUILD)
