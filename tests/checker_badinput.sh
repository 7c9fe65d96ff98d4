#!/bin/bash
# Bad input to the table and Liberty checkers. For each input of each gate - bench_check.tcl
# (its Liberty, bench result and LEF), compare.tcl (a bench result), compare_check.tcl (the
# committed and the regenerated page, both kinds), unmet_check.tcl (the table, UNMET.md),
# rc_merge.tcl (the resistance and the capacitance netlist), liberty_check.tcl (the committed
# and the regenerated Liberty) and sta_read.tcl (each Liberty) - the input removed, emptied,
# cut half-way (its first half of bytes, ending inside a line) and with one meaningful line
# garbled: each must fail with one line, a non-zero exit and the message named here (what is
# missing or garbled). Where the gate writes a result (rc_merge.tcl, compare.tcl), the one
# already there must be kept. Then the figures a bench result can lack (constraint, delay,
# capacitance, leakage): compare.tcl and bench_check.tcl must stop on each, naming the cell
# and the figure, never judge it met; the inputs these gates passed before; and make
# refusing REGEN equal to LIBDIR (the same folder under any name), but not another folder.
# Inputs: committed files and fixtures only (lib/, docs/, UNMET.md, a cell's LEF,
# tests/cases/), so the stage needs nothing built.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
run=$root/build/tests/checker_badinput
rm -rf "$run"; mkdir -p "$run"
fail=0
n=0
kept=""   # a result the gate must leave as it was
# expect <what> <pattern of the one line> <command...>
expect() {
  local what=$1 pattern=$2; shift 2
  local text rc
  n=$((n + 1))
  text=$("$@" 2>&1); rc=$?
  if [ $rc -ne 0 ] && [ "$(grep -c . <<<"$text")" -eq 1 ] && grep -Eq -- "$pattern" <<<"$text"; then
    echo "checker_badinput: $what -> $text"
  else
    echo "checker_badinput: $what: want one line matching '$pattern' and a non-zero exit, got rc=$rc:"
    head -3 <<<"$text"; fail=1
  fi
  if [ -n "$kept" ] && [ "$(cat "$kept" 2>/dev/null)" != "a result built before" ]; then
    echo "checker_badinput: $what: the result already there was not kept"; fail=1
    echo "a result built before" > "$kept"
  fi
}
# the input <file> made bad in a copy: removed, empty, cut (its first half of bytes, ending
# inside a line), garbled (a perl edit of one line); prints the copy's path
spoil() {
  local how=$1 file=$2 edit=${3:-} out=$run/spoilt/$1/$(basename "$2")
  rm -rf "$run/spoilt/$how"; mkdir -p "$run/spoilt/$how"
  case $how in
    removed) ;;
    empty) : > "$out" ;;
    cut) perl -0777 -ne 'my $n = int(length($_) / 2); $n++ while $n < length($_) && substr($_, $n - 1, 1) eq "\n"; print substr($_, 0, $n)' "$file" > "$out" ;;
    garbled) cp "$file" "$out"; E=$edit perl -0pi -e 'eval $ENV{E}; die "no edit\n" unless $ok' "$out" \
               || { echo "checker_badinput: the edit '$edit' does not apply to $file" >&2; fail=1; } ;;
  esac
  echo "$out"
}
# four_ways <gate> <input> <file> <removed> <empty> <cut> <garble edit> <garbled> -- <command with @ for the input>
four_ways() {
  local fw_gate=$1 fw_input=$2 fw_file=$3 fw_rm=$4 fw_empty=$5 fw_cut=$6 fw_edit=$7 fw_garbled=$8; shift 9
  local fw_how fw_pat fw_f fw_args fw_a
  for fw_how in removed empty cut garbled; do
    case $fw_how in removed) fw_pat=$fw_rm;; empty) fw_pat=$fw_empty;; cut) fw_pat=$fw_cut;; garbled) fw_pat=$fw_garbled;; esac
    fw_f=$(spoil $fw_how "$fw_file" "$fw_edit")
    fw_args=(); for fw_a in "$@"; do fw_args+=("${fw_a//@/$fw_f}"); done
    expect "$fw_gate, $fw_input $fw_how" "$fw_pat" "${fw_args[@]}"
  done
}
# a copy of <file> with the perl edit applied (for the missing-figure cases)
edited() {
  local file=$1 name=$2 edit=$3 out=$run/edited/$2
  mkdir -p "$(dirname "$out")"; cp "$file" "$out"
  E=$edit perl -0pi -e 'eval $ENV{E}; die "no edit\n" unless $ok' "$out" \
    || { echo "checker_badinput: the edit '$edit' does not apply to $file" >&2; fail=1; }
  echo "$out"
}

