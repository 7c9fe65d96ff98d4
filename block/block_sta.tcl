# block_sta.tcl - OpenSTA on the routed bank at every corner of the spec (block/spec.tcl),
# each Liberty corner with the SPEF of the RC corner the spec pairs it with; SPEF is
# required. Every gate's enable pin must carry Liberty setup and hold arcs from its clock
# pin and be timed by both (constrained, met) in every corner; no negative slack, no
# violated design limit (max transition, capacitance, fanout, which the applied SDC must
# set), every driver annotated. Any warning or error from OpenSTA, or anything check_setup
# reports, is a miss. Its inputs are checked before OpenSTA runs: a whole Verilog netlist
# (vnet.tcl), a whole SDC, a whole SPEF (inputs.tcl); and every line of what the OpenSTA
# script writes is read, each of the sections listed below required.
# Report: STA_OUT/sta.rpt (last line the verdict).
# Environment: BLOCK_SPEC STA_VERILOG STA_TOP STA_SDC STA_SPEF_DIR (the flow's results
# folder, holding the SPEF files the spec names) STA_OUT GATE_CELLS, STA_LIBS_<corner> for
# every corner of the spec; optional GATES_PER_CELL, STA_RUNNER (the OpenSTA script, default
# sta_run.tcl beside this one: when set, the report and its verdict name it, and the log
# carries a line "RESULT override STA_RUNNER <file>" for spec_check.tcl).
set here [file dirname [file normalize [info script]]]
source $here/libpins.tcl
source $here/vnet.tcl
source $here/report.tcl
source $here/inputs.tcl
set report_step "block sta"
foreach v {BLOCK_SPEC STA_VERILOG STA_TOP STA_SDC STA_OUT GATE_CELLS} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
set out [file normalize $env(STA_OUT)]
file mkdir $out
# Nothing of an earlier run may be read as this one's.
foreach f [glob -nocomplain -directory $out applied.sdc sta.log annotation.* annotation_raw.* limits.* checks.*] {
  file delete -force $f
}
report_start $out/sta.rpt
spec_load $env(BLOCK_SPEC) {corners rc_corners} {}
set runner "$here/sta_run.tcl"
set overridden [report_override STA_RUNNER "OpenSTA runs that script, not [file tail $runner]"]
if {$overridden} { set runner $env(STA_RUNNER) }
if {![file readable $runner]} { fail "no OpenSTA script $runner" }
# The design: one whole module of the spec's top.
set top $env(STA_TOP)
if {[catch {vnet::read_verilog $env(STA_VERILOG)} nl]} { fail $nl }
if {[dict get $nl top] ne $top} { fail "Verilog netlist $env(STA_VERILOG) is of [dict get $nl top], not $top" }
# The SDC: whole Tcl commands, a clock among them.
set sdctext [input_text $env(STA_SDC) SDC]
if {![info complete $sdctext]} { fail "SDC $env(STA_SDC) is cut short: its last command is not complete" }
require_sections $sdctext $env(STA_SDC) SDC {create_clock {^\s*create_clock\s}}
# Liberty and SPEF of each corner.
set spefdir [expr {[info exists env(STA_SPEF_DIR)] ? $env(STA_SPEF_DIR) : ""}]
if {$spefdir eq ""} { fail "no SPEF given (STA_SPEF_DIR empty): the block is timed with its parasitics only" }
set corners {}
set alllibs {}
foreach {c rc} $spec(corners) {
  if {![info exists env(STA_LIBS_$c)] || [string trim $env(STA_LIBS_$c)] eq ""} { fail "no Liberty for corner $c (STA_LIBS_$c)" }
  foreach lib $env(STA_LIBS_$c) { if {![file readable $lib]} { fail "no Liberty $lib" } }
  lappend alllibs {*}$env(STA_LIBS_$c)
  if {![dict exists $spec(rc_corners) $rc]} { fail "spec pairs $c with RC corner $rc, which spec(rc_corners) does not define" }
  set spef [file normalize [file join $spefdir [dict get $spec(rc_corners) $rc]]]
  if {![file exists $spef]} { fail "no SPEF for RC corner $rc of $c: $spef (the flow wrote none?)" }
  spef_check $spef $top
  dict set corners $c $spef
}
set gates {}
foreach cell $env(GATE_CELLS) {
  set r [libpins::roles $alllibs $cell]
  if {$r eq "" || ![dict exists $r clock_gate_enable_pin] || ![dict exists $r clock_gate_clock_pin]} {
    fail "$cell has no clock_gate_enable_pin/clock_gate_clock_pin in the Liberty files"
  }
  lappend gates $cell [lindex [dict get $r clock_gate_enable_pin] 0] [lindex [dict get $r clock_gate_clock_pin] 0]
}
set env(STA_GATES) $gates
set env(STA_CORNERS) $corners
set env(STA_OUT) $out
set log $out/sta.log
catch {exec sta -no_init -exit $runner < /dev/null > $log 2>@1}
if {$overridden && [file exists $log]} {
  set f [open $log a]; puts $f "RESULT override STA_RUNNER $runner"; close $f
}
set text [input_text $log "OpenSTA log"]
# OpenSTA's own warnings and errors first: they name what it could not read.
foreach line [split $text \n] {
  if {[regexp {^(Warning|Error)\M} $line]} { fail "OpenSTA: $line" }
}
# Every RESULT line is one the OpenSTA script prints, in its form.
set num {-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
set forms [list \
  liberty {^RESULT liberty (\S+) (\S+)$} \
  sdc {^RESULT sdc applied$} \
  inputs {^RESULT inputs( .*)?$} \
  outputs {^RESULT outputs( .*)?$} \
  spef {^RESULT spef (\S+) (\S+)$} \
  check_setup {^RESULT check_setup (begin|end)$} \
  nopin {^RESULT nopin (\S+) (\S+) (\S+)$} \
  arcs {^RESULT arcs (\S+) (\S+)((?: \S+)*)$} \
  path "^RESULT path (\\S+) (\\S+) (setup|hold) (none|\\S+ \[01\] $num)\$" \
  worst "^RESULT worst (\\S+) (none none|$num \\S+) (none none|$num \\S+)\$" \
  done {^RESULT done$} \
  override {^RESULT override (\S+) (\S+)$}]
set seen {}
set lineno 0
foreach line [split $text \n] {
  incr lineno
  if {![string match "RESULT*" $line]} continue
  set kind ""
  foreach {k re} $forms { if {[regexp $re $line]} { set kind $k; break } }
  if {$kind eq ""} {
    if {$lineno == [llength [split $text \n]] && ![string match "*\n" $text]} {
      fail "OpenSTA log $log is cut short: its last line '$line' ends without a line end"
    }
    fail "OpenSTA log $log is garbled: line $lineno '$line' is no RESULT line of the OpenSTA script"
  }
  dict incr seen $kind
}
# Sections every run must have (per corner below).
foreach {kind label} {sdc "RESULT sdc applied" inputs "RESULT inputs" outputs "RESULT outputs"
                      check_setup "RESULT check_setup begin and end" done "RESULT done (its end)"} {
  set want [expr {$kind eq "check_setup" ? 2 : 1}]
  if {![dict exists $seen $kind] || [dict get $seen $kind] != $want} {
    fail "OpenSTA log $log has no $label (OpenSTA stopped early, or the log is cut short or garbled)"
  }
}
regexp {RESULT check_setup begin\n(.*?)RESULT check_setup end} $text -> cs
if {[string trim $cs] ne ""} { fail "check_setup: [lindex [split [string trim $cs] \n] 0] (see $log)" }
# What OpenSTA holds after read_sdc: the design limits this check judges must be set.
set applied [input_text $out/applied.sdc "applied SDC"]
foreach lim {max_transition max_capacitance max_fanout} {
  if {![regexp -line "^set_$lim $num \\\[current_design\\\]\$" $applied]} {
    fail "applied SDC $out/applied.sdc sets no $lim for the design: the limits judged would not be the SDC's"
  }
}

# Per corner: what was read, the enable pins' checks, the worst paths, the limits.
set expect [expr {[llength $env(GATE_CELLS)] * ([info exists env(GATES_PER_CELL)] ? $env(GATES_PER_CELL) : 1)}]
set wns {}; set whs {}
set problems {}
foreach c [dict keys $corners] {
  set spef [dict get $corners $c]
  foreach lib $env(STA_LIBS_$c) {
    if {"RESULT liberty $c $lib" ni [split $text \n]} { fail "$c: Liberty $lib not read (no RESULT liberty line in $log)" }
  }
  if {"RESULT spef $c $spef" ni [split $text \n]} { fail "$c: SPEF $spef not read" }
  set af $out/annotation.$c.txt
  set ann [input_text $af "annotation report"]
  require_sections $ann $af "annotation report" {
    "'Found N unannotated drivers of a net' line" {^Found \d+ unannotated drivers of a net\.}
    "'Found N partially unannotated drivers' line" {^Found \d+ partially unannotated drivers\.}
    "'Drivers of no net' line" {^Drivers of no net \(nothing to annotate\):}
  }
  foreach k {{unannotated drivers of a net} {partially unannotated drivers}} {
    if {![regexp "(?n)^Found 0 $k" $ann]} { fail "$c: drivers left without parasitics ($af)" }
  }
  set n 0
  set worst {}
  foreach line [split $text \n] {
    if {[regexp {^RESULT nopin (\S+) (\S+) (\S+)} $line -> i e k]} { fail "$i has no pin $e or $k" }
    if {[regexp "^RESULT arcs $c (\\S+)\\s*(.*)\$" $line -> p roles]} {
      incr n
      foreach role {hold setup} {
        if {$role ni $roles} { fail "$p has no Liberty $role arc from its clock pin (arcs: '$roles')" }
      }
    }
    if {[regexp "^RESULT path $c (\\S+) (\\S+) (.*)\$" $line -> p role rest]} {
      if {$rest eq "none"} { fail "$c: $p has no $role path: enable unconstrained" }
      lassign $rest crole unc slack
      if {$unc} { fail "$c: $p $role path is unconstrained" }
      if {$crole ne $role} { fail "$c: $p $role path ends in a '$crole' check" }
      if {$slack < 0} { lappend problems "$c: $p $role slack $slack ns" }
      dict lappend worst $role $slack
    }
  }
  if {$n == 0} { fail "no instance of $env(GATE_CELLS) in $env(STA_VERILOG)" }
  if {$n != $expect} { fail "$c: $n gate enable pins timed, expected $expect" }
  foreach role {setup hold} {
    if {![dict exists $worst $role] || [llength [dict get $worst $role]] != $expect} {
      fail "$c: OpenSTA log $log has no $role path line for each of the $expect enable pins (cut short or garbled?)"
    }
  }
  if {![regexp -line "^RESULT worst $c (\\S+) (\\S+) (\\S+) (\\S+)\$" $text -> s sp h hp]} {
    fail "OpenSTA log $log has no RESULT worst line of $c (cut short or garbled?)"
  }
  if {$s eq "none" || $h eq "none"} { fail "$c: no timed paths in the design" }
  if {$s < 0} { lappend problems "$c: setup slack $s ns at $sp" }
  if {$h < 0} { lappend problems "$c: hold slack $h ns at $hp" }
  if {$wns eq "" || $s < [lindex $wns 0]} { set wns [list $s $c] }
  if {$whs eq "" || $h < [lindex $whs 0]} { set whs [list $h $c] }
  # Design limits: the worst pin of each kind, every line read.
  set lf $out/limits.$c.txt
  set lt [input_text $lf "limits report"]
  set kind ""
  set rows {}
  foreach line [split $lt \n] {
    if {[regexp {^max (slew|fanout|capacitance)$} $line -> k]} { set kind $k; continue }
    if {[string trim $line] eq "" || [regexp {^Pin\s} $line] || [regexp {^-+$} $line]} continue
    if {$kind eq "" || ![regexp "^(\\S+)\\s+($num)\\s+($num)\\s+($num) \\((MET|VIOLATED)\\)\$" $line -> pin lim val slack st]} {
      fail "limits report $lf is garbled: '$line' is no limit row"
    }
    dict lappend rows $kind [list $pin $slack $st]
  }
  foreach k {slew fanout capacitance} {
    if {![dict exists $rows $k]} { fail "limits report $lf has no max $k section (cut short or garbled?)" }
    foreach row [dict get $rows $k] {
      lassign $row pin slack st
      if {$st ne "MET" || $slack < 0} { lappend problems "$c: max $k violated at $pin (slack $slack, see $lf)" }
    }
  }
  report_line [format "corner %s: Liberty %s; SPEF %s, every driver annotated; setup WNS %s ns (%s), hold WHS %s ns (%s); enable pins setup %.3f, hold %.3f ns; limits (max slew, fanout, capacitance) met: %s" \
    $c [join [lmap l $env(STA_LIBS_$c) {file tail $l}] {, }] [file tail $spef] $s $sp $h $hp \
    [tcl::mathfunc::min {*}[dict get $worst setup]] [tcl::mathfunc::min {*}[dict get $worst hold]] \
    [expr {[string match "*$c: max *" $problems] ? "no" : "yes"}]]
}
# For block/damage.tcl's near-limit cases: the worst slacks with all their digits.
report_line "worst: setup [lindex $wns 0] ns ([lindex $wns 1]), hold [lindex $whs 0] ns ([lindex $whs 1])"
if {[llength $problems]} { fail "[llength $problems] misses: [join [lrange $problems 0 2] {; }]" }
pass [format "%d corners with SPEF (%s): setup WNS %.3f ns (%s), hold WHS %.3f ns (%s); %d enable pins timed by setup and hold arcs; limits met" \
  [dict size $corners] [join [dict keys $corners] {, }] {*}$wns {*}$whs $expect]
