* run at tt, shortened from a read deck that signoff wrote
.include cells.spice
.subckt bitcell_array wl0 bl0 blb0 vdd vss
xcell_0_0 bl0 blb0 wl0 vdd vss bitcell
cwire_wl0 wl0 vss 6.4f
.ends bitcell_array
.subckt sequencer clk rst_n ce we rclk wclk vdd vss
xclkbuf_0_clk clk vss vss vdd vdd clknet_0_clk sky130_fd_sc_hd__clkbuf_8
xread_gate clknet_0_clk vss vss vdd vdd read_gated net7 sky130_fd_sc_hd__dlclkp_1
cwire0 clk vss 6.05e-15
.ends
xdut clk rst_n ce we rclk wclk vdd 0 sequencer
.end
