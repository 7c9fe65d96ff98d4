#!/bin/bash
# Why the price list's nFETs go no longer than L 0.17 um: under the kit's primary model set,
# nfet_01v8 off at full Vds steps at L 0.18 and in the bin above it its off current grows
# with L, while W 0.5 um leaks more at ff at L 0.17 than at 0.15 even below the step. One
# `op` deck per corner (the kit's mode, gmin = abstol = 1e-18) prints each current; the test
# fails if the model no longer behaves so (then cells/icglc/price_list.tcl and the README
# say something false) or if a current cannot be read.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=$root/build/tests/nfet_bin
rm -rf "$run"; mkdir -p "$run"
flags=$(echo 'source scripts/kit.tcl; puts [kit::ngspice_flags]' | tclsh) || { echo "nfet_bin: FAIL no ngspice flags"; exit 1; }
lib=$(echo 'source scripts/kit.tcl; puts [kit::model_lib]' | tclsh) || { echo "nfet_bin: FAIL no model library"; exit 1; }
sizes="0.42/0.15 0.42/0.17 0.42/0.18 0.42/0.25 0.5/0.15 0.5/0.17"
declare -A I
for c in tt_025C_1v80 ss_100C_1v60 ff_100C_1v95; do
  read -r sec temp vdd < <(echo "source scripts/kit.tcl; puts [kit::corner $c]" | tclsh) || { echo "nfet_bin: FAIL no corner $c"; exit 1; }
  {
    echo "* nfet_01v8 off at full Vds, $c"
    echo ".lib $lib $sec"
    echo ".option temp=$temp gmin=1e-18 abstol=1e-18"
    n=0; for s in $sizes; do n=$((n + 1)); echo "VD$n d$n 0 $vdd"; echo "XM$n d$n 0 0 0 sky130_fd_pr__nfet_01v8 w=${s%/*} l=${s#*/}"; done
    echo ".control"; echo "op"; for i in $(seq 1 $n); do echo "print -i(VD$i)"; done; echo ".endc"; echo ".end"
  } > "$run/$c.sp"
  ngspice -n $flags -b "$run/$c.sp" > "$run/$c.log" 2>&1
  mapfile -t v < <(sed -n 's/^-i(vd[0-9]*) = \([-0-9.e+]*\)$/\1/p' "$run/$c.log")
  [ ${#v[@]} -eq 6 ] || { echo "nfet_bin: FAIL $c: ${#v[@]} of 6 currents read ($run/$c.log)"; exit 1; }
  i=0; line="$c (pA):"
  for s in $sizes; do I[$c,$s]=${v[$i]}; line+=" W/L $s $(awk -v x="${v[$i]}" 'BEGIN{printf "%.4g", x*1e12}')"; i=$((i + 1)); done
  echo "nfet_bin: $line"
done
fail=0
claim() {  # $1 what, $2 awk condition on a b
  awk -v a="$3" -v b="$4" "BEGIN { exit !($2) }" && echo "nfet_bin: holds: $1" || { echo "nfet_bin: FAIL no longer so: $1"; fail=1; }
}
ss=ss_100C_1v60; ff=ff_100C_1v95
claim "W 0.42 at ss leaks over 10x more at L 0.25 than at L 0.15" "a > 10 * b" "${I[$ss,0.42/0.25]}" "${I[$ss,0.42/0.15]}"
claim "W 0.42 at ss leaks less at L 0.17 than at L 0.15" "a < b" "${I[$ss,0.42/0.17]}" "${I[$ss,0.42/0.15]}"
claim "W 0.42 at ff steps down from L 0.17 to L 0.18 by over 2x" "b > 2 * a" "${I[$ff,0.42/0.18]}" "${I[$ff,0.42/0.17]}"
claim "W 0.42 at ff leaks more at L 0.25 than at L 0.18 (the current grows with L in that bin)" "a > b" "${I[$ff,0.42/0.25]}" "${I[$ff,0.42/0.18]}"
claim "W 0.5 at ff leaks more at L 0.17 than at L 0.15" "a > b" "${I[$ff,0.5/0.17]}" "${I[$ff,0.5/0.15]}"
exit $fail
