# ------------------------------------------------------------------------------------------------
# kasel_trim.sdc    constraints of the trim logic
# ------------------------------------------------------------------------------------------------
current_design kasel_trim

set ref_period      50.0
set div16_period    6.5
set crossing_bound  5.0
set input_max       10.0
set input_min       1.0
set output_max      10.0
set output_min      0.0

# ------------------------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------------------------
create_clock -name clk_ref -period $ref_period   [get_ports clk_ref]
create_clock -name div16   -period $div16_period [get_ports div16]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------------------------
# Tester pins
# ------------------------------------------------------------------------------------------------
set inputs  [get_ports {rst_n start}]
set outputs [get_ports {code[*] done out_of_range}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk_ref div16 rst_n start}]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk_ref -max $input_max  $inputs
set_input_delay  -clock clk_ref -min $input_min  $inputs
set_output_delay -clock clk_ref -max $output_max $outputs
set_output_delay -clock clk_ref -min $output_min $outputs

# ------------------------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------------------------
# The gate and the acknowledge each cross into a two-flop synchroniser, and clk_ref reads the count
# bus only after the synchronised acknowledge has fallen. Each crossing is bounded on its data
# path alone and has no hold check. A -from clock reaches only the first flop of a synchroniser.
# None of these paths may sit in an asynchronous clock group, because a group acts as a false path
# and would outrank the bound.
set_max_delay  $crossing_bound -ignore_clock_latency -from [get_clocks clk_ref] -to [get_cells gate_sync*]
set_false_path -hold                                -from [get_clocks clk_ref] -to [get_cells gate_sync*]

set_max_delay  $crossing_bound -ignore_clock_latency -from [get_clocks div16] -to [get_cells ack_sync*]
set_false_path -hold                                -from [get_clocks div16] -to [get_cells ack_sync*]

set_max_delay  $crossing_bound -ignore_clock_latency -from [get_cells div16_count*] -to [get_clocks clk_ref]
set_false_path -hold                                -from [get_cells div16_count*] -to [get_clocks clk_ref]

# rst_n clears the div16 reset synchroniser asynchronously. The bound counts from the tester's
# clk_ref edge, so it holds the input delay as well.
set_max_delay  [expr {$input_max + $crossing_bound}] -ignore_clock_latency \
               -from [get_ports rst_n] -to [get_cells div16_reset_sync*]
set_false_path -hold -from [get_ports rst_n] -to [get_cells div16_reset_sync*]
