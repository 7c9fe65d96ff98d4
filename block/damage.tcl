# damage.tcl - every block check must reject a damaged copy of its input, and accept an
# input just inside a limit; each file a check reads (input or tool report) removed, emptied,
# cut half-way or garbled must make it fail naming that file (section 9). Each case makes a
# copy in DAMAGE_OUT, runs the real check script on it and reads the verdict from the
# check's own report (scripts/verdict.sh): a damaged case must end FAIL for the damage (the
# verdict line matches a pattern), a near-limit passing case must end PASS. A misjudged case
# fails this script.
# Report: DAMAGE_OUT/damage.rpt (one line a case, last line the verdict).
# Every verdict must be a line of the check's own step ("<step>: PASS|FAIL ...").
# Environment (from block/Makefile): BANK_GDS BANK_FINAL_V BANK_DEF BANK_SDC BANK_SPEF_DIR
# BANK_DECK DAMAGE_OUT BANK_TOP BANK_LIBS BANK_SPICE GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE
# FLOP_CELL BLOCK_SPEC and STA_LIBS_<corner> for every corner of the spec.
set here [file dirname [file normalize [info script]]]
source $here/libpins.tcl
source $here/vnet.tcl
source $here/report.tcl
set report_step "block damage"
foreach v {BANK_GDS BANK_FINAL_V BANK_DEF BANK_SDC BANK_SPEF_DIR BANK_DECK DAMAGE_OUT BANK_TOP BANK_LIBS BANK_SPICE
           GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL BLOCK_SPEC} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
set out [file normalize $env(DAMAGE_OUT)]
file mkdir $out
report_start $out/damage.rpt
source $env(BLOCK_SPEC)
set verdict [file join [file dirname $here] scripts verdict.sh]
set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set top $env(BANK_TOP)
set cg0 cg_0_0
set ff0 ff_0_0_0
set ff1 ff_0_0_1

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Span {start end} of the brace group that opens at or after index $i in $text.
proc group_span {text i} {
  set i [string first "\{" $text $i]
  if {$i < 0} { return "" }
  set d 0
  for {set j $i} {$j < [string length $text]} {incr j} {
    switch -- [string index $text $j] {
      "\{" { incr d }
      "\}" { incr d -1; if {$d == 0} { return [list $i $j] } }
    }
  }
  return ""
}

set cases 0
set caught 0
set passed 0
# The step each check script reports as.
set steps {klayout_drc.tcl "block klayout drc" magic_drc.tcl "block magic drc" block_lvs.tcl "block lvs"
           block_sta.tcl "block sta" spec_check.tcl "block spec" check_netlist.tcl "block netlist"}
# A check's verdict quoted in this report's own lines, its colon dropped, so that a FAIL line
# of this script never reads as "<step>: PASS" to anything that searches it.
proc quoted {line} { regsub {^([^:]*): (PASS|FAIL)} $line {[\1] \2} }
# Run a check and return {ok line}: the verdict of REPORT (its last line, read by
# verdict.sh), which must start with the check's own step and which the check's exit status
# must agree with.
proc judge {report args} {
  global verdict steps
  file delete -force $report
  file mkdir [file dirname $report]
  set rc [catch {exec {*}$args > $report.log 2>@1}]
  set ok [expr {![catch {exec sh $verdict $report} line]}]
  regsub {\n?child process exited abnormally$} $line "" line
  set line [string trim $line]
  set script [file tail [lindex $args 1]]
  if {![dict exists $steps $script]} { fail "judge: $script is no block check" }
  set step [dict get $steps $script]
  if {[string first "$step: PASS" $line] != 0 && [string first "$step: FAIL" $line] != 0} {
    fail "$script: the last line of $report is no verdict of step '$step': [quoted $line]"
  }
  if {$ok == $rc} { fail "$script: exit status [expr {$rc ? "non-zero" : 0}] but report says: [quoted $line]" }
  return [list $ok $line]
}
# expect NAME PATTERN REPORT CMD...: CMD's report must end FAIL with a line matching PATTERN.
proc expect {name pattern report args} {
  global cases caught
  incr cases
  lassign [judge $report {*}$args] ok line
  if {$ok} { fail "$name: the damaged input was accepted ([quoted $line])" }
  if {![regexp -- $pattern $line]} { fail "$name: rejected, but not for the damage (wanted /$pattern/): [quoted $line]" }
  incr caught
  report_line "  caught $name: $line"
}
# expect_pass NAME REPORT CMD...: CMD's report must end PASS (an input just inside a limit).
proc expect_pass {name report args} {
  global cases passed
  incr cases
  lassign [judge $report {*}$args] ok line
  if {!$ok} { fail "$name: the input just inside the limit was rejected ([quoted $line])" }
  incr passed
  report_line "  passed $name: $line"
}
# expect_override NAME VAR REPORT CMD...: CMD run with the override VAR set must PASS, name
# VAR in its verdict and write it into its report.
proc expect_override {name var report args} {
  global cases passed
  incr cases
  lassign [judge $report {*}$args] ok line
  if {!$ok} { fail "$name: rejected ([quoted $line])" }
  if {![regexp "\\(ran with an override: (\\S+, )*$var=" $line]} { fail "$name: the verdict does not name the override $var: [quoted $line]" }
  if {![regexp -line "^override: (the STA run read ran with )?$var=" [slurp $report]]} { fail "$name: $report does not say that $var was set" }
  incr passed
  report_line "  passed $name: $line"
}

# Run a command with some environment variables set, restoring them after (key by key:
# unsetting the whole env array would detach it from the process environment).
proc with_env {pairs args} {
  global env
  set saved {}
  foreach {k v} $pairs {
    if {[info exists env($k)]} { lappend saved $k 1 $env($k) } else { lappend saved $k 0 "" }
    set env($k) $v
  }
  set rc [catch {uplevel 1 $args} r]
  foreach {k had v} $saved {
    if {$had} { set env($k) $v } else { unset -nocomplain env($k) }
  }
  if {$rc} { return -code error $r }
  return $r
}

