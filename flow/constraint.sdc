# ts_logic at 100 MHz
current_design ts_logic

set period 10.0
set io_delay 2.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Five per cent on every cell and net delay, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Ports
set clocked_inputs [get_ports {rst_n start gain* offset*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max $io_delay -clock clk $clocked_inputs
set_input_delay -min 0 -clock clk $clocked_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# comp comes from the comparator, asynchronous to clk, and enters through the edge sampler's
# two-stage synchronisers. The zero input delay only gives its paths a launch clock: the max delay
# below replaces the cycle as their bound, and hold is left unchecked
set_input_delay 0 -clock clk [get_ports comp]
set_max_delay 2.0 -from [get_ports comp]
set_false_path -hold -from [get_ports comp]
