# Keep the gated clock drivers
set_dont_touch [get_cells {read_buffer write_buffer}]
