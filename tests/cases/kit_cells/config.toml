[[cell]]
name = "sense_columns"
layout = "build/gds/sense_columns.gds"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""
parasitics = "rc"

[[cell]]
name = "sky130_fd_sc_hd__dlrtn_1"
schematic = ""
parasitics = "c"
