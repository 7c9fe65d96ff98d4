# block_sta.tcl - OpenSTA on the routed bank: the Liberty files, the final netlist, the final
# SDC and the SPEF when the flow wrote one. Every gate's enable pin must carry Liberty setup
# and hold arcs from its clock pin and be timed by both (constrained, met). Any warning or
# error from OpenSTA, or anything check_setup reports, is a miss.
# Environment: STA_LIBS STA_VERILOG STA_TOP STA_SDC STA_SPEF STA_OUT GATE_CELLS.
source [file join [file dirname [file normalize [info script]]] libpins.tcl]
proc fail {msg} { puts "block sta: FAIL $msg"; exit 1 }
foreach v {STA_LIBS STA_VERILOG STA_TOP STA_SDC STA_OUT GATE_CELLS} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
if {![info exists env(STA_SPEF)]} { set env(STA_SPEF) "" }
foreach f [concat $env(STA_LIBS) [list $env(STA_VERILOG) $env(STA_SDC)] $env(STA_SPEF)] {
  if {![file readable $f]} { fail "missing $f" }
}
set here [file dirname [file normalize [info script]]]
set gates {}
foreach cell $env(GATE_CELLS) {
  set r [libpins::roles $env(STA_LIBS) $cell]
  if {$r eq "" || ![dict exists $r clock_gate_enable_pin] || ![dict exists $r clock_gate_clock_pin]} {
    fail "$cell has no clock_gate_enable_pin/clock_gate_clock_pin in the Liberty files"
  }
  lappend gates $cell [lindex [dict get $r clock_gate_enable_pin] 0] [lindex [dict get $r clock_gate_clock_pin] 0]
}
set env(STA_GATES) $gates
file mkdir $env(STA_OUT)
set log [file normalize $env(STA_OUT)/sta.log]
catch {exec sta -no_init -exit $here/sta_run.tcl < /dev/null > $log 2>@1}
set f [open $log]; set text [read $f]; close $f
if {![regexp -line {^RESULT done$} $text]} { fail "OpenSTA stopped early (see $log)" }
foreach line [split $text \n] {
  if {[regexp {^(Warning|Error)\M} $line]} { fail "OpenSTA: $line" }
}
if {$env(STA_SPEF) ne "" && ![regexp -line {^RESULT spef read$} $text]} { fail "SPEF not read" }
regexp {RESULT check_setup begin\n(.*?)RESULT check_setup end} $text -> cs
if {[string trim $cs] ne ""} { fail "check_setup: [lindex [split [string trim $cs] \n] 0] (see $log)" }
set n 0
set worst {}
foreach line [split $text \n] {
  if {[regexp {^RESULT nopin (\S+) (\S+) (\S+)} $line -> i e c]} { fail "$i has no pin $e or $c" }
  if {[regexp {^RESULT arcs (\S+)\s*(.*)$} $line -> p roles]} {
    incr n
    foreach role {hold setup} {
      if {$role ni $roles} { fail "$p has no Liberty $role arc from its clock pin (arcs: '$roles')" }
    }
  }
  if {[regexp {^RESULT path (\S+) (\S+) (.*)$} $line -> p role rest]} {
    if {$rest eq "none"} { fail "$p has no $role path: enable unconstrained" }
    lassign $rest crole unc slack
    if {$unc} { fail "$p $role path is unconstrained" }
    if {$crole ne $role} { fail "$p $role path ends in a '$crole' check" }
    if {$slack < 0} { fail "$p $role slack $slack ns is negative" }
    dict lappend worst $role $slack
  }
}
set expect [expr {[llength $env(GATE_CELLS)] * ([info exists env(GATES_PER_CELL)] ? $env(GATES_PER_CELL) : 1)}]
if {$n == 0} { fail "no instance of $env(GATE_CELLS) in $env(STA_VERILOG)" }
if {$n != $expect} { fail "$n gate enable pins timed, expected $expect" }
regexp {RESULT wns (\S+) whs (\S+)} $text -> wns whs
if {$wns eq "none" || $whs eq "none"} { fail "no timed paths in the design" }
if {$wns < 0 || $whs < 0} { fail "design slack negative: setup $wns ns, hold $whs ns" }
puts [format "block sta: PASS %d enable pins with setup and hold arcs; worst enable setup %.3f ns, hold %.3f ns; design WNS %s, WHS %s%s" \
  $n [tcl::mathfunc::min {*}[dict get $worst setup]] [tcl::mathfunc::min {*}[dict get $worst hold]] $wns $whs \
  [expr {$env(STA_SPEF) ne "" ? " (SPEF)" : " (no SPEF)"}]]
