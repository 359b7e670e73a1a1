include = "config.toml"

[[cell]]
name = "sky130_fd_sc_hd__clkbuf_4"
schematic = ""
parasitics = "c"
