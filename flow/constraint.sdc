current_design gonda_cal

# The conversion clock is 1 MHz. We time at 10 ns instead, so that a slow or badly
# buffered path still shows as a negative slack rather than hiding in a 1 us budget.
set period 10.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  $io_delay -clock clk [get_ports comp]
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {comp rst_n}]
set_load 0.02 [all_outputs]

# rst_n comes from the power-on reset with no relation to clk. Every register but the
# synchroniser holds its reset value for two edges after release, so a recovery miss
# there changes nothing.
set_false_path -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
