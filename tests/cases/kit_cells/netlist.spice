* Netlist with kit cells
x1 a vss vss vdd vdd b sky130_fd_sc_hd__buf_2
x2 b clk rst vss vss vdd vdd q sky130_fd_sc_hd__dlrtn_1
x3 q vss vss vdd vdd qn sky130_fd_sc_hd__inv_1
x4 qn vss vss vdd vdd y sky130_fd_sc_hd__clkbuf_4
