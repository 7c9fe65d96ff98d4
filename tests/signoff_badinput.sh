#!/bin/bash
# Bad input to the per-cell sign-off steps.  Each input of each gate is removed, emptied,
# cut half-way (tests/badinput_common.sh) and garbled in one meaningful line, and the gate
# must fail with a non-zero exit and a one-line verdict that names what is missing or
# wrong (the pattern given with each case):
#   the .mag (icgtg_1's), through make in a run folder (CELLROOT, B): the GDS writer
#     (layout.gds), the LEF writer (cell.lef), Magic DRC (drc_magic.ok) and the LVS and
#     R+C extractions (lvs.spice, rc.spice: magic_extract.tcl in MODE lvs and rc); a GDS,
#     a LEF and both netlists built before must be kept as they were; and the four Magic
#     scripts alone on a .mag that is not there (the extraction in both modes);
#   the GDS (the main build's icgtg_1 layout.gds, from the central sign-off): KLayout DRC
#     (klayout_drc.sh, refused before the deck runs), the XOR and the template check;
#   the LEF (the main build's cell.lef): KLayout DRC, the template check;
#   the lyrdb report (tests/cases/lyrdb_li6/report.lyrdb): lyrdb_count.tcl, exit 2 (1 is
#     "hits counted"), also an item whose category is not a rule of the report;
#   tech/template.tcl: the template check in cell and kit mode;
#   the committed LEF (and the built one removed): the LEF check (lef_check.tcl); and both
#     LEFs alike with a pin renamed or of another direction than the cell's definition;
#   the typical Liberty, the committed Verilog model and datasheet (and the ss Liberty
#     garbled): the views check (views_check.sh).
# A report already there from an earlier run must not be read as this run's verdict.
# Prints one line per case; the last line is the verdict; exits 1 when any case behaves
# otherwise.  Needs the central sign-off's build/sky130_fcg_sc_hd__icgtg_1/ (layout.gds,
# cell.lef, lvs.spice, rc.spice).  Usage: tests/signoff_badinput.sh [JOBS]
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
source tests/badinput_common.sh
jobs=${1:-2}
lib=sky130_fcg_sc_hd
cell=${lib}__icgtg_1
mag=cells/icgtg/$cell.mag
gds=build/$cell/layout.gds
lef=build/$cell/cell.lef
lvsnet=build/$cell/lvs.spice
rcnet=build/$cell/rc.spice
tpl=tech/template.tcl
tt=lib/${lib}__tt_025C_1v80.lib
ss=lib/${lib}__ss_100C_1v60.lib
run=build/tests/signoff_badinput
py=${PYTHON_EXE:-python3}
magic_cmd=(magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc")
for f in "$gds" "$lef" "$lvsnet" "$rcnet"; do
  [ -s "$f" ] || { echo "signoff_badinput: FAIL no $f: run after the central sign-off (make signoff)"; exit 1; }
done
rm -rf "$run"; mkdir -p "$run"
fail=0
say() { echo "signoff_badinput: $*"; }
# judge WHAT PATTERN RC LINE [WANT_RC]: the gate exited RC (WANT_RC if given, else not 0)
# and its verdict LINE is one line matching PATTERN
judge() {
  local what=$1 pattern=$2 rc=$3 line=$4 want=${5:-}
  if { [ -n "$want" ] && [ "$rc" -eq "$want" ] || [ -z "$want" ] && [ "$rc" -ne 0 ]; } \
     && [ "$(grep -c . <<<"$line")" -eq 1 ] && grep -Eq -- "$pattern" <<<"$line"; then
    say "$what -> $line"
  else
    say "$what: want exit ${want:-not 0} and one line matching '$pattern'; got exit $rc: $(head -3 <<<"$line")"; fail=1
  fi
}
# the verdict of a report (scripts/verdict.sh), after a stale PASS was put there
stale() { mkdir -p "$(dirname "$1")"; echo "stale: PASS from an earlier run" > "$1"; }
verdict() { scripts/verdict.sh "$1"; }
kinds="removed empty cut garbled"
t0=$SECONDS

# ---- the .mag, through make ---------------------------------------------------------------
# each kind a cell of its own; mag<kind>, and maglayer: a layer name misspelt
mrun=$run/mag
declare -A mpat=(
  [removed]="^make: FAIL the input [^ ]*/${lib}__magremoved_1\.mag is missing$"
  [empty]="FAIL .*${lib}__magempty_1\.mag is empty"
  [cut]="FAIL .*${lib}__magcut_1\.mag does not end with << end >> \(cut short\?\)"
  [garbled]="FAIL .*${lib}__maggarbled_1\.mag line 14: bad line in << scnmos >>: 'rect 79 47 109 13x1'"
  [layer]="FAIL .*${lib}__maglayer_1\.mag line 13: 'scnmoz' is not a layer of $PDK"
)
targets=()
for k in removed empty cut garbled layer; do
  c=${lib}__mag${k}_1
  case $k in
    garbled) bad_copy garbled "$mag" "$mrun/cells/mag$k/$c.mag" 's/^rect 79 47 109 131$/rect 79 47 109 13x1/' ;;
    layer) edited "$mag" "$mrun/cells/mag$k/$c.mag" 's/^<< scnmos >>$/<< scnmoz >>/' 1 ;;
    *) bad_copy $k "$mag" "$mrun/cells/mag$k/$c.mag" ;;
  esac || { say "mag $k: FAIL the case cannot be made"; fail=1; }
  # a GDS, a LEF and both netlists built before, older than the .mag: make tries to
  # rebuild them
  mkdir -p "$mrun/build/$c"
  cp "$gds" "$mrun/build/$c/layout.gds"; cp "$lef" "$mrun/build/$c/cell.lef"
  cp "$lvsnet" "$mrun/build/$c/lvs.spice"; cp "$rcnet" "$mrun/build/$c/rc.spice"
  touch -d '2001-01-01' "$mrun/build/$c/layout.gds" "$mrun/build/$c/cell.lef" "$mrun/build/$c/lvs.spice" "$mrun/build/$c/rc.spice"
  stale "$mrun/build/$c/drc_magic.rpt"
  targets+=("$mrun/build/$c/layout.gds" "$mrun/build/$c/cell.lef" "$mrun/build/$c/drc_magic.ok"
    "$mrun/build/$c/lvs.spice" "$mrun/build/$c/rc.spice")
