* sram64x4 write disturb: next address and data arrive while clk is high
.include ../spice/sram64x4.spice
.include disturb_stimulus.spice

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
* Allow twice the default truncation error, as the march does, which kept the errors at
* 0 on every corner and cut the CPU time by about a seventh at tt
.option trtol=14

.save v(q0) v(q1) v(q2) v(q3) v(vdd)
.tran 1n 220n

.control
run

* Check each read 18 ns after its edge. Words 9, 22 and 57 were never written here.
linearize v(q0) v(q1) v(q2) v(q3) v(vdd)
compose cycles values 1 3 5 6 7 8
compose expected values 1 1 1 1  1 1 1 1  0 0 0 0  0 0 0 0  0 1 0 1  1 0 1 0
let errors = 0
let read = 0
while read < 6
  let index = 20 + 20 * cycles[read] + 18
  let threshold = v(vdd)[index] / 2
  let errors = errors + ((v(q0)[index] gt threshold) ne expected[4 * read])
  let errors = errors + ((v(q1)[index] gt threshold) ne expected[4 * read + 1])
  let errors = errors + ((v(q2)[index] gt threshold) ne expected[4 * read + 2])
  let errors = errors + ((v(q3)[index] gt threshold) ne expected[4 * read + 3])
  let read = read + 1
end
print errors
.endc
.end
