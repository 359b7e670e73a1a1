* Sequencer, shortened from the routed netlist that rtl/sequencer_spice.py writes

.subckt sequencer clk rst_n ce we rclk wclk vdd vss
xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8
xread_gate clknet_0_clk vss vss vdd vdd read_gated net7 sky130_fd_sc_hd__dlclkp_1
xread_buffer read_gated vss vss vdd vdd rclk sky130_fd_sc_hd__clkbuf_4

* routed wire loads
cwire0 clk vss 6.05e-15
cwire1 clknet_0_clk vss 3.201e-15
.ends sequencer