done
make --no-print-directory -k -j"$jobs" CELLROOT="$mrun/cells" B="$mrun/build" "${targets[@]}" > "$mrun/make.log" 2>&1
mrc=$?
for k in removed empty cut garbled layer; do
  c=${lib}__mag${k}_1; d=$mrun/build/$c
  for st in gds lef drc lvs rc; do
    case $st in
      gds) rpt=$d/gds.log; kept=layout.gds; src=$gds ;;
      lef) rpt=$d/lef/lef.log; kept=cell.lef; src=$lef ;;
      drc) rpt=$d/drc_magic.rpt; kept=""; src="" ;;
      lvs) rpt=$d/ext_lvs/extract.log; kept=lvs.spice; src=$lvsnet ;;
      rc) rpt=$d/ext_rc/extract.log; kept=rc.spice; src=$rcnet ;;
    esac
    if [ $k = removed ]; then
      line=$(grep -m1 "^make: FAIL the input " "$mrun/make.log")
      [ "$st" = drc ] || [ ! -f "$rpt" ] || line="$line; but $rpt was written"
    else
      line=$(verdict "$rpt")
    fi
    [ -z "$kept" ] || cmp -s "$src" "$d/$kept" || line="$line; but the $kept built before was lost"
    [ "$st" != drc ] || [ ! -f "$d/drc_magic.ok" ] || line="$line; but drc_magic.ok was made"
    judge "mag $k, $st step (make)" "${mpat[$k]}" $mrc "$line"
  done
