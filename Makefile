# sky130_fcg_sc_hd: clock-gate cells for SKY130, drawn in Magic, checked with the kit's decks.
#   make        build every cell's views and sign-off, the summary and the study's table
#   make test   the tests (what .ci/run calls)
#   make update copy regenerated LEF, Liberty and Verilog into the committed tree
#   make compare  the study's table docs/compare.md with its plots (kit gates and ours on
#               one bench at every corner of tech/corners.tcl)
# Every step's verdict is the last line of its own report ("<step>: PASS <figure>" or
# "<step>: FAIL <why>", read by scripts/verdict.sh), and its exit status must agree: Magic
# and netgen -batch exit 0 after a Tcl error. Stamps (*.ok) mark passed checks.
SHELL   := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

PDK     ?= sky130A
export PDK
LIB     := sky130_fcg_sc_hd
# every cell: cells/<base>/definition.tcl gives its drives (a new cell is a new folder)
drives_of = $(shell sed -n 's/^set def(drives) *{\([^}]*\)}.*/\1/p' $(1))
CELLS   ?= $(foreach d,$(sort $(wildcard cells/*/definition.tcl)),\
             $(foreach n,$(call drives_of,$(d)),$(LIB)__$(notdir $(patsubst %/,%,$(dir $(d))))_$(n)))
CORNERS := tt_025C_1v80 ss_100C_1v60
# the corner the Verilog model and the routed block use
TYPICAL := tt_025C_1v80
# The study's comparison: the kit's gates and ours on one bench, at these corners.
KIT_GATES       := sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_1
COMPARE_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_100C_1v95
# The kit's two model sets (tech/corners.tcl): every figure and Liberty file is the
# primary set's; the study's bench runs every gate under the second set too.
model_set = $(shell sed -n 's/^ *\([a-z0-9_]*\) *{$(1) .*/\1/p' tech/corners.tcl)
MODELS1 := $(call model_set,primary)
MODELS2 := $(call model_set,second)
MODEL_SETS := $(MODELS1) $(MODELS2)
B       := build
MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PY      := $(or $(PYTHON_EXE),python3)
# the sign-off scripts (the damage tests point S at damaged copies)
S       ?= $(CURDIR)/scripts
CELLROOT ?= cells
LIBDIR  ?= lib
# REGEN: the folder of the regenerated Liberty that libcheck compares the committed one
# (LIBDIR) with; the damage test points it at the main build. LIBDIR itself is refused
# (each file would be compared with itself and pass), and so is an empty REGEN.
REGEN   ?= $(B)/lib
realdir  = $(or $(realpath $(1)),$(abspath $(1)))
$(if $(strip $(REGEN)),,$(error REGEN is empty: it names the folder of the regenerated Liberty))
$(if $(filter $(call realdir,$(REGEN)),$(call realdir,$(LIBDIR))),$(error REGEN=$(REGEN) is the folder LIBDIR=$(LIBDIR): libcheck would compare the committed Liberty with itself))

# $(call step,REPORT,COMMAND[,quiet]): a step's verdict from its report (scripts/step.mk)
VERDICT  = $(CURDIR)/scripts/verdict.sh
include $(CURDIR)/scripts/step.mk

# cells/<base>/<lib>__<base>_<drive>.<ext>: the folder of a cell name
cbase = $(firstword $(subst _, ,$(patsubst $(LIB)__%,%,$(1))))
cdir = $(CELLROOT)/$(call cbase,$(1))
src  = $(call cdir,$*)/$*
# The kit's cells we compare with: their .mag and LEF stay in the kit; kitcells/<base>/
# holds only their definition (ports, latch node).
KITREF  = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
KITLEF  = $(KITREF)/lef/sky130_fd_sc_hd.lef
kitbase = $(firstword $(subst _, ,$(patsubst sky130_fd_sc_hd__%,%,$(1))))
iskit   = $(filter sky130_fd_sc_hd__%,$(1))
defn    = $(if $(call iskit,$(1)),kitcells/$(call kitbase,$(1)),$(call cdir,$(1)))/definition.tcl
lefof   = $(if $(call iskit,$(1)),$(KITLEF),$(call cdir,$(1))/$(1).lef)
# a cell's kind (def(kind)): its function-test vectors are tests/cases/<kind>/vectors.txt
kind_of = $(shell sed -n 's/^set def(kind) *\([a-z_]*\).*/\1/p' $(call defn,$(1)) 2>/dev/null)
# our clock gates (definition kind clock_gate) join the comparison
GATES   = $(foreach c,$(CELLS),$(if $(filter clock_gate,$(call kind_of,$(c))),$(c)))
COMPARE_CELLS = $(KIT_GATES) $(GATES)
# where the bench results are (the damage tests point it at the main build)
BENCH  ?= $(B)

.PHONY: all test update kit clean list-cells summary signoff libcheck libs template-kit block \
        bench-results libbench compare compare-table compare-check crosscheck bench-speed pricecheck
all: summary compare-table
	@echo "the study's table: $(B)/compare/compare.md (committed copy: docs/compare.md; make compare updates it)"

# First the tools (scripts/install_tools.sh: Debian and Python packages, the EDA tools on
# PATH; its stamp in the build folder keeps it to once), then the kit: a miss stops every
# goal but clean at once with one line (a missing or unknown kit with a nokit message).
# (Checked while reading the Makefile, not as an order-only prerequisite: a phony
# prerequisite shared by all rules kept `make -j` from running corners side by side.)
ifneq ($(filter-out clean list-cells,$(or $(MAKECMDGOALS),all)),)
TOOLS_STATUS := $(shell [ $(B)/tools.ok -nt $(S)/install_tools.sh ] \
  || { $(S)/install_tools.sh >&2 && mkdir -p $(B) && touch $(B)/tools.ok; } || echo miss)
$(if $(TOOLS_STATUS),$(error a tool is missing (the line above)))
KIT_STATUS := $(shell $(S)/kit_check.sh)
$(if $(KIT_STATUS),$(error $(KIT_STATUS)))
endif
kit:
	@$(S)/kit_check.sh

# The template in tech/template.tcl re-measured on the kit's own GDS.
template-kit:
	@mkdir -p $(B)
	@$(call step,$(B)/template_kit.rpt,$(PY) $(S)/template_check.py kit tech/template.tcl > $(B)/template_kit.rpt)

# ---- views of one cell ------------------------------------------------------------
# A cell's source or a step's input that is not there stops the step that needs it with one
# line naming it (else make says only that the step has no rule, or keeps a view built from
# it before).
missing_input = @[ -e $@ ] || { echo "make: FAIL the input $@ is missing"; exit 1; }
$(CELLROOT)/%.mag $(CELLROOT)/%.lef $(CELLROOT)/%.v $(CELLROOT)/%.md $(CELLROOT)/%.sch $(CELLROOT)/%.sym: ; $(missing_input)
$(CELLROOT)/%/definition.tcl: ; $(missing_input)
kitcells/%/definition.tcl: ; $(missing_input)
tests/cases/%/vectors.txt: ; $(missing_input)

# xschem orders the .subckt ports from the symbol: the netlist follows both files
$(B)/%/sch.spice: $$(src).sch $$(src).sym
	@mkdir -p $(@D)
	$(S)/xschem_netlist.sh $< $@

$(B)/%/layout.gds: $$(src).mag $(S)/magic_gds.tcl $(S)/mag_read.tcl
	@mkdir -p $(@D)
	@$(call step,$(@D)/gds.log,cd $(@D) && rm -f layout.new.gds && MAG=$(abspath $<) OUT=layout.new.gds $(MAGIC) $(S)/magic_gds.tcl < /dev/null > gds.log 2>&1,q)
	@mv $(@D)/layout.new.gds $@

$(B)/%/cell.lef: $$(src).mag $(S)/magic_lef.tcl $(S)/mag_read.tcl $(S)/lef_read.tcl
	@mkdir -p $(@D)/lef
	@$(call step,$(@D)/lef/lef.log,cd $(@D)/lef && rm -f ../cell.new.lef && MAG=$(abspath $<) OUT=../cell.new.lef $(MAGIC) $(S)/magic_lef.tcl < /dev/null > lef.log 2>&1,q)
	@mv $(@D)/cell.new.lef $@

$(B)/%/lvs.spice: $$(src).mag $(S)/magic_extract.tcl $(S)/mag_read.tcl
	@rm -rf $(@D)/ext_lvs && mkdir -p $(@D)/ext_lvs
	@$(call step,$(@D)/ext_lvs/extract.log,cd $(@D)/ext_lvs && MAG=$(abspath $<) OUT=../lvs.spice MODE=lvs $(MAGIC) $(S)/magic_extract.tcl < /dev/null > extract.log 2>&1,q)

$(B)/%/rc.spice: $$(src).mag $(S)/magic_extract.tcl $(S)/rc_merge.tcl $(S)/mag_read.tcl
	@rm -rf $(@D)/ext_rc && mkdir -p $(@D)/ext_rc
	@$(call step,$(@D)/ext_rc/extract.log,cd $(@D)/ext_rc && MAG=$(abspath $<) OUT=../rc.spice MODE=rc $(MAGIC) $(S)/magic_extract.tcl < /dev/null > extract.log 2>&1,q)

# ---- sign-off checks of one cell --------------------------------------------------
# the definition gives the port order both netlists' .subckt lines must follow
$(B)/%/lvs.ok: $(B)/%/lvs.spice $(B)/%/sch.spice $$(call defn,$$*) $(S)/netgen_lvs.tcl $(S)/spice_read.tcl $(S)/def_read.tcl
	@$(call step,$(@D)/lvs.rpt,cd $(@D) && LAYOUT=lvs.spice SCHEMATIC=sch.spice DEF=$(abspath $(call defn,$*)) CELL=$* REPORT=lvs.rpt \
	  netgen -batch source $(S)/netgen_lvs.tcl < /dev/null > lvs.log 2>&1)
	@touch $@

$(B)/%/drc_magic.ok: $$(src).mag $(S)/magic_drc.tcl $(S)/mag_read.tcl
	@mkdir -p $(@D)/drc_magic
	@$(call step,$(@D)/drc_magic.rpt,cd $(@D)/drc_magic && MAG=$(abspath $<) REPORT=../drc_magic.rpt $(MAGIC) $(S)/magic_drc.tcl < /dev/null > drc.log 2>&1)
	@touch $@

$(B)/%/drc_klayout.ok: $(B)/%/layout.gds $(B)/%/cell.lef $(S)/klayout_drc.sh $(S)/klayout_context.py $(S)/lyrdb_count.tcl \
                      $(S)/gds_file.py $(S)/lef_read.tcl
	@$(call step,$(@D)/drc_klayout.rpt,$(S)/klayout_drc.sh $< $(@D)/cell.lef $(@D)/drc_klayout $(@D)/drc_klayout.rpt)
	@touch $@

$(B)/%/xor.ok: $(B)/%/layout.gds $(S)/klayout_xor.py $(S)/gds_file.py
	@$(call step,$(@D)/xor.rpt,$(PY) $(S)/klayout_xor.py $< $(@D)/xor.rpt)
	@touch $@

$(B)/%/template.ok: $(B)/%/layout.gds $(B)/%/cell.lef $(S)/template_check.py $(S)/gds_file.py $(S)/lef_read.tcl tech/template.tcl
	@$(call step,$(@D)/template.rpt,$(PY) $(S)/template_check.py cell $< tech/template.tcl $(@D)/cell.lef > $(@D)/template.rpt)
	@touch $@

# The committed LEF must be what Magic writes from the committed layout, its pins the
# cell definition's ports (scripts/lef_check.tcl).
$(B)/%/lef.ok: $(B)/%/cell.lef $$(src).lef $$(call defn,$$*) $(S)/lef_check.tcl $(S)/lef_read.tcl
	@$(call step,$(@D)/lef.rpt,tclsh $(S)/lef_check.tcl $* $< $(word 2,$^) $(word 3,$^) > $(@D)/lef.rpt)
	@touch $@

# func: the R+C netlist against the Verilog model on the vectors of the cell's kind (a
# definition without def(kind) leaves tests/cases/no-def-kind/vectors.txt to be missing)
define corner_rules
$(B)/%/func.$(1).ok: $(B)/%/rc.spice $$$$(src).v $$$$(call defn,$$$$*) tests/cases/$$$$(or $$$$(call kind_of,$$$$*),no-def-kind)/vectors.txt \
                     $(S)/function_test.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/characterize.tcl $(S)/kit.tcl
	@$$(call step,$$(@D)/func.$(1).log,tclsh $(S)/function_test.tcl $$* $(1) $$< $$(@D)/func.$(1) -v $$(word 2,$$^) \
	  -def $$(word 3,$$^) -vectors $$(word 4,$$^) > $$(@D)/func.$(1).log 2>&1)
	@touch $$@

$(B)/lib/$(LIB)__$(1).lib: $(foreach c,$(CELLS),$(B)/$(c)/char.$(1).lib) $(S)/liberty.tcl $(S)/characterize.tcl $(S)/liberty_check.tcl
	@mkdir -p $$(@D)
	@$$(call step,$$@.log,tclsh $(S)/liberty.tcl $(1) $$@ $(foreach c,$(CELLS),$(B)/$(c)/char.$(1).lib) > $$@.log 2>&1,q)

# One arc of the committed Liberty re-simulated in a fresh deck: within 5% or 2 ps.
$(B)/%/arc.$(1).ok: $(B)/%/rc.spice $(LIBDIR)/$(LIB)__$(1).lib $(S)/arc_check.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/characterize.tcl $(S)/liberty_check.tcl $(S)/kit.tcl
	@$$(call step,$$(@D)/arc.$(1).log,tclsh $(S)/arc_check.tcl $$* $(1) $$< $$(word 2,$$^) $$(@D)/arc.$(1) > $$(@D)/arc.$(1).log 2>&1)
	@touch $$@
endef
$(foreach c,$(CORNERS),$(eval $(call corner_rules,$(c))))

# ---- the kit's gates: extracted from the kit's .mag into build/ ----------------------
$(B)/sky130_fd_sc_hd__%/rc.spice: $(KITREF)/mag/sky130_fd_sc_hd__%.mag $(S)/magic_extract.tcl $(S)/rc_merge.tcl $(S)/mag_read.tcl
	@rm -rf $(@D)/ext_rc && mkdir -p $(@D)/ext_rc
	@$(call step,$(@D)/ext_rc/extract.log,cd $(@D)/ext_rc && MAG=$< OUT=../rc.spice MODE=rc $(MAGIC) $(S)/magic_extract.tcl < /dev/null > extract.log 2>&1,q)

# ---- characterisation, the bench and their checks, per corner ---------------------
# char.<corner>.lib: characterize.tcl's Liberty fragment (ours feed lib/; the kit's and
# the corners without a committed Liberty only back the bench); bench.<corner>.txt:
# bench.tcl; benchcheck: the committed Liberty against the bench; crosscheck: the
# characteriser's fragment against the bench (every figure of the table twice).
# A report's last line is the verdict.
# $(call bench_check,<report>,<lib> <cell> <bench.txt> <lef>)
bench_check = $(call step,$(1),tclsh $(S)/bench_check.tcl $(2) > $(1) 2>&1)
define bench_rules
$(B)/sky130_fd_sc_hd__%/char.$(1).lib: $(B)/sky130_fd_sc_hd__%/rc.spice $(S)/characterize.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/kit.tcl $$$$(call defn,sky130_fd_sc_hd__$$$$*)
	@$$(call step,$$(@D)/char.$(1).log,tclsh $(S)/characterize.tcl sky130_fd_sc_hd__$$* $(1) $$< $$@ -lef $(KITLEF) \
	  -def $$(call defn,sky130_fd_sc_hd__$$*) > $$(@D)/char.$(1).log 2>&1,q)

$(B)/%/char.$(1).lib: $(B)/%/rc.spice $(B)/%/cell.lef $(S)/characterize.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/kit.tcl
	@$$(call step,$$(@D)/char.$(1).log,tclsh $(S)/characterize.tcl $$* $(1) $$< $$@ -lef $$(@D)/cell.lef > $$(@D)/char.$(1).log 2>&1,q)

# edges.<corner>/: the devices on a model-bin edge, the cell with each one grid step either
# side (variants.spice), and the parked leakage of all by .op (bin_edges.tcl); the bench
# measures the same variants, edgecheck compares the two.
$(B)/%/edges.$(1)/edges.txt: $(B)/%/rc.spice $(S)/bin_edges.tcl $(S)/characterize.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/kit.tcl tech/corners.tcl
	@mkdir -p $$(@D)
	@$$(call step,$$(@D)/bin_edges.log,tclsh $(S)/bin_edges.tcl $$* $(1) $$< $$(@D) > $$(@D)/bin_edges.log 2>&1,q)

$(B)/%/bench.$(1).txt: $(B)/%/rc.spice $(B)/%/edges.$(1)/edges.txt $$$$(call defn,$$$$*) $(S)/bench.tcl $(S)/spice_read.tcl $(S)/kit.tcl tech/corners.tcl
	@$$(call step,$$(@D)/bench.$(1).log,tclsh $(S)/bench.tcl $$* $(1) $$< $$@ -def $$(call defn,$$*) \
	  -variants $$(@D)/edges.$(1)/variants.spice > $$(@D)/bench.$(1).log 2>&1,q)

# bench.<corner>.<second set>.txt: the bench under the second model set (its fewer points)
$(B)/%/bench.$(1).$(MODELS2).txt: $(B)/%/rc.spice $$$$(call defn,$$$$*) $(S)/bench.tcl $(S)/spice_read.tcl $(S)/kit.tcl tech/corners.tcl
	@$$(call step,$$(@D)/bench.$(1).$(MODELS2).log,tclsh $(S)/bench.tcl $$* $(1) $$< $$@ -def $$(call defn,$$*) \
	  -models $(MODELS2) > $$(@D)/bench.$(1).$(MODELS2).log 2>&1,q)

$(B)/%/edgecheck.$(1).ok: $(B)/%/edges.$(1)/edges.txt $(B)/%/bench.$(1).txt $(S)/edges_check.tcl
	@$$(call step,$$(@D)/edgecheck.$(1).rpt,tclsh $(S)/edges_check.tcl $$< $$(word 2,$$^) > $$(@D)/edgecheck.$(1).rpt 2>&1)
	@touch $$@

$(B)/%/crosscheck.$(1).ok: $(B)/%/char.$(1).lib $(B)/%/bench.$(1).txt $$$$(call lefof,$$$$*) $(S)/bench_check.tcl $(S)/bench_read.tcl $(S)/liberty_check.tcl $(S)/kit.tcl
	@$$(call bench_check,$$(@D)/crosscheck.$(1).rpt,$$< $$* $$(word 2,$$^) $$(word 3,$$^))
	@touch $$@

$(B)/%/benchcheck.$(1).ok: $(LIBDIR)/$(LIB)__$(1).lib $(BENCH)/%/bench.$(1).txt $$$$(src).lef $(S)/bench_check.tcl $(S)/bench_read.tcl $(S)/liberty_check.tcl $(S)/kit.tcl
	@mkdir -p $$(@D)
	@$$(call bench_check,$$(@D)/benchcheck.$(1).rpt,$$< $$* $$(word 2,$$^) $$(word 3,$$^))
	@touch $$@
endef
$(foreach c,$(COMPARE_CORNERS),$(eval $(call bench_rules,$(c))))

# devices/<corner>.<set>/: every transistor size of the compared gates off at full Vds,
# and each gate parked with what each of its transistors dissipates (device_leak.tcl);
# parkcheck: each gate's parked figures there under the second set against the bench
# under it (under the primary set edgecheck compares bin_edges.tcl's with the bench).
# $(call bench_of,<corner>,<set>): the bench file name of a cell under that set
bench_of = bench.$(1)$(if $(filter $(2),$(MODELS1)),,.$(2)).txt
define device_rules
$(B)/devices/$(1).$(2)/devices.txt: $(foreach c,$(COMPARE_CELLS),$(B)/$(c)/rc.spice) $(S)/device_leak.tcl $(S)/characterize.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/kit.tcl tech/corners.tcl
	@mkdir -p $$(@D)
	@$$(call step,$$(@D)/device_leak.log,tclsh $(S)/device_leak.tcl $(1) $(2) $$(@D) \
	  $(foreach c,$(COMPARE_CELLS),$(c)=$(B)/$(c)/rc.spice) > $$(@D)/device_leak.log 2>&1,q)
$(B)/devices/$(1).$(2)/%.parked.txt: $(B)/devices/$(1).$(2)/devices.txt ;
endef
$(foreach c,$(COMPARE_CORNERS),$(foreach s,$(MODEL_SETS),$(eval $(call device_rules,$(c),$(s)))))
define parkcheck_rule
$(B)/%/parkcheck.$(1).ok: $(B)/devices/$(1).$(MODELS2)/%.parked.txt $(B)/%/bench.$(1).$(MODELS2).txt $(S)/edges_check.tcl $(S)/kit.tcl
	@$$(call step,$$(@D)/parkcheck.$(1).rpt,tclsh $(S)/edges_check.tcl $$< $$(word 2,$$^) > $$(@D)/parkcheck.$(1).rpt 2>&1)
	@touch $$@
endef
$(foreach c,$(COMPARE_CORNERS),$(eval $(call parkcheck_rule,$(c))))

# The price list of a gate with cells/<base>/price_list.tcl: each point a sizing of its
# transistors written into its extraction (resize.tcl), benched at every corner of the
# study's table (build/<cell>/price/<point>/price.<corner>.txt); a point with no sizes is
# the cell as drawn (its own bench). pricecheck: a point that another cell draws against
# that cell's bench (price_check.tcl).
price_list = $(call cdir,$(1))/price_list.tcl
PRICED     = $(foreach c,$(GATES),$(if $(wildcard $(call price_list,$(c))),$(c)))
points_of  = $(shell sed -n 's/^point \([a-z0-9_]*\) {[^}][^}]*}.*/\1/p' $(call price_list,$(1)))
drawn_of   = $(shell sed -n 's/^point $(2) .* drawn \([a-z0-9_]*\).*/\1/p' $(call price_list,$(1)))
drawn_points_of = $(shell sed -n 's/^point \([a-z0-9_]*\) .* drawn [a-z0-9_]*.*/\1/p' $(call price_list,$(1)))
pcell      = $(firstword $(subst /, ,$(1)))
$(B)/%/resized.spice: $(B)/$$(call pcell,$$*)/rc.spice $(B)/$$(call pcell,$$*)/sch.spice $$(call price_list,$$(call pcell,$$*)) $(S)/resize.tcl $(S)/sizes.tcl
	@mkdir -p $(@D)
	@tclsh $(S)/resize.tcl $(call pcell,$*) $(word 2,$^) $< $@ -point $(word 3,$^) $(notdir $*)
# Each point's figures simulated twice, as the cells' are: characterize.tcl on the same
# rewritten extraction (pchar) against the bench (pricecross, bench_check.tcl's limits);
# pchar's constraint tables at the bench's constraint points only (tech/price.tcl).
PRICE_CSLEWS := $(shell sed -n 's/^set price(cslews) *{\([^}]*\)}.*/\1/p' tech/price.tcl)
define price_rule
$(B)/%/price.$(1).txt: $(B)/%/resized.spice $$$$(call defn,$$$$(call pcell,$$$$*)) $(S)/bench.tcl $(S)/spice_read.tcl $(S)/kit.tcl tech/corners.tcl
	@$$(call step,$$(@D)/price.$(1).log,tclsh $(S)/bench.tcl $$(call pcell,$$*) $(1) $$< $$@ -def $$(call defn,$$(call pcell,$$*)) \
	  > $$(@D)/price.$(1).log 2>&1,q)
$(B)/%/pchar.$(1).lib: $(B)/%/resized.spice $$$$(call lefof,$$$$(call pcell,$$$$*)) $(S)/characterize.tcl $(S)/spice_read.tcl $(S)/def_read.tcl $(S)/kit.tcl tech/price.tcl
	@$$(call step,$$(@D)/pchar.$(1).log,tclsh $(S)/characterize.tcl $$(call pcell,$$*) $(1) $$< $$@ -lef $$(word 2,$$^) \
	  -cslews "$(or $(PRICE_CSLEWS),$(error tech/price.tcl states no price(cslews)))" > $$(@D)/pchar.$(1).log 2>&1,q)
$(B)/%/pricecross.$(1).ok: $(B)/%/pchar.$(1).lib $(B)/%/price.$(1).txt $$$$(call lefof,$$$$(call pcell,$$$$*)) $(S)/bench_check.tcl $(S)/bench_read.tcl $(S)/liberty_check.tcl $(S)/kit.tcl
	@$$(call bench_check,$$(@D)/pricecross.$(1).rpt,$$< $$(call pcell,$$*) $$(word 2,$$^) $$(word 3,$$^))
	@touch $$@
endef
$(foreach c,$(COMPARE_CORNERS),$(eval $(call price_rule,$(c))))
PRICE_BENCH = $(foreach c,$(PRICED),$(foreach p,$(call points_of,$(c)),$(foreach k,$(COMPARE_CORNERS),$(B)/$(c)/price/$(p)/price.$(k).txt)))
PRICECROSS  = $(patsubst %.txt,%.ok,$(subst /price.,/pricecross.,$(PRICE_BENCH)))
$(B)/%/pricecheck.ok: $$(foreach k,$(COMPARE_CORNERS),$(B)/%/price.$$(k).txt $(B)/$$(call drawn_of,$$(call pcell,$$*),$$(notdir $$*))/bench.$$(k).txt) \
                      $(B)/$$(call pcell,$$*)/sch.spice $(B)/$$(call drawn_of,$$(call pcell,$$*),$$(notdir $$*))/sch.spice \
                      $$(call price_list,$$(call pcell,$$*)) $(S)/price_check.tcl $(S)/sizes.tcl $(S)/kit.tcl tech/price.tcl
	@$(call step,$(@D)/pricecheck.rpt,tclsh $(S)/price_check.tcl $(call pcell,$*) $(notdir $*) $(call price_list,$(call pcell,$*)) \
	  $(B)/$(call pcell,$*)/sch.spice $(B)/$(call drawn_of,$(call pcell,$*),$(notdir $*))/sch.spice \
	  $(foreach k,$(COMPARE_CORNERS),$(k) $(@D)/price.$(k).txt $(B)/$(call drawn_of,$(call pcell,$*),$(notdir $*))/bench.$(k).txt) \
	  > $(@D)/pricecheck.rpt 2>&1)
	@touch $@
PRICECHECK = $(foreach c,$(PRICED),$(foreach p,$(call drawn_points_of,$(c)),$(B)/$(c)/price/$(p)/pricecheck.ok))
pricecheck: $(PRICECHECK) $(PRICECROSS)

# The bench of our cells at the Liberty corners, and every committed Liberty entry type
# against it.
bench-results: $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(BENCH)/$(c)/bench.$(k).txt))
libbench: $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(B)/$(c)/benchcheck.$(k).ok))