# ---- bench_check.tcl: the Liberty, the bench result, the LEF (the bench limits' made-up cell)
bl=tests/cases/bench_limits
cell=sky130_fcg_sc_hd__limit_1
bc=(tclsh scripts/bench_check.tcl)
four_ways bench_check Liberty $bl/cell.lib "bench_check: FAIL no file .*cell.lib" "bench_check: FAIL .*cell.lib is empty" \
  "bench_check: FAIL .*cell.lib: .* in .*library \(\"sky130_fcg_sc_hd__limit\"\): the file ends first \(cut short\?\)" \
  '$ok = s/area : 16.2656;/area : 16.2656/' "bench_check: FAIL .*cell.lib: the attribute 'area : 16.2656' is not ended by ';'" \
  -- "${bc[@]}" @ $cell $bl/bench.txt $bl/cell.lef
four_ways bench_check "bench result" $bl/bench.txt "bench_check: FAIL no file .*bench.txt" "bench_check: FAIL bench result .*bench.txt is empty" \
  "bench_check: FAIL .*bench.txt line 16: 'delay 0.05 0.005 1.00017e-10 9.0013e' has 4 fields after 'delay', not 6" \
  '$ok = s/setup rise 0.05 0.05 2.00011e-10/setup rise 0.05 0.05 2.00011e-1O/' "bench_check: FAIL .*bench.txt line [0-9]+: .*'2.00011e-1O' is not a number" \
  -- "${bc[@]}" $bl/cell.lib $cell @ $bl/cell.lef
four_ways bench_check LEF $bl/cell.lef "bench_check: FAIL no file .*cell.lef" "bench_check: FAIL the LEF .*cell.lef is empty" \
  "bench_check: FAIL .*cell.lef: MACRO $cell has no SIZE line" \
  '$ok = s/SIZE 5.980 BY 2.720 ;/SIZE 5.980 BY 2.72O ;/' "bench_check: FAIL .*cell.lef line 4: a garbled SIZE line of MACRO $cell" \
  -- "${bc[@]}" $bl/cell.lib $cell $bl/bench.txt @
# what the Liberty must hold besides
for c in 'no cell_leakage_power|$ok = s/\n    cell_leakage_power : 0.0200015;//' \
         'the library has no time_unit|$ok = s/\n  time_unit : "1ns";//' \
         "the library's time_unit '1nW' is no unit of time|\$ok = s/time_unit : \"1ns\"/time_unit : \"1nW\"/" \
         'GATE has no hold_rising timing against CLK|$ok = s/timing_type : hold_rising;/timing_type : hold_falling;/' \
         'no fall_transition table|$ok = s/fall_transition \(/fall_transitoin (/' \
         "a row of values that is not 2 numbers|\$ok = s/0.090013, 0.140017/0.090013, 0.14OO17/"; do
  lib=$(edited $bl/cell.lib "lib.${c%%|*}/cell.lib" "${c#*|}")
  expect "bench_check, the Liberty: ${c%%|*}" "bench_check: FAIL .*${c%%|*}" "${bc[@]}" "$lib" $cell $bl/bench.txt $bl/cell.lef
