* The cells of bench cell
* bitcell
.subckt bitcell a
.ends
* precharge
.subckt precharge a
.ends
* sky130_fd_sc_hd__buf_2, extracted by Magic
.subckt sky130_fd_sc_hd__buf_2 A X
.ends
