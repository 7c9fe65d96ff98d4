# sta_read.tcl - OpenSTA must read each Liberty file without a single warning or error.
#
# Usage:
#   tclsh scripts/sta_read.tcl <rundir> -cells "<cell>..." <lib>...
#
# Runs `sta -no_init -exit` on a script it writes into <rundir> (sta_read_<n>.tcl, one per
# library; nothing is written beside the Liberty) that reads each library and reports
# every cell's GCLK arcs and GATE checks (so the timing groups are really parsed), then
# fails on any line of the output holding "Warning" or "Error", or when a cell of the
# file is not found by OpenSTA.
# What OpenSTA must find in each file (none optional): a library group holding each cell of
# -cells (the library's cells: a cell group it cannot read is one the file lacks); in each
# cell's report the pins CLK and GATE as inputs and GCLK as an output, the arc CLK -> GCLK
# combinational, rising and falling (^ -> ^, v -> v), and for each enable input (GATE, and
# SCE where the cell has it) the checks CLK -> <pin> setup and hold, each for a rising and
# a falling pin (^ -> ^, ^ -> v). A file OpenSTA stops in (cut short, garbled) fails with
# OpenSTA's own error line.

proc sr_die {msg} {
    puts "sta_read: FAIL $msg"
    exit 1
}
set usage "usage: tclsh sta_read.tcl <rundir> -cells \"<cell>...\" <lib>..."
if {[llength $argv] < 4 || [lindex $argv 1] ne "-cells"} { sr_die $usage }
set argv [lassign $argv rundir - want]
if {![llength $want]} { sr_die "-cells names no cell" }
file mkdir $rundir

# The report_lib_cell output of cell n: fails naming the first pin or arc it lacks.
proc sr_cell {lib n report} {
    set pins {}
    set arcs {}
    set key ""
    foreach line [split $report \n] {
        if {[regexp {^ (\S+) (input|output|internal|ground|power|bias)\M} $line -> p dir]} { dict set pins $p $dir; continue }
        if {[regexp {^ (\S+) -> (\S+)\s*$} $line -> from to]} { set key [list $from $to]; continue }
        if {$key ne "" && [regexp {^  ([a-z_]+)\s*$} $line -> type]} { lappend key $type; continue }
        if {[llength $key] == 3 && [regexp {^  ([\^v]) -> ([\^v])\s*$} $line -> a b]} { dict lappend arcs $key "$a -> $b" }
    }
    foreach {p dir} {CLK input GATE input GCLK output} {
        if {![dict exists $pins $p] || [dict get $pins $p] ne $dir} { sr_die "$lib: OpenSTA finds no $dir pin $p in $n" }
    }
    set need [list [list CLK GCLK combinational] {{^ -> ^} {v -> v}}]
    foreach e {GATE SCE} {
        if {![dict exists $pins $e]} continue
        if {[dict get $pins $e] ne "input"} { sr_die "$lib: $e of $n is not an input to OpenSTA" }
        foreach kind {setup hold} { lappend need [list CLK $e $kind] {{^ -> ^} {^ -> v}} }
    }
    foreach {k edges} $need {
        foreach x $edges {
            if {![dict exists $arcs $k] || $x ni [dict get $arcs $k]} {
                sr_die "$lib: OpenSTA finds no [lindex $k 0] -> [lindex $k 1] [lindex $k 2] arc $x in $n"
            }
        }
    }
}

set nlib 0
set read {}
foreach lib $argv {
    if {![file exists $lib]} { sr_die "no such file: $lib" }
    set fh [open $lib]
    set txt [read $fh]
    close $fh
    if {[string trim $txt] eq ""} { sr_die "$lib is empty" }
    set cells [regexp -all -inline {\n\s*cell \("([^"]+)"\)} $txt]
    set names {}
    foreach {- n} $cells { lappend names $n }
    if {![llength $names]} { sr_die "$lib: no cell groups" }
    foreach n $want {
        if {$n ni $names} { sr_die "$lib has no cell group of $n" }
    }
    if {![regexp {library \("([^"]+)"\)} $txt -> libname]} { sr_die "$lib: no library group" }

    set tmp [file join $rundir sta_read_$nlib.tcl]
    set fh [open $tmp w]
    puts $fh "read_liberty [file normalize $lib]"
    foreach n $names {
        puts $fh "set c \[get_lib_cells $libname/$n\]"
        puts $fh "if {\[llength \$c\] != 1} { puts \"STA_READ_MISSING $n\" }"
        puts $fh "puts \"STA_READ_CELL $n\""
        puts $fh "report_lib_cell $libname/$n"
    }
    puts $fh "puts STA_READ_DONE"
    close $fh
    set rc [catch {exec sta -no_init -exit $tmp 2>@1} out]
    # OpenSTA's own complaint first: a file it stopped in says where
    foreach line [split $out \n] {
        if {[regexp -nocase {warning|error} $line]} { sr_die "$lib: $line" }
        if {[regexp {STA_READ_MISSING (\S+)} $line -> n]} { sr_die "$lib: cell $n not found by OpenSTA" }
    }
    if {[string first STA_READ_DONE $out] < 0} {
        sr_die "$lib: sta did not finish: [lindex [split [string trim $out] \n] end]"
    }
    foreach n $names {
        if {![regexp "STA_READ_CELL [string map {. \\.} $n]\n(.*?)(?:STA_READ_CELL|STA_READ_DONE)" $out -> report]} {
            sr_die "$lib: no report of $n from OpenSTA"
        }
        sr_cell $lib $n $report
    }
    lappend read "sta_read: $lib: [llength $names] cell(s) read without warnings, each with its GCLK arcs and enable checks"
    incr nlib
}
# every file read: their lines, then the verdict
puts [join $read \n]
puts "sta_read: PASS $nlib Liberty file(s) read by OpenSTA without a warning"
