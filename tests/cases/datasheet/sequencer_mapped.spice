* Sequencer, shortened from the mapped netlist that rtl/sequencer_spice.py wrote before routing

.subckt sequencer clk rst_n ce we rclk wclk vdd vss
xread_gate clk vss vss vdd vdd read_gated net7 sky130_fd_sc_hd__dlclkp_1
xread_buffer read_gated vss vss vdd vdd rclk sky130_fd_sc_hd__clkbuf_4
.ends sequencer