done
# a bench result without each section (a missing figure is never met)
for c in "no CLK->GCLK delay|delay, sense, capacitance and constraints removed (8 entries were left)|\$ok = s/^(delay|sense|cap|cons) .*\n//mg" \
         "no CLK->GCLK delay|every delay removed|\$ok = s/^delay .*\n//mg" \
         "no 'sense' line|the sense removed|\$ok = s/^sense .*\n//m" \
         "no capacitance of CLK GATE0|every capacitance removed|\$ok = s/^cap .*\n//mg" \
         "no capacitance of GATE -|GATE's capacitance removed|\$ok = s/^cap GATE .*\n//m" \
         "no setup or hold|every constraint removed|\$ok = s/^cons .*\n//mg" \
         "no GATE hold \(fall\) at 0.05/0.05 ns|the hold of a falling GATE removed|\$ok = s/^cons GATE hold fall .*\n//m" \
         "no leakage of the state !CLK&!GATE|every leakage state removed|\$ok = s/^leak .*\n//mg" \
         "no leakage of the state !CLK&GATE|a parked state removed|\$ok = s/^leak !CLK&GATE .*\n//m" \
         "the leakage of the state !CLK&GATE is not above 0|a parked state of 0 W|\$ok = s/^leak !CLK&GATE 0 0 0 3.00017e-11/leak !CLK&GATE 0 0 0 0/m" \
         "no 'glitch 1' line|a glitch verdict removed|\$ok = s/^glitch 1 .*\n//m" \
         "no 'qcrit 1' line|its last line removed (cut at a line's end)|\$ok = s/^qcrit 1 .*\n//m"; do
  IFS='|' read -r pat what edit <<<"$c"
  b=$(edited $bl/bench.txt "bench.$n/bench.txt" "$edit")
  expect "bench_check, the bench result: $what" "bench_check: FAIL the bench of $cell at tt_025C_1v80 .* $pat" "${bc[@]}" $bl/cell.lib $cell "$b" $bl/cell.lef
done

# ---- compare.tcl on a bench result (the tie limits' kit gate and gate, laid out as a build)
ct=tests/cases/compare_ties
kit=sky130_fd_sc_hd__dlclkp_1
gate=sky130_fcg_sc_hd__icgx_1
k=tt_025C_1v80
set2=$(echo 'source scripts/kit.tcl; puts [kit::model_set second]' | tclsh) || { echo "checker_badinput: FAIL no second model set"; exit 1; }
# compare_with <kit bench> <kit bench, second set> <gate bench> <gate bench, second set>
compare_with() {
  local b=$run/compare/build c f i
  rm -rf "$b"; mkdir -p "$b"
  i=0
  for c in $kit $kit $gate $gate; do
    i=$((i + 1)); f=${!i}
    mkdir -p "$b/$c/edges.$k"; cp $ct/edges.txt "$b/$c/edges.$k/"
    [ $((i % 2)) -eq 1 ] && t=bench.$k.txt || t=bench.$k.$set2.txt
    [ -e "$f" ] && cp "$f" "$b/$c/$t"
  done
  tclsh scripts/compare.tcl "$b" "$run/compare/out" "$kit $gate" $k "${CELLS_LEF:-$ct/cells.lef}"
}
mkdir -p "$run/compare/out"; kept=$run/compare/out/compare.md; echo "a result built before" > "$kept"
four_ways compare.tcl "the gate's bench result" $ct/gate.txt "compare: no bench results .*$gate/bench.$k.txt" \
  "compare: bench result .*$gate/bench.$k.txt is empty" \
  "compare: .*$gate/bench.$k.txt line 21: an unknown line 'del'" \
  '$ok = s/^delay 0.2 0.02 3.237416e-10/delay 0.2 0.02 3.237416e-1O/m' "compare: .*$gate/bench.$k.txt line [0-9]+: .*'3.237416e-1O' is not a number" \
  -- compare_with $ct/kit.txt $ct/kit.$set2.txt @ $ct/gate.$set2.txt
