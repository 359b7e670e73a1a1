* Sense slice

* Uses the kit cells sky130_fd_sc_hd__buf_4 and sky130_fd_sc_hd__inv_1.
* trim[4i+3] is the sign of amplifier i and trim[4i+2:4i] its code.

.subckt sense_slice ta_p ta_n tm sae_in trim_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd vss

* shared tap string
xstring trim_en t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vss trim_string

* well bias, one per amplifier
xbias0 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim0 trim1 trim2 trim3 vss bias_a0 bias_b0 vdd vss well_bias
xbias1 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim4 trim5 trim6 trim7 vss bias_a1 bias_b1 vdd vss well_bias
xbias2 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim8 trim9 trim10 trim11 vss bias_a2 bias_b2 vdd vss well_bias
xbias3 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 trim12 trim13 trim14 trim15 vss bias_a3 bias_b3 vdd vss well_bias

* well current probes
vwell_a0 bias_a0 pwa0 0
vwell_b0 bias_b0 pwb0 0
vwell_a1 bias_a1 pwa1 0
vwell_b1 bias_b1 pwb1 0
vwell_a2 bias_a2 pwa2 0
vwell_b2 bias_b2 pwb2 0
vwell_a3 bias_a3 pwa3 0
vwell_b3 bias_b3 pwb3 0

* test inputs onto the data lines, calibration off
xswitch ta_p ta_n tm vss vdd dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd vss test_switch

* estimated column mux junctions and wire, 8 fF a data line
cdl0 dl0 vss 8f
cdlb0 dlb0 vss 8f
cdl1 dl1 vss 8f
cdlb1 dlb1 vss 8f
cdl2 dl2 vss 8f
cdlb2 dlb2 vss 8f
cdl3 dl3 vss 8f
cdlb3 dlb3 vss 8f

* sense enable driver
xsae_buf sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

* amplifiers
xsense dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 sae pwa0 pwa1 pwa2 pwa3 pwb0 pwb1 pwb2 pwb3 out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd vss sense_columns

* output latches, each q into an inverter and 20 fF
xlatch0 out0 outb0 q0 vdd vss output_latch
xlatch1 out1 outb1 q1 vdd vss output_latch
xlatch2 out2 outb2 q2 vdd vss output_latch
xlatch3 out3 outb3 q3 vdd vss output_latch
xq_load0 q0 vss vss vdd vdd q_load0 sky130_fd_sc_hd__inv_1
xq_load1 q1 vss vss vdd vdd q_load1 sky130_fd_sc_hd__inv_1
xq_load2 q2 vss vss vdd vdd q_load2 sky130_fd_sc_hd__inv_1
xq_load3 q3 vss vss vdd vdd q_load3 sky130_fd_sc_hd__inv_1
cq0 q0 vss 20f
cq1 q1 vss 20f
cq2 q2 vss 20f
cq3 q3 vss 20f

.ends sense_slice
