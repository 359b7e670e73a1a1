* sram64x4 read access from the clock edge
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

* Integrate with gear. At the 0.1 ns step the trapezoidal rule rings on the clock nets and
* puts access 4 % above a 0.02 ns step at tt, while gear stays within 1 % there at the same cost.
.option method=gear
* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* which most of the array's cells do in any cycle. Access moved by 0.3 ps at tt and rose by
* 0.6 % at ss, where a 0.02 ns step gives the same access with and without it, and the CPU
* time fell by a fifth (design notes, Benches too slow for the CI budget)
.option bypass=1

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wl7) v(xdut.sae)
+ v(xdut.pwa0) v(xdut.pwa1) v(xdut.pwa2) v(xdut.pwa3) v(xdut.pwb0) v(xdut.pwb1) v(xdut.pwb2) v(xdut.pwb3)
* Print at 0.1 ns but let the step grow to 1 ns between the clock edges, which cut the
* CPU time by 29 % at tt and moved the access by at most 14 ps and well_skew by at most
* 0.082 mV (design notes, Third cut of the CI time)
.tran 0.1n 280n 0 1n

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

* held q, edge to edge of the reads at cycles 9 (1010 again) and 12 (0101 again)
.meas tran held_a0 min v(q0) from=200n to=220n
.meas tran held_a1 max v(q1) from=200n to=220n
.meas tran held_a2 min v(q2) from=200n to=220n
.meas tran held_a3 max v(q3) from=200n to=220n
.meas tran held_b0 max v(q0) from=260n to=280n
.meas tran held_b1 min v(q1) from=260n to=280n
.meas tran held_b2 max v(q2) from=260n to=280n
.meas tran held_b3 min v(q3) from=260n to=280n
.meas tran q_glitch_pct param='100 / vdd * max(max(max(vdd - held_a0, held_a1), max(vdd - held_a2, held_a3)), max(max(held_b0, vdd - held_b1), max(held_b2, vdd - held_b3)))'

* well difference at sae of the six reads, against its value before the first edge
* One well sits at the code 7 tap and the other at ground, so pwa - pwb is mostly the
* bias itself. The skew is its change from the settled value at 19 ns.
.meas tran bias0 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=19n
.meas tran bias1 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=19n
.meas tran bias2 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=19n
.meas tran bias3 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=19n
.meas tran bias0_sae1 find par('v(xdut.pwa0) - v(xdut.pwb0)') when v(xdut.sae)={vdd/2} rise=1
.meas tran bias0_sae2 find par('v(xdut.pwa0) - v(xdut.pwb0)') when v(xdut.sae)={vdd/2} rise=2
.meas tran bias0_sae3 find par('v(xdut.pwa0) - v(xdut.pwb0)') when v(xdut.sae)={vdd/2} rise=3
.meas tran bias0_sae4 find par('v(xdut.pwa0) - v(xdut.pwb0)') when v(xdut.sae)={vdd/2} rise=4
.meas tran bias0_sae5 find par('v(xdut.pwa0) - v(xdut.pwb0)') when v(xdut.sae)={vdd/2} rise=5
.meas tran bias0_sae6 find par('v(xdut.pwa0) - v(xdut.pwb0)') when v(xdut.sae)={vdd/2} rise=6
.meas tran bias1_sae1 find par('v(xdut.pwa1) - v(xdut.pwb1)') when v(xdut.sae)={vdd/2} rise=1
.meas tran bias1_sae2 find par('v(xdut.pwa1) - v(xdut.pwb1)') when v(xdut.sae)={vdd/2} rise=2
.meas tran bias1_sae3 find par('v(xdut.pwa1) - v(xdut.pwb1)') when v(xdut.sae)={vdd/2} rise=3
.meas tran bias1_sae4 find par('v(xdut.pwa1) - v(xdut.pwb1)') when v(xdut.sae)={vdd/2} rise=4
.meas tran bias1_sae5 find par('v(xdut.pwa1) - v(xdut.pwb1)') when v(xdut.sae)={vdd/2} rise=5
.meas tran bias1_sae6 find par('v(xdut.pwa1) - v(xdut.pwb1)') when v(xdut.sae)={vdd/2} rise=6
.meas tran bias2_sae1 find par('v(xdut.pwa2) - v(xdut.pwb2)') when v(xdut.sae)={vdd/2} rise=1
.meas tran bias2_sae2 find par('v(xdut.pwa2) - v(xdut.pwb2)') when v(xdut.sae)={vdd/2} rise=2
.meas tran bias2_sae3 find par('v(xdut.pwa2) - v(xdut.pwb2)') when v(xdut.sae)={vdd/2} rise=3
.meas tran bias2_sae4 find par('v(xdut.pwa2) - v(xdut.pwb2)') when v(xdut.sae)={vdd/2} rise=4
.meas tran bias2_sae5 find par('v(xdut.pwa2) - v(xdut.pwb2)') when v(xdut.sae)={vdd/2} rise=5
.meas tran bias2_sae6 find par('v(xdut.pwa2) - v(xdut.pwb2)') when v(xdut.sae)={vdd/2} rise=6
.meas tran bias3_sae1 find par('v(xdut.pwa3) - v(xdut.pwb3)') when v(xdut.sae)={vdd/2} rise=1
.meas tran bias3_sae2 find par('v(xdut.pwa3) - v(xdut.pwb3)') when v(xdut.sae)={vdd/2} rise=2
.meas tran bias3_sae3 find par('v(xdut.pwa3) - v(xdut.pwb3)') when v(xdut.sae)={vdd/2} rise=3
.meas tran bias3_sae4 find par('v(xdut.pwa3) - v(xdut.pwb3)') when v(xdut.sae)={vdd/2} rise=4
.meas tran bias3_sae5 find par('v(xdut.pwa3) - v(xdut.pwb3)') when v(xdut.sae)={vdd/2} rise=5
.meas tran bias3_sae6 find par('v(xdut.pwa3) - v(xdut.pwb3)') when v(xdut.sae)={vdd/2} rise=6
.meas tran skew0 param='max(max(max(abs(bias0_sae1 - bias0), abs(bias0_sae2 - bias0)), max(abs(bias0_sae3 - bias0), abs(bias0_sae4 - bias0))), max(abs(bias0_sae5 - bias0), abs(bias0_sae6 - bias0)))'
.meas tran skew1 param='max(max(max(abs(bias1_sae1 - bias1), abs(bias1_sae2 - bias1)), max(abs(bias1_sae3 - bias1), abs(bias1_sae4 - bias1))), max(abs(bias1_sae5 - bias1), abs(bias1_sae6 - bias1)))'
.meas tran skew2 param='max(max(max(abs(bias2_sae1 - bias2), abs(bias2_sae2 - bias2)), max(abs(bias2_sae3 - bias2), abs(bias2_sae4 - bias2))), max(abs(bias2_sae5 - bias2), abs(bias2_sae6 - bias2)))'
.meas tran skew3 param='max(max(max(abs(bias3_sae1 - bias3), abs(bias3_sae2 - bias3)), max(abs(bias3_sae3 - bias3), abs(bias3_sae4 - bias3))), max(abs(bias3_sae5 - bias3), abs(bias3_sae6 - bias3)))'
.meas tran well_skew_mv param='1e3 * max(max(skew0, skew1), max(skew2, skew3))'