done
# the Magic scripts alone, their .mag not there
nomag=$root/$run/alone/$cell.mag
mkdir -p "$run/alone"
( cd "$run/alone" && MAG=$nomag OUT=x.gds "${magic_cmd[@]}" "$root/scripts/magic_gds.tcl" < /dev/null > gds.log 2>&1 )
judge "mag removed, magic_gds.tcl alone" "^magic_gds: FAIL no layout .*/$cell\.mag$" $? "$(tail -1 "$run/alone/gds.log")"
( cd "$run/alone" && MAG=$nomag OUT=x.lef "${magic_cmd[@]}" "$root/scripts/magic_lef.tcl" < /dev/null > lef.log 2>&1 )
judge "mag removed, magic_lef.tcl alone" "^magic_lef: FAIL no layout .*/$cell\.mag$" $? "$(tail -1 "$run/alone/lef.log")"
stale "$run/alone/drc.rpt"
( cd "$run/alone" && MAG=$nomag REPORT=drc.rpt "${magic_cmd[@]}" "$root/scripts/magic_drc.tcl" < /dev/null > drc.log 2>&1 )
judge "mag removed, magic_drc.tcl alone" "^magic_drc: FAIL no layout .*/$cell\.mag$" $? "$(verdict "$run/alone/drc.rpt")"
for mode in lvs rc; do
  mkdir -p "$run/alone/ext_$mode"; echo "built before" > "$run/alone/$mode.spice"
  ( cd "$run/alone/ext_$mode" && MAG=$nomag OUT=../$mode.spice MODE=$mode "${magic_cmd[@]}" "$root/scripts/magic_extract.tcl" < /dev/null > extract.log 2>&1 )
  rc=$?
  line=$(verdict "$run/alone/ext_$mode/extract.log")
  [ "$(cat "$run/alone/$mode.spice")" = "built before" ] || line="$line; but the netlist already there was changed"
  judge "mag removed, magic_extract.tcl alone (MODE $mode)" "^magic_extract: FAIL no layout .*/$cell\.mag$" $rc "$line"
done

# ---- bad copies of the GDS, the LEF, the template -------------------------------------------
in=$run/inputs
for k in $kinds; do
  case $k in
    garbled) mkdir -p "$in"; garble_gds "$gds" "$in/$k.gds" ;;
    *) bad_copy $k "$gds" "$in/$k.gds" ;;
  esac || { say "gds $k: FAIL the case cannot be made"; fail=1; }
  bad_copy $k "$lef" "$in/$k.lef" 's/^        RECT 0.515 1.570 0.685 1.900 ;$/        RECT 0.515 1.570 0.685 1.9x0 ;/' \
    || { say "lef $k: FAIL the case cannot be made"; fail=1; }
  bad_copy $k "$tpl" "$in/$k.template.tcl" 's/^set template(rail_width)   0.48 /set template(rail_width)   0.4B /' \
    || { say "template $k: FAIL the case cannot be made"; fail=1; }
done
declare -A gpat=(
  [removed]="no GDS [^ ]*removed\.gds"
  [empty]="GDS [^ ]*empty\.gds is empty"
  [cut]="cannot read GDS [^ ]*cut\.gds: Unexpected end-of-file"
  [garbled]="cannot read GDS [^ ]*garbled\.gds: XY record expected"
)
declare -A lpat=(
  [removed]="no LEF [^ ]*removed\.lef"
  [empty]="LEF [^ ]*empty\.lef is empty"
  [cut]="LEF [^ ]*cut\.lef does not end with END LIBRARY \(cut short\?\)"
  [garbled]="LEF [^ ]*garbled\.lef line 18: cannot be read here \(port\): 'RECT 0\.515 1\.570 0\.685 1\.9x0 ;'"
)
declare -A tpat=(
  [removed]="no template [^ ]*removed\.template\.tcl"
  [empty]="template [^ ]*empty\.template\.tcl has no row_height, "
  [cut]="template [^ ]*cut\.template\.tcl has no [a-z_, ]*areaid_sc"
  [garbled]="template [^ ]*garbled\.template\.tcl line 6: rail_width must be 1 number"
)
# KLayout DRC: the GDS, then the LEF (the deck never runs)
for k in $kinds; do
  r=$run/klayout/gds_$k; stale "$r.rpt"
  scripts/klayout_drc.sh "$in/$k.gds" "$lef" "$r" "$r.rpt" 2> /dev/null
  judge "gds $k, KLayout DRC" "^klayout_drc: FAIL (alone: klayout_context: )?${gpat[$k]}" $? "$(verdict "$r.rpt")"
  [ ! -f "$r/alone.lyrdb" ] || { say "gds $k, KLayout DRC: FAIL the deck ran"; fail=1; }