# The study's table (scripts/compare.tcl): kit gates first, dlclkp_1 the reference; both
# model sets. The device table (scripts/device_table.tcl) beside it.
COMPARE_BENCH = $(foreach c,$(COMPARE_CELLS),$(foreach k,$(COMPARE_CORNERS),$(foreach s,$(MODEL_SETS),$(B)/$(c)/$(call bench_of,$(k),$(s)))))
DEVICES   = $(foreach k,$(COMPARE_CORNERS),$(foreach s,$(MODEL_SETS),$(B)/devices/$(k).$(s)/devices.txt))
PARKCHECK = $(foreach c,$(COMPARE_CELLS),$(foreach k,$(COMPARE_CORNERS),$(B)/$(c)/parkcheck.$(k).ok))
# The kit's gates at every corner; ours where no committed Liberty is already checked
# against the bench (libbench). The kit's scan gate characterises slowest: listed first,
# so make -j starts it first.
CROSSCHECK    = $(foreach c,$(filter %sdlclkp_1,$(KIT_GATES)) $(filter-out %sdlclkp_1,$(KIT_GATES)),\
                  $(foreach k,$(COMPARE_CORNERS),$(B)/$(c)/crosscheck.$(k).ok)) \
                $(foreach c,$(GATES),$(foreach k,$(filter-out $(CORNERS),$(COMPARE_CORNERS)),$(B)/$(c)/crosscheck.$(k).ok))
EDGECHECK = $(foreach c,$(COMPARE_CELLS),$(foreach k,$(COMPARE_CORNERS),$(B)/$(c)/edgecheck.$(k).ok))
$(B)/compare/compare.md: $(COMPARE_BENCH) $(EDGECHECK) $(PRICE_BENCH) $(foreach c,$(PRICED),$(call price_list,$(c))) \
                         $(foreach c,$(GATES),$(call lefof,$(c))) $(S)/compare.tcl $(S)/bench_read.tcl $(S)/price_section.tcl $(S)/sizes.tcl $(S)/kit.tcl tech/corners.tcl
	tclsh $(S)/compare.tcl $(B) $(@D) "$(COMPARE_CELLS)" "$(COMPARE_CORNERS)" $(foreach c,$(GATES),$(call lefof,$(c))) $(KITLEF) \
	  $(foreach c,$(PRICED),-price $(c)=$(call price_list,$(c)))
$(B)/compare/devices.md: $(DEVICES) $(S)/device_table.tcl $(S)/kit.tcl tech/corners.tcl
	tclsh $(S)/device_table.tcl $(B)/devices $(@D) "$(COMPARE_CORNERS)"
compare-table: $(B)/compare/compare.md $(B)/compare/devices.md
crosscheck: $(CROSSCHECK)
compare: $(B)/compare/compare.md $(B)/compare/devices.md
	@mkdir -p docs
	cp $(B)/compare/compare.md $(B)/compare/devices.md $(B)/compare/parked_leakage.png $(B)/compare/delay_vs_load.png \
	  $(foreach c,$(PRICED),$(B)/compare/price_$(patsubst $(LIB)__%,%,$(c)).png) docs/
	@echo "the study's table: docs/compare.md (devices: docs/devices.md)"
# CI: every figure backed twice (libbench and crosscheck; under the second model set the
# parked figures by parkcheck), and the committed tables regenerated
compare-check: libbench $(CROSSCHECK) $(PARKCHECK) $(PRICECHECK) $(PRICECROSS) $(B)/compare/compare.md $(B)/compare/devices.md $(S)/compare_check.tcl
	@$(call step,$(B)/compare/compare_check.rpt,tclsh $(S)/compare_check.tcl docs/compare.md $(B)/compare/compare.md > $(B)/compare/compare_check.rpt)
	@$(call step,$(B)/compare/devices_check.rpt,tclsh $(S)/compare_check.tcl docs/devices.md $(B)/compare/devices.md > $(B)/compare/devices_check.rpt)

SIGNOFF = lvs.ok drc_magic.ok drc_klayout.ok xor.ok template.ok lef.ok $(foreach c,$(CORNERS),func.$(c).ok)
CELL_OK = $(foreach c,$(CELLS),$(foreach s,$(SIGNOFF),$(B)/$(c)/$(s)))
LIBS    = $(foreach c,$(CORNERS),$(B)/lib/$(LIB)__$(c).lib)

signoff: $(CELL_OK)
libs: $(LIBS)

summary: $(CELL_OK) $(LIBS) $(B)/block/signoff.txt
	tclsh $(S)/summary.tcl $(B) "$(CELLS)" "$(CORNERS)" | tee $(B)/summary.md

# The routed block: a clock-gated register bank using every cell, from the committed LEF
# and Liberty (GATE_LIBS_<corner> for each corner; block/spec.tcl says which it times and
# which the flow uses), the Magic-written GDS and the schematic netlists (block/Makefile).
BLOCK_VARS = GATE_CELLS="$(CELLS)" BLOCK_RUN=$(CURDIR)/$(B)/block \
  GATE_LEFS="$(foreach c,$(CELLS),$(abspath $(call cdir,$(c))/$(c).lef))" \
  $(foreach k,$(CORNERS),GATE_LIBS_$(k)="$(abspath $(LIBDIR)/$(LIB)__$(k).lib)") \
  GATE_GDS="$(foreach c,$(CELLS),$(CURDIR)/$(B)/$(c)/layout.gds)" \
  GATE_SPICE="$(foreach c,$(CELLS),$(CURDIR)/$(B)/$(c)/sch.spice)"
BLOCK_SRC = $(wildcard block/*.tcl block/*.py block/*.mk block/*.sdc block/Makefile)
$(B)/block/signoff.txt: $(foreach c,$(CELLS),$(B)/$(c)/layout.gds $(B)/$(c)/sch.spice $(call cdir,$(c))/$(c).lef) \
                        $(foreach k,$(CORNERS),$(LIBDIR)/$(LIB)__$(k).lib) $(BLOCK_SRC) scripts/verdict.sh scripts/step.mk
	@mkdir -p $(@D)
	$(MAKE) --no-print-directory -C block signoff damage $(BLOCK_VARS) | tee $@.tmp
	mv $@.tmp $@
block: $(B)/block/signoff.txt

# The Verilog model and datasheet regenerated from the committed Liberty must equal the
# committed ones (the model's specify delays are the Liberty's); the model compiles with
# its specify block (scripts/views_check.sh).
LIBFILES = $(foreach c,$(CORNERS),$(LIBDIR)/$(LIB)__$(c).lib)
$(B)/%/views.ok: $(LIBFILES) $$(src).v $$(src).md $(S)/views_check.sh $(S)/verilog_model.tcl $(S)/datasheet.tcl $(S)/liberty_table.tcl \
                   tech/template.tcl
	@mkdir -p $(@D)
	@$(call step,$(@D)/views.rpt,$(S)/views_check.sh $* $(src).v $(src).md $(@D)/views \
	  $(LIBDIR)/$(LIB)__$(TYPICAL).lib $(LIBFILES) > $(@D)/views.rpt 2>&1)
	@touch $@

# Each committed Liberty figure within 1% (or 0.5 ps) of the regenerated one; OpenSTA reads
# the files without a warning; one arc per cell and corner re-simulated; models and datasheets
# follow the Liberty.
$(B)/lib/committed.%.ok: $(LIBDIR)/$(LIB)__%.lib $(REGEN)/$(LIB)__%.lib $(S)/liberty_check.tcl
	@mkdir -p $(@D)
	@$(call step,$(@D)/committed.$*.rpt,tclsh $(S)/liberty_check.tcl $(wordlist 1,2,$^) > $(@D)/committed.$*.rpt 2>&1)
	@touch $@
$(B)/lib/sta_read.ok: $(LIBFILES) $(S)/sta_read.tcl
	@mkdir -p $(@D)
	@$(call step,$(@D)/sta_read.rpt,tclsh $(S)/sta_read.tcl $(@D)/sta_read -cells "$(CELLS)" $(LIBFILES) > $(@D)/sta_read.rpt 2>&1)
	@touch $@
libcheck: $(foreach c,$(CORNERS),$(B)/lib/committed.$(c).ok) $(B)/lib/sta_read.ok \
          $(foreach c,$(CELLS),$(B)/$(c)/views.ok $(foreach k,$(CORNERS),$(B)/$(c)/arc.$(k).ok))

# Copy the regenerated views into the committed tree (then review the diff).
update: $(foreach c,$(CELLS),$(B)/$(c)/cell.lef) $(LIBS)
	$(foreach c,$(CELLS),cp $(B)/$(c)/cell.lef $(call cdir,$(c))/$(c).lef &&) true
	cp $(LIBS) $(LIBDIR)/
	$(foreach c,$(CELLS),tclsh $(S)/verilog_model.tcl $(c) $(LIBDIR)/$(LIB)__$(TYPICAL).lib $(call cdir,$(c))/$(c).v &&) true
	$(foreach c,$(CELLS),tclsh $(S)/datasheet.tcl $(c) $(call cdir,$(c))/$(c).md $(LIBFILES) &&) true

test:
	bash tests/run.sh

# A benchmark, not a test: one cell at one corner characterised and benched with an older
# commit's scripts and with this tree's, core seconds and transients of each
# (scripts/speed_benchmark.sh).
SPEED_CELL   ?= sky130_fd_sc_hd__dlclkp_1
SPEED_CORNER ?= tt_025C_1v80
SPEED_OLD    ?= 92a7c33
bench-speed:
	@scripts/speed_benchmark.sh $(SPEED_CELL) $(SPEED_CORNER) $(SPEED_OLD)

# the cells, for the tests that run every cell
list-cells:
	@echo $(CELLS)

clean:
	rm -rf $(B)
