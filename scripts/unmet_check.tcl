# unmet_check.tcl - every limit the study's table says a rival misses is a row of UNMET.md,
# and UNMET.md holds no row for a rival limit the table says is met.
#
# Usage:
#   tclsh scripts/unmet_check.tcl <compare.md> <UNMET.md>
#
# compare.md (scripts/compare.tcl) closes its limits section with "Limits missed", one line
# per miss: "- `<rival>`: <limit> (<figures>)". A row of UNMET.md answers a miss when its
# first column starts with the limit's name and its second column names the rival in
# backquotes. A row whose second column names a rival of the table and whose first column
# starts with a limit's name, without such a miss, is stale. One "FAIL" line per miss or
# stale row, then the verdict; exit status 0 only on PASS.

proc uc_fail {msg} { puts "unmet_check: FAIL $msg"; exit 1 }
if {[llength $argv] != 2} { uc_fail "usage: tclsh unmet_check.tcl <compare.md> <UNMET.md>" }
lassign $argv fc fu
foreach f [list $fc $fu] { if {![file readable $f]} { uc_fail "no file $f" } }
proc lines {f} { set h [open $f]; set t [read $h]; close $h; return [split $t \n] }

# the limits the table judges, and its misses
set limits {{CLK->GCLK delay} {GATE setup} {GATE hold} {CLK capacitance} area {parked leakage} {latch holds}}
set misses {}
set rivals {}
set in 0
foreach line [lines $fc] {
    if {[regexp {^### `([^`]+)` against} $line -> r]} { lappend rivals $r }
    if {[string match "Limits missed*" $line]} { set in 1; continue }
    if {!$in} continue
    if {[regexp {^- `([^`]+)`: (.+)$} $line -> r rest]} {
        set lim ""
        foreach l $limits { if {[string match "$l*" $rest]} { set lim $l } }
        if {$lim eq ""} { uc_fail "$fc: a miss of no known limit: $line" }
        lappend misses [list $r $lim $rest]
    }
}
if {!$in} { uc_fail "$fc has no 'Limits missed' list (regenerate it with make compare)" }
if {![llength $rivals]} { uc_fail "$fc judges no rival" }

# the rows of UNMET.md: | figure | cell or step | where it stands | issue |
set rows {}
foreach line [lines $fu] {
    if {![regexp {^\|(.*)\|\s*$} $line -> body]} continue
    set cols [lmap c [split $body |] {string trim $c}]
    if {[llength $cols] < 2 || [string match -* [lindex $cols 0]] || [lindex $cols 0] eq "figure"} continue
    lappend rows $cols
}
set bad 0
foreach m $misses {
    lassign $m r lim rest
    set found 0
    foreach cols $rows {
        if {[string match "$lim*" [lindex $cols 0]] && [string first "`$r`" [lindex $cols 1]] >= 0} { set found 1 }
    }
    if {!$found} { puts "FAIL `$r` $lim: missed in the table ($rest) but no row in UNMET.md"; incr bad }
}
foreach cols $rows {
    set lim ""
    foreach l $limits { if {[string match "$l*" [lindex $cols 0]]} { set lim $l } }
    if {$lim eq ""} continue
    foreach r $rivals {
        if {[string first "`$r`" [lindex $cols 1]] < 0} continue
        if {[lsearch -index 0 -all -inline $misses $r] eq "" ||
            ![llength [lsearch -all -inline -exact [lmap m [lsearch -index 0 -all -inline $misses $r] {lindex $m 1}] $lim]]} {
            puts "FAIL `$r` $lim: a row in UNMET.md, but the table says the limit is met"; incr bad
        }
    }
}
if {$bad} { uc_fail "$bad of [llength $misses] misses and [llength $rows] rows disagree" }
puts "unmet_check: PASS the [llength $misses] limits the table says are missed are the rows of UNMET.md about them"
