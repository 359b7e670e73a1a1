* Read path blocks of the model bench

* supplies
vvdd vdd 0 {vdd}
vvio vio 0 {vdd}

* sequencer, its inputs through kit buffers as in the macro benches
xsequencer clk rst_n ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 test_en
+ rclk wclk tm rd_en a0 a1 a2 a3 a4 a5 din_l0 din_l1 din_l2 din_l3
+ 0 trim_en 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 cal half0 half1 half2 half3
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 trim_q7 trim_q8 trim_q9 trim_q10 trim_q11
+ trim_q12 trim_q13 trim_q14 trim_q15 trim_done vdd 0 sequencer

* sense timer
xtimer rclk wclk tm wl_en sae pre_n vdd 0 sense_timer

* decoder, row 15 loaded by its 16 cells with their bitlines at vdd
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xrow_cell0 vdd vdd wl15 vdd 0 bitcell
xrow_cell1 vdd vdd wl15 vdd 0 bitcell
xrow_cell2 vdd vdd wl15 vdd 0 bitcell
xrow_cell3 vdd vdd wl15 vdd 0 bitcell
xrow_cell4 vdd vdd wl15 vdd 0 bitcell
xrow_cell5 vdd vdd wl15 vdd 0 bitcell
xrow_cell6 vdd vdd wl15 vdd 0 bitcell
xrow_cell7 vdd vdd wl15 vdd 0 bitcell
xrow_cell8 vdd vdd wl15 vdd 0 bitcell
xrow_cell9 vdd vdd wl15 vdd 0 bitcell
xrow_cell10 vdd vdd wl15 vdd 0 bitcell
xrow_cell11 vdd vdd wl15 vdd 0 bitcell
xrow_cell12 vdd vdd wl15 vdd 0 bitcell
xrow_cell13 vdd vdd wl15 vdd 0 bitcell
xrow_cell14 vdd vdd wl15 vdd 0 bitcell
xrow_cell15 vdd vdd wl15 vdd 0 bitcell

* wordline wire, as in the array
cwire_wl0 wl0 0 6.4f
cwire_wl1 wl1 0 6.4f
cwire_wl2 wl2 0 6.4f
cwire_wl3 wl3 0 6.4f
cwire_wl4 wl4 0 6.4f
cwire_wl5 wl5 0 6.4f
cwire_wl6 wl6 0 6.4f
cwire_wl7 wl7 0 6.4f
cwire_wl8 wl8 0 6.4f
cwire_wl9 wl9 0 6.4f
cwire_wl10 wl10 0 6.4f
cwire_wl11 wl11 0 6.4f
cwire_wl12 wl12 0 6.4f
cwire_wl13 wl13 0 6.4f
cwire_wl14 wl14 0 6.4f
cwire_wl15 wl15 0 6.4f

* precharge and column mux as loads of pre_n, rclk and wclk
xprecharge0 vdd vdd pre_n vdd precharge
xprecharge1 vdd vdd pre_n vdd precharge
xprecharge2 vdd vdd pre_n vdd precharge
xprecharge3 vdd vdd pre_n vdd precharge
xprecharge4 vdd vdd pre_n vdd precharge
xprecharge5 vdd vdd pre_n vdd precharge
xprecharge6 vdd vdd pre_n vdd precharge
xprecharge7 vdd vdd pre_n vdd precharge
xprecharge8 vdd vdd pre_n vdd precharge
xprecharge9 vdd vdd pre_n vdd precharge
xprecharge10 vdd vdd pre_n vdd precharge
xprecharge11 vdd vdd pre_n vdd precharge
xprecharge12 vdd vdd pre_n vdd precharge
xprecharge13 vdd vdd pre_n vdd precharge
xprecharge14 vdd vdd pre_n vdd precharge
xprecharge15 vdd vdd pre_n vdd precharge
xmux vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ a4 a5 rd_en rclk wclk pre_n tm din_l0 din_l1 din_l2 din_l3 mux_dl0 mux_dl1 mux_dl2 mux_dl3
+ mux_dlb0 mux_dlb1 mux_dlb2 mux_dlb3 vdd 0 column_mux

