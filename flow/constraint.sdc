current_design prastim_sequencer

set period 1000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
