BUILD := build
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
STAGES := nerf_driver nerf_output

.PHONY: all setup rtl synth model logic flow layout extract layout-png test signoff main main-hp check crossings ruggedness load-lines inductor-q sweeps datasheet clean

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
# Outside CI. Each block's shortest bench of both tops at the supply crossings of two existing
# corners and at the passive-against-transistor corners of crossings/TOP.toml, two runs at a time.
CROSSINGS := $(BUILD)/crossings
CROSSING_TOPS := gemqbandamp gemqbandamp_hp
CROSSING_CASES := slow_cold_1v26 fast_hot_1v14 slow_transistors_fast_passives \
	fast_transistors_slow_passives_cold fast_transistors_slow_passives_hot
SUPPLY_CROSSINGS := slow_cold_1v26 fast_hot_1v14

slow_cold_1v26 := --corner slow_cold --at vdd=1.26
fast_hot_1v14 := --corner fast_hot --at vdd=1.14
slow_transistors_fast_passives := --corner slow_transistors_fast_passives
fast_transistors_slow_passives_cold := --corner fast_transistors_slow_passives_cold
fast_transistors_slow_passives_hot := --corner fast_transistors_slow_passives_hot

gemqbandamp_benches := calibration sparam comparator headroom port_dc stage_gm
# Ten samples took 5.5 min a corner at tt, so the crossings draw four.
gemqbandamp.calibration := --samples 4

# The variant's own blocks are the pre-driver, the splitter and the combiner. sparam holds the
# pre-driver's gain and the stability of the combined branches, and combiner the passive pair.
# The calibration of both branches draws two samples, one fewer than its rows. The drive bench is
# the only one that reads the variant's large-signal rows (compression_8dbm, output_base_current),
# and it is affordable: one calibration of the pair took 41 s and one 40 GHz transient about 26 s
# at fast_cold, about 4 minutes for its seven drives. It goes first, to keep both cores busy.
# whole is left out, because its gain row is held by sparam and its standby row is leakage.
gemqbandamp_hp_benches := compression calibration sparam combiner
gemqbandamp_hp.calibration := --samples 2
# The combiner has no supply, so only the passive crossings bear on it; signoff refuses a supply
# crossing of a deck that never uses vdd.
gemqbandamp_hp.combiner.cases := slow_transistors_fast_passives fast_transistors_slow_passives_cold \
	fast_transistors_slow_passives_hot

crossing_cases = $(or $($1.$2.cases),$(CROSSING_CASES))
crossing_runs = $(foreach bench,$($1_benches),$(foreach case,$(call crossing_cases,$1,$(bench)),$(CROSSINGS)/$1.$(bench).$(case).log))
crossing_config = $(if $(filter $3,$(SUPPLY_CROSSINGS)),signoff,crossings)/$1.toml
crossing_command = signoff sim $(call crossing_config,$1,$2,$3) $2 $($3) $($1.$2) -j 1 --out $(CROSSINGS)/$1.$2.$3
crossing_words = $(subst ., ,$*)

crossings: all layout extract
	rm -rf $(CROSSINGS)
	$(MAKE) -j 2 $(call crossing_runs,gemqbandamp_hp) $(call crossing_runs,gemqbandamp)
	PYTHONPATH=. $(PYTHON) crossings/collect.py $(CROSSINGS) doc/crossings.md \
		$(foreach top,$(CROSSING_TOPS),$(call crossing_runs,$(top)))

# A failing run is recorded and the others go on, so the recipe never stops make.
$(CROSSINGS)/%.log:
	PYTHONPATH=. $(PYTHON) -m gemq.runrecord $@ \
		$(call crossing_command,$(word 1,$(crossing_words)),$(word 2,$(crossing_words)),$(word 3,$(crossing_words)))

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
# Each run holds two ngspice decks at a time, so the runs go one after another with one core for
# signoff. The two-stage amplifier's earlier sweep found fast_cold the avalanche corner, with the
# least base current and the highest collector peak, and tt inside both fast corners on either
# figure. The variant is therefore swept at the two fast corners, and the note checks that tt
# stays inside them in the two-stage amplifier's own sweep.
RUGGEDNESS := $(BUILD)/ruggedness
gemqbandamp_rugged_corners := tt fast_cold fast_hot
gemqbandamp_hp_rugged_corners := fast_cold fast_hot
RUGGED_RUNS := $(foreach top,gemqbandamp gemqbandamp_hp,$($(top)_rugged_corners:%=$(RUGGEDNESS)/$(top).%.log))

ruggedness: rtl layout extract
	rm -rf $(RUGGEDNESS)
	$(MAKE) $(RUGGED_RUNS)
	PYTHONPATH=. $(PYTHON) benches/ruggedness.py --report $(RUGGED_RUNS)

# A failing run is recorded and the others go on, and the note lists it.
$(RUGGEDNESS)/%.log:
	PYTHONPATH=. $(PYTHON) -m gemq.runrecord $@ signoff sim signoff/$(basename $*).toml ruggedness \
		--corner $(subst .,,$(suffix $*)) -j 1 --out $(RUGGEDNESS)/$*

# LOAD LINES, outside CI
# Each stage's collector current against its voltage over one cycle at 6 dBm output, at the corners
# that bind compression and PAE.
LOAD_LINE_CORNERS := slow_hot fast_hot

load-lines: rtl layout extract
	for corner in $(LOAD_LINE_CORNERS); do \
		signoff sim signoff/gemqbandamp.toml load_lines --corner $$corner -j 1 --out $(BUILD)/load_lines/$$corner || exit 1; \
	done
	PYTHONPATH=. $(PYTHON) benches/load_lines.py --plot doc/load_lines.png \
		$(foreach corner,$(LOAD_LINE_CORNERS),$(BUILD)/load_lines/$(corner)/spec/load_lines/$(corner)/load_lines.json)

# The inductor model's Q from 1 to 100 GHz
inductor-q:
	$(PYTHON) benches/inductor_q.py --plot doc/inductor_q.png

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
