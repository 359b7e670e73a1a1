* stub
.subckt sense_columns a
.ends sense_columns
