* sram64x4 read access from the clock edge
.include ../spice/sram64x4.spice
.include read_stimulus.spice

* supplies
vvdd vdd 0 {vdd}
vvio vio 0 {vdd}

* macro
xdut clk rst_n ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ q0 q1 q2 q3 trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 test_en ta_p ta_n vdd 0 sram64x4

* output loads
xload0 q0 0 0 vio vio qn0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vio vio qn1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vio vio qn2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vio vio qn3 sky130_fd_sc_hd__inv_1
cload0 q0 0 20f
cload1 q1 0 20f
cload2 q2 0 20f
cload3 q3 0 20f


.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wl7)
.tran 0.1n 200n

* access, 50 % of clk to 50 % of q: reads at cycles 4 and 7, every bit toggles
.meas tran access_a0 trig v(clk) val={vdd/2} td=99n rise=1 targ v(q0) val={vdd/2} td=99n cross=1
.meas tran access_a1 trig v(clk) val={vdd/2} td=99n rise=1 targ v(q1) val={vdd/2} td=99n cross=1
.meas tran access_a2 trig v(clk) val={vdd/2} td=99n rise=1 targ v(q2) val={vdd/2} td=99n cross=1
.meas tran access_a3 trig v(clk) val={vdd/2} td=99n rise=1 targ v(q3) val={vdd/2} td=99n cross=1
.meas tran access_b0 trig v(clk) val={vdd/2} td=159n rise=1 targ v(q0) val={vdd/2} td=159n cross=1
.meas tran access_b1 trig v(clk) val={vdd/2} td=159n rise=1 targ v(q1) val={vdd/2} td=159n cross=1
.meas tran access_b2 trig v(clk) val={vdd/2} td=159n rise=1 targ v(q2) val={vdd/2} td=159n cross=1
.meas tran access_b3 trig v(clk) val={vdd/2} td=159n rise=1 targ v(q3) val={vdd/2} td=159n cross=1
.meas tran access_ns param='1e9 * max(max(max(access_a0, access_a1), max(access_a2, access_a3)), max(max(access_b0, access_b1), max(access_b2, access_b3)))'

* row 7 is never addressed, so any pulse on its wordline is a decode hazard
.meas tran wl_idle_peak_v max v(xdut.wl7)

.end
