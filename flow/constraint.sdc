current_design sar_control

set period 27.78
set half_period [expr {$period / 2}]

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The comparators decide after the falling edge and their NOR latches hold the
# decision through the following high phase, so both decisions are launched by
# the falling edge. The bounds hold the decision bench's slowest settled
# decision (0.5 LSB, coarse comparator at ss_cold, 7.5 ns) and its earliest
# change (large input at ff_hot, 0.7 ns) with margin.
set decisions [get_ports {cmp_main cmp_coarse}]
set_input_delay -clock clk -clock_fall -max 8.5 $decisions
set_input_delay -clock clk -clock_fall -min 0.5 $decisions

# controls from the digital side
set controls [get_ports {start trim[*] test_en test_code[*]}]
set_input_delay -clock clk -max [expr {0.3 * $period}] $controls
set_input_delay -clock clk -min 0.0 $controls

# rst_n is asynchronous and only clears reset_sync, whose release is
# synchronised, so removal is not checked and recovery bounds it to a period.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The switch drivers have no capturing edge. Every output must settle within
# 5 ns of the edge that launches it, and the gated array outputs are launched
# by both edges, so the budget is set against each edge.
set output_budget 5.0
set_output_delay -clock clk -max [expr {$half_period - $output_budget}] [all_outputs]
set_output_delay -clock clk -clock_fall -max [expr {$half_period - $output_budget}] -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
