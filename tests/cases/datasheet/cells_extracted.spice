* The cells of bench read
* sense_columns, extracted by Magic
.subckt sense_columns a b
.ends
* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A Y
.ends
* sense_timer
.subckt sense_timer a
.ends
* bitcell
.subckt bitcell a
.ends