four_ways compare.tcl "the kit gate's bench result under the second set" $ct/kit.$set2.txt "compare: no bench results .*$kit/bench.$k.$set2.txt" \
  "compare: bench result .*$kit/bench.$k.$set2.txt is empty" \
  "compare: .*$kit/bench.$k.$set2.txt line 12: 'leak CLK&!GATE&IQ .*' has 4 fields after 'leak', not 5" \
  '$ok = s/^cons GATE hold rise 0.05 0.05 (\S+)/cons GATE hold rice 0.05 0.05 $1/m' "compare: .*$kit/bench.$k.$set2.txt line [0-9]+: 'cons GATE hold rice .*' is no constraint the bench measures" \
  -- compare_with $ct/kit.txt @ $ct/gate.txt $ct/gate.$set2.txt
# a missing figure is never met: each stops the table, naming the cell and the figure
for c in "gate|primary|$gate at $k .* has no GATE setup \(rise\) at 0.05/0.05 ns|its setup and hold removed|\$ok = s/^cons .*\n//mg" \
         "gate|second|$gate at $k .* has no GATE hold \(fall\) at 0.05/0.05 ns|its hold of a falling GATE removed, under the second set|\$ok = s/^cons GATE hold fall .*\n//m" \
         "kit|primary|$kit at $k .* has no GATE setup \(fall\) at 0.15/0.15 ns|the kit gate's setup of a falling GATE at 0.15/0.15 ns removed|\$ok = s/^cons GATE setup fall 0.15 .*\n//m" \
         "gate|primary|$gate at $k .* has no CLK->GCLK delay at 0.2 ns / 0.02 pF|its delay at 0.2 ns / 20 fF removed|\$ok = s/^delay 0.2 0.02 .*\n//m" \
         "gate|second|$gate at $k .* has no capacitance of CLK GATE1|its CLK capacitance with GATE high removed, under the second set|\$ok = s/^cap CLK GATE1 .*\n//m" \
         "gate|primary|$gate at $k .* has no leakage of the state !CLK&!GATE|every parked state removed (its worst was 0, which met the limit)|\$ok = s/^leak !CLK.*\n//mg" \
         "gate|primary|$gate at $k .* the leakage of the state !CLK&GATE is not above 0|a parked state of 0 W|\$ok = s/^leak !CLK&GATE (\S+ ){3}\S+/leak !CLK&GATE 0 0 0 0/m" \
         "kit|second|$kit at $k .* has no leakage of the state !CLK&GATE|a parked state of the kit gate removed, under the second set|\$ok = s/^leak !CLK&GATE .*\n//m" \
         "gate|primary|is a bench of sky130_fd_sc_hd__dlclkp_1, not of $gate|the kit gate's bench in the gate's folder|\$ok = s/^cell $gate/cell $kit/m"; do
  IFS='|' read -r who set pat what edit <<<"$c"
  base=$([ $who = kit ] && echo kit || echo gate)
  src=$ct/$base$([ $set = second ] && echo ".$set2").txt
  e=$(edited "$src" "compare.$n/$(basename "$src")" "$edit")
  files=($ct/kit.txt $ct/kit.$set2.txt $ct/gate.txt $ct/gate.$set2.txt)
  i=$(( ($([ $who = kit ] && echo 0 || echo 2)) + $([ $set = second ] && echo 1 || echo 0) ))
  files[$i]=$e
  expect "compare.tcl: $what" "compare: .*$pat" compare_with "${files[@]}"
done
sc=tests/cases/checker_badinput
expect "compare.tcl: a scan gate judged against a kit gate without SCE figures" \
  "compare: $kit has no SCE setup \(rise\) at 0.05/0.05 ns at $k to judge $gate against $kit" \
  compare_with $ct/kit.txt $ct/kit.$set2.txt $sc/scan.txt $sc/scan.$set2.txt
e=$(edited $sc/scan.txt compare.scan/scan.txt '$ok = s/^cons SCE .*\n//mg')
expect "compare.tcl: a scan gate without its SCE constraints" "compare: the bench of $gate at $k .* has no SCE setup \(rise\) at 0.05/0.05 ns" \
  compare_with $ct/kit.txt $ct/kit.$set2.txt "$e" $sc/scan.$set2.txt
