* Bitcell read butterfly and write sweeps

.param start_high=1
.csparam vdd_value={vdd}

* Place the cell first, so that it takes the same mismatch draw as in the cycle deck.
xcell bl blb wl vdd 0 bitcell

* supplies, wordline and bitlines
vvdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* Force q or qb through 1 mOhm during its own sweep and leave it open (1e15 Ohm) otherwise.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e15
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e15

* Every DC point is solved afresh from this nodeset in HSPICE mode, so it sets the stored value.
.nodeset v(xcell.q)={vdd*start_high} v(xcell.qb)={vdd*(1-start_high)}

* Tighten reltol so that the butterfly points agree to well under 1 mV.
.options reltol=1e-5

.control
* read butterfly
alter rforce_q = 1m
dc vforce_q 0 $&vdd_value 2m
wrdata cell_butterfly_q.txt v(xcell.qb)
alter rforce_q = 1e15
alter rforce_qb = 1m
dc vforce_qb 0 $&vdd_value 2m
wrdata cell_butterfly_qb.txt v(xcell.q)
alter rforce_qb = 1e15

* write 0, bl falling from vdd with q high
dc vbl $&vdd_value 0 -2m
wrdata cell_write_bl.txt v(xcell.q) v(xcell.qb)
print @m.xcell.xpd_q.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpd_qb.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpa_q.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpa_qb.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpu_q.msky130_fd_pr__pfet_01v8[delvto] @m.xcell.xpu_qb.msky130_fd_pr__pfet_01v8[delvto] > cell_draw_dc.txt

* write 1, blb falling from vdd with q low
alterparam start_high=0
reset
dc vblb $&vdd_value 0 -2m
wrdata cell_write_blb.txt v(xcell.q) v(xcell.qb)
print @m.xcell.xpd_q.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpd_qb.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpa_q.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpa_qb.msky130_fd_pr__nfet_01v8[delvto] @m.xcell.xpu_q.msky130_fd_pr__pfet_01v8[delvto] @m.xcell.xpu_qb.msky130_fd_pr__pfet_01v8[delvto] > cell_draw_reset.txt

* Past the flip, a point solved from the old value's nodeset can land on the
* unstable balance point, so each written value is also swept from its own nodeset.
* written 0 held, bl falling with q low
dc vbl $&vdd_value 0 -2m
wrdata cell_write_bl_held.txt v(xcell.q) v(xcell.qb)

* written 1 held, blb falling with q high
alterparam start_high=1
reset
dc vblb $&vdd_value 0 -2m
wrdata cell_write_blb_held.txt v(xcell.q) v(xcell.qb)
.endc
