# Netgen LVS of one cell with the kit's setup.  Run: netgen -batch source netgen_lvs.tcl
# Environment, each required: LAYOUT (Magic ext2spice lvs netlist), SCHEMATIC (xschem
# netlist), DEF (the cell's definition.tcl: def(ports) gives the port order), CELL, REPORT.
# Inputs checked before netgen, which quietly reads a netlist cut short or a garbled line:
#   definition  def(ports) as name/direction/use triples, each name once;
#   netlists    `.subckt CELL` once, closed by `.ends`; every line inside a comment or a
#               kit transistor (X<name>, four terminals, the model, key=value properties
#               that are numbers, w and l among them); every .include present (netgen
#               only logs a missing one).
# Pass only when both .subckt lines list def(ports) in its order (netgen matches pins by
# name, so two swapped ports pass it), netgen finds a unique match with no property error
# and no pin-matching failure, and both sides hold the same number of devices. The report
# ends with the three port orders and the verdict as its last line (netgen -batch exits 0
# after a Tcl error, so only that line counts).
set what {LAYOUT "the layout netlist" SCHEMATIC "the schematic netlist" DEF "the definition"
  CELL "the cell" REPORT "the report"}
foreach v [dict keys $what] {
  if {![info exists env($v)] || $env($v) eq ""} { puts stderr "netgen_lvs: FAIL $v ([dict get $what $v]) is not set"; exit 2 }
}

# the verdict: a failure before netgen ran starts the report afresh
proc verdict {why {fresh 0}} {
  global env lvs_run
  set cell $env(CELL)
  set f [open $env(REPORT) [expr {$fresh ? "w" : "a"}]]
  if {$why eq ""} {
    puts $f "netgen_lvs: PASS $cell matches uniquely ($lvs_run(ndev) devices), ports in the definition's order"
    close $f
    exit 0
  }
  puts $f "netgen_lvs: FAIL $cell: $why"
  close $f
  puts stderr "netgen_lvs: FAIL $cell: $why (see $env(REPORT))"
  exit 1
}
proc short {line} {
  set line [string trim $line]
  expr {[string length $line] > 80 ? "[string range $line 0 76]..." : $line}
}

# def(ports) of the definition (def_read.tcl): the port names in their order
source [file join [file dirname [file normalize [info script]]] def_read.tcl]
proc read_ports {file} {
  return [lmap {name dir use} [dict get [defn::read $file ports] ports] {set name}]
}

# The netlist's .subckt ports and transistor count, read whole by spice_read.tcl (only
# comments and kit transistors in an LVS netlist); an error names the netlist ($role), the
# file and what is missing or unread.
source [file join [file dirname [file normalize [info script]]] spice_read.tcl]
proc read_netlist {role file} {
  return [spice::netlist $file $::env(CELL) "the $role $file" x]
}

set setup $env(PDK_ROOT)/$env(PDK)/libs.tech/netgen/$env(PDK)_setup.tcl
if {![file readable $setup]} { verdict "the kit's netgen setup $setup is missing" 1 }
# this run's values are kept in the array lvs_run: the kit's setup, sourced at the top
# level by netgen's lvs, sets variables such as `cell`
if {[catch {
  set lvs_run(want) [read_ports $env(DEF)]
  lassign [read_netlist "layout netlist" $env(LAYOUT)] lvs_run(layout) lvs_run(layout,n)
  lassign [read_netlist "schematic netlist" $env(SCHEMATIC)] lvs_run(schematic) lvs_run(schematic,n)
} err]} { verdict $err 1 }

lvs "$env(LAYOUT) $env(CELL)" "$env(SCHEMATIC) $env(CELL)" $setup $env(REPORT)
if {[catch {open $env(REPORT)} f]} { verdict "netgen wrote no report $env(REPORT)" 1 }
set rep [read $f]; close $f
set why {}
foreach role {layout schematic} {
  if {$lvs_run($role) ne $lvs_run(want)} { lappend why "$role port order $lvs_run($role) is not the definition's $lvs_run(want)" }
}
if {![regexp {Final result: Circuits match uniquely\.} $rep]} { lappend why "no unique match" }
if {[regexp {Property errors were found} $rep]} {
  # each mismatched pair: "<layout device> vs. <schematic device>:" then its properties
  set errs {}
  foreach {- d1 d2 body} [regexp -all -inline -line {^(\S+) vs\. (\S+):\n((?:[^\n]+\n)*)} $rep] {
    foreach pline [split [string trimright $body \n] \n] {
      if {[regexp {^\s*(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+(\(.*\))$} $pline - key v1 v2 note]} {
        lappend errs "[lindex [split $d2 :] end] $key: layout $v1, schematic $v2 $note"
      } else { lappend errs "[lindex [split $d2 :] end]: [short $pline]" }
    }
  }
  lappend why [expr {[llength $errs] ? "property errors: [join $errs {; }]" : "property errors"}]
}
if {[regexp -nocase {failed pin matching|Mismatch} $rep]} { lappend why "pin mismatch" }
if {![regexp {Number of devices: *([1-9][0-9]*)(?: \*\*Mismatch\*\*)? *\|Number of devices: *([1-9][0-9]*)} $rep - n1 n2]} {
  lappend why "an empty circuit"
} elseif {$n1 != $n2} { lappend why "device counts $n1 vs $n2" }
set lvs_run(ndev) [expr {[info exists n1] ? $n1 : 0}]
set f [open $env(REPORT) a]
puts $f "\nPort order of the .subckt lines (netgen matches pins by name; this script checks the order):"
puts $f "  definition  $lvs_run(want) ($env(DEF))"
puts $f "  layout      $lvs_run(layout) ($env(LAYOUT), $lvs_run(layout,n) transistors)"
puts $f "  schematic   $lvs_run(schematic) ($env(SCHEMATIC), $lvs_run(schematic,n) transistors)"
close $f
verdict [join $why {, }]
