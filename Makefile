BUILD := build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
STAGES := nerf_driver nerf_output

.PHONY: all setup rtl synth model logic flow layout extract layout-png test signoff main main-hp check crossings ruggedness sweeps datasheet clean

all: rtl synth model

# LOGIC
rtl: $(BUILD)/rtl/cal_sar_cosim.vvp $(BUILD)/rtl/cal_pair_cosim.vvp

$(BUILD)/rtl/cal_sar_cosim.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

$(BUILD)/rtl/cal_pair_cosim.vvp: rtl/cal_pair_cosim.sv rtl/cal_pair.sv rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ rtl/cal_pair_cosim.sv rtl/cal_pair.sv rtl/cal_sar.sv

synth: $(BUILD)/rtl/cal_sar_synth.log $(BUILD)/rtl/cal_pair_synth.log

$(BUILD)/rtl/cal_sar_synth.log: rtl/cal_sar.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang rtl/cal_sar.sv; synth -top cal_sar; check -assert; stat" -l $@

$(BUILD)/rtl/cal_pair_synth.log: rtl/cal_pair.sv rtl/cal_sar.sv
	mkdir -p $(@D)
	yosys -q -p "read_slang rtl/cal_pair.sv rtl/cal_sar.sv; synth -top cal_pair; check -assert; stat" -l $@

# STAGE MODEL
model: $(BUILD)/model/nerf_stage.osdi

$(BUILD)/model/nerf_stage.osdi: model/nerf_stage.va
	mkdir -p $(@D)
	openvaf $< -o $@

# cocotb bench and reset tests in Icarus
logic:
	PYTHONPATH=. $(PYTHON) benches/logic/run.py --out $(BUILD)/logic

# The kit's OpenROAD flow into build/flow, from an empty folder every time.
flow:
	flow/run.sh

# LAYOUT
# MOS blocks, extracted and merged
MOS_BLOCKS := bias_ref cal_dac iq_comparator pre_feed
BLOCKS := $(MOS_BLOCKS) combiner2

layout: $(STAGES:%=$(BUILD)/layout/%.gds) $(BLOCKS:%=$(BUILD)/layout/%.gds)

$(STAGES:%=$(BUILD)/layout/%.gds) &: layout/pa_core.py layout/drawing.py
	$(KLAYOUT) -r layout/pa_core.py

$(BLOCKS:%=$(BUILD)/layout/%.gds): $(BUILD)/layout/%.gds: layout/%.py layout/drawing.py
	$(KLAYOUT) -r layout/$*.py

# EXTRACTION
# Magic's netlist of each drawn MOS block, with its parallel fingers merged and named after the
# schematic and its floating nets folded away, which every configuration simulates. Magic's own
# netlist made the benches 4 to 40 times slower. signoff extract refuses a configuration whose
# extracted netlist does not exist yet, so it reads a copy without that key.
extract: $(MOS_BLOCKS:%=$(BUILD)/extracted/%.merged.spice)

$(MOS_BLOCKS:%=$(BUILD)/extracted/%.merged.spice): $(BUILD)/extracted/%.merged.spice: $(BUILD)/layout/%.gds design/%.sp signoff/%.toml gemq/extraction.py
	mkdir -p $(@D)
	grep -v '^extracted *=' signoff/$*.toml > $(BUILD)/extracted/$*.magic.toml
	signoff extract $(BUILD)/extracted/$*.magic.toml $*
	$(PYTHON) -m gemq.extraction $(BUILD)/extracted/$*.spice $@ --schematic design/$*.sp

layout-png: layout/pa_core.py $(BLOCKS:%=layout/%.py)
	$(KLAYOUT) -rd png=doc -r layout/pa_core.py
	for block in $(BLOCKS); do $(KLAYOUT) -rd png=doc -r layout/$$block.py || exit 1; done

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS
test: rtl layout
	$(PYTHON) -m pytest -q tests

# CROSSINGS
# Outside CI. Each block's shortest bench at the supply crossings of two existing corners and at
# the passive-against-transistor corners of crossings/gemqbandamp.toml, two runs at a time.
CROSSINGS := $(BUILD)/crossings
CROSSING_BENCHES := calibration sparam comparator headroom port_dc stage_gm
CROSSING_CASES := slow_cold_1v26 fast_hot_1v14 slow_transistors_fast_passives \
	fast_transistors_slow_passives_cold fast_transistors_slow_passives_hot
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSING_CASES),$(CROSSINGS)/$(bench).$(case).log))

