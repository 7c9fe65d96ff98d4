#!/bin/bash
# Every kind of ngspice deck of the project runs in the kit's mode (ngbehavior=hsa):
# tests/ngspice_mode.tcl on the scripts as committed must pass for each kind (the batch
# launcher of characterize.tcl, the characteriser's pipe session, the bench's); each planted
# case of tests/cases/ngspice_mode/ must make exactly the kinds in its `fails` fail
# (tests/deck_kinds.sh).
exec "$(dirname "$0")/deck_kinds.sh" tests/ngspice_mode.tcl tests/cases/ngspice_mode "not in the kit's mode" batch char bench
