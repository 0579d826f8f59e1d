# penbolo search logic constraints

current_design penbolo_search

# Constrain the clock at 100 ns (10 MHz). The channel clocks the logic at 100 kHz, so this
# leaves a factor of 100 over the bench clock and the flow has no reason to upsize for speed.
set clock_period 100.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports clk]

# bench strobes and outputs
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
