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

sequencer: $(BUILD)/sequencer.spice $(BUILD)/sequencer_search.spice

# Place and route the sequencer, then write the routed netlist with its wire loads. The
# whole-macro benches take the sequencer built without the power-up search, whose cells
# more than double their CPU time (design notes, Search cells in the whole-macro benches).
# The search's own bench takes the full sequencer.
ROUTED := $(BUILD)/routed/results/sky130hd/sequencer/base
ROUTED_SEARCH := $(BUILD)/routed_search/results/sky130hd/sequencer/base
FLOW_SOURCES := rtl/sequencer.sv flow/flow.py flow/config.mk flow/constraint.sdc flow/preserve.tcl

$(ROUTED)/6_final.v: $(FLOW_SOURCES)
	@mkdir -p $(BUILD)
	@echo "flow: placing and routing rtl/sequencer.sv without the search (log in $(BUILD)/routed.log)"
	$(PYTHON) flow/flow.py --work $(BUILD)/routed --param POWER_UP_SEARCH=0 > $(BUILD)/routed.log

$(ROUTED_SEARCH)/6_final.v: $(FLOW_SOURCES)
	@mkdir -p $(BUILD)
	@echo "flow: placing and routing rtl/sequencer.sv with the search (log in $(BUILD)/routed_search.log)"
	$(PYTHON) flow/flow.py --work $(BUILD)/routed_search > $(BUILD)/routed_search.log

# Every kit cell that a bench simulates must be extracted from the kit's layout
KIT_CELL_USERS := benches/*.sp benches/*.spice benches/*.py model/*.sp model/*.py trim/*.py

$(BUILD)/sequencer.spice: $(ROUTED)/6_final.v rtl/netlist.tcl rtl/sequencer_spice.py signoff/sram64x4.toml
	BUILD_DIR=$(BUILD) ROUTED_NETLIST=$< $(YOSYS) -q -l $(BUILD)/sequencer_yosys.log -c rtl/netlist.tcl
	$(PYTHON) rtl/sequencer_spice.py $(BUILD)/sequencer.json $@.new --spef $(ROUTED)/6_final.spef
	$(PYTHON) benches/kit_cells.py signoff/sram64x4.toml $@.new $(KIT_CELL_USERS)
	mv $@.new $@

$(BUILD)/sequencer_search.spice: $(ROUTED_SEARCH)/6_final.v rtl/netlist.tcl rtl/sequencer_spice.py trim/trimsearch.toml signoff/sram64x4.toml
	@mkdir -p $(BUILD)/search
	BUILD_DIR=$(BUILD)/search ROUTED_NETLIST=$< $(YOSYS) -q -l $(BUILD)/search/sequencer_yosys.log -c rtl/netlist.tcl
	$(PYTHON) rtl/sequencer_spice.py $(BUILD)/search/sequencer.json $@.new --spef $(ROUTED_SEARCH)/6_final.spef
	$(PYTHON) benches/kit_cells.py trim/trimsearch.toml $@.new
	mv $@.new $@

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

# Trim search in the model over random offsets at each corner, beside the tester procedure, outside CI
SEARCH_CORNERS := tt,ss,ff,sf,fs
SEARCH_COUNT ?= 2000

.PHONY: model-search
model-search: all
	signoff sim signoff/sram64x4.toml model --corner $(SEARCH_CORNERS) -j 2 --out $(BUILD)/model_search/params
	$(PYTHON) model/search_sweep.py --run $(BUILD)/model_search/params --corners $(SEARCH_CORNERS) \
	    --count $(SEARCH_COUNT) --work $(BUILD)/model_search --tables $(MODEL_TABLES)
	$(PYTHON) doc/plots/plot_search_residual.py $(MODEL_TABLES)/model_search_residual.csv doc/search_residual.png \
	    --corners $(SEARCH_CORNERS)
	@echo "model-search: tables in $(MODEL_TABLES)/model_search_residual.csv and $(MODEL_TABLES)/model_search_summary.csv, plot in doc/search_residual.png, runs in $(BUILD)/model_search"

# Offsets at the tester's common mode and at vdd, on the trim bench's 30 samples at tt, outside CI
.PHONY: trim-common-mode
trim-common-mode: $(BUILD)/gds/sense_columns.gds
	signoff sim trim/common_mode.toml common_mode --corner tt -j 3 --out $(BUILD)/trim_common_mode
	$(PYTHON) trim/common_mode.py --summary $(BUILD)/trim_common_mode --samples 30
	@echo "trim-common-mode: figures in $(BUILD)/trim_common_mode/spec/table.md and values.csv, each sample's log in $(BUILD)/trim_common_mode/spec/common_mode"

# Cycles that the wells need after each probe change of the trim search, outside CI
SETTLE_CORNERS ?= tt,ss

.PHONY: settle
settle: $(BUILD)/gds/sense_columns.gds
	signoff sim trim/settle.toml settle --corner $(SETTLE_CORNERS) -j 2 --out $(BUILD)/settle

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

# Power-up search on transistors, outside CI: two samples at tt, about two CPU hours each,
# then eight samples at tt and two at ss and ff. signoff takes at least two samples.
.PHONY: trimsearch trimsearch-samples
trimsearch: all
	signoff sim trim/trimsearch.toml trimsearch --corner tt --samples 2 -j 2 --out $(BUILD)/trimsearch
	@echo "trimsearch: figures in $(BUILD)/trimsearch/spec/table.md, each sample's log in $(BUILD)/trimsearch/spec/trimsearch"

trimsearch-samples: all
	signoff sim trim/trimsearch.toml trimsearch --corner tt -j $(JOBS) --out $(BUILD)/trimsearch_tt
	signoff sim trim/trimsearch.toml trimsearch --corner ss,ff --samples 2 -j $(JOBS) --out $(BUILD)/trimsearch_corners