done
for k in $kinds; do
  r=$run/klayout/lef_$k; stale "$r.rpt"
  scripts/klayout_drc.sh "$gds" "$in/$k.lef" "$r" "$r.rpt" 2> /dev/null
  judge "lef $k, KLayout DRC" "^klayout_drc: FAIL ${lpat[$k]}" $? "$(verdict "$r.rpt")"
  [ ! -f "$r/alone.lyrdb" ] || { say "lef $k, KLayout DRC: FAIL the deck ran"; fail=1; }
done
# the XOR
for k in $kinds; do
  r=$run/xor/$k.rpt; stale "$r"
  "$py" scripts/klayout_xor.py "$in/$k.gds" "$r"
  judge "gds $k, XOR" "^klayout_xor: FAIL ${gpat[$k]}" $? "$(verdict "$r")"
done
# the template check: cell mode (GDS, template, LEF), kit mode (template)
mkdir -p "$run/template"
for k in $kinds; do
  r=$run/template/gds_$k.rpt
  "$py" scripts/template_check.py cell "$in/$k.gds" "$tpl" "$lef" > "$r"
  judge "gds $k, template (cell)" "^template_check: FAIL ${gpat[$k]}" $? "$(verdict "$r")"
  r=$run/template/template_$k.rpt
  "$py" scripts/template_check.py cell "$gds" "$in/$k.template.tcl" "$lef" > "$r"
  judge "template $k, template (cell)" "^template_check: FAIL ${tpat[$k]}" $? "$(verdict "$r")"
  r=$run/template/lef_$k.rpt
  "$py" scripts/template_check.py cell "$gds" "$tpl" "$in/$k.lef" > "$r"
  judge "lef $k, template (cell)" "^template_check: FAIL ${lpat[$k]}" $? "$(verdict "$r")"
  r=$run/template/kit_$k.rpt
  "$py" scripts/template_check.py kit "$in/$k.template.tcl" > "$r"
  judge "template $k, template (kit)" "^template_check: FAIL ${tpat[$k]}" $? "$(verdict "$r")"
done

# ---- the lyrdb report, counted alone ------------------------------------------------------
rdb=tests/cases/lyrdb_li6/report.lyrdb
clef=tests/cases/lyrdb_li6/cell.lef
declare -A rpat=(
  [removed]="no report [^ ]*removed\.lyrdb"
  [empty]="[^ ]*empty\.lyrdb is empty"
  [cut]="[^ ]*cut\.lyrdb does not end with </report-database> \(cut short\?\)"
  [garbled]="[^ ]*garbled\.lyrdb item 1: its category cannot be read"
  [unknown]="[^ ]*unknown\.lyrdb item 3: category 'm1\.3' is not a rule of the report"
)
for k in $kinds unknown; do
  case $k in
    garbled) bad_copy garbled "$rdb" "$in/$k.lyrdb" "0,/<category>'li.6'<\/category>/s//<category>'li.6<\/category>/" ;;
    unknown) edited "$rdb" "$in/$k.lyrdb" "s/<category>'m1.2'<\/category>/<category>'m1.3'<\/category>/" 1 ;;
    *) bad_copy $k "$rdb" "$in/$k.lyrdb" ;;
  esac || { say "lyrdb $k: FAIL the case cannot be made"; fail=1; }
  line=$(tclsh scripts/lyrdb_count.tcl "$in/$k.lyrdb" alone "$clef" 2>&1 >/dev/null); rc=$?
  judge "lyrdb $k, lyrdb_count" "^lyrdb_count: ${rpat[$k]}" $rc "$line" 2
done

