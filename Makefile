BUILD := build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
STAGES := nerf_driver nerf_output

.PHONY: all setup rtl synth layout layout-png test signoff main check ruggedness clean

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

# LAYOUT
layout: $(STAGES:%=$(BUILD)/layout/%.gds)

$(STAGES:%=$(BUILD)/layout/%.gds) &: layout/pa_core.py
	$(KLAYOUT) -r layout/pa_core.py

layout-png: layout/pa_core.py
	$(KLAYOUT) -rd png=doc -r layout/pa_core.py

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS
test: rtl layout
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: all layout
	set -e; for config in $(CONFIGS); do signoff run $$config; done

main: setup all
	signoff sim signoff/gemqbandamp.toml whole --corner tt

check: signoff test

# RUGGEDNESS, outside CI
# The bench runs two ngspice decks at a time, so signoff gets one core.
RUGGED_CORNERS := tt fast_cold fast_hot

ruggedness: rtl
	status=0; \
	for corner in $(RUGGED_CORNERS); do \
		signoff sim signoff/gemqbandamp.toml ruggedness --corner $$corner -j 1 --out $(BUILD)/ruggedness/$$corner || status=1; \
	done; \
	PYTHONPATH=. $(PYTHON) benches/ruggedness.py --report $(BUILD)/ruggedness $(RUGGED_CORNERS) && exit $$status

clean:
	rm -rf $(BUILD)
