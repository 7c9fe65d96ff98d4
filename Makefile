# sky130_fcg_sc_hd: clock-gate cells for SKY130, drawn in Magic, checked with the kit's decks.
#   make        build every cell's views and sign-off, print the summary
#   make test   the tests (what .ci/run calls)
#   make update copy regenerated LEF, Liberty and Verilog into the committed tree
# Every recipe's exit status is its verdict; stamps (*.ok) mark passed checks.
SHELL   := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:

PDK     ?= sky130A
export PDK
LIB     := sky130_fcg_sc_hd
CELLS   ?= $(LIB)__icgtg_1
CORNERS := tt_025C_1v80 ss_100C_1v60
B       := build
MAGIC    = magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PY      := $(or $(PYTHON_EXE),python3)
S       := $(CURDIR)/scripts
CELLROOT ?= cells
LIBDIR  ?= lib

# cells/<base>/<lib>__<base>_<drive>.<ext>: the folder of a cell name
cdir = $(CELLROOT)/$(firstword $(subst _, ,$(patsubst $(LIB)__%,%,$(1))))
src  = $(call cdir,$*)/$*

.PHONY: all test update kit clean summary signoff libcheck template-kit block
all: summary

kit:
	@$(S)/kit_check.sh

# The template in tech/template.tcl re-measured on the kit's own GDS.
template-kit: | kit
	$(PY) $(S)/template_check.py kit tech/template.tcl > /dev/null || $(PY) $(S)/template_check.py kit tech/template.tcl

# ---- views of one cell ------------------------------------------------------------
$(B)/%/sch.spice: $$(src).sch | kit
	@mkdir -p $(@D)
	$(S)/xschem_netlist.sh $< $@

$(B)/%/layout.gds: $$(src).mag $(S)/magic_gds.tcl | kit
	@mkdir -p $(@D)
	cd $(@D) && MAG=$(abspath $<) OUT=layout.gds $(MAGIC) $(S)/magic_gds.tcl > gds.log 2>&1

$(B)/%/cell.lef: $$(src).mag $(S)/magic_lef.tcl | kit
	@mkdir -p $(@D)/lef
	cd $(@D)/lef && MAG=$(abspath $<) OUT=../cell.lef $(MAGIC) $(S)/magic_lef.tcl > lef.log 2>&1

$(B)/%/lvs.spice: $$(src).mag $(S)/magic_extract.tcl | kit
	@rm -rf $(@D)/ext_lvs && mkdir -p $(@D)/ext_lvs
	cd $(@D)/ext_lvs && MAG=$(abspath $<) OUT=../lvs.spice MODE=lvs $(MAGIC) $(S)/magic_extract.tcl > extract.log 2>&1

$(B)/%/rc.spice: $$(src).mag $(S)/magic_extract.tcl | kit
	@rm -rf $(@D)/ext_rc && mkdir -p $(@D)/ext_rc
	cd $(@D)/ext_rc && MAG=$(abspath $<) OUT=../rc.spice MODE=rc $(MAGIC) $(S)/magic_extract.tcl > extract.log 2>&1

# ---- sign-off checks of one cell --------------------------------------------------
$(B)/%/lvs.ok: $(B)/%/lvs.spice $(B)/%/sch.spice $(S)/netgen_lvs.tcl
	cd $(@D) && LAYOUT=lvs.spice SCHEMATIC=sch.spice CELL=$* REPORT=lvs.rpt \
	  netgen -batch source $(S)/netgen_lvs.tcl > lvs.log 2>&1 || { tail -1 $(@D)/lvs.log; exit 1; }
	@touch $@

$(B)/%/drc_magic.ok: $$(src).mag $(S)/magic_drc.tcl | kit
	@mkdir -p $(@D)/drc_magic
	cd $(@D)/drc_magic && MAG=$(abspath $<) REPORT=../drc_magic.rpt $(MAGIC) $(S)/magic_drc.tcl > drc.log 2>&1 \
	  || { cat $(@D)/drc_magic.rpt; exit 1; }
	@touch $@

$(B)/%/drc_klayout.ok: $(B)/%/layout.gds $(B)/%/cell.lef $(S)/klayout_drc.sh $(S)/klayout_context.py $(S)/lyrdb_count.tcl
	$(S)/klayout_drc.sh $< $(@D)/cell.lef $(@D)/drc_klayout $(@D)/drc_klayout.rpt || { cat $(@D)/drc_klayout.rpt; exit 1; }
	@touch $@

$(B)/%/xor.ok: $(B)/%/layout.gds $(S)/klayout_xor.py
	$(PY) $(S)/klayout_xor.py $< $(@D)/xor.rpt
	@touch $@

$(B)/%/template.ok: $(B)/%/layout.gds $(B)/%/cell.lef $(S)/template_check.py tech/template.tcl
	$(PY) $(S)/template_check.py cell $< tech/template.tcl $(@D)/cell.lef > $(@D)/template.rpt || { cat $(@D)/template.rpt; exit 1; }
	@touch $@

# The committed LEF must be what Magic writes from the committed layout.
$(B)/%/lef.ok: $(B)/%/cell.lef $$(src).lef
	diff -u $(word 2,$^) $< > $(@D)/lef.diff || { echo "LEF of $* differs from its layout (see $(@D)/lef.diff)"; exit 1; }
	@touch $@

define corner_rules
$(B)/%/func.$(1).ok: $(B)/%/rc.spice $(S)/function_test.tcl
	tclsh $(S)/function_test.tcl $$* $(1) $$< $$(@D)/func.$(1) > $$(@D)/func.$(1).log 2>&1 || { tail -5 $$(@D)/func.$(1).log; exit 1; }
	@touch $$@

$(B)/%/char.$(1).lib: $(B)/%/rc.spice $(B)/%/cell.lef $(S)/characterize.tcl
	tclsh $(S)/characterize.tcl $$* $(1) $$< $$@ > $$(@D)/char.$(1).log 2>&1 || { tail -5 $$(@D)/char.$(1).log; exit 1; }

$(B)/lib/$(LIB)__$(1).lib: $(foreach c,$(CELLS),$(B)/$(c)/char.$(1).lib) $(S)/liberty.tcl
	@mkdir -p $$(@D)
	tclsh $(S)/liberty.tcl $(1) $$@ $(foreach c,$(CELLS),$(B)/$(c)/char.$(1).lib)
endef
$(foreach c,$(CORNERS),$(eval $(call corner_rules,$(c))))

SIGNOFF = lvs.ok drc_magic.ok drc_klayout.ok xor.ok template.ok lef.ok $(foreach c,$(CORNERS),func.$(c).ok)
CELL_OK = $(foreach c,$(CELLS),$(foreach s,$(SIGNOFF),$(B)/$(c)/$(s)))
LIBS    = $(foreach c,$(CORNERS),$(B)/lib/$(LIB)__$(c).lib)

signoff: $(CELL_OK)

summary: $(CELL_OK) $(LIBS)
	tclsh $(S)/summary.tcl $(B) "$(CELLS)" "$(CORNERS)" | tee $(B)/summary.md

# Each committed Liberty figure within 1% (or 0.5 ps) of the regenerated one; one arc
# re-simulated within 5% (or 2 ps) of its table; OpenSTA reads the files without a warning.
libcheck: $(LIBS)
	$(foreach c,$(CORNERS),tclsh $(S)/liberty_check.tcl $(LIBDIR)/$(LIB)__$(c).lib $(B)/lib/$(LIB)__$(c).lib &&) true

# Copy the regenerated views into the committed tree (then review the diff).
update: $(foreach c,$(CELLS),$(B)/$(c)/cell.lef) $(LIBS)
	$(foreach c,$(CELLS),cp $(B)/$(c)/cell.lef $(call cdir,$(c))/$(c).lef;)
	cp $(LIBS) $(LIBDIR)/
	$(foreach c,$(CELLS),tclsh $(S)/verilog_model.tcl $(c) $(LIBDIR)/$(LIB)__tt_025C_1v80.lib $(call cdir,$(c))/$(c).v;)

test:
	bash tests/run.sh

clean:
	rm -rf $(B)