# 1. DRC near the m2.2 rule (met2 spacing 0.14 um): two met2 bars 0.135 um apart must fail
# both DRC tools with that rule alone; 0.140 um apart must pass both. Once in the top cell,
# once inside the first gate cell's definition (every placed copy carries it). Only the bars
# differ from the routed GDS. The gate cell is the first of GATE_CELLS with a met2 spot free
# in every placed copy (the router may cover every spot of a cell).
set gcell ""
foreach c $env(GATE_CELLS) {
  if {![catch {exec $py $here/damage_gds.py incell 0.135 $env(BANK_GDS) $out/drc_probe.gds $top $c} m]} { set gcell $c; break }
}
if {$gcell eq ""} { fail "in_cell copy: no cell of GATE_CELLS has a met2 spot free in all its copies" }
foreach {where mode cellargs} [list top bars [list $top] in_cell incell [list $top $gcell]] {
  foreach gap {0.135 0.140} {
    set g $out/drc_${where}_$gap
    if {[catch {exec $py $here/damage_gds.py $mode $gap $env(BANK_GDS) $g.gds {*}$cellargs} m]} { fail "$where $gap copy: $m" }
    set kl [list tclsh $here/klayout_drc.tcl $g.gds $top $env(BANK_DECK) $g]
    set mg [list tclsh $here/magic_drc.tcl $g.gds $top $g]
    if {$gap < 0.14} {
      expect drc_m2_gap_${gap}_${where}_klayout {FAIL \d+ violations: \d+ 'm2\.2' \(} $g/klayout.rpt {*}$kl
      expect drc_m2_gap_${gap}_${where}_magic {FAIL \d+ errors: \d+ x Metal2 spacing[^;]*$} $g/magic.rpt {*}$mg
    } else {
      expect_pass drc_m2_gap_${gap}_${where}_klayout $g/klayout.rpt {*}$kl
      expect_pass drc_m2_gap_${gap}_${where}_magic $g/magic.rpt {*}$mg
    }
  }
}

# 2. LVS, layout side: a met1-met2 via removed (a signal wire cut).
if {[catch {exec $py $here/damage_gds.py cutvia $env(BANK_GDS) $out/cutvia.gds $top} m]} { fail "cutvia copy: $m" }
expect lvs_cut_via {block lvs: FAIL pin matching failed} $out/lvs_cutvia/lvs.rpt tclsh $here/block_lvs.tcl $out/cutvia.gds $env(BANK_FINAL_V) $top $out/lvs_cutvia

# 3. LVS, reference side: a wrong netlist (D of two flops swapped).
set v [slurp $env(BANK_FINAL_V)]
set a [string first " $ff0 (" $v]
set b [string first " $ff1 (" $v]
if {$a < 0 || $b < 0} { fail "no $ff0/$ff1 in $env(BANK_FINAL_V)" }
lassign [list [string first ".D(" $v $a] [string first ".D(" $v $b]] da db
set ea [string first ")" $v $da]
set eb [string first ")" $v $db]
set na [string range $v [expr {$da + 3}] [expr {$ea - 1}]]
set nb [string range $v [expr {$db + 3}] [expr {$eb - 1}]]
if {$na eq $nb} { fail "$ff0 and $ff1 share their D net" }
# Replace the later one first so that the earlier indices stay valid.
if {$da < $db} {
  set v [string replace $v [expr {$db + 3}] [expr {$eb - 1}] $na]
  set v [string replace $v [expr {$da + 3}] [expr {$ea - 1}] $nb]
} else {
  set v [string replace $v [expr {$da + 3}] [expr {$ea - 1}] $nb]
  set v [string replace $v [expr {$db + 3}] [expr {$eb - 1}] $na]
}
spit $out/swapped_d.v $v
expect lvs_wrong_netlist {block lvs: FAIL netlists do not match} $out/lvs_swapped/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $out/swapped_d.v $top $out/lvs_swapped

# 3b. LVS, reference side: clock and enable of the first gate swapped.
set r [libpins::roles $env(BANK_LIBS) [lindex $env(GATE_CELLS) 0]]
set ck [lindex [dict get $r clock_gate_clock_pin] 0]
set en [lindex [dict get $r clock_gate_enable_pin] 0]
set v [slurp $env(BANK_FINAL_V)]
set a [string first " $cg0 (" $v]
set e [string first ";" $v $a]
set stmt [string range $v $a $e]
set n [regsub -all "\\.($ck|$en)\\(" $stmt {.@\1@(} stmt]
if {$n != 2} { fail "cannot find .$ck and .$en of $cg0" }
set stmt [string map [list ".@$ck@(" ".$en\(" ".@$en@(" ".$ck\("] $stmt]
spit $out/swapped_clk_gate.v [string replace $v $a $e $stmt]
expect lvs_clk_gate_swapped {block lvs: FAIL pin matching failed} $out/lvs_clkgate/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $out/swapped_clk_gate.v $top $out/lvs_clkgate

# 4. LVS, device property: one transistor of the first gate cell 0.05 um wider in its
# reference SPICE.
set pcell [lindex $env(GATE_CELLS) 0]
set spices {}
set done 0
foreach s $env(BANK_SPICE) {
  set t [slurp $s]
  set i [string first ".subckt $pcell " $t]
  if {$i >= 0 && !$done} {
    # the kit writes w=650000u, xschem W=0.65
    if {[regexp -nocase -start $i -indices {w=(\d+)u} $t -> wi]} {
      set t [string replace $t {*}$wi [expr {[string range $t {*}$wi] + 50000}]]
    } elseif {[regexp -nocase -start $i -indices {w=([0-9.]+)\M} $t -> wi]} {
      set t [string replace $t {*}$wi [expr {[string range $t {*}$wi] + 0.05}]]
    } else { fail "no W= in $pcell" }
    set s $out/wider_w.spice
    spit $s $t
    set done 1
  }
  lappend spices $s
}
if {!$done} { fail "no .subckt $pcell in $env(BANK_SPICE)" }
with_env [list BANK_SPICE $spices] \
  expect lvs_property {(?i)property errors} $out/lvs_property/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_property

# 5. LVS, include error: the reference includes a file that does not exist.
set ref [slurp $out/lvs_property/reference.spice]
regsub -line {^\.include .*$} $ref ".include $out/no_such_cells.spice" ref
spit $out/bad_include.spice $ref
with_env [list LVS_REF_OVERRIDE $out/bad_include.spice] \
  expect lvs_include {netgen include error} $out/lvs_include/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_include

# 5a. LVS, a cell's GDS: a label of an internal net made a pin of the first gate cell. A
# planted copy of scripts/magic_gds.tcl writes the cell's GDS with every label; one label
# that is no port (its text and its label box on li1 67/5) goes into the cell's definition
# in a copy of the routed GDS, box first, as KLayout orders them when the flow merges the
# GDS. Magic reads it as a port, the extracted cell has a pin its reference lacks, and
# netgen still reports a unique match once it has altered the pin lists: the check must
# fail naming the cell. The same two records in Magic's own order (text first) stay a
# text, which must pass: only their order differs.
set lcell [lindex $env(GATE_CELLS) 0]
set repo [file dirname $here]
set mags [glob -nocomplain $repo/cells/*/$lcell.mag]
if {[llength $mags] != 1} { fail "label copy: [llength $mags] layouts cells/*/$lcell.mag in $repo, expected 1" }
set w [slurp $repo/scripts/magic_gds.tcl]
foreach {re sub} {{^ports_only \$cell \$mag$} "# ports_only not called: every label is written"
                  {^# Only the ports go into the GDS as text\. } "# The original writes only the ports as text; this copy does not. "} {
  if {[regsub -all -line $re $w $sub w] != 1} { fail "label copy: no one line /$re/ in scripts/magic_gds.tcl" }
}
set d $out/cell_labels
file delete -force $d
file mkdir $d
spit $d/magic_gds.tcl "# Deliberate test bug: this copy of scripts/magic_gds.tcl writes every label, the internal nets' too.\n$w"
# the .mag reader it sources from its own folder
file copy $repo/scripts/mag_read.tcl $d/
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set wd [pwd]
cd $d
catch {exec env MAG=[lindex $mags 0] OUT=$d/cell.gds magic -dnull -noconsole -rcfile $env(PDK_ROOT)/$pdk/libs.tech/magic/$pdk.magicrc \
  $d/magic_gds.tcl < /dev/null > $d/gds.log 2>@1}
cd $wd
if {[catch {exec sh $verdict $d/gds.log} m]} { fail "label copy: the planted GDS writer failed: $m" }
# GDS records of D: {offset length type} each (type: BOUNDARY 8, TEXT 12, STRNAME 6,
# ENDSTR 7, ENDEL 17, UNITS 3, LAYER 13, DATATYPE 14, TEXTTYPE 22, STRING 25).
proc gds_records {d} {
  set recs {}
  for {set i 0} {$i + 4 <= [string length $d]} {incr i $len} {
    binary scan $d @${i}Suc len type
    if {$len < 4} { fail "label copy: a GDS record of length $len at byte $i" }
    lappend recs [list $i $len $type]
    if {$type == 4} break
  }
  return $recs
}
proc gds_data {d rec} { lassign $rec i len; string range $d [expr {$i + 4}] [expr {$i + $len - 1}] }
proc gds_units {d} {
  foreach r [gds_records $d] { if {[lindex $r 2] == 3} { return [gds_data $d $r] } }
  fail "label copy: a GDS without UNITS"
}
proc gds_bytes {file} { set f [open $file rb]; set d [read $f]; close $f; return $d }
set cg [gds_bytes $d/cell.gds]
set bank [gds_bytes $env(BANK_GDS)]
if {[gds_units $cg] ne [gds_units $bank]} { fail "label copy: $d/cell.gds and the routed GDS have other units" }
if {[catch {vnet::read_subckts $env(BANK_SPICE)} subs]} { fail "label copy: $subs" }
if {![dict exists $subs $lcell]} { fail "label copy: no .subckt $lcell in $env(BANK_SPICE)" }
set ports [dict get $subs $lcell]
# elements of the cell's GDS: {type start end layer purpose string}
set els {}
foreach r [gds_records $cg] {
  lassign $r i len type
  switch -- $type {
    8 - 12 { set el [list $type $i] ; set lay ""; set pur ""; set str "" }
    13 { binary scan [gds_data $cg $r] S lay }
    14 - 22 { binary scan [gds_data $cg $r] S pur }
    25 { set str [string trimright [gds_data $cg $r] "\0"] }
    17 { if {[info exists el]} { lappend els [list {*}$el [expr {$i + $len}] $lay $pur $str]; unset el } }
  }
}
# the first text on li1 (67/5) that is no port, and the label box Magic writes after it
set lab ""
foreach e $els k [lrange $els 1 end] {
  lassign $e type a b lay pur str
  if {$type == 12 && $lay == 67 && $pur == 5 && $str ni $ports} {
    lassign $k ktype ka kb klay kpur
    if {$ktype != 8 || $klay != 67 || $kpur != 5} { fail "label copy: the text $str in $d/cell.gds is not followed by its label box" }
    set lab $str
    set text [string range $cg $a [expr {$b - 1}]]
    set box [string range $cg $ka [expr {$kb - 1}]]
    break
  }
}
if {$lab eq ""} { fail "label copy: $d/cell.gds has no text on li1 that is no port of $lcell ($ports)" }
# the ENDSTR of the cell's structure in the routed GDS
set at -1
set cur ""
foreach r [gds_records $bank] {
  if {[lindex $r 2] == 6} { set cur [string trimright [gds_data $bank $r] "\0"] }
  if {[lindex $r 2] == 7 && $cur eq $lcell} { set at [lindex $r 0]; break }
}
if {$at < 0} { fail "label copy: no structure $lcell in $env(BANK_GDS)" }
foreach {name pair} [list box_first $box$text text_first $text$box] {
  set f [open $d/$name.gds wb]; puts -nonewline $f "[string range $bank 0 [expr {$at - 1}]]$pair[string range $bank $at end]"; close $f
}
expect lvs_internal_label_pin "block lvs: FAIL port errors in $lcell \\(pins of the layout only: $lab; netgen altered the pin lists to match\\) " \
  $d/lvs_box_first/lvs.rpt tclsh $here/block_lvs.tcl $d/box_first.gds $env(BANK_FINAL_V) $top $d/lvs_box_first
expect_pass lvs_internal_label_text $d/lvs_text_first/lvs.rpt tclsh $here/block_lvs.tcl $d/text_first.gds $env(BANK_FINAL_V) $top $d/lvs_text_first

# 5b. LVS of the routed block as it is (its outputs are replayed in 9), and again with the
# reference forced to that same netlist: a pass that names LVS_REF_OVERRIDE.
expect_pass lvs_routed_block $out/lvs_base/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_base
file copy -force $out/lvs_base/reference.spice $out/forced_reference.spice
with_env [list LVS_REF_OVERRIDE $out/forced_reference.spice] \
  expect_override lvs_ref_override LVS_REF_OVERRIDE $out/lvs_override/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $out/lvs_override

# 6. STA: enable inputs left without an input delay (gate enable unconstrained).
# The STA cases run block_sta.tcl on the routed block with one input changed.
proc sta_env {name args} {
  global env top out
  return [list STA_VERILOG $env(BANK_FINAL_V) STA_TOP $top STA_SDC $env(BANK_SDC) \
    STA_SPEF_DIR $env(BANK_SPEF_DIR) STA_OUT $out/$name {*}$args]
}
set sdc [slurp $env(BANK_SDC)]
set n [regsub -all -line {^set_input_delay .*\{en\[\d+\]\}.*$} $sdc "" sdc]
if {$n == 0} { fail "no en input delays in $env(BANK_SDC)" }
spit $out/no_en_delay.sdc $sdc
with_env [sta_env sta_unconstrained STA_SDC $out/no_en_delay.sdc] \
  expect sta_unconstrained_enable {block sta: FAIL OpenSTA: Warning: There are \d+ input ports missing set_input_delay} $out/sta_unconstrained/sta.rpt tclsh $here/block_sta.tcl

# 7. STA: the gate's setup arc deleted from its Liberty, in every corner (deleted in one
# corner only, OpenSTA already warns that the corners' arcs differ).
set cell [lindex $env(GATE_CELLS) 0]
set noarc_env {}
foreach corner [dict keys $spec(corners)] {
  set libs {}
  set done 0
  foreach lib $env(STA_LIBS_$corner) {
    set t [slurp $lib]
    set c [string first "cell (\"$cell\")" $t]
    if {$c < 0} { set c [string first "cell ($cell)" $t] }
    if {$c >= 0 && !$done} {
      lassign [group_span $t $c] cs ce
      set k [string first "setup_rising" $t $cs]
      if {$k < 0 || $k > $ce} { fail "$cell has no setup_rising arc to delete" }
      # The enclosing timing () group: last "timing" opener before the attribute.
      set ts [string last "timing ()" [string range $t 0 $k]]
      lassign [group_span $t $ts] gs ge
      set t [string replace $t $ts $ge ""]
      # Keep the file name: it names the corner.
      file mkdir $out/no_setup_arc
      set lib $out/no_setup_arc/[file tail $lib]
      spit $lib $t
      set done 1
    }
    lappend libs $lib
  }
  if {!$done} { fail "$cell not found in STA_LIBS_$corner" }
  lappend noarc_env STA_LIBS_$corner $libs
}
with_env [sta_env sta_noarc {*}$noarc_env] \
  expect sta_missing_setup_arc {no Liberty setup arc} $out/sta_noarc/sta.rpt tclsh $here/block_sta.tcl

# 7b. STA: the flow wrote no SPEF (an empty results folder): timing without parasitics fails.
file delete -force $out/no_spef
file mkdir $out/no_spef
with_env [sta_env sta_no_spef STA_SPEF_DIR $out/no_spef] \
  expect sta_no_spef {block sta: FAIL no SPEF} $out/sta_no_spef/sta.rpt tclsh $here/block_sta.tcl

# 7c. STA: the OpenSTA script stops half-way (an exit after read_sdc): no verdict from a
# run that did not finish.
set run [slurp $here/sta_run.tcl]
set n [regsub -line {^(read_sdc .*)$} $run "\\1\nexit" run]
if {$n != 1} { fail "no read_sdc line in sta_run.tcl" }
file mkdir $out/sta_exit
spit $out/sta_exit/sta_run.tcl "# Deliberate test bug: this copy of block/sta_run.tcl exits right after read_sdc.\n$run"
with_env [sta_env sta_exit STA_RUNNER $out/sta_exit/sta_run.tcl] \
  expect sta_exit_half_way {OpenSTA stopped early} $out/sta_exit/sta.rpt tclsh $here/block_sta.tcl

# 7d. Spec test: the final SDC with one value changed (the period; the late derate) fails
# the spec test on what OpenSTA applied, though the spec itself is unchanged.
foreach {name re to} {
  spec_period {^(create_clock .*-period )(\S+)} 10.5
  spec_derate {^(set_timing_derate -late )(\S+)} 1.06
} {
  set sdc [slurp $env(BANK_SDC)]
  if {[regsub -line $re $sdc "\\1$to" sdc] != 1} { fail "$name: no /$re/ in $env(BANK_SDC)" }
  spit $out/$name.sdc $sdc
  with_env [sta_env $name/sta STA_SDC $out/$name.sdc] judge $out/$name/sta/sta.rpt tclsh $here/block_sta.tcl
  expect $name {block spec: FAIL .*(period|derate)} $out/$name/spec.rpt tclsh $here/spec_check.tcl $out/$name/sta $out/$name
}

# 7e. STA near the setup limit: from the worst setup slack WNS at the spec period P, a
# period P - WNS - 1 ps must fail (-1 ps) and P - WNS + 1 ps pass (+1 ps). Every setup check
# is single-cycle on core_clock's rising edge and the I/O delays are absolute, so slack
# follows the period 1:1 and hold does not depend on it: both are checked on the results.
proc worst {report} {
  if {![regexp -line {^worst: setup (\S+) ns \(\S+\), hold (\S+) ns} [slurp $report] -> s h]} { fail "no worst slacks in $report" }
  return [list $s $h]
}
with_env [sta_env sta_base] expect_pass sta_spec_period $out/sta_base/sta.rpt tclsh $here/block_sta.tcl
lassign [worst $out/sta_base/sta.rpt] wns whs
expect_pass spec_routed_block $out/spec_base/spec.rpt tclsh $here/spec_check.tcl $out/sta_base $out/spec_base
# The OpenSTA script given by STA_RUNNER (an unchanged copy): a pass that names it, in the
# STA report and in the spec check that reads that run.
file mkdir $out/sta_runner
file copy -force $here/sta_run.tcl $out/sta_runner/sta_run.tcl
with_env [sta_env sta_runner/sta STA_RUNNER $out/sta_runner/sta_run.tcl] \
  expect_override sta_runner_override STA_RUNNER $out/sta_runner/sta/sta.rpt tclsh $here/block_sta.tcl
expect_override spec_of_sta_runner_override STA_RUNNER $out/sta_runner/spec.rpt tclsh $here/spec_check.tcl $out/sta_runner/sta $out/sta_runner
foreach {name d} {sta_setup_minus_1ps -0.001 sta_setup_plus_1ps 0.001} {
  set period [format %.6f [expr {$spec(period) - $wns + $d}]]
  set sdc [slurp $env(BANK_SDC)]
  if {[regsub -line {^(create_clock .*-period )(\S+)} $sdc "\\1$period" sdc] != 1} { fail "no create_clock -period in $env(BANK_SDC)" }
  spit $out/$name.sdc $sdc
  set run [list tclsh $here/block_sta.tcl]
  if {$d < 0} {
    with_env [sta_env $name STA_SDC $out/$name.sdc] \
      expect "$name (period $period ns)" {block sta: FAIL .*setup slack -0\.00} $out/$name/sta.rpt {*}$run
  } else {
    with_env [sta_env $name STA_SDC $out/$name.sdc] \
      expect_pass "$name (period $period ns)" $out/$name/sta.rpt {*}$run
  }
  lassign [worst $out/$name/sta.rpt] s h
  if {abs($s - $d) > 0.0001} { fail "$name: setup slack $s ns at period $period, expected $d (slack does not follow the period 1:1)" }
  if {$h != $whs} { fail "$name: hold slack $h ns, $whs at the spec period (hold moved with the period)" }
}

# 8. Final netlist: a flop of another size slipped in.
set v [slurp $env(BANK_FINAL_V)]
set alt [regsub {_1$} $env(FLOP_CELL) _2]
set n [regsub "$env(FLOP_CELL) $ff0 " $v "$alt $ff0 " v]
if {$n != 1} { fail "cannot retype $ff0" }
spit $out/retyped.v $v
file mkdir $out/netlist_retyped
with_env [list FINAL_V $out/retyped.v FINAL_DEF $env(BANK_DEF) NETLIST_RPT $out/netlist_retyped/netlist.rpt] \
  expect netlist_retyped_flop "$ff0 is $alt" $out/netlist_retyped/netlist.rpt tclsh $here/check_netlist.tcl

# 9. Bad input. Each input of the checks (the merged GDS, the routed Verilog netlist, a
# cell netlist, the SPEF, the SDC, the DEF, the spec) and each report a check parses (what
# its tool writes), four ways: removed, emptied, cut half-way (the first half of its bytes)
# and with one meaningful line garbled. The check must fail with a verdict that names the
# file and what it lacks (each case's pattern). A tool's output is made bad in a planted
# copy of the check script that puts a recorded run's files (of a passing case above) in
# place of the tool's run, one of them bad; everything else of the check runs as it is.
set bad $out/bad
file delete -force $bad
file mkdir $bad
set modes {removed empty cut garbled}

proc bytes {file} { set f [open $file rb]; set d [read $f]; close $f; return $d }
# A bad copy of SRC at DST, by MODE: removed (no file), empty, cut (the first half of its
# bytes) or garbled (the command GARBLE applied to its bytes).
proc bad_copy {src dst mode garble} {
  file mkdir [file dirname $dst]
  file delete -force $dst
  set d [bytes $src]
  switch -- $mode {
    removed { return }
    empty { set d "" }
    cut { set d [string range $d 0 [expr {[string length $d] / 2 - 1}]] }
    garbled { set d [{*}$garble $d] }
    default { fail "bad_copy: unknown mode $mode" }
  }
  set f [open $dst wb]; puts -nonewline $f $d; close $f
}
# Garbles. The one line that RE matches becomes SUB (a regsub replacement).
proc garble_line {re sub d} {
  if {[regexp -all -line -- $re $d] != 1} { fail "garble: /$re/ does not match exactly one line" }
  regsub -line -- $re $d $sub d
  return $d
}
# The first line that RE matches becomes SUB.
proc garble_first {re sub d} {
  if {![regsub -line -- $re $d $sub d]} { fail "garble: no line matches /$re/" }
  return $d
}
# The declared number of COMPONENTS of a DEF, one less.
proc garble_components {d} {
  if {![regexp -line {^COMPONENTS (\d+) ;$} $d -> n]} { fail "garble: no COMPONENTS line" }
  return [garble_line {^COMPONENTS \d+ ;$} "COMPONENTS [expr {$n - 1}] ;" $d]
}
# The GDS: the first SNAME that places CELL names it with its last letter an X, a structure
# the file does not define (record: length, type 0x12, data type 0x06, the name).
proc garble_sname {cell d} {
  set i [string first "\x12\x06$cell" $d]
  if {$i < 0} { fail "garble: no SNAME $cell in the GDS" }
  set j [expr {$i + 1 + [string length $cell]}]
  return [string replace $d $j $j X]
}
# A planted copy of the block script NAME in DIR: its first line says it is a deliberate
# test bug (WHAT), it sources its helpers from block/, and each {regexp replacement} of
# PATCHES replaces one line.
proc planted {name dir what patches} {
  global here
  set t [slurp $here/$name]
  if {[regsub -line {^set here \[file dirname \[file normalize \[info script\]\]\]$} $t [list set here $here] t] != 1} {
    fail "planted $name: no 'set here' line"
  }
  foreach {re sub} $patches {
    if {[regexp -all -line -- $re $t] != 1} { fail "planted $name: /$re/ does not match exactly one line" }
    regsub -line -- $re $t [string map {\\ \\\\ & \\&} $sub] t
  }
  file mkdir $dir
  spit $dir/$name "# Deliberate test bug: $what\n$t"
  return $dir/$name
}
# Tcl that puts the files of the recording REC where the tool would write them: PAIRS of
# {file, target as the check script names it}; a file the recording lacks is not put.
proc replay {rec pairs} {
  set l ""
  foreach {name target} $pairs { append l "catch \{file copy -force [list $rec/$name] $target\}; " }
  return $l
}
# A recording REC: FILES copied from FROM (with FROM's path in them made TO's), and NAME of
# them made bad by MODE.
proc record {from files to rec name mode garble} {
  file delete -force $rec
  file mkdir $rec
  foreach fn $files {
    set f [open $rec/$fn wb]; puts -nonewline $f [string map [list $from $to] [bytes $from/$fn]]; close $f
  }
  bad_copy $rec/$name $rec/$name.bad $mode $garble
  file delete $rec/$name
  if {[file exists $rec/$name.bad]} { file rename $rec/$name.bad $rec/$name }
}

set c0 [lindex $spec(corners) 0]
set gcell0 [lindex $env(GATE_CELLS) 0]
set ninst [llength [dict get [vnet::read_verilog $env(BANK_FINAL_V)] insts]]

# The merged GDS, for both DRCs and LVS.
foreach mode $modes {
  set d $bad/gds_$mode
  set f $d/[file tail $env(BANK_GDS)]
  bad_copy $env(BANK_GDS) $f $mode [list garble_sname $gcell0]
  set p [dict get [list removed {FAIL no GDS } empty {FAIL GDS \S+ is empty} cut {FAIL GDS \S+ is cut short} \
    garbled "FAIL GDS \\S+: \\S+ places [string range $gcell0 0 end-1]X, which the file does not define"] $mode]
  expect gds_${mode}_klayout $p $d/klayout/klayout.rpt tclsh $here/klayout_drc.tcl $f $top $env(BANK_DECK) $d/klayout
  expect gds_${mode}_magic $p $d/magic/magic.rpt tclsh $here/magic_drc.tcl $f $top $d/magic
  expect gds_${mode}_lvs $p $d/lvs/lvs.rpt tclsh $here/block_lvs.tcl $f $env(BANK_FINAL_V) $top $d/lvs
}
# The routed Verilog netlist, for LVS, STA and the netlist check; garbled: the first gate's
# enable pin renamed where it takes en[0].
foreach mode $modes {
  set d $bad/verilog_$mode
  set f $d/[file tail $env(BANK_FINAL_V)]
  bad_copy $env(BANK_FINAL_V) $f $mode [list garble_line "^(.*\\.)${en}(\\(en\\\[0\\\]\\).*)\$" "\\1${en}X\\2"]
  set p [dict get [list removed {FAIL no Verilog netlist } empty {FAIL Verilog netlist \S+ is empty} \
    cut {FAIL Verilog netlist \S+ is cut short} garbled "FAIL .*$cg0\\M.*(pin|port) ${en}X\\M"] $mode]
  expect verilog_${mode}_lvs $p $d/lvs/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $f $top $d/lvs
  with_env [sta_env bad/verilog_$mode/sta STA_VERILOG $f] expect verilog_${mode}_sta $p $d/sta/sta.rpt tclsh $here/block_sta.tcl
  with_env [list FINAL_V $f FINAL_DEF $env(BANK_DEF) NETLIST_RPT $d/netlist/netlist.rpt] \
    expect verilog_${mode}_netlist $p $d/netlist/netlist.rpt tclsh $here/check_netlist.tcl
}
# The first gate cell's netlist, for LVS; garbled: its enable port renamed in its .subckt line.
set gspice ""
foreach sp $env(BANK_SPICE) { if {[regexp -line "^\\.subckt $gcell0 " [slurp $sp]]} { set gspice $sp; break } }
if {$gspice eq ""} { fail "no .subckt $gcell0 in $env(BANK_SPICE)" }
foreach mode $modes {
  set d $bad/cellnetlist_$mode
  set f $d/[file tail $gspice]
  bad_copy $gspice $f $mode [list garble_line "^(\\.subckt $gcell0 .*\\m)$en\\M" "\\1${en}X"]
  set p [dict get [list removed {FAIL no cell netlist } empty {FAIL cell netlist \S+ is empty} \
    cut {FAIL cell netlist \S+ is cut short} garbled "FAIL $cg0 \\($gcell0\\) pin $en is not a port of its \\.subckt"] $mode]
  with_env [list BANK_SPICE [lmap sp $env(BANK_SPICE) {expr {$sp eq $gspice ? $f : $sp}}]] \
    expect cellnetlist_${mode}_lvs $p $d/lvs/lvs.rpt tclsh $here/block_lvs.tcl $env(BANK_GDS) $env(BANK_FINAL_V) $top $d/lvs
}
# The SPEF, for STA; garbled: its capacitance unit.
set spefname [dict get $spec(rc_corners) [dict get $spec(corners) $c0]]
foreach mode $modes {
  set d $bad/spef_$mode
  bad_copy $env(BANK_SPEF_DIR)/$spefname $d/$spefname $mode {garble_line {^\*C_UNIT 1 PF$} {*C_UNIT 1 XF}}
  set p [dict get {removed {FAIL no SPEF for RC corner } empty {FAIL SPEF \S+ is empty} cut {FAIL SPEF \S+ is cut short}
    garbled {FAIL OpenSTA: Warning \d+: \S+ line \d+, unknown units XF}} $mode]
  with_env [sta_env bad/spef_$mode/sta STA_SPEF_DIR $d] expect spef_${mode}_sta $p $d/sta/sta.rpt tclsh $here/block_sta.tcl
}
# The SDC, for STA; garbled: the clock period is no number.
foreach mode $modes {
  set d $bad/sdc_$mode
  set f $d/[file tail $env(BANK_SDC)]
  bad_copy $env(BANK_SDC) $f $mode {garble_line {^(create_clock .*-period \d)(\S*)} {\1O\2}}
  set p [dict get {removed {FAIL no SDC } empty {FAIL SDC \S+ is empty}
    cut {FAIL (SDC \S+ is cut short|OpenSTA: Error \d+: \S+\.sdc line \d+)} garbled {FAIL OpenSTA: Error \d+: \S+\.sdc line \d+, period '\dO}} $mode]
  with_env [sta_env bad/sdc_$mode/sta STA_SDC $f] expect sdc_${mode}_sta $p $d/sta/sta.rpt tclsh $here/block_sta.tcl
}
# The DEF, for the netlist check; garbled: the number of COMPONENTS it declares.
foreach mode $modes {
  set d $bad/def_$mode
  set f $d/[file tail $env(BANK_DEF)]
  bad_copy $env(BANK_DEF) $f $mode garble_components
  set p [dict get {removed {FAIL no final DEF } empty {FAIL final DEF \S+ is empty} cut {FAIL final DEF \S+ has no END DESIGN}
    garbled {FAIL final DEF \S+ is garbled: it declares \d+ COMPONENTS and lists \d+}} $mode]
  with_env [list FINAL_V $env(BANK_FINAL_V) FINAL_DEF $f NETLIST_RPT $d/netlist/netlist.rpt] \
    expect def_${mode}_netlist $p $d/netlist/netlist.rpt tclsh $here/check_netlist.tcl
}
# The spec, for the spec check (on the routed block's STA run); garbled: the period.
foreach mode $modes {
  set d $bad/spec_$mode
  set f $d/[file tail $env(BLOCK_SPEC)]
  bad_copy $env(BLOCK_SPEC) $f $mode {garble_line {^(set spec\(period\)\s+\d)(\S*)} {\1O\2}}
  set p [dict get {removed {FAIL no spec } empty {FAIL spec \S+ states no spec\(} cut {FAIL spec \S+ (states no spec\(|does not evaluate)}
    garbled {FAIL spec \S+: spec\(period\) '\dO\S*' is not a number}} $mode]
  with_env [list BLOCK_SPEC $f] expect spec_${mode}_spec $p $d/spec.rpt tclsh $here/spec_check.tcl $out/sta_base $d
}

# What KLayout writes (recorded: the passing run drc_top_0.140).
set rec $out/drc_top_0.140
foreach {name garble pats} [list \
  klayout.log {garble_line {^BEOL section$} {BEOL sectoin}} \
    {removed {FAIL no KLayout log } empty {FAIL KLayout log \S+ is empty} cut {FAIL KLayout log \S+ has no }
     garbled {FAIL KLayout log \S+ has no BEOL section}} \
  klayout.lyrdb [list garble_line "^(\\s*<top-cell>)${top}(</top-cell>)\$" "\\1${top}X\\2"] \
    [list removed {FAIL no KLayout report } empty {FAIL KLayout report \S+ is empty} cut {FAIL KLayout report \S+ has no } \
     garbled "FAIL KLayout report \\S+ has no <top-cell>$top</top-cell>"]] {
  foreach mode $modes {
    set d $bad/[string map {. _} $name]_$mode
    record $rec {klayout.log klayout.lyrdb} $d $d.rec $name $mode $garble
    set s [planted klayout_drc.tcl $d.planted "KLayout is not run; the recording $d.rec (of $rec, its $name $mode) is put in its place" \
      [list {^set rc \[catch \{exec klayout .*$} "set rc 0; [replay $d.rec {klayout.log $log klayout.lyrdb $rep}]"]]
    expect [string map {. _} $name]_${mode}_klayout [dict get $pats $mode] $d/klayout.rpt tclsh $s $env(BANK_GDS) $top $env(BANK_DECK) $d
  }
}
# What Magic's DRC writes (recorded: drc_top_0.140); garbled: its total line.
foreach mode $modes {
  set d $bad/magic_drc_txt_$mode
  record $rec {magic_drc.txt} $d $d.rec magic_drc.txt $mode {garble_line {^total \d+$} {total O}}
  set s [planted magic_drc.tcl $d.planted "Magic is not run; the recording $d.rec (of $rec, its magic_drc.txt $mode) is put in its place" \
    [list {^catch \{exec magic .*$} [replay $d.rec {magic_drc.txt $res}]]]
  set p [dict get {removed {FAIL Magic wrote no result } empty {FAIL Magic DRC result \S+ is empty}
    cut {FAIL Magic DRC result \S+ does not end with its total line} garbled {FAIL Magic DRC result \S+ is garbled}} $mode]
  expect magic_drc_txt_${mode}_magic $p $d/magic.rpt tclsh $s $env(BANK_GDS) $top $d
}
# What Magic's extraction and netgen write (recorded: lvs_routed_block).
set rec $out/lvs_base
foreach {name garble pats} [list \
  layout.spice [list garble_line "^(\\.subckt )$top " "\\1${top}X "] \
    [list removed {FAIL Magic wrote no layout netlist } empty {FAIL layout netlist \S+ is empty} \
     cut {FAIL layout netlist \S+ (has no|is cut short)} garbled "FAIL layout netlist \\S+ has no \\.subckt $top \\("] \
  netgen.out [list garble_line "^Number of devices: ${ninst}( +\\|Number of devices: $ninst *)\$" "Number of devlces: $ninst\\1"] \
    [list removed {FAIL netgen wrote no report } empty {FAIL netgen report \S+ is empty} cut {FAIL netgen report \S+ has no final result} \
     garbled "FAIL netgen report \\S+: the summary of $top has no device counts"] \
  netgen.log {garble_line {^Reading setup file (.*)$} {Reading setup fiel \1}} \
    {removed {FAIL no netgen log } empty {FAIL netgen log \S+ is empty} cut {FAIL netgen log \S+ has no }
     garbled {FAIL netgen log \S+ has no line reading the kit's setup}}] {
  foreach mode $modes {
    set d $bad/[string map {. _} $name]_$mode
    record $rec {layout.spice netgen.out netgen.log} $d $d.rec $name $mode $garble
    set s [planted block_lvs.tcl $d.planted "Magic and netgen are not run; the recording $d.rec (of $rec, its $name $mode) is put in their place" \
      [list {^catch \{exec magic .*$} [replay $d.rec {layout.spice $lay}] \
            {^catch \{exec netgen .*$} [replay $d.rec {netgen.out $rep netgen.log $out/netgen.log}]]]
    expect [string map {. _} $name]_${mode}_lvs [dict get $pats $mode] $d/lvs.rpt tclsh $s $env(BANK_GDS) $env(BANK_FINAL_V) $top $d
  }
}
# netgen's report with the line that says the first gate cell's pin lists are equivalent
# garbled: the pins of a cell the block uses must be found equivalent, not only unflagged.
proc garble_equivalent {cell d} {
  set i [string first "Subcircuit pins:\nCircuit 1: $cell " $d]
  if {$i < 0} { fail "garble: no pins section of $cell in netgen's report" }
  set j [string first "\nCell pin lists are equivalent.\n" $d $i]
  if {$j < 0} { fail "garble: no 'Cell pin lists are equivalent.' after the pins of $cell" }
  return [string replace $d [expr {$j + 1}] [expr {$j + 30}] "Cell pin lists are equlvalent."]
}
set d $bad/netgen_out_pins_garbled
record $rec {layout.spice netgen.out netgen.log} $d $d.rec netgen.out garbled [list garble_equivalent $gcell0]
set s [planted block_lvs.tcl $d.planted "Magic and netgen are not run; the recording $d.rec (of $rec, its netgen.out with the pin lists of $gcell0 garbled) is put in their place" \
  [list {^catch \{exec magic .*$} [replay $d.rec {layout.spice $lay}] \
        {^catch \{exec netgen .*$} [replay $d.rec {netgen.out $rep netgen.log $out/netgen.log}]]]
expect netgen_out_pins_garbled_lvs "FAIL netgen report \\S+ does not say that the pin lists of $gcell0 are equivalent" $d/lvs.rpt \
  tclsh $s $env(BANK_GDS) $env(BANK_FINAL_V) $top $d
# What the OpenSTA script writes (recorded: sta_spec_period's run), for STA.
set rec $out/sta_base
set stafiles {sta.log applied.sdc}
foreach c [dict keys $spec(corners)] { lappend stafiles annotation.$c.txt limits.$c.txt }
set pairs {}
foreach fn $stafiles { lappend pairs $fn [expr {$fn eq "sta.log" ? {$log} : "\$out/$fn"}] }
foreach {name garble pats} [list \
  sta.log [list garble_line "^(RESULT worst $c0 -?\\d+\\.\\d*)\\d( .*)\$" {\1l\2}] \
    {removed {FAIL no OpenSTA log } empty {FAIL OpenSTA log \S+ is empty} cut {FAIL OpenSTA log \S+ (has no|is cut short)}
     garbled {FAIL OpenSTA log \S+ is garbled: line \d+ 'RESULT worst }} \
  annotation.$c0.txt {garble_line {^Found 0 unannotated drivers of a net\.(.*)$} {Found O unannotated drivers of a net.\1}} \
    {removed {FAIL no annotation report } empty {FAIL annotation report \S+ is empty}
     cut {FAIL annotation report \S+ has no 'Found N partially} garbled {FAIL annotation report \S+ has no 'Found N unannotated drivers of a net' line}} \
  limits.$c0.txt {garble_first {^(.*) \(MET\)$} {\1 (MFT)}} \
    {removed {FAIL no limits report } empty {FAIL limits report \S+ is empty} cut {FAIL limits report \S+ (has no max|is garbled)}
     garbled {FAIL limits report \S+ is garbled: '.*\(MFT\)' is no limit row}} \
  applied.sdc {garble_line {^(set_max_fanout \S+)( \[current_design\])$} {\1O\2}} \
    {removed {FAIL no applied SDC } empty {FAIL applied SDC \S+ is empty} cut {FAIL applied SDC \S+ sets no max_}
     garbled {FAIL applied SDC \S+ sets no max_fanout}}] {
  foreach mode $modes {
    set d $bad/sta_[string map {. _} $name]_$mode
    record $rec $stafiles $d $d.rec $name $mode $garble
    set s [planted block_sta.tcl $d.planted "OpenSTA is not run; the recording $d.rec (of $rec, its $name $mode) is put in its place" \
      [list {^catch \{exec sta .*$} [replay $d.rec $pairs]]]
    with_env [sta_env bad/sta_[string map {. _} $name]_$mode] \
      expect [string map {. _} $name]_${mode}_sta [dict get $pats $mode] $d/sta.rpt tclsh $s
  }
}
# The same run's files as the spec check reads them (its own inputs: no planted copy).
foreach {name garble pats} [list \
  applied.sdc {garble_line {^(set_timing_derate -late \d)(\S*)$} {\1O\2}} \
    {removed {FAIL no applied SDC } empty {FAIL applied SDC \S+ is empty} cut {FAIL applied SDC \S+ (is cut short|has no)}
     garbled {FAIL .*timing derate -late is '\dO}} \
  sta.log [list garble_line "^(RESULT spef $c0 .*)\\.spef\$" {\1.spf}] \
    [list removed {FAIL no OpenSTA log } empty {FAIL OpenSTA log \S+ is empty} cut {FAIL OpenSTA log \S+ has no RESULT done} \
     garbled "FAIL .*SPEF of $c0 \\(RC corner \\S+\\) is '\\S+\\.spf'"] \
  annotation.$c0.txt {garble_line {^Found 0 unannotated drivers of a net\.(.*)$} {Found O unannotated drivers of a net.\1}} \
    {removed {FAIL no annotation report } empty {FAIL annotation report \S+ is empty}
     cut {FAIL annotation report \S+ has no 'Found N partially} garbled {FAIL annotation report \S+ has no 'Found N unannotated drivers of a net' line}}] {
  foreach mode $modes {
    set d $bad/spec_[string map {. _} $name]_$mode
    record $rec $stafiles $d $d/sta $name $mode $garble
    expect [string map {. _} $name]_${mode}_spec [dict get $pats $mode] $d/spec.rpt tclsh $here/spec_check.tcl $d/sta $d
  }
}

pass "all $cases cases judged right: $caught damaged or bad inputs rejected, $passed inputs at or near a limit accepted"
