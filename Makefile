BUILD := build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl synth test signoff main check clean

all: rtl synth

# LOGIC
rtl: $(BUILD)/rtl/cal_sar_cosim.vvp

$(BUILD)/rtl/cal_sar_cosim.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

synth: $(BUILD)/rtl/cal_sar_synth.log

$(BUILD)/rtl/cal_sar_synth.log: rtl/cal_sar.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang rtl/cal_sar.sv; synth -top cal_sar; check -assert; stat" -l $@

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: all
	set -e; for config in $(CONFIGS); do signoff run $$config; done

main: setup all
	signoff sim signoff/gemqbandamp.toml whole --corner tt

check: signoff test

clean:
	rm -rf $(BUILD)