# the areas: a garbled SIZE line of the LEF stops the table (it was read as 2.72)
e=$(edited $ct/cells.lef compare.lef/cells.lef '$ok = s/SIZE 6.440 BY 2.720 ;/SIZE 6.440 BY 2.72O ;/')
CELLS_LEF=$e expect "compare.tcl: a garbled SIZE line in the LEF" "compare: .*a garbled SIZE line of MACRO \S+ in .*cells.lef: 'SIZE 6.440 BY 2.72O ;'" \
  compare_with $ct/kit.txt $ct/kit.$set2.txt $ct/gate.txt $ct/gate.$set2.txt
kept=""

# ---- compare_check.tcl: the committed and the regenerated page, of each kind ------------
for page in compare devices; do
  cp docs/$page.md "$run/$page.regenerated.md"
  if [ $page = compare ]; then
    g='$ok = s/^## The user.s limits under both model sets$/## The limits under both model sets/m'; gp="has no line '## The user's limits under both model sets\.\.\.'"
  else
    g='$ok = s/^## Where each gate.s parked power goes$/## Where the parked power goes/m'; gp="has no line '## Where each gate's parked power goes\.\.\.'"
  fi
  four_ways compare_check "the committed $page.md" docs/$page.md "compare_check: FAIL no file .*$page.md" \
    "compare_check: FAIL the committed page .*$page.md is empty" \
    "compare_check: FAIL the committed page .*$page.md (has no line .* where it is due|does not end with its 'Plots: ' line) \(cut short\?\)|compare_check: FAIL the committed page .*$page.md ends at line [0-9]+, the other at line [0-9]+ \(cut short\?\)" \
    "$g" "compare_check: FAIL the committed page .*$gp" \
    -- tclsh scripts/compare_check.tcl @ "$run/$page.regenerated.md"
  four_ways compare_check "the regenerated $page.md" "$run/$page.regenerated.md" "compare_check: FAIL no file .*$page.regenerated.md" \
    "compare_check: FAIL the regenerated page .*$page.regenerated.md is empty" \
    "compare_check: FAIL the regenerated page .*$page.regenerated.md (has no line .* where it is due|does not end with its 'Plots: ' line) \(cut short\?\)|compare_check: FAIL the regenerated page .*$page.regenerated.md ends at line [0-9]+, the other at line [0-9]+ \(cut short\?\)" \
    "$g" "compare_check: FAIL the regenerated page .*$gp" \
    -- tclsh scripts/compare_check.tcl docs/$page.md @
done
printf '# The study'"'"'s table: none\n\nRun: `make compare` at commit 1234567, 2026-12-18\n' > "$run/nofigures.md"
expect "compare_check: two pages with no figure (passed before)" "compare_check: FAIL the committed page .*nofigures.md has no line '## tt_025C_1v80 \(\.\.\.' where it is due" \
  tclsh scripts/compare_check.tcl "$run/nofigures.md" "$run/nofigures.md"

# ---- unmet_check.tcl: the table and UNMET.md ------------------------------------------------
four_ways unmet_check "the table" docs/compare.md "unmet_check: FAIL no file .*compare.md" "unmet_check: FAIL the table .*compare.md is empty" \
  "unmet_check: FAIL .*compare.md has no section \"## The user's limits\"" \
  '$ok = s/^- `(\w+)`: GATE setup/- $1: GATE setup/m' "unmet_check: FAIL .*compare.md line [0-9]+: a garbled line in the list 'Limits missed': '- icg\w+: GATE setup" \
  -- tclsh scripts/unmet_check.tcl @ UNMET.md
four_ways unmet_check UNMET.md UNMET.md "unmet_check: FAIL no file .*UNMET.md" "unmet_check: FAIL .*UNMET.md is empty" \
  "unmet_check: FAIL .*UNMET.md line [0-9]+: a row that does not end with '\|' \(cut short\?\)" \
  '$ok = s/^(\| GATE setup [^|]*)\| (`icgc2_1`)/$1 $2/m' "unmet_check: FAIL .*UNMET.md line [0-9]+: a row of 3 columns, not 4" \
  -- tclsh scripts/unmet_check.tcl docs/compare.md @
