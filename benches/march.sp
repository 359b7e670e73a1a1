* sram64x4 march: checkerboard and inverse over all 64 words at 50 MHz

.include ../spice/sram64x4.spice
.include march_stimulus.spice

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

* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* which most of the array's cells do in any cycle (design notes, Benches too slow for the
* CI budget)
.option bypass=1

* Allow twice the default truncation error, which cuts the time points by a quarter and
* moves no q edge by more than 40 ps at tt (design notes, Benches too slow for the CI
* budget)
.option trtol=14

.save v(q0) v(q1) v(q2) v(q3) v(vdd)
.tran 1n 5140n

.control
run

* Sample q 18 ns after each read edge, on a 1 ns grid.
linearize v(q0) v(q1) v(q2) v(q3) v(vdd)
let errors = 0
let reads = 0
let pass = 0
while pass < 2
  let word = 0
  while word < 64
    let cycle = 128 * pass + 64 + word
    let index = 20 + 20 * cycle + 18
    let sum = word - 16 * floor(word / 16) + floor(word / 16) + pass
    let expected = sum - 2 * floor(sum / 2)
    let threshold = v(vdd)[index] / 2
    let errors = errors + ((v(q0)[index] gt threshold) ne expected)
    let errors = errors + ((v(q1)[index] gt threshold) ne expected)
    let errors = errors + ((v(q2)[index] gt threshold) ne expected)
    let errors = errors + ((v(q3)[index] gt threshold) ne expected)
    let reads = reads + 1
    let word = word + 1
  end
  let pass = pass + 1
end
print reads errors
.endc
.end
