# Houlux sequencer constraints: 20 MHz, 5% derate, port budgets from the registers' mean clock arrival
source /opt/signoff/sdc.tcl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from a small buffer on the same die; outputs into the channel's pin drivers and the ADC's logic
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.05 [all_outputs]
set_max_transition 1.5 [current_design]

# a fifth of the period each way for the logic outside, and no minimum delay there (0 ns)
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
