* sram64x4 bitline differential at sense enable
.include ../spice/sram64x4.spice
.include read_stimulus.spice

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
* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* which most of the array's cells do in any cycle (design notes, Benches too slow for the
* CI budget)
.option bypass=1
* Allow twice the default truncation error, which moved the smallest differential at ss
* by 0.02 mV, each read's by at most 5.5 mV, and cut the CPU time by a fifth (design notes,
* Benches too slow for the CI budget)
.option trtol=14

.save v(xdut.sae) v(xdut.dl0) v(xdut.dl1) v(xdut.dl2) v(xdut.dl3) v(xdut.dlb0) v(xdut.dlb1) v(xdut.dlb2) v(xdut.dlb3)
* Print at 0.1 ns but let the step grow to 1 ns between the clock edges, as the read deck
* does (design notes, Third cut of the CI time)
.tran 0.1n 200n 0 1n

* dl - dlb at the rising sae of the reads at cycles 4 (data 0101) and 7 (data 1010), signed so a correct read is positive
.meas tran dv_a0 find par('v(xdut.dlb0) - v(xdut.dl0)') when v(xdut.sae)={vdd/2} rise=2
.meas tran dv_a1 find par('v(xdut.dl1) - v(xdut.dlb1)') when v(xdut.sae)={vdd/2} rise=2
.meas tran dv_a2 find par('v(xdut.dlb2) - v(xdut.dl2)') when v(xdut.sae)={vdd/2} rise=2
.meas tran dv_a3 find par('v(xdut.dl3) - v(xdut.dlb3)') when v(xdut.sae)={vdd/2} rise=2
.meas tran dv_b0 find par('v(xdut.dl0) - v(xdut.dlb0)') when v(xdut.sae)={vdd/2} rise=3
.meas tran dv_b1 find par('v(xdut.dlb1) - v(xdut.dl1)') when v(xdut.sae)={vdd/2} rise=3
.meas tran dv_b2 find par('v(xdut.dl2) - v(xdut.dlb2)') when v(xdut.sae)={vdd/2} rise=3
.meas tran dv_b3 find par('v(xdut.dlb3) - v(xdut.dl3)') when v(xdut.sae)={vdd/2} rise=3
.meas tran dv_mv param='1e3 * min(min(min(dv_a0, dv_a1), min(dv_a2, dv_a3)), min(min(dv_b0, dv_b1), min(dv_b2, dv_b3)))'

.end
