# Sequencer constraints

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# Host flip-flops launch every input on the rising edge
set host_inputs [get_ports {rst_n ce we addr[*] din[*] test_en}]
set_input_delay -clock clk -max 8.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# Latched outputs feed the decoder and write drivers. They must settle 1 ns
# before the rising edge and hold for 4 ns after it, until the wordline is off.
set latched_outputs [get_ports {a[*] din_l[*] tm rd_en}]
set_output_delay -clock clk -max 1.0 $latched_outputs
set_output_delay -clock clk -min -4.0 $latched_outputs

# The gated clocks are timed as data so that their rise stays within 2 ns of
# clk, because it counts in the read access time. Their fall is left free.
set_output_delay -clock clk -max [expr {$period - 2.0}] -rise [get_ports {rclk wclk}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
