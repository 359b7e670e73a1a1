# Keep the clock buffer and the gated clock drivers
set_dont_touch [get_cells {clock_buffer read_buffer write_buffer}]