* amplifier inputs: each split source behind an estimated 5 kOhm of read mux, with 8 fF of
* mux junction and wire and the test switch on each data line
xtest ta_p ta_n tm 0 vdd inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 vdd 0 test_switch
vta_p ta_p 0 {vdd - 0.05}
vta_n ta_n 0 {vdd - 0.05}
rinp0 source_inp0 inp0 5k
rinp1 source_inp1 inp1 5k
rinp2 source_inp2 inp2 5k
rinp3 source_inp3 inp3 5k
rinn0 source_inn0 inn0 5k
rinn1 source_inn1 inn1 5k
rinn2 source_inn2 inn2 5k
rinn3 source_inn3 inn3 5k
cinp0 inp0 0 8f
cinp1 inp1 0 8f
cinp2 inp2 0 8f
cinp3 inp3 0 8f
cinn0 inn0 0 8f
cinn1 inn1 0 8f
cinn2 inn2 0 8f
cinn3 inn3 0 8f

* amplifiers, wells at code 0
xsense inp0 inp1 inp2 inp3 inn0 inn1 inn2 inn3 sae pwa0 pwa1 pwa2 pwa3 pwb0 pwb1 pwb2 pwb3
+ out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd 0 sense_columns
vtrim_en trim_en 0 {vdd}
xstring trim_en t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd 0 trim_string
xwell0 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 0 0 0 0 0 pwa0 pwb0 vdd 0 well_bias
xwell1 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 0 0 0 0 0 pwa1 pwb1 vdd 0 well_bias
xwell2 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 0 0 0 0 0 pwa2 pwb2 vdd 0 well_bias
xwell3 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 0 0 0 0 0 pwa3 pwb3 vdd 0 well_bias

* output latches with the read bench's q loads
xlatch0 out0 outb0 q0 vdd 0 output_latch
xlatch1 out1 outb1 q1 vdd 0 output_latch
xlatch2 out2 outb2 q2 vdd 0 output_latch
xlatch3 out3 outb3 q3 vdd 0 output_latch
xload0 q0 0 0 vio vio qn0 sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vio vio qn1 sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vio vio qn2 sky130_fd_sc_hd__inv_1
xload3 q3 0 0 vio vio qn3 sky130_fd_sc_hd__inv_1
cload0 q0 0 20f
cload1 q1 0 20f
cload2 q2 0 20f
cload3 q3 0 20f

* Start every row cell with q low, because a symmetric cell left at its operating point
* sits metastable and loads the wordline differently.
.ic v(xrow_cell0.q)=0 v(xrow_cell0.qb)={vdd}
.ic v(xrow_cell1.q)=0 v(xrow_cell1.qb)={vdd}
.ic v(xrow_cell2.q)=0 v(xrow_cell2.qb)={vdd}
.ic v(xrow_cell3.q)=0 v(xrow_cell3.qb)={vdd}
.ic v(xrow_cell4.q)=0 v(xrow_cell4.qb)={vdd}
.ic v(xrow_cell5.q)=0 v(xrow_cell5.qb)={vdd}
.ic v(xrow_cell6.q)=0 v(xrow_cell6.qb)={vdd}
.ic v(xrow_cell7.q)=0 v(xrow_cell7.qb)={vdd}
.ic v(xrow_cell8.q)=0 v(xrow_cell8.qb)={vdd}
.ic v(xrow_cell9.q)=0 v(xrow_cell9.qb)={vdd}
.ic v(xrow_cell10.q)=0 v(xrow_cell10.qb)={vdd}
.ic v(xrow_cell11.q)=0 v(xrow_cell11.qb)={vdd}
.ic v(xrow_cell12.q)=0 v(xrow_cell12.qb)={vdd}
.ic v(xrow_cell13.q)=0 v(xrow_cell13.qb)={vdd}
.ic v(xrow_cell14.q)=0 v(xrow_cell14.qb)={vdd}
.ic v(xrow_cell15.q)=0 v(xrow_cell15.qb)={vdd}

.option method=gear
* Bypass devices whose terminal voltages did not move (design notes, Benches too slow for
* the CI budget)
.option bypass=1
