# spec.tcl - the routed block's timing spec, the one place these values are stated.
# Sourced by constraint.sdc (path in env BLOCK_SPEC, set by config.mk), by block/Makefile
# (corners) and by spec_check.tcl, which compares what OpenSTA applied with it.
# Times in ns, capacitance in pF (the kit Liberty's units).

set spec(clock)        core_clock   ;# on port clk
set spec(clock_port)   clk
set spec(period)       10.0
# Inputs and outputs other than the clock, relative to core_clock.
set spec(input_delay)  2.0
set spec(output_delay) 2.0
# Setup and hold alike.
set spec(uncertainty)  0.1
# What drives every input but the clock, and what every output drives.
set spec(driving_cell) sky130_fd_sc_hd__buf_2
set spec(driving_pin)  X
set spec(load)         0.01
# On-chip variation: cell and net delays, data and clock paths.
set spec(derate_early) 0.95
set spec(derate_late)  1.05
# Design limits. Liberty pin limits still apply (the tighter wins): the kit's x1 cells
# allow 0.08 pF (ss) to 0.13 pF (tt), our gate's GCLK 0.1 pF; transition 1.5 ns is the
# kit's default_max_transition.
set spec(max_transition)  1.5
set spec(max_capacitance) 0.1
set spec(max_fanout)      16

# Parasitic (RC) corners: name -> the SPEF the flow writes for it (in its results folder).
# The sky130hd platform's OpenRCX rules (rcx_patterns.rules) hold a single model
# (DensityModel 0, which final_report.tcl extracts), so there is one RC corner.
set spec(rc_corners) {rcx_nom 6_final.spef}
# Liberty corner -> RC corner it is timed with. Both use the one RC corner there is.
set spec(corners) {tt_025C_1v80 rcx_nom ss_100C_1v60 rcx_nom}
# The corner the flow places, sizes and routes at.
set spec(flow_corner) tt_025C_1v80
