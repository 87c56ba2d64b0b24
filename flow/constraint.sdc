current_design gonda_cal

# VOTE clocks the logic once a conversion, 33 to 57 ns after CLK rises (fast to slow, timing
# bench). The comparator's decision comes with STROBE, 11 to 19 ns before VOTE, and the new trim
# code must have settled 120 ns before PH1 falls, 500 ns after CLK rises, so that X's reset can
# absorb the plate kick (trim_margin row). Both windows are timed against VOTE's edges.
set period 1000.0
set comp_before_vote 5.0
set trim_window [expr {500.0 - 57.0 - 120.0}]

create_clock -name vote -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks vote]

# COMPARATOR INPUT
# COMP changes only at STROBE, so it holds for most of a period after each VOTE edge.
set_input_delay -max [expr {$period - $comp_before_vote}] -clock vote [get_ports comp]
set_input_delay -min [expr {$period - 19.0}] -clock vote [get_ports comp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {comp rst_n}]

# TRIM WINDOW
set_output_delay -max [expr {$period - $trim_window}] -clock vote [all_outputs]
set_output_delay -min 0.0 -clock vote [all_outputs]
set_load 0.02 [all_outputs]

# rst_n comes from the power-on reset with no relation to VOTE. Every register but the
# synchroniser holds its reset value for two edges after release, so a recovery miss
# there changes nothing.
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
