# Sequencer synthesis

set liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set rtl_dir [file dirname [info script]]
set build_dir [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]

# Read kit cells and RTL
yosys read_liberty -lib $liberty
yosys read_slang $rtl_dir/sequencer.sv --top sequencer

# Elaborate and optimize
yosys synth -top sequencer -flatten

# Map logic
yosys abc -liberty $liberty
yosys opt_clean -purge

# Tie constants
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Report and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_json $build_dir/sequencer.json
yosys write_verilog -noattr $build_dir/sequencer_netlist.v
