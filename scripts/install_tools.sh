#!/bin/sh
# Installs the Debian packages the build and the tests use beyond the EDA tools already on
# this machine (the README's commands call it; .ci/run reaches it through `make test`).
# Usage: scripts/install_tools.sh   exits non-zero with one line when a tool is missing and
# cannot be installed.
missing=""
command -v gnuplot >/dev/null 2>&1 || missing="$missing gnuplot-nox"   # the study's plots
command -v stdbuf  >/dev/null 2>&1 || missing="$missing coreutils"     # bench.tcl's ngspice pipe
[ -z "$missing" ] && exit 0
if [ "$(id -u)" -ne 0 ] || ! command -v apt-get >/dev/null 2>&1; then
  echo "install_tools: missing Debian packages:$missing (install them as root)"; exit 1
fi
{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing; } > /tmp/install_tools.$$.log 2>&1 \
  || { echo "install_tools: apt-get could not install$missing (see /tmp/install_tools.$$.log)"; exit 1; }
echo "install_tools: installed$missing"
