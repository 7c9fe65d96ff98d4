# check_netlist.tcl - the routed bank still holds every gate and flop as written, with
# each flop clocked by its own gate (through clock buffers only) and each gate enabled by its
# own en bit and clocked from clk.
# Environment: FINAL_V, GATE_CELLS, GATES_PER_CELL, FLOPS_PER_GATE, FLOP_CELL, NETLIST_RPT
# (the report; last line the verdict); optional FINAL_DEF.
set here [file dirname [file normalize [info script]]]
source $here/vnet.tcl
source $here/report.tcl
set report_step "block netlist"
if {![info exists env(NETLIST_RPT)] || $env(NETLIST_RPT) eq ""} { fail "NETLIST_RPT not set" }
report_start $env(NETLIST_RPT)

foreach v {FINAL_V GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "environment variable $v not set" }
}
if {![file readable $env(FINAL_V)]} { fail "no final netlist $env(FINAL_V)" }
if {[catch {vnet::read_verilog $env(FINAL_V)} nl]} { fail $nl }

set master {}
set conn {}
set driver {}   ;# net -> buffer instance whose X drives it
foreach i [dict get $nl insts] {
  lassign $i inst m pins
  dict set master $inst $m
  dict set conn $inst $pins
  if {[dict exists $pins X] && [dict exists $pins A] && [regexp {__(clk)?buf_\d+$} $m]} {
    dict set driver [dict get $pins X] $inst
  }
}
# Follow a net back through buffers to its root net.
proc root {net} {
  global driver conn
  set seen {}
  while {[dict exists $driver $net] && $net ni $seen} {
    lappend seen $net
    set net [dict get $conn [dict get $driver $net] A]
  }
  return $net
}
proc pin {inst p} {
  global conn
  if {![dict exists $conn $inst $p]} { fail "$inst has no connection on $p" }
  return [dict get $conn $inst $p]
}

set ngates 0
set nflops 0
set gi 0
set ci 0
foreach cell $env(GATE_CELLS) {
  for {set g 0} {$g < $env(GATES_PER_CELL)} {incr g} {
    set cg cg_${ci}_$g
    if {![dict exists $master $cg]} { fail "gate instance $cg is missing from the final netlist" }
    if {[dict get $master $cg] ne $cell} { fail "$cg is [dict get $master $cg], expected $cell" }
    set pins [dict get $conn $cg]
    # The gate's pins are read from what gen_bank connected: its enable pin carries en[gi].
    set epin [lindex [dict keys [dict filter $pins value "en\\\[$gi\\\]"]] 0]
    if {$epin eq ""} {
      set r ""
      foreach {p n} $pins { if {[root $n] eq "en\[$gi\]"} { set epin $p } }
      if {$epin eq ""} { fail "$cg is not enabled by en\[$gi\]" }
    }
    set clkok 0
    set gout ""
    foreach {p n} $pins {
      if {[root $n] eq "clk"} { set clkok 1 }
    }
    if {!$clkok} { fail "$cg has no pin clocked from port clk" }
    incr ngates
    for {set k 0} {$k < $env(FLOPS_PER_GATE)} {incr k} {
      set ff ff_${ci}_${g}_$k
      if {![dict exists $master $ff]} { fail "flop instance $ff is missing from the final netlist" }
      if {[dict get $master $ff] ne $env(FLOP_CELL)} { fail "$ff is [dict get $master $ff], expected $env(FLOP_CELL)" }
      set r [root [pin $ff CLK]]
      set drv {}
      foreach {p n} $pins { if {$n eq $r} { lappend drv $p } }
      if {[llength $drv] != 1 || $drv eq $epin} { fail "$ff/CLK is not clocked by $cg (root net $r)" }
      incr nflops
    }
    incr gi
  }
  incr ci
}
# Nothing else of those masters crept in (no extra or renamed copies).
set extra 0
dict for {inst m} $master {
  if {($m in $env(GATE_CELLS) && ![string match cg_* $inst]) || ($m eq $env(FLOP_CELL) && ![string match ff_* $inst])} {
    fail "unexpected instance $inst of $m in the final netlist"
  }
  if {[string match cg_* $inst] || [string match ff_* $inst]} { incr extra }
}
if {$extra != $ngates + $nflops} { fail "$extra cg_/ff_ instances, expected [expr {$ngates + $nflops}]" }
# The kit tap cell sits in the rows (it is physical only, so it is in the DEF, not the Verilog).
set ntap 0
if {[info exists env(FINAL_DEF)] && $env(FINAL_DEF) ne ""} {
  if {![file readable $env(FINAL_DEF)]} { fail "no final DEF $env(FINAL_DEF)" }
  set f [open $env(FINAL_DEF)]; set def [read $f]; close $f
  set ntap [regexp -all {\msky130_fd_sc_hd__tapvpwrvgnd_1\M} $def]
  if {$ntap == 0} { fail "no sky130_fd_sc_hd__tapvpwrvgnd_1 in $env(FINAL_DEF)" }
}
pass "$ngates gates ($env(GATE_CELLS)), $nflops flops, each flop clocked by its gate; $ntap tap cells"
