# Phase generator constraints

current_design phase_gen

# Clock, 2.56 MHz
set clock_period 390.625
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
# Each output drives one small inverter of the analog clock buffers.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Bound the static inputs
# EN, READY and DT are static pins, asynchronous to CLK. Reset release is
# synchronised inside the logic and DT is sampled while the counter is parked or
# once a period, so they get a loose delay bound and no hold check.
set static_inputs [get_ports {en ready dt[*]}]
set_input_delay 0 -clock clk $static_inputs
set_max_delay 20 -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# Settle the outputs within 10 ns of the clock edge
set output_budget 10
set_output_delay -clock clk -max [expr {$clock_period - $output_budget}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
