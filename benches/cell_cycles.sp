* Bitcell write and read through the periphery

* Place the cell first, so that it takes the same mismatch draw as in the DC deck.
xcell bl0 blb0 wl0 vdd 0 bitcell

* supplies
vvdd vdd 0 {vdd}
vvio vio 0 {vdd}

* rest of column 0 and row 0
* A full column measures 11.2 fF on each bitline and this cell with its precharge 1.5 fF,
* so 9.7 fF stands for the other 15 cells and the wire. A full wordline measures 18.9 fF.
cbitline bl0 0 9.7f
cbitline_b blb0 0 9.7f
cwordline wl0 0 18.1f

* timer, row 0 of the decoder, precharge
xtimer rclk wclk 0 wl_en sae pre_n vdd 0 sense_timer
xdecoder 0 0 0 0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xprecharge0 bl0 blb0 pre_n vdd precharge

* Hold the other 15 columns at vdd. Their precharge blocks stay, because they load pre_n.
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

* column 0 of bit 0 selected, with the amplifier input and test switch on its data lines
xmux bl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ blb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 vdd rclk wclk pre_n 0 din0 0 0 0 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 vdd 0 column_mux
cinput dl0 0 17f
cinput_b dlb0 0 17f

* write 0, read, write 1, read, one 50 MHz cycle each
vwclk source_wclk 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 45n 0 45.2n {vdd} 55n {vdd} 55.2n 0)
vrclk source_rclk 0 pwl(0 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0)
vdin source_din 0 pwl(0 0 40n 0 40.2n {vdd})
xbuffer_wclk source_wclk 0 0 vio vio wclk sky130_fd_sc_hd__clkbuf_4
xbuffer_rclk source_rclk 0 0 vio vio rclk sky130_fd_sc_hd__clkbuf_4
xbuffer_din source_din 0 0 vio vio din0 sky130_fd_sc_hd__buf_2

* Clamp q high through the operating point, because a nodeset alone left the cell
* metastable at fs. The first write overwrites it.
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* as the idle precharge and mux columns do through the whole run
.option bypass=1

* Let the step grow to 1 ns while the cell is idle, and tighten the truncation error
* sevenfold so that the wordline and data edges still take short steps. The wordline
* widths then land within 10 ps of a 0.02 ns step on the samples checked, where a fixed
* 0.1 ns step was up to 80 ps off (design notes, Benches too slow for the CI budget).
.option trtol=1

.control
save v(xcell.q) v(xcell.qb) v(wl0)
tran 0.1n 85n 0 1n
wrdata cell_cycles.txt v(xcell.q) v(xcell.qb) v(wl0)
print @m.xcell.xpd_q.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpd_qb.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpa_q.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpa_qb.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpu_q.msky130_fd_pr__pfet_01v8[delvto] @m.xcell.xpu_qb.msky130_fd_pr__pfet_01v8[delvto] > cell_draw_cycles.txt
.endc
