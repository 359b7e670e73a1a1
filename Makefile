# sram64x4 build

BUILD := build
YOSYS ?= yosys
PYTHON ?= python3
# The layout scripts need the klayout module, which the chip image's $(PYTHON_EXE) has
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR := /tmp

.PHONY: all sequencer generated layout sim flow seqreset seqbench crossings plots tables model-params model-sweep test pytest signoff pending clean

all: sequencer generated layout

sequencer: $(BUILD)/sequencer.spice

# Place and route the sequencer, then write the routed netlist with its wire loads
ROUTED := $(BUILD)/routed/results/sky130hd/sequencer/base

$(ROUTED)/6_final.v: rtl/sequencer.sv flow/flow.py flow/config.mk flow/constraint.sdc flow/preserve.tcl
	@mkdir -p $(BUILD)
	@echo "flow: placing and routing rtl/sequencer.sv for the transistor netlist (log in $(BUILD)/routed.log)"
	$(PYTHON) flow/flow.py --work $(BUILD)/routed > $(BUILD)/routed.log

$(BUILD)/sequencer.spice: $(ROUTED)/6_final.v rtl/netlist.tcl rtl/sequencer_spice.py
	BUILD_DIR=$(BUILD) ROUTED_NETLIST=$< $(YOSYS) -q -l $(BUILD)/sequencer_yosys.log -c rtl/netlist.tcl
	$(PYTHON) rtl/sequencer_spice.py $(BUILD)/sequencer.json $@ --spef $(ROUTED)/6_final.spef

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

# Place and route the sequencer and time it at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py

# Run the sequencer's reset test and its testbench around the model
seqreset:
	$(PYTHON) tb/run.py reset

seqbench:
	$(PYTHON) tb/run.py bench

# Run each block's shortest bench at the crossings, outside CI
CROSSINGS := ss_hot,ff_cold,sf_cold,fs_hot,ff_low_hot,ss_low_rc,ff_high_rc
CROSSING_BENCHES := read bitline disturb testmode cell trimrange wellcurrent standby
JOBS ?= 8

crossings: all
	signoff sim crossings/sram64x4.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings
	@echo "crossings: figures in $(BUILD)/crossings/spec/table.md"

# Datasheet tables and plots from a recorded signoff run
PLOT_RUN ?= $(BUILD)/signoff/sram64x4
BLOCK_RUN ?= $(dir $(PLOT_RUN))sense_columns
RUN_LABEL ?= the run in $(PLOT_RUN)
TABLE_DIR ?= doc
MODEL_TABLES := doc/tables

tables:
	$(PYTHON) doc/plots/datasheet_tables.py $(PLOT_RUN) $(BLOCK_RUN) --label "$(RUN_LABEL)" \
	    --rows $(TABLE_DIR)/datasheet_rows.rst --codes $(TABLE_DIR)/trim_codes.rst \
	    --range $(TABLE_DIR)/trim_settings.rst --timing $(TABLE_DIR)/input_timing.rst

# The read plot reruns the recorded read deck at ss, about 3 minutes and 2 GB. The access plot
# comes from the model tables of make model-sweep, not from the run.
plots: tables
	$(PYTHON) doc/plots/plot_trimrange.py $(PLOT_RUN) doc/trim_range.png --model $(MODEL_TABLES)/model_trim_transfer.csv
	$(PYTHON) doc/plots/plot_trim.py $(PLOT_RUN) doc/trim_offsets.png
	$(PYTHON) doc/plots/plot_read.py $(PLOT_RUN) doc/read_ss.png --corner ss --work $(BUILD)/plots/read
	$(PYTHON) doc/plots/plot_access_model.py $(MODEL_TABLES)/model_access.csv \
	    $(MODEL_TABLES)/model_transistor_access.csv doc/access_model.png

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
