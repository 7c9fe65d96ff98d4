#!/bin/sh
# Sets up what the project uses, idempotently; `make` and `make test` run it first (a stamp
# in the build folder keeps it to once), .ci/run through `make test`.
#  - the Debian packages the build and tests use: apt-get update, then install, only when
#    one is missing;
#  - the Python packages the scripts import, pinned, into the Python they run with;
#  - the EDA tools it does not install (they lie under /opt on this machine): present, or
#    one line naming the missing one.
# Usage: scripts/install_tools.sh   (exits non-zero with one line on a miss)
py=${PYTHON_EXE:-python3}
missing=""
need() {  # command, Debian package
  command -v "$1" >/dev/null 2>&1 || missing="$missing $2"
}
need gnuplot gnuplot-nox          # the study's plots
need stdbuf coreutils             # bench.tcl's line-buffered ngspice pipe
need tclsh tcl                    # every sign-off script
need perl perl-base               # tests/limits.sh
[ -x /usr/bin/time ] || missing="$missing time"   # block/Makefile times the flow
if [ -n "$missing" ]; then
  if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null 2>&1; then
    echo "install_tools: missing Debian packages:$missing (install them as root)"; exit 1
  fi
  log=$(mktemp)
  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing; } > "$log" 2>&1 \
    || { echo "install_tools: apt-get could not install$missing (see $log)"; exit 1; }
  echo "install_tools: installed$missing"
fi
# Python: KLayout's module (DRC contexts, XOR, template and block GDS scripts), pinned to
# the KLayout this machine runs.
if ! "$py" -c 'import klayout.db' >/dev/null 2>&1; then
  "$py" -m pip install -q klayout==0.30.8 >/dev/null 2>&1 \
    || { echo "install_tools: $py has no klayout module and pip could not install klayout==0.30.8"; exit 1; }
  echo "install_tools: installed klayout==0.30.8 into $py"
fi
for t in magic netgen klayout ngspice xschem openroad sta yosys iverilog; do
  command -v $t >/dev/null 2>&1 || { echo "install_tools: $t is not on PATH (an EDA tool this project does not install)"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "install_tools: FLOW_HOME does not point at OpenROAD-flow-scripts (the block's flow)"; exit 1; }
exit 0
