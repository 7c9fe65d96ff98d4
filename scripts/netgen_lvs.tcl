# Netgen LVS of one cell with the kit's setup.  Run: netgen -batch source netgen_lvs.tcl
# Environment: LAYOUT (Magic ext2spice lvs netlist), SCHEMATIC (xschem netlist), CELL, REPORT.
# Pass only on a unique match with no property error and no pin-matching failure; every
# .include of both netlists must exist (a missing one is only logged by netgen).
foreach v {LAYOUT SCHEMATIC CELL REPORT} {
  if {![info exists env($v)]} { puts stderr "netgen_lvs: $v is not set"; exit 2 }
}
set setup $env(PDK_ROOT)/$env(PDK)/libs.tech/netgen/$env(PDK)_setup.tcl
foreach net [list $env(LAYOUT) $env(SCHEMATIC) $setup] {
  if {![file readable $net]} { puts stderr "netgen_lvs: cannot read $net"; exit 2 }
}
foreach net [list $env(LAYOUT) $env(SCHEMATIC)] {
  set f [open $net]; set text [read $f]; close $f
  foreach {- inc} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)} $text] {
    if {![file readable [file join [file dirname $net] $inc]]} {
      puts stderr "netgen_lvs: $net includes $inc, which does not exist"; exit 1
    }
  }
  if {![regexp -nocase -line "^\\s*\\.subckt\\s+$env(CELL)\\s" $text]} {
    puts stderr "netgen_lvs: $net has no .subckt $env(CELL)"; exit 1
  }
}
lvs "$env(LAYOUT) $env(CELL)" "$env(SCHEMATIC) $env(CELL)" $setup $env(REPORT)
set f [open $env(REPORT)]; set rep [read $f]; close $f
set why {}
if {![regexp {Final result: Circuits match uniquely\.} $rep]} { lappend why "no unique match" }
if {[regexp {Property errors were found} $rep]} { lappend why "property errors" }
if {[regexp -nocase {failed pin matching|Mismatch} $rep]} { lappend why "pin mismatch" }
if {![regexp {Number of devices: *([1-9][0-9]*)(?: \*\*Mismatch\*\*)? *\|Number of devices: *([1-9][0-9]*)} $rep - n1 n2]} {
  lappend why "an empty circuit"
} elseif {$n1 != $n2} { lappend why "device counts $n1 vs $n2" }
# The verdict is the report's last line (netgen -batch exits 0 after a Tcl error).
set f [open $env(REPORT) a]
if {[llength $why]} {
  puts $f "netgen_lvs: FAIL $env(CELL): [join $why {, }]"
  close $f
  puts stderr "netgen_lvs: $env(CELL) LVS FAILED: [join $why {, }] (see $env(REPORT))"
  exit 1
}
puts $f "netgen_lvs: PASS $env(CELL) matches uniquely ($n1 devices)"
close $f
exit 0
