# check_netlist.tcl - the routed bank still holds every gate and flop as written, with
# each flop clocked by its own gate (through clock buffers only) and each gate enabled by its
# own en bit on its enable pin and clocked from clk on its clock pin (pins from the Liberty's
# clock-gate roles); the final DEF is the bank's, whole, with the kit tap cell in the rows.
# Requires a whole Verilog netlist (vnet.tcl) and a whole DEF (its DESIGN, COMPONENTS with
# as many components as it declares, END DESIGN).
# Environment: FINAL_V, FINAL_DEF, BANK_TOP, BANK_LIBS (the Liberty files of the gate cells),
# GATE_CELLS, GATES_PER_CELL, FLOPS_PER_GATE, FLOP_CELL, NETLIST_RPT (the report; last line
# the verdict).
set here [file dirname [file normalize [info script]]]
source $here/vnet.tcl
source $here/libpins.tcl
source $here/report.tcl
source $here/inputs.tcl
set report_step "block netlist"
if {![info exists env(NETLIST_RPT)] || $env(NETLIST_RPT) eq ""} { fail "NETLIST_RPT not set" }
report_start $env(NETLIST_RPT)

foreach v {FINAL_V FINAL_DEF BANK_TOP BANK_LIBS GATE_CELLS GATES_PER_CELL FLOPS_PER_GATE FLOP_CELL} {
  if {![info exists env($v)] || $env($v) eq ""} { fail "environment variable $v not set" }
}
if {[catch {vnet::read_verilog $env(FINAL_V)} nl]} { fail $nl }
if {[dict get $nl top] ne $env(BANK_TOP)} { fail "Verilog netlist $env(FINAL_V) is of [dict get $nl top], not $env(BANK_TOP)" }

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
  # The cell's clock-gate pins, by role, from its Liberty.
  set roles [libpins::roles $env(BANK_LIBS) $cell]
  foreach role {clock_gate_clock_pin clock_gate_enable_pin clock_gate_out_pin} {
    if {![dict exists $roles $role]} { fail "$cell has no $role in the Liberty files $env(BANK_LIBS)" }
  }
  set ckpin [lindex [dict get $roles clock_gate_clock_pin] 0]
  set epin [lindex [dict get $roles clock_gate_enable_pin] 0]
  set opin [lindex [dict get $roles clock_gate_out_pin] 0]
  set known [concat {*}[dict values $roles]]
  for {set g 0} {$g < $env(GATES_PER_CELL)} {incr g} {
    set cg cg_${ci}_$g
    if {![dict exists $master $cg]} { fail "gate instance $cg is missing from the final netlist" }
    if {[dict get $master $cg] ne $cell} { fail "$cg is [dict get $master $cg], expected $cell" }
    set pins [dict get $conn $cg]
    foreach p [dict keys $pins] {
      if {$p ni $known} { fail "$cg has a pin $p, which is none of $cell's clock-gate pins ([join $known {, }])" }
    }
    if {[root [pin $cg $epin]] ne "en\[$gi\]"} { fail "$cg/$epin is not enabled by en\[$gi\] (root net [root [pin $cg $epin]])" }
    if {[root [pin $cg $ckpin]] ne "clk"} { fail "$cg/$ckpin is not clocked from port clk (root net [root [pin $cg $ckpin]])" }
    set gout [pin $cg $opin]
    incr ngates
    for {set k 0} {$k < $env(FLOPS_PER_GATE)} {incr k} {
      set ff ff_${ci}_${g}_$k
      if {![dict exists $master $ff]} { fail "flop instance $ff is missing from the final netlist" }
      if {[dict get $master $ff] ne $env(FLOP_CELL)} { fail "$ff is [dict get $master $ff], expected $env(FLOP_CELL)" }
      set r [root [pin $ff CLK]]
      if {$r ne $gout} { fail "$ff/CLK is not clocked by $cg/$opin (root net $r)" }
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
set df $env(FINAL_DEF)
set def [input_text $df "final DEF"]
require_sections $def $df "final DEF" [list "DESIGN $env(BANK_TOP)" "^DESIGN [string map {. \\.} $env(BANK_TOP)] ;\$" \
  "COMPONENTS count" {^COMPONENTS \d+ ;$} "END COMPONENTS" {^END COMPONENTS$} "END DESIGN (its end)" {^END DESIGN\s*\Z}]
regexp -line {^COMPONENTS (\d+) ;$} $def -> ncomp
regexp {\nCOMPONENTS \d+ ;\n(.*?)\nEND COMPONENTS\n} $def -> comps
set listed [regexp -all -line {^\s*- \S+ \S+} $comps]
if {$listed != $ncomp} { fail "final DEF $df is garbled: it declares $ncomp COMPONENTS and lists $listed" }
set ntap [regexp -all -line {^\s*- \S+ sky130_fd_sc_hd__tapvpwrvgnd_1\M} $comps]
if {$ntap == 0} { fail "no sky130_fd_sc_hd__tapvpwrvgnd_1 in the COMPONENTS of $df" }
pass "$ngates gates ($env(GATE_CELLS)), $nflops flops, each flop clocked by its gate; $ntap tap cells"
