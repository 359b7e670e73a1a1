* Line capacitance, cell current and taps of the model bench

* supplies
vvdd vdd 0 {vdd}

* The selected column of each bit comes from model.py, with its 16 cells and wire. The
* other bitlines sit at vdd behind their read mux devices, which are off.
xprecharge3 bl3 blb3 pre_n vdd precharge
xprecharge7 bl7 blb7 pre_n vdd precharge
xprecharge11 bl11 blb11 pre_n vdd precharge
xprecharge15 bl15 blb15 pre_n vdd precharge
xmux vdd vdd vdd bl3 vdd vdd vdd bl7 vdd vdd vdd bl11 vdd vdd vdd bl15
+ vdd vdd vdd blb3 vdd vdd vdd blb7 vdd vdd vdd blb11 vdd vdd vdd blb15
+ a4 a5 rd_en rclk wclk pre_n tm din0 din1 din2 din3 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd 0 column_mux

* data-line loads: test switch off and the amplifier inputs in reset
xtest ta_p ta_n tm 0 vdd dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd 0 test_switch
vta_p ta_p 0 {vdd - 0.05}
vta_n ta_n 0 {vdd - 0.05}
xsense dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 0 0 0 0 0 0 0 0 0
+ out0 out1 out2 out3 outb0 outb1 outb2 outb3 vdd 0 sense_columns

* controls: precharge until 1 ns, then the read mux opens on group 3
va4 a4 0 {vdd}
va5 a5 0 {vdd}
vrd_en rd_en 0 {vdd}
vwclk wclk 0 0
vtm tm 0 0
vdin0 din0 0 0
vdin1 din1 0 0
vdin2 din2 0 0
vdin3 din3 0 0
vpre_n pre_n 0 pwl(0 0 1n 0 1.2n {vdd})
vrclk rclk 0 pwl(0 0 1n 0 1.2n {vdd})

* a test current out of each selected bitline from 1.5 ns
ibl3 bl3 0 pwl(0 0 1.5n 0 1.55n {test_current})
iblb3 blb3 0 pwl(0 0 1.5n 0 1.55n {test_current})
ibl7 bl7 0 pwl(0 0 1.5n 0 1.55n {test_current})
iblb7 blb7 0 pwl(0 0 1.5n 0 1.55n {test_current})
ibl11 bl11 0 pwl(0 0 1.5n 0 1.55n {test_current})
iblb11 blb11 0 pwl(0 0 1.5n 0 1.55n {test_current})
ibl15 bl15 0 pwl(0 0 1.5n 0 1.55n {test_current})
iblb15 blb15 0 pwl(0 0 1.5n 0 1.55n {test_current})

* tap string under the four well switches, trim at full code as in the read bench
vtrim_en trim_en 0 {vdd}
xstring trim_en t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd 0 trim_string
xwell0 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vdd vdd 0 0 well_a0 well_b0 vdd 0 well_bias
xwell1 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vdd vdd vdd 0 well_a1 well_b1 vdd 0 well_bias
xwell2 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vdd vdd 0 0 well_a2 well_b2 vdd 0 well_bias
xwell3 t1 t2 t3 t4 t5 t6 t7 m1 m2 m3 m4 m5 m6 m7 vdd vdd vdd vdd 0 well_a3 well_b3 vdd 0 well_bias

* one cell read with its wordline on and both bitlines held at vdd
xcell cell_bl cell_blb vdd vdd 0 bitcell
vcell_bl cell_bl 0 {vdd}
vcell_blb cell_blb 0 {vdd}
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.option method=gear

