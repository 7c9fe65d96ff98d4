# step.mk - how a make recipe takes a step's verdict from its report (included by the top
# Makefile and block/Makefile; each sets VERDICT to scripts/verdict.sh).
# $(call step,REPORT,COMMAND[,quiet]): run COMMAND (in a subshell) after removing REPORT;
# pass only when REPORT's last line says PASS and COMMAND exited 0 (Magic and netgen -batch
# exit 0 after a Tcl error). Prints the verdict (not when quiet), or on a miss the report's
# FAIL lines (else its tail) and the verdict.
step = rm -f $(1); rc=0; ( $(2) ) || rc=$$?; \
  v=$$($(VERDICT) $(1)) && [ $$rc -eq 0 ] || { grep -sE '^FAIL' $(1) | head -8 | grep . \
    || tail -n 12 $(1) 2>/dev/null || true; echo "$$v (exit $$rc)"; exit 1; }; \
  $(if $(3),:,echo "$$v")