# ---- the committed LEF, against the one Magic writes ------------------------------------
clef=cells/icgtg/$cell.lef
def=cells/icgtg/definition.tcl
declare -A cpat=(
  [removed]="the committed LEF of $cell cannot be read: no LEF [^ ]*removed\.lef"
  [empty]="the committed LEF of $cell cannot be read: LEF [^ ]*empty\.lef is empty"
  [cut]="the committed LEF of $cell cannot be read: LEF [^ ]*cut\.lef does not end with END LIBRARY"
  [garbled]="the committed LEF of $cell cannot be read: LEF [^ ]*garbled\.lef line 18: cannot be read here \(port\)"
)
for k in $kinds; do
  bad_copy $k "$clef" "$in/committed_$k/$k.lef" 's/^        RECT 0.515 1.570 0.685 1.900 ;$/        RECT 0.515 1.570 0.685 1.9x0 ;/' \
    || { say "committed lef $k: FAIL the case cannot be made"; fail=1; }
  r=$run/lef/$k.rpt; stale "$r"
  tclsh scripts/lef_check.tcl "$cell" "$lef" "$in/committed_$k/$k.lef" "$def" > "$r"
  judge "committed lef $k, LEF check" "^lef: FAIL ${cpat[$k]}" $? "$(verdict "$r")"
done
# both LEFs alike (as after make update from a layout with a wrong port), against the
# definition: a pin renamed, a pin of another direction
for k in renamed direction; do
  case $k in
    renamed) e='s/^  PIN VNB$/  PIN VNBX/; s/^  END VNB$/  END VNBX/'; n=2; p="has no pin VNB \(its definition's port\)" ;;
    direction) e='/^  PIN VNB$/,/^  END VNB$/s/DIRECTION INOUT ;/DIRECTION INPUT ;/'; n=1; p="gives pin VNB DIRECTION INPUT; its definition says inout" ;;
  esac
  edited "$lef" "$in/pins_$k/built.lef" "$e" $n && edited "$clef" "$in/pins_$k/committed.lef" "$e" $n \
    || { say "lef pin $k: FAIL the case cannot be made"; fail=1; }
  r=$run/lef/pin_$k.rpt; stale "$r"
  tclsh scripts/lef_check.tcl "$cell" "$in/pins_$k/built.lef" "$in/pins_$k/committed.lef" "$def" > "$r"
  judge "both LEFs, pin $k, LEF check" "^lef: FAIL the committed LEF of $cell $p" $? "$(verdict "$r")"
done
r=$run/lef/built_removed.rpt; stale "$r"
tclsh scripts/lef_check.tcl "$cell" "$in/removed.lef" "$clef" "$def" > "$r"
judge "built lef removed, LEF check" "^lef: FAIL the LEF Magic wrote for $cell cannot be read: no LEF [^ ]*removed\.lef" $? "$(verdict "$r")"

