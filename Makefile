# sram64x4 build

BUILD := build
YOSYS ?= yosys
PYTHON ?= python3

export TMPDIR := /tmp

.PHONY: sequencer

sequencer: $(BUILD)/sequencer.spice

# Synthesize the sequencer and write its netlist
$(BUILD)/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl rtl/sequencer_spice.py
	@mkdir -p $(BUILD)
	@echo "yosys: synthesizing rtl/sequencer.sv (log in $(BUILD)/sequencer_yosys.log)"
	BUILD_DIR=$(BUILD) $(YOSYS) -q -l $(BUILD)/sequencer_yosys.log -c rtl/synth.tcl
	$(PYTHON) rtl/sequencer_spice.py $(BUILD)/sequencer.json $@