t=$(edited docs/compare.md unmet.star/compare.md '$ok = s/^- `(\w+)`: GATE setup/* `$1`: GATE setup/m')
expect "unmet_check: a 'Limits missed' line in another format (passed before)" "unmet_check: FAIL .*line [0-9]+: a garbled line in the list 'Limits missed'" \
  tclsh scripts/unmet_check.tcl "$t" UNMET.md
t=$(edited docs/compare.md unmet.cutlist/compare.md '$ok = s/^(Limits undecided under either model set .*\n\n(- .*\n)*)(.|\n)*/$1/m')
expect "unmet_check: the table cut after its last list" "unmet_check: FAIL .*compare.md does not end with its 'Plots: ' line \(cut short\?\)" \
  tclsh scripts/unmet_check.tcl "$t" UNMET.md

# ---- rc_merge.tcl: the resistance and the capacitance netlist ------------------------------
rc=tests/cases/rc_merge
kept=$run/rc_out.spice; echo "a result built before" > "$kept"
four_ways rc_merge "resistance netlist" $rc/res.spice "rc_merge: FAIL no resistance netlist .*res.spice" \
  "rc_merge: FAIL the resistance netlist .*res.spice is empty" "rc_merge: FAIL the resistance netlist .*res.spice has no .subckt line" \
  '$ok = s/^R0 A.t0 A.n1 20$/R0 A.t0 A.n1 2O/m' "rc_merge: FAIL the resistance netlist .*res.spice line 5: a garbled line 'R0 A.t0 A.n1 2O'" \
  -- tclsh scripts/rc_merge.tcl @ $rc/cap.spice "$kept"
four_ways rc_merge "capacitance netlist" $rc/cap.spice "rc_merge: FAIL no capacitance netlist .*cap.spice" \
  "rc_merge: FAIL the capacitance netlist .*cap.spice is empty" "rc_merge: FAIL the capacitance netlist .*cap.spice has no .ends line \(cut short\?\)" \
  '$ok = s/^C1 A VSS 0.4f$/C1 A VSS 0.4q/m' "rc_merge: FAIL the capacitance netlist .*cap.spice line 5: a garbled line 'C1 A VSS 0.4q'" \
  -- tclsh scripts/rc_merge.tcl $rc/res.spice @ "$kept"
r=$(edited $rc/res.spice rc.noends/res.spice '$ok = s/^\.ends\n//m')
expect "rc_merge: the resistance netlist cut before .ends (passed before)" "rc_merge: FAIL the resistance netlist .*res.spice has no .ends line \(cut short\?\)" \
  tclsh scripts/rc_merge.tcl "$r" $rc/cap.spice "$kept"
c=$(edited $rc/cap.spice rc.nocap/cap.spice '$ok = s/^C.*\n//mg')
expect "rc_merge: a capacitance netlist without capacitors" "rc_merge: FAIL the capacitance netlist .*cap.spice holds no capacitor" \
  tclsh scripts/rc_merge.tcl $rc/res.spice "$c" "$kept"
c=$(edited $rc/cap.spice rc.other/cap.spice '$ok = s/^\.subckt t A B VSS/.subckt u A B VSS/m')
expect "rc_merge: the capacitance netlist of another subckt" "rc_merge: FAIL the two netlists are of other subckts" \
  tclsh scripts/rc_merge.tcl $rc/res.spice "$c" "$kept"
kept=""

# ---- liberty_check.tcl: the committed and the regenerated Liberty --------------------------
L=lib/sky130_fcg_sc_hd__tt_025C_1v80.lib
cp $L "$run/regenerated.lib"
for role in committed regenerated; do
  if [ $role = committed ]; then f=$L; args=(@ "$run/regenerated.lib"); else f=$run/regenerated.lib; args=($L @); fi
  four_ways liberty_check "the $role Liberty" "$f" "liberty_check: FAIL no such file: .*" "liberty_check: FAIL the $role .* is empty" \
    "liberty_check: FAIL .*: the group .* is not closed: the file ends first \(cut short\?\)" \
    '$ok = s/area : ([0-9.]+);/area : $1/' "liberty_check: FAIL .*: the attribute 'area : [0-9.]+' is not ended by ';'" \
    -- tclsh scripts/liberty_check.tcl "${args[@]}"
