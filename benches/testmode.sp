* sram64x4 test-mode entry with the clock stopped after a read
.include ../spice/sram64x4.spice
.include testmode_stimulus.spice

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

* Integrate with gear, because the trapezoidal rule rings on the clock nets at the 0.1 ns step
.option method=gear
* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* which most of the array's cells do in any cycle (design notes, Benches too slow for the
* CI budget)
.option bypass=1

.save v(q0) v(q1) v(q2) v(q3) v(vdd) i(v_ta_p_meter)
* Print at 0.1 ns but let the step grow to 1 ns between the clock edges, as the read deck
* does (design notes, Third cut of the CI time)
.tran 0.1n 220n 0 1n

.control
run

* tester current, mean over the stopped clock once the pins have split (92 to 100 ns)
* and over each whole period that starts and ends with the switch on (cycles 4 to 6)
* A precharge or read mux left on fights the tester for all of the stopped interval and
* half of each period, so it shows at least at half its size. The first sign is negative
* so that ta_p sits 100 mV below vdd while the clock is stopped. The kickback of a
* decision is returned by the reset within its period, and the charge of a pin step is
* spread over 20 ns. Cycle 7 is left out because tm falls with its reset, so its
* kickback never returns through ta_p.
meas tran tester_stopped avg i(v_ta_p_meter) from=92n to=100n
meas tran tester_cycle4 avg i(v_ta_p_meter) from=100n to=120n
meas tran tester_cycle5 avg i(v_ta_p_meter) from=120n to=140n
meas tran tester_cycle6 avg i(v_ta_p_meter) from=140n to=160n
let means = vector(4)
let means[0] = tester_stopped
let means[1] = tester_cycle4
let means[2] = tester_cycle5
let means[3] = tester_cycle6
let tester_current_ua = 1e6 * vecmax(abs(means))
print tester_current_ua

* check q 18 ns after each edge: test reads at cycles 4 to 7, then words 63 and 0
linearize v(q0) v(q1) v(q2) v(q3) v(vdd)
compose cycles values 4 5 6 7 8 9
compose expected values 0 0 0 0  1 1 1 1  1 1 1 1  0 0 0 0  0 1 0 1  1 0 1 0
let decision_errors = 0
let readback_errors = 0
let read = 0
while read < 6
  let index = 10 * (20 + 20 * cycles[read] + 18)
  let threshold = v(vdd)[index] / 2
  let errors = ((v(q0)[index] gt threshold) ne expected[4 * read])
  let errors = errors + ((v(q1)[index] gt threshold) ne expected[4 * read + 1])
  let errors = errors + ((v(q2)[index] gt threshold) ne expected[4 * read + 2])
  let errors = errors + ((v(q3)[index] gt threshold) ne expected[4 * read + 3])
  if read < 4
    let decision_errors = decision_errors + errors
  else
    let readback_errors = readback_errors + errors
  end
  let read = read + 1
end
print decision_errors readback_errors
.endc
.end
