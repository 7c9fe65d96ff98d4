# block/Makefile - block sign-off of the project's clock-gate cells.
#
# A clock-gated register bank (GATES_PER_CELL instances of every cell in GATE_CELLS, each
# clocking FLOPS_PER_GATE flops) is placed and routed by the ORFS sky130hd flow at the spec's
# flow corner, then checked: KLayout DRC (kit deck) + Magic DRC (full) on the merged GDS,
# Magic extraction + Netgen LVS against the final Verilog, OpenSTA at every corner of the
# spec with the flow's SPEF (setup/hold on every gate enable pin, design limits), and what
# OpenSTA applied against the spec. The spec (clock, I/O delays, derates, limits, corners)
# is block/spec.tcl; constraint.sdc takes its values from it.
#
# Use: make -C block [signoff|flow|drc|lvs|sta|spec|damage] [BLOCK_RUN=...] [GATE_CELLS=...]
# (a standalone Makefile: call it from the top Makefile with $(MAKE) -C block <target>).
# Runs land in BLOCK_RUN (default build/block; the flow's WORK_HOME).
#   signoff  flow (+ netlist check) + drc + lvs + sta + spec
#   damage   damaged inputs that each check must reject, and near-limit inputs it must
#            accept; each input and parsed report removed, emptied, cut half-way and
#            garbled, which each check must reject naming it (fails if one is misjudged)
# Every check writes its own report under BLOCK_RUN/signoff; its last line is the verdict,
# "<step>: PASS <figure>" or "<step>: FAIL <why>", and scripts/verdict.sh decides by it.
#
# Switching to the project cells: set GATE_CELLS to their names and give their files:
#   GATE_CELLS = sky130_fcg_sc_hd__icgtg_1 [more ...]
#   GATE_LEFS  = lef/...lef
#   GATE_LIBS_<corner> = lib/...__<corner>.lib for every corner of spec.tcl (the flow uses
#                the flow corner's)
#   GATE_GDS   = <GDS built from the .mag>   GATE_SPICE = <xschem netlists, one .subckt each>
# Relative paths are taken from the repository root. Kit cells need none of them.
# Requires: PDK_ROOT, FLOW_HOME; magic, netgen, klayout, sta (and the flow's tools).

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO      := $(patsubst %/,%,$(dir $(BLOCK_DIR)))
PDK       ?= sky130A

GATE_CELLS     ?= sky130_fd_sc_hd__dlclkp_1
GATES_PER_CELL ?= 2
FLOPS_PER_GATE ?= 4
FLOP_CELL      ?= sky130_fd_sc_hd__dfxtp_1
GATE_LEFS      ?=
GATE_GDS       ?=
GATE_SPICE     ?=
BANK_TOP       ?= cg_bank
# Die side (um): cell area estimate (20 um2 a flop, 25 a gate) at 35% core use, at least 40.
BANK_DIE ?= $(shell echo "$(words $(GATE_CELLS)) $(GATES_PER_CELL) $(FLOPS_PER_GATE)" | \
  awk '{g=$$1*$$2; a=g*$$3*20+g*25; s=sqrt(a/0.35)+5.5; if (s<40) s=40; printf "%.2f", int(s/0.46+1)*0.46}')
BANK_DIE := $(BANK_DIE)
# Core: one row height / two sites in from the die edge.
BANK_CORE := $(shell awk -v d=$(BANK_DIE) 'BEGIN{printf "0.92 2.72 %.2f %.2f", d-0.92, d-2.72}')
NUM_CORES      ?= 2
BLOCK_RUN      ?= $(REPO)/build/block

repo_path = $(foreach f,$(1),$(if $(filter /%,$(f)),$(f),$(REPO)/$(f)))

# The spec: its corners and the corner the flow runs at.
export BLOCK_SPEC := $(BLOCK_DIR)/spec.tcl
spec = $(shell echo 'source $(BLOCK_SPEC); puts $(1)' | tclsh)
SPEC_CORNERS := $(call spec,[dict keys $$spec(corners)])
FLOW_CORNER  := $(call spec,$$spec(flow_corner))
# Kit Liberty of a corner: the platform's copy where it has one (tt: the file the flow sizes
# with; the kit's own types VPB/VNB the wrong way round), else the kit's.
kit_lib = $(firstword $(wildcard $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__$(1).lib) \
            $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib)
# Liberty of a corner for OpenSTA (exported as STA_LIBS_<corner>).
$(foreach k,$(SPEC_CORNERS),$(eval export STA_LIBS_$(k) := $(call kit_lib,$(k)) $(call repo_path,$(GATE_LIBS_$(k)))))
KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KLAYOUT_DECK := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc

RUN      := $(abspath $(BLOCK_RUN))
SRC      := $(RUN)/src
RESULTS  := $(RUN)/results/sky130hd/$(BANK_TOP)/base
CHK      := $(RUN)/signoff
TIME     := /usr/bin/time -f "%e s elapsed, %M KB peak" -o

export BLOCK_DIR BANK_TOP BANK_DIE BANK_CORE PDK NUM_CORES
export BANK_VERILOG     := $(SRC)/bank.v
export BLOCK_EXTRA_LEFS := $(call repo_path,$(GATE_LEFS))
export BLOCK_EXTRA_LIBS := $(call repo_path,$(GATE_LIBS_$(FLOW_CORNER)))
export BLOCK_EXTRA_GDS  := $(call repo_path,$(GATE_GDS))
export GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL
export BANK_LIBS  := $(call kit_lib,$(FLOW_CORNER)) $(BLOCK_EXTRA_LIBS)
export BANK_SPICE := $(KIT_SPICE) $(call repo_path,$(GATE_SPICE))

# -j1: the flow's own Makefile is not safe in parallel (under `make -j2` it asked for
# 2_1_floorplan.sdc before making it); its tools use NUM_CORES threads instead.
# In the run folder, not in HOME: the command history the flow's Yosys keeps
# (XDG_STATE_HOME, by default ~/.local/state) and the settings folder KLayout makes when the
# flow runs it with -zz to merge the GDS (KLAYOUT_HOME, by default ~/.klayout).
FLOW = env XDG_STATE_HOME=$(RUN)/state KLAYOUT_HOME=$(RUN)/klayout_home $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(BLOCK_DIR)/config.mk WORK_HOME=$(RUN) NUM_CORES=$(NUM_CORES)

GDS     := $(RESULTS)/6_final.gds
FINAL_V := $(RESULTS)/6_final.v
# A check's verdict: the last line of its report, $(call step,REPORT,COMMAND) (a missing or
# cut-short report fails; see scripts/step.mk).
VERDICT := $(REPO)/scripts/verdict.sh
include $(REPO)/scripts/step.mk

.PHONY: signoff flow verilog drc klayout_drc magic_drc lvs sta spec damage clean env-check FORCE
signoff: flow drc lvs sta spec
	@echo "block signoff: PASS ($(GATE_CELLS))"

env-check:
	@test -n "$(PDK_ROOT)" && test -d "$(PDK_ROOT)/$(PDK)" || { echo "block: FAIL PDK_ROOT/PDK not set or missing"; exit 1; }
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "block: FAIL FLOW_HOME not set or has no Makefile"; exit 1; }
	@test -n "$(SPEC_CORNERS)" && test -n "$(FLOW_CORNER)" || { echo "block: FAIL no corners in $(BLOCK_SPEC)"; exit 1; }
	@$(if $(GATE_LEFS),$(foreach k,$(SPEC_CORNERS),test -n "$(GATE_LIBS_$(k))" || { echo "block: FAIL no GATE_LIBS_$(k) for spec corner $(k)"; exit 1; };)) true
	@for f in $(BLOCK_EXTRA_LEFS) $(foreach k,$(SPEC_CORNERS),$(STA_LIBS_$(k))) $(BLOCK_EXTRA_GDS) $(BANK_SPICE); do \
	  test -r $$f || { echo "block: FAIL missing input file $$f"; exit 1; }; done

# The Verilog is regenerated every time but replaced only when it changes.
$(BANK_VERILOG): FORCE | env-check
	@mkdir -p $(SRC)
	@BANK_OUT=$@.new tclsh $(BLOCK_DIR)/gen_bank.tcl > $@.log || { cat $@.log; exit 1; }
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; sed 's/\.new / /' $@.log; fi
verilog: $(BANK_VERILOG)

# Flow settings that are not in any file: a change reruns the flow.
PARAMS := $(SRC)/flow_params.txt
$(PARAMS): FORCE | env-check
	@mkdir -p $(SRC)
	@echo "die $(BANK_DIE) core $(BANK_CORE) top $(BANK_TOP) extra $(BLOCK_EXTRA_LEFS) $(BLOCK_EXTRA_LIBS) $(BLOCK_EXTRA_GDS)" > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; fi

# The whole flow reruns from scratch when any input changes (under a minute for 2 x 4).
FLOW_INPUTS := $(BANK_VERILOG) $(PARAMS) $(addprefix $(BLOCK_DIR)/,config.mk spec.tcl constraint.sdc dont_touch.tcl dont_touch_lift.tcl) \
               $(BLOCK_EXTRA_LEFS) $(BLOCK_EXTRA_LIBS) $(BLOCK_EXTRA_GDS)