done
for c in "the cell_leakage_power of cell \"sky130_fcg_sc_hd__icgc2_1\"|\$ok = s/\n *cell_leakage_power : [0-9.]+;//" \
         "the library's time_unit|\$ok = s/\n *time_unit : \"1ns\";//" \
         "a cell group|\$ok = s/\n  cell \(.*\n  \}\n//s"; do
  e=$(edited $L "liberty.$n/a.lib" "${c#*|}")
  expect "liberty_check: both files without ${c%%|*}" "liberty_check: FAIL the committed .* lacks ${c%%|*}" tclsh scripts/liberty_check.tcl "$e" "$e"
done
e=$(edited $L liberty.value/a.lib '$ok = s/values \("([0-9.]+),/values ("$1x,/')
expect "liberty_check: a figure garbled in the committed file" "liberty_check: FAIL .*values\[0\]: the committed .* is not numbers" tclsh scripts/liberty_check.tcl "$e" $L

# ---- sta_read.tcl: each Liberty (of two) ---------------------------------------------------
cells=$(sed -n 's/^ *cell ("\([^"]*\)").*/\1/p' $L | tr '\n' ' ')
T=lib/sky130_fcg_sc_hd__ss_100C_1v60.lib
for i in 1 2; do
  if [ $i = 1 ]; then f=$L; args=(@ $T); else f=$T; args=($L @); fi
  four_ways sta_read "Liberty $i of 2" "$f" "sta_read: FAIL no such file: .*" "sta_read: FAIL .* is empty" \
    "sta_read: FAIL .*(: Error: .* line [0-9]+, syntax error| has no cell group of sky130_fcg_sc_hd__icgtg_1)" \
    '$ok = s/timing_type : hold_rising;/timing_type : setup_rising;/' "sta_read: FAIL .*: OpenSTA finds no CLK -> GATE hold arc \^ -> \^ in sky130_fcg_sc_hd__icgc2_1" \
    -- tclsh scripts/sta_read.tcl "$run/sta" -cells "$cells" "${args[@]}"
done
e=$(edited $L sta.end/a.lib '$ok = s/\n\}\n*$/\n/')
expect "sta_read: a Liberty cut before its last '}' (every cell group there)" "sta_read: FAIL .*a.lib: Error: .* line [0-9]+, syntax error" \
  tclsh scripts/sta_read.tcl "$run/sta" -cells "$cells" "$e"
e=$(edited $L sta.cell/a.lib '$ok = s/cell \("sky130_fcg_sc_hd__icgtg_1"\)/cel ("sky130_fcg_sc_hd__icgtg_1")/')
expect "sta_read: a cell group OpenSTA does not read as one" "sta_read: FAIL .*a.lib has no cell group of sky130_fcg_sc_hd__icgtg_1" \
  tclsh scripts/sta_read.tcl "$run/sta" -cells "$cells" "$e"

# ---- make: REGEN equal to LIBDIR is refused, under any name of it ---------------------------
ln -sfn "$root/lib" "$run/lib_link"
for r in lib ./lib lib/ "$root/lib" "$run/lib_link"; do
  expect "make libcheck REGEN=$r" "REGEN=$r is the folder LIBDIR=lib: libcheck would compare the committed Liberty with itself" \
    make --no-print-directory -n libcheck REGEN="$r"
done
expect "make libcheck REGEN= (empty)" "REGEN is empty" make --no-print-directory -n libcheck REGEN=
n=$((n + 1))
if out=$(make --no-print-directory -n list-cells REGEN=build/lib 2>&1); then
  echo "checker_badinput: REGEN=build/lib (another folder) is not refused"
else
  echo "checker_badinput: REGEN=build/lib (another folder) was refused: $out"; fail=1
fi

echo "checker_badinput: $n cases, $([ $fail -eq 0 ] && echo "each as it must be" || echo "some NOT as they must be")"
exit $fail
