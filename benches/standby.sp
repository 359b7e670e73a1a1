* sram64x4 standby current, clock stopped, trim at full code
.include ../spice/sram64x4.spice
.include standby_stimulus.spice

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


.save i(vvdd)
.tran 1n 400n

* average once the wells and the trim string have settled
.meas tran idd avg i(vvdd) from=300n to=400n
.meas tran idd_ua param='-1e6 * idd'

.end
