# sta_read.tcl - OpenSTA must read each Liberty file without a single warning or error.
#
# Usage:
#   tclsh scripts/sta_read.tcl <rundir> <lib>...
#
# Runs `sta -no_init -exit` on a script it writes into <rundir> (sta_read_<n>.tcl, one per
# library; nothing is written beside the Liberty) that reads each library and reports
# every cell's GCLK arcs and GATE checks (so the timing groups are really parsed), then
# fails on any line of the output holding "Warning" or "Error", or when a cell of the
# file is not found by OpenSTA.

proc sr_die {msg} {
    puts "sta_read: FAIL $msg"
    exit 1
}
if {[llength $argv] < 2} { sr_die "usage: tclsh sta_read.tcl <rundir> <lib>..." }
set argv [lassign $argv rundir]
file mkdir $rundir

set nlib 0
foreach lib $argv {
    if {![file exists $lib]} { sr_die "no such file: $lib" }
    set fh [open $lib]
    set txt [read $fh]
    close $fh
    set cells [regexp -all -inline {\n\s*cell \("([^"]+)"\)} $txt]
    set names {}
    foreach {- n} $cells { lappend names $n }
    if {![llength $names]} { sr_die "$lib: no cell groups" }
    if {![regexp {library \("([^"]+)"\)} $txt -> libname]} { sr_die "$lib: no library group" }

    set tmp [file join $rundir sta_read_$nlib.tcl]
    set fh [open $tmp w]
    puts $fh "read_liberty [file normalize $lib]"
    foreach n $names {
        puts $fh "set c \[get_lib_cells $libname/$n\]"
        puts $fh "if {\[llength \$c\] != 1} { puts \"STA_READ_MISSING $n\" }"
        puts $fh "report_lib_cell $libname/$n"
    }
    puts $fh "puts STA_READ_DONE"
    close $fh
    set rc [catch {exec sta -no_init -exit $tmp 2>@1} out]
    if {[string first STA_READ_DONE $out] < 0} {
        sr_die "$lib: sta did not finish: [lindex [split $out \n] 0]"
    }
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line]} { sr_die "$lib: $line" }
        if {[regexp {STA_READ_MISSING (\S+)} $line -> n]} { sr_die "$lib: cell $n not found by OpenSTA" }
    }
    puts "sta_read: $lib: [llength $names] cell(s) read without warnings"
    incr nlib
}
puts "sta_read: PASS $nlib Liberty file(s) read by OpenSTA without a warning"
