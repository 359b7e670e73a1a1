# Routed sequencer netlist

set liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build_dir [expr {[info exists ::env(BUILD_DIR)] ? $::env(BUILD_DIR) : "build"}]
set routed $::env(ROUTED_NETLIST)

# Read kit cells and the flow's final netlist
yosys read_liberty -lib $liberty
yosys read_verilog $routed
yosys hierarchy -check -top sequencer

# Check and write
yosys check -assert
yosys stat -liberty $liberty
yosys write_json $build_dir/sequencer.json