* the same change at the clock edge of each read, before the wordline opens
* The skew at sae also holds what the read's own data-line split couples into the wells,
* which reinforces the decision. At the edge only what the last write left is seen.
.meas tran bias0_edge1 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=60.1n
.meas tran bias0_edge2 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=100.1n
.meas tran bias0_edge3 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=160.1n
.meas tran bias0_edge4 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=200.1n
.meas tran bias0_edge5 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=220.1n
.meas tran bias0_edge6 find par('v(xdut.pwa0) - v(xdut.pwb0)') at=260.1n
.meas tran bias1_edge1 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=60.1n
.meas tran bias1_edge2 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=100.1n
.meas tran bias1_edge3 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=160.1n
.meas tran bias1_edge4 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=200.1n
.meas tran bias1_edge5 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=220.1n
.meas tran bias1_edge6 find par('v(xdut.pwa1) - v(xdut.pwb1)') at=260.1n
.meas tran bias2_edge1 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=60.1n
.meas tran bias2_edge2 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=100.1n
.meas tran bias2_edge3 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=160.1n
.meas tran bias2_edge4 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=200.1n
.meas tran bias2_edge5 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=220.1n
.meas tran bias2_edge6 find par('v(xdut.pwa2) - v(xdut.pwb2)') at=260.1n
.meas tran bias3_edge1 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=60.1n
.meas tran bias3_edge2 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=100.1n
.meas tran bias3_edge3 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=160.1n
.meas tran bias3_edge4 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=200.1n
.meas tran bias3_edge5 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=220.1n
.meas tran bias3_edge6 find par('v(xdut.pwa3) - v(xdut.pwb3)') at=260.1n
.meas tran edge_skew0 param='max(max(max(abs(bias0_edge1 - bias0), abs(bias0_edge2 - bias0)), max(abs(bias0_edge3 - bias0), abs(bias0_edge4 - bias0))), max(abs(bias0_edge5 - bias0), abs(bias0_edge6 - bias0)))'
.meas tran edge_skew1 param='max(max(max(abs(bias1_edge1 - bias1), abs(bias1_edge2 - bias1)), max(abs(bias1_edge3 - bias1), abs(bias1_edge4 - bias1))), max(abs(bias1_edge5 - bias1), abs(bias1_edge6 - bias1)))'
.meas tran edge_skew2 param='max(max(max(abs(bias2_edge1 - bias2), abs(bias2_edge2 - bias2)), max(abs(bias2_edge3 - bias2), abs(bias2_edge4 - bias2))), max(abs(bias2_edge5 - bias2), abs(bias2_edge6 - bias2)))'
.meas tran edge_skew3 param='max(max(max(abs(bias3_edge1 - bias3), abs(bias3_edge2 - bias3)), max(abs(bias3_edge3 - bias3), abs(bias3_edge4 - bias3))), max(abs(bias3_edge5 - bias3), abs(bias3_edge6 - bias3)))'
.meas tran well_skew_edge_mv param='1e3 * max(max(edge_skew0, edge_skew1), max(edge_skew2, edge_skew3))'

* row 7 is never addressed, so any pulse on its wordline is a decode hazard
.meas tran wl_idle_peak_v max v(xdut.wl7)

.end
