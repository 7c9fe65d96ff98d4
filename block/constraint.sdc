# Clock-gated register bank. Port names from block/gen_bank.tcl; every value from the spec
# (block/spec.tcl, path in env BLOCK_SPEC: ORFS and OpenSTA evaluate an SDC as Tcl).
source $::env(BLOCK_SPEC)

create_clock -name $spec(clock) -period $spec(period) [get_ports $spec(clock_port)]
set_clock_uncertainty $spec(uncertainty) [get_clocks $spec(clock)]

set_input_delay  $spec(input_delay)  -clock $spec(clock) [all_inputs -no_clocks]
set_output_delay $spec(output_delay) -clock $spec(clock) [all_outputs]
set_driving_cell -lib_cell $spec(driving_cell) -pin $spec(driving_pin) [all_inputs -no_clocks]
set_load $spec(load) [all_outputs]

set_timing_derate -early $spec(derate_early)
set_timing_derate -late  $spec(derate_late)

set_max_transition  $spec(max_transition)  [current_design]
set_max_capacitance $spec(max_capacitance) [current_design]
set_max_fanout      $spec(max_fanout)      [current_design]
