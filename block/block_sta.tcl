# block_sta.tcl - OpenSTA on the routed bank at every corner of the spec (block/spec.tcl),
# each Liberty corner with the SPEF of the RC corner the spec pairs it with; SPEF is
# required. Every gate's enable pin must carry Liberty setup and hold arcs from its clock
# pin and be timed by both (constrained, met) in every corner; no negative slack, no
# violated design limit (max transition, capacitance, fanout), every driver annotated.
# Any warning or error from OpenSTA, or anything check_setup reports, is a miss.
# Report: STA_OUT/sta.rpt (last line the verdict).
# Environment: BLOCK_SPEC STA_VERILOG STA_TOP STA_SDC STA_SPEF_DIR (the flow's results
# folder, holding the SPEF files the spec names) STA_OUT GATE_CELLS, STA_LIBS_<corner> for
# every corner of the spec; optional GATES_PER_CELL, STA_RUNNER (the OpenSTA script, default
# sta_run.tcl beside this one).
set here [file dirname [file normalize [info script]]]
source $here/libpins.tcl
source $here/report.tcl
set report_step "block sta"
foreach v {BLOCK_SPEC STA_VERILOG STA_TOP STA_SDC STA_OUT GATE_CELLS} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
set out [file normalize $env(STA_OUT)]
file mkdir $out
# Nothing of an earlier run may be read as this one's.
foreach f [glob -nocomplain -directory $out applied.sdc sta.log annotation.* limits.* limit_violators.* checks.*] {
  file delete -force $f
}
report_start $out/sta.rpt
source $env(BLOCK_SPEC)
set runner [expr {[info exists env(STA_RUNNER)] && $env(STA_RUNNER) ne "" ? $env(STA_RUNNER) : "$here/sta_run.tcl"}]
foreach f [list $env(STA_VERILOG) $env(STA_SDC) $runner] {
  if {![file readable $f]} { fail "missing $f" }
}
# Liberty and SPEF of each corner.
set spefdir [expr {[info exists env(STA_SPEF_DIR)] ? $env(STA_SPEF_DIR) : ""}]
if {$spefdir eq ""} { fail "no SPEF given (STA_SPEF_DIR empty): the block is timed with its parasitics only" }
set corners {}
set alllibs {}
foreach {c rc} $spec(corners) {
  if {![info exists env(STA_LIBS_$c)] || [string trim $env(STA_LIBS_$c)] eq ""} { fail "no Liberty for corner $c (STA_LIBS_$c)" }
  foreach lib $env(STA_LIBS_$c) { if {![file readable $lib]} { fail "missing $lib" } }
  lappend alllibs {*}$env(STA_LIBS_$c)
  if {![dict exists $spec(rc_corners) $rc]} { fail "spec pairs $c with RC corner $rc, which spec(rc_corners) does not define" }
  set spef [file normalize [file join $spefdir [dict get $spec(rc_corners) $rc]]]
  if {![file exists $spef] || [file size $spef] == 0} { fail "no SPEF for RC corner $rc of $c: $spef (the flow wrote none?)" }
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
set f [open $log]; set text [read $f]; close $f
if {![regexp -line {^RESULT done$} $text]} { fail "OpenSTA stopped early (see $log)" }
foreach line [split $text \n] {
  if {[regexp {^(Warning|Error)\M} $line]} { fail "OpenSTA: $line" }
}
regexp {RESULT check_setup begin\n(.*?)RESULT check_setup end} $text -> cs
if {[string trim $cs] ne ""} { fail "check_setup: [lindex [split [string trim $cs] \n] 0] (see $log)" }

# Per corner: what was read, the enable pins' checks, the worst paths, the limits.
set expect [expr {[llength $env(GATE_CELLS)] * ([info exists env(GATES_PER_CELL)] ? $env(GATES_PER_CELL) : 1)}]
set wns {}; set whs {}
set problems {}
foreach c [dict keys $corners] {
  set spef [dict get $corners $c]
  if {"RESULT spef $c $spef" ni [split $text \n]} { fail "$c: SPEF $spef not read" }
  set f [open $out/annotation.$c.txt]; set ann [read $f]; close $f
  foreach k {{unannotated drivers of a net} {partially unannotated drivers}} {
    if {![regexp "Found 0 $k" $ann]} { fail "$c: drivers left without parasitics ($out/annotation.$c.txt)" }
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
  if {![regexp -line "^RESULT worst $c (\\S+) (\\S+) (\\S+) (\\S+)\$" $text -> s sp h hp] || $s eq "none" || $h eq "none"} {
    fail "$c: no timed paths in the design"
  }
  if {$s < 0} { lappend problems "$c: setup slack $s ns at $sp" }
  if {$h < 0} { lappend problems "$c: hold slack $h ns at $hp" }
  if {$wns eq "" || $s < [lindex $wns 0]} { set wns [list $s $c] }
  if {$whs eq "" || $h < [lindex $whs 0]} { set whs [list $h $c] }
  set f [open $out/limit_violators.$c.txt]; set lv [string trim [read $f]]; close $f
  if {$lv ne ""} { lappend problems "$c: design limit violated ([lindex [split $lv \n] 0]..., see $out/limit_violators.$c.txt)" }
  report_line [format "corner %s: Liberty %s; SPEF %s, every driver annotated; setup WNS %s ns (%s), hold WHS %s ns (%s); enable pins setup %.3f, hold %.3f ns; limits met: %s" \
    $c [join [lmap l $env(STA_LIBS_$c) {file tail $l}] {, }] [file tail $spef] $s $sp $h $hp \
    [tcl::mathfunc::min {*}[dict get $worst setup]] [tcl::mathfunc::min {*}[dict get $worst hold]] \
    [expr {$lv eq "" ? "yes" : "no"}]]
}
# For block/damage.tcl's near-limit cases: the worst slacks with all their digits.
report_line "worst: setup [lindex $wns 0] ns ([lindex $wns 1]), hold [lindex $whs 0] ns ([lindex $whs 1])"
if {[llength $problems]} { fail "[llength $problems] misses: [join [lrange $problems 0 2] {; }]" }
pass [format "%d corners with SPEF (%s): setup WNS %.3f ns (%s), hold WHS %.3f ns (%s); %d enable pins timed by setup and hold arcs; limits met" \
  [dict size $corners] [join [dict keys $corners] {, }] {*}$wns {*}$whs $expect]
