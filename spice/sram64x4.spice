* sram64x4 top level

.include bitcell.spice
.include bitcell_array.spice
.include precharge.spice
.include row_decoder.spice
.include column_mux.spice
.include sense_timer.spice
.include sense_columns.spice
.include output_latch.spice
.include test_switch.spice
.include cal_level.spice
.include trim_string.spice
.include well_bias.spice
.include ../build/sequencer.spice

.subckt sram64x4 clk rst_n ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ q0 q1 q2 q3 trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim_auto trim_done trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ trim_q6 trim_q7 trim_q8 trim_q9 trim_q10 trim_q11 trim_q12 trim_q13 trim_q14 trim_q15
+ test_en ta_p ta_n vdd vss

* sequencer and power-up trim search
xsequencer clk rst_n ce we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 test_en
+ rclk wclk tm rd_en a0 a1 a2 a3 a4 a5 din_l0 din_l1 din_l2 din_l3
+ trim_auto trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 q0 q1 q2 q3 cal half0 half1 half2 half3
+ trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 trim_q6 trim_q7 trim_q8 trim_q9 trim_q10 trim_q11
+ trim_q12 trim_q13 trim_q14 trim_q15 trim_done vdd vss sequencer

* timing
xtimer rclk wclk tm wl_en sae pre_n vdd vss sense_timer

* rows
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder

* array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vdd vss bitcell_array

* bitline precharge
xprecharge0 bl0 blb0 pre_n vdd precharge
xprecharge1 bl1 blb1 pre_n vdd precharge
xprecharge2 bl2 blb2 pre_n vdd precharge
xprecharge3 bl3 blb3 pre_n vdd precharge
xprecharge4 bl4 blb4 pre_n vdd precharge
xprecharge5 bl5 blb5 pre_n vdd precharge
xprecharge6 bl6 blb6 pre_n vdd precharge
xprecharge7 bl7 blb7 pre_n vdd precharge
xprecharge8 bl8 blb8 pre_n vdd precharge
xprecharge9 bl9 blb9 pre_n vdd precharge
xprecharge10 bl10 blb10 pre_n vdd precharge
xprecharge11 bl11 blb11 pre_n vdd precharge
xprecharge12 bl12 blb12 pre_n vdd precharge
xprecharge13 bl13 blb13 pre_n vdd precharge
xprecharge14 bl14 blb14 pre_n vdd precharge
xprecharge15 bl15 blb15 pre_n vdd precharge

* columns and write drivers
xmux bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ a4 a5 rd_en rclk wclk pre_n tm din_l0 din_l1 din_l2 din_l3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3
+ vdd vss column_mux

* test access and calibration level
xtest ta_p ta_n tm cal level dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd vss test_switch
xlevel cal level vdd vss cal_level

* sense amplifiers
xsense dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 sae pwa0 pwa1 pwa2 pwa3 pwb0 pwb1 pwb2 pwb3
+ out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd vss sense_columns

* offset trim
xtrim trim_en t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vss trim_string
xwell0 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim_q0 trim_q1 trim_q2 trim_q3 half0 pwa0 pwb0 vdd vss well_bias
xwell1 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim_q4 trim_q5 trim_q6 trim_q7 half1 pwa1 pwb1 vdd vss well_bias
xwell2 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim_q8 trim_q9 trim_q10 trim_q11 half2 pwa2 pwb2 vdd vss well_bias
xwell3 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim_q12 trim_q13 trim_q14 trim_q15 half3 pwa3 pwb3 vdd vss well_bias

* outputs
xlatch0 out0 outb0 q0 vdd vss output_latch
xlatch1 out1 outb1 q1 vdd vss output_latch
xlatch2 out2 outb2 q2 vdd vss output_latch
xlatch3 out3 outb3 q3 vdd vss output_latch

.ends sram64x4