# ---- the views: the typical Liberty, the committed model and datasheet ---------------------
vw=$run/views
v=cells/icgtg/$cell.v; md=cells/icgtg/$cell.md
views() {  # case, typical Liberty, model, datasheet, all Liberty files
  local r=$vw/$1.rpt; stale "$r"
  scripts/views_check.sh "$cell" "$3" "$4" "$vw/$1" "$2" "${@:5}" > "$r" 2>&1
}
declare -A vpat=(
  [lib_removed]="no Liberty [^ ]*lib_removed/${lib}__tt_025C_1v80\.lib"
  [lib_empty]="the Liberty [^ ]*lib_empty/${lib}__tt_025C_1v80\.lib is empty"
  [lib_cut]="the Verilog model cannot be made from [^ ]*lib_cut/${lib}__tt_025C_1v80\.lib: liberty_check: FAIL [^ ]*lib_cut/${lib}__tt_025C_1v80\.lib: the group .* is not closed: the file ends first \(cut short\?\)$"
  [lib_garbled]="the Verilog model cannot be made from [^ ]*: verilog_model: [^ ]*lib_garbled/${lib}__tt_025C_1v80\.lib: cell_rise of GCLK: values entry '0\.2O7493' is not a number"
  [ss_garbled]="the datasheet cannot be made from [^:]*: datasheet: [^ ]*${lib}__ss_100C_1v60\.lib: leakage_power when !CLK&!GATE: value '0\.01474g4' is not a number"
  [v_removed]="no committed view [^ ]*removed\.v"
  [v_empty]="the committed view [^ ]*empty\.v is empty"
  [v_cut]="the Verilog model [^ ]*cut\.v is not the one its Liberty gives \(line 19: committed nothing, the Liberty gives '\`endif'\)"
  [v_garbled]="the Verilog model [^ ]*garbled\.v is not the one its Liberty gives \(line 32: committed '        \(CLK => GCLK\) = \(0\.2075 0\.1911\);', the Liberty gives '        \(CLK => GCLK\) = \(0\.2075, 0\.1911\);'\)"
  [md_removed]="no committed view [^ ]*removed\.md"
  [md_empty]="the committed view [^ ]*empty\.md is empty"
  [md_cut]="the datasheet [^ ]*cut\.md is not the one its Liberty gives \(line 26: committed nothing, the Liberty gives '\| CLK->GCLK cell_fall, "
  [md_garbled]="the datasheet [^ ]*garbled\.md is not the one its Liberty gives \(line 23: committed '\| CLK capacitance, fF \| 5\.38 5\.25 \|', the Liberty gives '\| CLK capacitance, fF \| 5\.38 \| 5\.25 \|'\)"
)
for k in $kinds; do
  # each Liberty copy keeps the corner in its name (the datasheet reads it there)
  bad_copy $k "$tt" "$in/lib_$k/${lib}__tt_025C_1v80.lib" 's/"0.133967, 0.150849, 0.207493, 0.402759, 1.01898"/"0.133967, 0.150849, 0.2O7493, 0.402759, 1.01898"/' \
    || { say "lib $k: FAIL the case cannot be made"; fail=1; }
  bad_copy $k "$v" "$in/v_$k/$k.v" 's/^        (CLK => GCLK) = (0.2075, 0.1911);$/        (CLK => GCLK) = (0.2075 0.1911);/' \
    || { say "v $k: FAIL the case cannot be made"; fail=1; }
  bad_copy $k "$md" "$in/md_$k/$k.md" 's/^| CLK capacitance, fF | 5.38 | 5.25 |$/| CLK capacitance, fF | 5.38 5.25 |/' \
    || { say "md $k: FAIL the case cannot be made"; fail=1; }
done
bad_copy garbled "$ss" "$in/ss_garbled/${lib}__ss_100C_1v60.lib" 's/^      value : 0.0147494;$/      value : 0.01474g4;/' \
  || { say "ss garbled: FAIL the case cannot be made"; fail=1; }
for k in $kinds; do
  l=$in/lib_$k/${lib}__tt_025C_1v80.lib
  views lib_$k "$l" "$v" "$md" "$l" "$ss"
  judge "tt Liberty $k, views" "^views: FAIL $cell: ${vpat[lib_$k]}" $? "$(verdict "$vw/lib_$k.rpt")"
  views v_$k "$tt" "$in/v_$k/$k.v" "$md" "$tt" "$ss"
  judge "Verilog model $k, views" "^views: FAIL $cell: ${vpat[v_$k]}" $? "$(verdict "$vw/v_$k.rpt")"
  views md_$k "$tt" "$v" "$in/md_$k/$k.md" "$tt" "$ss"
  judge "datasheet $k, views" "^views: FAIL $cell: ${vpat[md_$k]}" $? "$(verdict "$vw/md_$k.rpt")"
done
views ss_garbled "$tt" "$v" "$md" "$tt" "$in/ss_garbled/${lib}__ss_100C_1v60.lib"
judge "ss Liberty garbled, views" "^views: FAIL $cell: ${vpat[ss_garbled]}" $? "$(verdict "$vw/ss_garbled.rpt")"

say "$([ $fail -eq 0 ] && echo PASS || echo FAIL) every bad input refused with its one line ($((SECONDS - t0)) s)"
exit $fail