$(GDS): $(FLOW_INPUTS)
	@rm -rf $(RUN)/results $(RUN)/logs $(RUN)/reports $(RUN)/objects
	@mkdir -p $(CHK)
	@$(TIME) $(CHK)/flow.time $(FLOW) finish > $(CHK)/flow.log 2>&1 \
	  || { tail -30 $(CHK)/flow.log; echo "block flow: FAIL the ORFS flow stopped (see $(CHK)/flow.log)"; exit 1; }
	@test -s $@ || { echo "block flow: FAIL no $@"; exit 1; }
	@echo "block flow: done in $$(cat $(CHK)/flow.time)"

# Each check: stale report removed, script output to a log, verdict from the report.
flow: $(GDS)
	@mkdir -p $(CHK)/netlist
	@$(call step,$(CHK)/netlist/netlist.rpt,NETLIST_RPT=$(CHK)/netlist/netlist.rpt FINAL_V=$(FINAL_V) \
	  FINAL_DEF=$(RESULTS)/6_final.def tclsh $(BLOCK_DIR)/check_netlist.tcl > $(CHK)/netlist/netlist.log 2>&1)

drc: klayout_drc magic_drc

klayout_drc: $(GDS)
	@mkdir -p $(CHK)/drc
	@$(call step,$(CHK)/drc/klayout.rpt,$(TIME) $(CHK)/drc/klayout.time tclsh $(BLOCK_DIR)/klayout_drc.tcl \
	  $(GDS) $(BANK_TOP) $(KLAYOUT_DECK) $(CHK)/drc > $(CHK)/drc/klayout_drc.log 2>&1)
	@echo "  klayout drc time: $$(cat $(CHK)/drc/klayout.time)"

magic_drc: $(GDS)
	@mkdir -p $(CHK)/drc
	@$(call step,$(CHK)/drc/magic.rpt,$(TIME) $(CHK)/drc/magic.time tclsh $(BLOCK_DIR)/magic_drc.tcl \
	  $(GDS) $(BANK_TOP) $(CHK)/drc > $(CHK)/drc/magic_drc.log 2>&1)
	@echo "  magic drc time: $$(cat $(CHK)/drc/magic.time)"

lvs: flow
	@mkdir -p $(CHK)/lvs
	@$(call step,$(CHK)/lvs/lvs.rpt,$(TIME) $(CHK)/lvs/lvs.time tclsh $(BLOCK_DIR)/block_lvs.tcl \
	  $(GDS) $(FINAL_V) $(BANK_TOP) $(CHK)/lvs > $(CHK)/lvs/block_lvs.log 2>&1)
	@echo "  lvs time: $$(cat $(CHK)/lvs/lvs.time)"

# Every corner of the spec, each with the SPEF of its RC corner from the flow's results.
sta: flow
	@mkdir -p $(CHK)/sta
	@$(call step,$(CHK)/sta/sta.rpt,STA_VERILOG=$(FINAL_V) STA_TOP=$(BANK_TOP) STA_SDC=$(RESULTS)/6_final.sdc \
	  STA_SPEF_DIR=$(RESULTS) STA_OUT=$(CHK)/sta $(TIME) $(CHK)/sta/sta.time \
	  tclsh $(BLOCK_DIR)/block_sta.tcl > $(CHK)/sta/block_sta.log 2>&1)
	@echo "  sta time: $$(cat $(CHK)/sta/sta.time)"

# What OpenSTA applied (sta's applied.sdc, Liberty and SPEF per corner) against spec.tcl.
spec: sta
	@mkdir -p $(CHK)/spec
	@$(call step,$(CHK)/spec/spec.rpt,tclsh $(BLOCK_DIR)/spec_check.tcl $(CHK)/sta $(CHK)/spec > $(CHK)/spec/spec_check.log 2>&1)

damage: flow
	@mkdir -p $(CHK)/damage
	@$(call step,$(CHK)/damage/damage.rpt,BANK_GDS=$(GDS) BANK_FINAL_V=$(FINAL_V) BANK_DEF=$(RESULTS)/6_final.def BANK_SDC=$(RESULTS)/6_final.sdc \
	  BANK_SPEF_DIR=$(RESULTS) BANK_DECK=$(KLAYOUT_DECK) DAMAGE_OUT=$(CHK)/damage \
	  $(TIME) $(CHK)/damage/damage.time tclsh $(BLOCK_DIR)/damage.tcl > $(CHK)/damage/damage.log 2>&1; \
	  r=$$?; sed '$$d' $(CHK)/damage/damage.rpt 2>/dev/null; exit $$r)
	@echo "  damage time: $$(cat $(CHK)/damage/damage.time)"

clean:
	rm -rf $(RUN)

FORCE:
