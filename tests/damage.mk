# tests/damage.mk - the damage cases side by side (make -j): one target per case and cell,
# each running tests/damage_case.sh into $(RUN)/<case>/<cell>.result, its output and then
# its exit status. tests/damage.sh gives CASES ("<case>/<cell> ...") and prints the results
# in order.
RUN   ?= build/damage
CASES ?=
RESULTS := $(foreach c,$(CASES),$(RUN)/$(c).result)
all: $(RESULTS)
$(RESULTS): $(RUN)/%.result:
	@mkdir -p $(@D)
	@bash tests/damage_case.sh $(subst /, ,$*) > $@.tmp 2>&1; echo "exit $$?" >> $@.tmp; mv $@.tmp $@
.PHONY: all $(RESULTS)
