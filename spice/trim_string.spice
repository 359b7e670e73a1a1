* stub
.subckt trim_string a
.ends trim_string
