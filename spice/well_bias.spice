* stub
.subckt well_bias a
.ends well_bias
