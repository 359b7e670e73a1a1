* sram64x4 supply current, a write and a read of the same word in turn at 50 MHz
.include ../spice/sram64x4.spice
.include power_write_read_stimulus.spice

* supplies
vvdd vdd 0 {vdd}
vvio vio 0 {vdd}

* macro
xdut clk rst_n ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ q0 q1 q2 q3 trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim_auto trim_done trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_q6 trim_q7 trim_q8 trim_q9 trim_q10 trim_q11 trim_q12 trim_q13 trim_q14 trim_q15
+ test_en ta_p ta_n vdd 0 sram64x4

* output loads
xload0 q0 0 0 vio vio qn0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vio vio qn1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vio vio qn2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vio vio qn3 sky130_fd_sc_hd__inv_1
cload0 q0 0 20f
cload1 q1 0 20f
cload2 q2 0 20f
cload3 q3 0 20f

* Integrate with gear, because the trapezoidal rule rings on the clock nets
.option method=gear
* Bypass and twice the default truncation error, as in the power bench. Without them the
* figure moved by 0.16 uA (design notes, Kit cells extracted raised the supply current)
.option bypass=1
.option trtol=14

.save i(vvdd)
.tran 1n 361n

* average over the last four pairs, cycles 9 to 16
.meas tran idd avg i(vvdd) from=200n to=360n
.meas tran idd_ua param='-1e6 * idd'

.end
