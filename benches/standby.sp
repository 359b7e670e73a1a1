* sram64x4 standby current, clock stopped, trim at full code
.include ../spice/sram64x4.spice
.include standby_stimulus.spice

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

* array share
* A second bitcell_array on its own supply gives the array's part, because the macro's
* supply cannot be split without an ammeter inside it. At the operating point its
* wordline is high and bl is held at 0, which writes a 0 into every cell. A cell leaks
* the same with either value, so this stands in for the checkerboard in the macro.
varray vdd_array 0 {vdd}
v_array_bl source_array_bl 0 pwl(0 0 4n 0 4.2n {vdd})
.ic v(array_bl)=0
v_array_wl source_array_wl 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
xbuffer_array_wl source_array_wl 0 0 vio vio array_wl sky130_fd_sc_hd__buf_2
xhold_bl source_array_bl array_bl 0 sky130_fd_pr__res_high_po w=0.35 l=2
xhold_blb vdd_array array_blb 0 sky130_fd_pr__res_high_po w=0.35 l=2
xarray array_wl array_wl array_wl array_wl array_wl array_wl array_wl array_wl
+ array_wl array_wl array_wl array_wl array_wl array_wl array_wl array_wl
+ array_bl array_bl array_bl array_bl array_bl array_bl array_bl array_bl
+ array_bl array_bl array_bl array_bl array_bl array_bl array_bl array_bl
+ array_blb array_blb array_blb array_blb array_blb array_blb array_blb array_blb
+ array_blb array_blb array_blb array_blb array_blb array_blb array_blb array_blb
+ vdd_array 0 bitcell_array

* output latch state
* Start every output latch at q = 0, which leaks about 0.08 uA a bit more than q = 1 at ff,
* so the figure does not rest on the state that the operating point happens to pick.
.ic v(xdut.xlatch0.held)=0 v(xdut.xlatch1.held)=0 v(xdut.xlatch2.held)=0 v(xdut.xlatch3.held)=0

* Bypass the evaluation of devices whose terminal voltages moved less than the tolerances,
* which every cell of both arrays does with the clock stopped (design notes, Benches too
* slow for the CI budget)
.option bypass=1

.save i(vvdd) i(varray) i(v_array_bl)

.control
* run with the trim string enabled, averaged once the wells have settled
* With the clock stopped the step may grow to 10 ns, which takes 93 points in place of
* 444 and moved the figure by 0.1 nA (design notes, Third cut of the CI time)
tran 1n 400n 0 10n
meas tran idd avg i(vvdd) from=300n to=400n
meas tran array_cells avg i(varray) from=300n to=400n
meas tran array_bitlines avg i(v_array_bl) from=300n to=400n
let idd_ua = -1e6 * idd
let array_ua = -1e6 * (array_cells + array_bitlines)
echo "idd_ua = $&idd_ua"
echo "array_ua = $&array_ua"
set idd_on = $&idd_ua
set array_share = $&array_ua

* rerun with trim_en low
* Both runs start from the same .ic state, so the difference is the string's share.
alter @v_trim_en[pwl] = [ 0 0 ]
tran 1n 400n 0 10n
meas tran idd_off avg i(vvdd) from=300n to=400n
let string_ua = $idd_on + 1e6 * idd_off
let periphery_ua = $idd_on - string_ua - $array_share
echo "string_ua = $&string_ua"
echo "periphery_ua = $&periphery_ua"
.endc

.end
