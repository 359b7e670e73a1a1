# sram64x4 build

BUILD := build
YOSYS ?= yosys
PYTHON ?= python3
# The layout scripts need the klayout module, which the chip image's $(PYTHON_EXE) has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all sequencer generated layout sim crossings model-params model-sweep test pytest signoff pending clean

all: sequencer generated layout

sequencer: $(BUILD)/sequencer.spice

# Synthesize the sequencer and write its netlist
$(BUILD)/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/sequencer_spice.py
	@mkdir -p $(BUILD)
	@echo "yosys: synthesizing rtl/sequencer.sv (log in $(BUILD)/sequencer_yosys.log)"
	BUILD_DIR=$(BUILD) $(YOSYS) -q -l $(BUILD)/sequencer_yosys.log -c rtl/synth.tcl
	$(PYTHON) rtl/sequencer_spice.py $(BUILD)/sequencer.json $@

# Regenerate the array and the stimulus beside the committed copies, for the rebuilt check
generated:
	$(PYTHON) spice/bitcell_array.py $(BUILD)/spice
	$(PYTHON) benches/stimulus.py $(BUILD)/benches

layout: $(BUILD)/gds/sense_columns.gds doc/sense_columns.png

# Draw the sense amplifiers
$(BUILD)/gds/sense_columns.gds: layout/sense_columns.py
	$(KLAYOUT_PYTHON) layout/sense_columns.py $@

# Plot the layout for the docs
doc/sense_columns.png: $(BUILD)/gds/sense_columns.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@

# Run the march at the typical corner
sim: all
	signoff sim signoff/sram64x4.toml march --corner tt

# Run each block's shortest bench at the crossings, outside CI
CROSSINGS := ss_hot,ff_cold,sf_cold,fs_hot,ss_low_rc,ff_high_rc
CROSSING_BENCHES := read bitline disturb testmode cell trimrange wellcurrent standby
JOBS ?= 8

crossings: all
	signoff sim crossings/sram64x4.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings
	@echo "crossings: figures in $(BUILD)/crossings/spec/table.md"

# Regenerate the model's parameters at the typical corner
model-params: all
	signoff sim signoff/sram64x4.toml model --corner tt --out $(BUILD)/model_params
	cp $(BUILD)/model_params/spec/model/tt/model.params model/tt.params

# Model tables for the datasheet, outside CI: access over supply and temperature, three
# transistor points and the trim transfer at tt
SWEEP_VDD := 1.62,1.71,1.8,1.89,1.98
SWEEP_TEMP := -40,27,85

model-sweep: all
	signoff sim model/sweep.toml model_sweep --corner tt --at vdd=$(SWEEP_VDD) --at temp=$(SWEEP_TEMP) -j $(JOBS) --out $(BUILD)/model_sweep
	signoff sim model/sweep.toml model --corner tt_low_cold,tt_low_hot,tt_high_hot -j $(JOBS) --out $(BUILD)/model_points
	$(PYTHON) model/sweep.py $(BUILD)/model_sweep $(BUILD)/model_points doc/tables

pytest:
	$(PYTHON) -m pytest -q tests

# Judge every configuration
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep . || echo "none"

# Print the open items even when a check fails
test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
