set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from on-chip logic and the oscillator's output buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# fout and rst_n have no phase relation to clk and reach only the first flops of
# their synchronisers, which take any arrival. They keep the plain input budget
# rather than a false path, so their wires are still sized and kept short.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr 0.3 * $period] -clock clk $inputs
set_input_delay -min 0.5 -clock clk $inputs

# outputs to the analog blocks' switch gates and to the chip's logic
set_output_delay -max [expr 0.3 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
