# Clock-gated register bank. Port names from block/gen_bank.tcl.

set clk_period 10.0
set io_pct     0.2
create_clock -name core_clock -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks core_clock]

set_input_delay  [expr {$clk_period * $io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_pct}] -clock core_clock [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
