#!/bin/sh
# Installs the Debian packages the build and the tests use beyond the EDA tools that lie
# under /opt on this machine (Magic, Netgen, KLayout, ngspice, xschem, OpenROAD): .ci/run
# calls it first, and `make` through its tools stamp.
# Usage: scripts/install_tools.sh   exits non-zero with one line when a tool is missing and
# cannot be installed.
missing=""
need() {  # command, Debian package
  command -v "$1" >/dev/null 2>&1 || missing="$missing $2"
}
need gnuplot gnuplot-nox          # the study's plots
need stdbuf coreutils             # bench.tcl's line-buffered ngspice pipe
need tclsh tcl                    # every sign-off script
need perl perl-base               # tests/limits.sh
[ -x /usr/bin/time ] || missing="$missing time"   # block/Makefile times the flow
[ -z "$missing" ] && exit 0
if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null 2>&1; then
  echo "install_tools: missing Debian packages:$missing (install them as root)"; exit 1
fi
log=$(mktemp)
{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing; } > "$log" 2>&1 \
  || { echo "install_tools: apt-get could not install$missing (see $log)"; exit 1; }
echo "install_tools: installed$missing"
