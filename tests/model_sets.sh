#!/bin/bash
# Every kind of ngspice deck of the project runs under the model set it must: the primary
# set's decks (the characteriser's batch launcher and pipe session, the bench, bin_edges.tcl,
# device_leak.tcl) give the primary set's current for a probe device on which the two sets
# part by more than 2x, the second set's decks (the bench and device_leak.tcl under it) the
# second set's. The references first (tests/model_sets.tcl reference, from the spec beside
# the tests), then each kind on the committed scripts and on each planted case of
# tests/cases/model_sets/ (tests/deck_kinds.sh).
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
tclsh tests/model_sets.tcl - build/tests/model_sets.ref.txt reference || { echo "model_sets: FAIL no references"; exit 1; }
exec tests/deck_kinds.sh tests/model_sets.tcl tests/cases/model_sets "not under the" batch char bench edges devices bench2 devices2
