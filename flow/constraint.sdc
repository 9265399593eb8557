# Self-test controller constraints

current_design bist

set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate and port electricals
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set macro_inputs [get_ports {mem_re mem_we mem_a[*] mem_d[*]}]
set status_outputs [get_ports {done fail fail_address[*] fail_bit[*]}]

# Count port delays from the mean clock arrival at the registers, where the macro's CLK is assumed to arrive
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Macro setup and hold, 0.5 ns each at its rising CLK
set_output_delay {*}$outside -max 0.5 $macro_inputs
set_output_delay {*}$outside -min -0.5 $macro_inputs

# Macro access time
# The 0.5 ns minimum is an assumption. It lies below the shortest access at any corner, where Q cannot move earlier.
set_input_delay {*}$outside -max 4.5 [get_ports {mem_q[*]}]
set_input_delay {*}$outside -min 0.5 [get_ports {mem_q[*]}]

# Reset and status
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max [expr {$clk_period / 2}] $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs
