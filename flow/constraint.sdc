# Sequencer constraints

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# Host flip-flops launch every input on the rising edge
set host_inputs [get_ports {rst_n ce we addr[*] din[*] test_en trim_auto trim_en trim[*]}]
set_input_delay -clock clk -max 8.0 $host_inputs
set_input_delay -clock clk -min 0.0 $host_inputs

# The output latches take the amplifiers' decisions within 0.5 ns of sae, which
# fires 1 to 3 ns after clk. The search samples them at the next rising edge.
set decisions [get_ports {q[*]}]
set_input_delay -clock clk -max 3.5 $decisions
set_input_delay -clock clk -min 1.0 $decisions

# Latched outputs feed the decoder and write drivers. They must settle 1 ns
# before the rising edge and hold for 4 ns after it, until the wordline is off.
set latched_outputs [get_ports {a[*] din_l[*] tm rd_en}]
set_output_delay -clock clk -max 1.0 $latched_outputs
set_output_delay -clock clk -min -4.0 $latched_outputs

# Well selects and cal must settle before the next rising edge, and trim_done
# before the host samples it there
set trim_outputs [get_ports {trim_q[*] half[*] cal trim_done}]
set_output_delay -clock clk -max 1.0 $trim_outputs
set_output_delay -clock clk -min 0.0 $trim_outputs

# The gated clocks are timed as data so that their rise stays within 2 ns of
# clk, because it counts in the read access time. Their fall is left free.
set_output_delay -clock clk -max [expr {$period - 2.0}] -rise [get_ports {rclk wclk}]

# The search's registers leave reset a full cycle before their gated clock
# first runs, because the gate opens only after the mode register is set at
# the first edge. Their removal check against the releasing edge is false.
# A sequencer built without the search has no search gate.
set search_gates [get_pins -quiet search_gate/GCLK]
if {[llength $search_gates] > 0} {
    create_generated_clock -name search_clock -source [get_ports clk] -divide_by 1 $search_gates
    set_false_path -hold -from [get_ports rst_n] -to [get_clocks search_clock]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