slow_cold_1v26 := signoff/gemqbandamp.toml --corner slow_cold --at vdd=1.26
fast_hot_1v14 := signoff/gemqbandamp.toml --corner fast_hot --at vdd=1.14
slow_transistors_fast_passives := crossings/gemqbandamp.toml --corner slow_transistors_fast_passives
fast_transistors_slow_passives_cold := crossings/gemqbandamp.toml --corner fast_transistors_slow_passives_cold
fast_transistors_slow_passives_hot := crossings/gemqbandamp.toml --corner fast_transistors_slow_passives_hot

# Ten samples took 5.5 min a corner at tt, so the crossings draw four.
calibration_options := --samples 4

crossings: all layout extract
	rm -rf $(CROSSINGS)
	$(MAKE) -j 2 $(CROSSING_RUNS)
	$(PYTHON) crossings/collect.py $(CROSSINGS) doc/crossings.md $(CROSSING_RUNS)

crossing_command = signoff sim $(firstword $($2)) $1 $(wordlist 2,9,$($2)) $($1_options) -j 1 --out $(CROSSINGS)/$1.$2

# A failing run is recorded and the others go on, so the recipe never stops make.
$(CROSSINGS)/%.log:
	@mkdir -p $(@D)
	@command="$(strip $(call crossing_command,$(basename $*),$(subst .,,$(suffix $*))))"; \
	start=$$(date +%s); echo "$$command"; \
	{ echo "command: $$command"; $$command 2>&1; status=$$?; \
	  echo "exit: $$status"; echo "seconds: $$(( $$(date +%s) - start ))"; } > $@.part; \
	mv $@.part $@

# SIGN-OFF
# The configurations run side by side, so the short ones fill the cores that the long one leaves idle.
signoff: all layout extract
	@pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

main: setup all layout extract
	signoff sim signoff/gemqbandamp.toml whole --corner tt

main-hp: setup all layout extract
	signoff sim signoff/gemqbandamp_hp.toml whole --corner tt

check: signoff test

# RUGGEDNESS, outside CI
# The bench runs two ngspice decks at a time, so signoff gets one core.
RUGGED_CORNERS := tt fast_cold fast_hot

ruggedness: rtl layout extract
	status=0; \
	for corner in $(RUGGED_CORNERS); do \
		signoff sim signoff/gemqbandamp.toml ruggedness --corner $$corner -j 1 --out $(BUILD)/ruggedness/$$corner || status=1; \
	done; \
	PYTHONPATH=. $(PYTHON) benches/ruggedness.py --report $(BUILD)/ruggedness $(RUGGED_CORNERS) && exit $$status

# SWEEPS, outside CI
# The model's sweeps over power and frequency and the transistors' S-parameters, at each corner.
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
SWEEP_RUNS := $(CORNERS:%=$(BUILD)/sweeps/%.log)

sweeps: all layout extract
	rm -rf $(BUILD)/sweeps
	$(MAKE) -j 5 $(SWEEP_RUNS)
	$(PYTHON) benches/sweeps_collect.py $(BUILD)/sweeps $(CORNERS)

$(BUILD)/sweeps/%.log:
	@mkdir -p $(@D)
	signoff sim signoff/gemqbandamp.toml sweeps --corner $* -j 1 --out $(BUILD)/sweeps/$* > $@.part 2>&1; \
	status=$$?; echo "exit: $$status" >> $@.part; mv $@.part $@

# DATASHEET PLOTS
# From make sweeps and the sign-off run's values, each made first where it is missing.
REPORT := $(BUILD)/signoff/gemqbandamp/spec/values.csv

datasheet:
	test -f $(BUILD)/sweeps/status.txt || $(MAKE) sweeps
	test -f $(REPORT) || $(MAKE) signoff
	$(PYTHON) doc/datasheet_plots.py $(BUILD)/sweeps $(REPORT) doc/datasheet

clean:
	rm -rf $(BUILD)
