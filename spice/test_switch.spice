* stub
.subckt test_switch a
.ends test_switch
