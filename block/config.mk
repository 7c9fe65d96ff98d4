# ORFS design config for the clock-gated register bank (block sign-off of the clock gates).
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; block/Makefile exports the BANK_* and
# BLOCK_* variables used here. Do not call the flow directly without them.
export DESIGN_NAME     = $(BANK_TOP)
export DESIGN_NICKNAME = $(BANK_TOP)
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(BANK_VERILOG)
export SDC_FILE        = $(BLOCK_DIR)/constraint.sdc
# The SDC takes every value from the spec (block/spec.tcl).
export BLOCK_SPEC      = $(BLOCK_DIR)/spec.tcl
# ORFS would sed the period out of the SDC text (it finds "$$spec(period)"): give it in ps.
export ABC_CLOCK_PERIOD_IN_PS := $(shell echo 'source $(BLOCK_SPEC); puts [expr {round($$spec(period) * 1000)}]' | tclsh)

# Project cells (empty while the kit's cell stands in; the kit cell is in the platform files).
export ADDITIONAL_LEFS = $(BLOCK_EXTRA_LEFS)
export ADDITIONAL_LIBS = $(BLOCK_EXTRA_LIBS)
export ADDITIONAL_GDS  = $(BLOCK_EXTRA_GDS)

# Size: a square die of BANK_DIE um (block/Makefile grows it with the cell count; the
# platform PDN needs a core of about 30 um for its met4/met5 straps).
export DIE_AREA        = 0 0 $(BANK_DIE) $(BANK_DIE)
export CORE_AREA       = $(BANK_CORE)
export PLACE_DENSITY   = 0.55

# Keep the gates and flops exactly as written (no resizing or removal); lifted around CTS,
# which must reconnect their CLK pins (ODB-0370 under dont_touch).
# Also lifted around PDN and the final report, whose global_connect skips dont_touch
# instances (ODB-0383) and would leave their power pins unconnected.
export PRE_FLOORPLAN_TCL    = $(BLOCK_DIR)/dont_touch.tcl
export PRE_PDN_TCL          = $(BLOCK_DIR)/dont_touch_lift.tcl
export POST_PDN_TCL         = $(BLOCK_DIR)/dont_touch.tcl
export PRE_CTS_TCL          = $(BLOCK_DIR)/dont_touch_lift.tcl
export POST_CTS_TCL         = $(BLOCK_DIR)/dont_touch.tcl
export PRE_FINAL_REPORT_TCL = $(BLOCK_DIR)/dont_touch_lift.tcl
# No timing repair while dont_touch is lifted.
export SKIP_CTS_REPAIR_TIMING = 1

# Reproducible and fast.
export OR_SEED          = 1
export SKIP_LAST_GASP   = 1
export TNS_END_PERCENT  = 100
export EQUIVALENCE_CHECK = 0
