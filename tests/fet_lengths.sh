#!/bin/bash
# What the long-channel gate's lengths rest on, under the kit's primary model set, off at
# full Vds: nfet_01v8 steps at L 0.18 um and in the bin above it its off current grows with
# L, while W 0.5 um leaks more at ff at L 0.17 than at 0.15 even below the step (so the
# price list's nFETs go no longer than L 0.17); pfet_01v8_hvt W 1.0 um leaks less at every
# corner as L goes from 0.15 to 0.18 to 0.25 (so its pull-ups go long). One `op` deck per
# corner (the kit's mode, gmin = abstol = 1e-18) prints each current; the test fails if the
# models no longer behave so (then cells/icglc/price_list.tcl and the README say something
# false) or if a current cannot be read.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=$root/build/tests/fet_lengths
rm -rf "$run"; mkdir -p "$run"
flags=$(echo 'source scripts/kit.tcl; puts [kit::ngspice_flags]' | tclsh) || { echo "fet_lengths: FAIL no ngspice flags"; exit 1; }
lib=$(echo 'source scripts/kit.tcl; puts [kit::model_lib]' | tclsh) || { echo "fet_lengths: FAIL no model library"; exit 1; }
sizes="n0.42/0.15 n0.42/0.17 n0.42/0.18 n0.42/0.25 n0.5/0.15 n0.5/0.17 p1/0.15 p1/0.18 p1/0.25"
declare -A I
for c in tt_025C_1v80 ss_100C_1v60 ff_100C_1v95; do
  read -r sec temp vdd < <(echo "source scripts/kit.tcl; puts [kit::corner $c]" | tclsh) || { echo "fet_lengths: FAIL no corner $c"; exit 1; }
  {
    echo "* nfet_01v8 off at full Vds, $c"
    echo ".lib $lib $sec"
    echo ".option temp=$temp gmin=1e-18 abstol=1e-18"
    echo "VS s 0 $vdd"
    n=0
    for s in $sizes; do
      n=$((n + 1)); w=${s%/*}; w=${w#?}
      # an nFET with gate, source and body at 0 and its drain at VDD; a pFET with them at VDD
      # and its drain at 0: the current its drain source delivers (-i for the nFET's)
      if [ "${s:0:1}" = n ]; then echo "VD$n d$n 0 $vdd"; echo "XM$n d$n 0 0 0 sky130_fd_pr__nfet_01v8 w=$w l=${s#*/}"
      else echo "VD$n d$n 0 0"; echo "XM$n d$n s s s sky130_fd_pr__pfet_01v8_hvt w=$w l=${s#*/}"; fi
    done
    echo ".control"; echo "op"; for i in $(seq 1 $n); do echo "print abs(i(VD$i))"; done; echo ".endc"; echo ".end"
  } > "$run/$c.sp"
  ngspice -n $flags -b "$run/$c.sp" > "$run/$c.log" 2>&1
  mapfile -t v < <(sed -n 's/^abs(i(vd[0-9]*)) = \([-0-9.e+]*\)$/\1/p' "$run/$c.log")
  [ ${#v[@]} -eq $n ] || { echo "fet_lengths: FAIL $c: ${#v[@]} of $n currents read ($run/$c.log)"; exit 1; }
  i=0; line="$c (pA):"
  for s in $sizes; do I[$c,$s]=${v[$i]}; line+=" W/L $s $(awk -v x="${v[$i]}" 'BEGIN{printf "%.4g", x*1e12}')"; i=$((i + 1)); done
  echo "fet_lengths: $line"
done
fail=0
claim() {  # $1 what, $2 awk condition on a b
  awk -v a="$3" -v b="$4" "BEGIN { exit !($2) }" && echo "fet_lengths: holds: $1" || { echo "fet_lengths: FAIL no longer so: $1"; fail=1; }
}
ss=ss_100C_1v60; ff=ff_100C_1v95
claim "W 0.42 at ss leaks over 10x more at L 0.25 than at L 0.15" "a > 10 * b" "${I[$ss,n0.42/0.25]}" "${I[$ss,n0.42/0.15]}"
claim "W 0.42 at ss leaks less at L 0.17 than at L 0.15" "a < b" "${I[$ss,n0.42/0.17]}" "${I[$ss,n0.42/0.15]}"
claim "W 0.42 at ff steps down from L 0.17 to L 0.18 by over 2x" "b > 2 * a" "${I[$ff,n0.42/0.18]}" "${I[$ff,n0.42/0.17]}"
claim "W 0.42 at ff leaks more at L 0.25 than at L 0.18 (the current grows with L in that bin)" "a > b" "${I[$ff,n0.42/0.25]}" "${I[$ff,n0.42/0.18]}"
claim "W 0.5 at ff leaks more at L 0.17 than at L 0.15" "a > b" "${I[$ff,n0.5/0.17]}" "${I[$ff,n0.5/0.15]}"
for c in tt_025C_1v80 ss_100C_1v60 ff_100C_1v95; do
  claim "pfet_01v8_hvt W 1.0 at $c leaks less at L 0.18 than at L 0.15" "a < b" "${I[$c,p1/0.18]}" "${I[$c,p1/0.15]}"
  claim "pfet_01v8_hvt W 1.0 at $c leaks less at L 0.25 than at L 0.18" "a < b" "${I[$c,p1/0.25]}" "${I[$c,p1/0.18]}"
done
exit $fail
